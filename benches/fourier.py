#!/usr/bin/env python3
"""Post script of the thd bench: reads ngspice's fourier reports from the run's log.

The deck runs one judged transient for each trim code and writes, before its
fourier report, a line 'thdcode c=CODE vout_ppd=V vo2_ppd=V ...'. ngspice's
`fourier F0 vd v2` then prints, for each vector, a block that starts with
"Fourier analysis for VEC:" and holds "THD: X %" (ngspice 4x: "Total Harmonic
Distortion:   X percent" in older releases) and a table of harmonics
(No. freq magnitude phase norm.mag norm.phase). vd is the output, v2 S2's
output (o2p - o2m). This script prints
    thd_pct        the output THD at mid-code 32, in percent (the row's figure)
    thd_s2_pct     the THD at S2's output at mid-code 32
    thd_end_pct    the largest output THD at the other codes (0 and 63), and
    thd_s2_end_pct the same at S2's output (reported)
    vout_ppd       the output amplitude (V peak-to-peak) farthest from 0.8 V
    m_s2           gm/ID of S2's diode times its swing a side (vo2_ppd / 4) at
                   mid-code, when the deck gives gmid_s2 and vo2_ppd (review R3)
    h2_dbc, h3_dbc second and third harmonic of the output at mid-code 32
    thd_cC_pct, thd_s2_cC_pct, vout_cC_ppd  for each code C read
It exits non-zero when no code, a block, the THD line or the first three
harmonics are missing or garbled, or when the fundamental is not the largest
line, or when code 32 is missing. A log without 'thdcode' lines is read as
one run (code 32) whose first block is the output.
"""
import math
import re
import sys

from postlib import BadInput, run


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TARGET_PPD = 0.8


def parse_block(block, name):
    """THD and normalised harmonics of one 'Fourier analysis for NAME:' block."""
    thd = re.search(rf"(?:THD|Total Harmonic Distortion)\s*:\s*({NUMBER})\s*(?:%|percent)", block)
    if not thd:
        raise BadInput(f"the fourier block of {name} has no THD line")
    harmonics = {}
    for match in re.finditer(rf"^\s*(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", block, re.M):
        harmonics.setdefault(int(match[1]), float(match[3]))
    if not all(k in harmonics for k in (1, 2, 3)):
        raise BadInput(f"the fourier table of {name} lacks harmonics 1 to 3")
    fundamental = harmonics[1]
    if fundamental <= 0 or any(value > fundamental for k, value in harmonics.items() if k > 1):
        raise BadInput(f"the fundamental of {name} is not the largest line of its fourier table")
    value = float(thd[1])
    if not math.isfinite(value) or value < 0:
        raise BadInput(f"THD {thd[1]} of {name} is not a finite, non-negative number")

    def dbc(k):
        return 20 * math.log10(max(harmonics[k], 1e-30) / fundamental)

    return {"thd": value, "h2": dbc(2), "h3": dbc(3)}


def blocks(segment):
    """{vector name: text of its block} in one segment of the log."""
    starts = [(m.start(), m[1]) for m in re.finditer(r"^\s*Fourier analysis for (\S+?):?\s*$", segment, re.M)]
    return {name: segment[start:(starts[k + 1][0] if k + 1 < len(starts) else len(segment))]
            for k, (start, name) in enumerate(starts)}


def parse(text):
    if "Fourier analysis for" not in text:
        raise BadInput("no 'Fourier analysis for' block in the log")
    marks = list(re.finditer(r"^thdcode (.*)$", text, re.M))
    if not marks:
        first = blocks(text)
        name = next(iter(first))
        out = parse_block(first[name], name)
        return {"thd_pct": out["thd"], "h2_dbc": out["h2"], "h3_dbc": out["h3"]}
    result, codes = {}, {}
    for k, mark in enumerate(marks):
        fields = dict(part.split("=", 1) for part in mark[1].split() if "=" in part)
        try:
            code = int(fields["c"])
            ppd = float(fields["vout_ppd"])
        except (KeyError, ValueError):
            raise BadInput(f"garbled line: thdcode {mark[1]}") from None
        if not math.isfinite(ppd) or ppd <= 0:
            raise BadInput(f"vout_ppd {fields['vout_ppd']} at code {code} is not a positive number")
        segment = text[mark.end():(marks[k + 1].start() if k + 1 < len(marks) else len(text))]
        found = blocks(segment)
        if "vd" not in found or "v2" not in found:
            raise BadInput(f"code {code} lacks the fourier block of vd or v2")
        codes[code] = (parse_block(found["vd"], "vd"), parse_block(found["v2"], "v2"), ppd)
        if code == 32 and "gmid_s2" in fields:
            try:
                m_s2 = float(fields["gmid_s2"]) * float(fields["vo2_ppd"]) / 4
            except (KeyError, ValueError):
                raise BadInput(f"garbled line: thdcode {mark[1]}") from None
            if not math.isfinite(m_s2) or m_s2 <= 0:
                raise BadInput(f"m of S2's diode {m_s2} is not a positive number")
            result["m_s2"] = m_s2
    for code, (out, s2, ppd) in sorted(codes.items()):
        result[f"thd_c{code}_pct"] = out["thd"]
        result[f"thd_s2_c{code}_pct"] = s2["thd"]
        result[f"vout_c{code}_ppd"] = ppd
    if 32 not in codes:
        raise BadInput("no thdcode line at mid-code 32")
    mid, mid_s2, _ = codes[32]
    ends = [value for code, value in codes.items() if code != 32]
    if ends:
        result["thd_end_pct"] = max(out["thd"] for out, _, _ in ends)
        result["thd_s2_end_pct"] = max(s2["thd"] for _, s2, _ in ends)
    result.update({
        "thd_pct": mid["thd"],
        "thd_s2_pct": mid_s2["thd"],
        "vout_ppd": max((ppd for _, _, ppd in codes.values()), key=lambda v: abs(v - TARGET_PPD)),
        "h2_dbc": mid["h2"],
        "h3_dbc": mid["h3"],
    })
    return result


def main(argv):
    return run("fourier.py", "run.log", parse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
