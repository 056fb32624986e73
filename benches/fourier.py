#!/usr/bin/env python3
"""Post script of the thd bench: reads ngspice's fourier report from the run's log.

ngspice's `fourier F0 VEC` prints, for each vector, a block that starts with
"Fourier analysis for VEC:" and holds "THD: X %" (ngspice 4x: "Total Harmonic
Distortion:   X percent" in older releases) and a table of harmonics
(No. freq magnitude phase norm.mag norm.phase). This script prints
    thd_pct    the THD of the first block, in percent
    h2_dbc, h3_dbc  second and third harmonic against the fundamental
It exits non-zero when the block, the THD line or the first three harmonics
are missing or garbled, or when the fundamental is not the largest line.
"""
import math
import re
import sys

from postlib import BadInput, run


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text):
    start = text.find("Fourier analysis for")
    if start < 0:
        raise BadInput("no 'Fourier analysis for' block in the log")
    block = text[start:]
    thd = re.search(rf"(?:THD|Total Harmonic Distortion)\s*:\s*({NUMBER})\s*(?:%|percent)", block)
    if not thd:
        raise BadInput("the fourier block has no THD line")
    harmonics = {}
    for match in re.finditer(rf"^\s*(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", block, re.M):
        harmonics.setdefault(int(match[1]), float(match[3]))
    if not all(k in harmonics for k in (1, 2, 3)):
        raise BadInput("the fourier table lacks harmonics 1 to 3")
    fundamental = harmonics[1]
    if fundamental <= 0 or any(value > fundamental for k, value in harmonics.items() if k > 1):
        raise BadInput("the fundamental is not the largest line of the fourier table")
    value = float(thd[1])
    if not math.isfinite(value) or value < 0:
        raise BadInput(f"THD {thd[1]} is not a finite, non-negative number")

    def dbc(k):
        return 20 * math.log10(max(harmonics[k], 1e-30) / fundamental)

    return {"thd_pct": value, "h2_dbc": dbc(2), "h3_dbc": dbc(3)}


def main(argv):
    return run("fourier.py", "run.log", parse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
