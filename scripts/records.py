#!/usr/bin/env python3
"""Records too long for CI, on the Verilog-A model (model/badge_vga.va) with
the cards that the model bench fitted at each corner in a named sign-off run.

    python3 scripts/records.py RUN OUT [gain] [spectrum] [cal]

RUN is a sign-off run's folder (build/signoff/badge after `signoff run
signoff/badge.toml`), whose spec/model/<corner>/badge_vga.mod are the cards;
OUT a folder of this script's own (build/records). Each record writes
OUT/<record>.json with its figures, its commands and its failures; a record
that can't run writes its error there and the script exits non-zero after the
others. `scripts/records.py --doc OUT` writes doc/records.md from the .json
files found (make records does both).

  gain      gain against x from -0.7 to +0.7 in 0.01 steps at each corner:
            range, law error over the central 20 dB (benches/law.py's fit),
            largest step between neighbouring settings, and whether the gain
            rises at every step;
  spectrum  a 20 MHz tone at 0.8 Vppd out, x = +0.7, 256 periods after 1 us,
            at each corner: THD (harmonics 2 to 9), HD2, HD3, SFDR;
  cal       the calibration logic (rtl/badge_cal.sv through d_cosim) around
            the model at tt, over seeded offsets drawn from the measured spread
            of the offset before trim (see cal_record).
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import law  # noqa: E402
from postlib import BadInput  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
OSDI = ROOT / "build" / "model" / "badge_vga.osdi"
DECKS = ROOT / "benches" / "records"
F_TONE = 20e6
HARMONICS = range(2, 10)


# ---------------------------------------------------------------- measures

def fine_figures(points):
    """points: [(x, gain_db)] in any order -> range, law error, largest step
    between neighbours, rising (1 when the gain rises at every step)."""
    if len(points) < 5:
        raise BadInput(f"only {len(points)} settings")
    points = sorted(points)
    xs, gains = [p[0] for p in points], [p[1] for p in points]
    if len(set(xs)) != len(xs):
        raise BadInput("two settings share an x")
    steps = [b - a for a, b in zip(gains, gains[1:])]
    err, slope = law.law_error(xs, gains)
    return {"range_db": gains[-1] - gains[0], "law_err_db": err, "slope_db": slope,
            "max_step_db": max(abs(s) for s in steps), "rising": int(all(s > 0 for s in steps))}


def spectrum_figures(samples, dt, f0):
    """THD and its parts of a record sampled at dt holding a whole number of
    periods of f0: Blackman-Harris window, each tone's power summed over its
    bin and two neighbours a side. Returns thd_pct, hd2_db, hd3_db (below the
    tone), sfdr_db and vout_ppd (twice the tone's peak)."""
    samples = np.asarray(samples, float)
    n = len(samples)
    cycles = f0 * n * dt
    if n < 256 or abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 8:
        raise BadInput(f"the record holds {cycles:.4g} periods of the tone: not a whole number of at least 8")
    k0 = int(round(cycles))
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    t = np.arange(n) / n
    window = a[0] - a[1] * np.cos(2 * np.pi * t) + a[2] * np.cos(4 * np.pi * t) - a[3] * np.cos(6 * np.pi * t)
    spec = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2

    def power(k):
        return spec[max(k - 3, 1):k + 4].sum()

    fund = power(k0)
    if fund <= 0:
        raise BadInput("no tone in the record")
    harm = {h: power(h * k0) for h in HARMONICS if h * k0 + 4 < len(spec)}
    if len(harm) < 2:
        raise BadInput("the record's rate leaves fewer than two harmonics")
    others = np.convolve(spec, np.ones(7), mode="same")   # each bin with three neighbours a side
    others[:7] = 0
    others[max(k0 - 6, 0):k0 + 7] = 0
    coherent_gain = window.sum() / n
    amplitude = 2 * np.sqrt(spec[k0]) / n / coherent_gain
    return {"thd_pct": 100 * math.sqrt(sum(harm.values()) / fund),
            "hd2_db": 10 * math.log10(fund / max(harm[2], 1e-300)),
            "hd3_db": 10 * math.log10(fund / max(harm[3], 1e-300)),
            "sfdr_db": 10 * math.log10(fund / max(others.max(), 1e-300)),
            "vout_ppd": float(2 * amplitude)}


# ------------------------------------------------------------------ runner

def card_of(run, corner):
    path = Path(run) / "spec" / "model" / corner / "badge_vga.mod"
    if not path.is_file():
        raise BadInput(f"no model card {path} (the run has no model bench at {corner})")
    text = path.read_text()
    name = re.search(r"^\.model\s+(\S+)\s+badge_vga\b", text, re.M)
    if not name:
        raise BadInput(f"{path} is no badge_vga card")
    return text, name[1]


def ngspice(deck, work):
    """Runs deck (a path in work) with the model loaded; returns its log."""
    if not OSDI.is_file():
        raise BadInput(f"{OSDI} is missing (make model)")
    (work / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], stdout=out, stderr=subprocess.STDOUT,
                              cwd=work, timeout=3600)
    text = log.read_text()
    bad = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)
           or "simulation(s) aborted" in line]
    if done.returncode or bad:
        raise BadInput(f"ngspice failed on {deck} (exit {done.returncode}): {bad[:3]}")
    return text


def place(run, corner, deck, work, params=None):
    """Copies a records deck and the corner's card into work."""
    work.mkdir(parents=True, exist_ok=True)
    text, name = card_of(run, corner)
    (work / "badge_vga.mod").write_text(text)
    body = (DECKS / deck).read_text().replace("badge_vga_card", name)
    for key, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value:.6g}", body, flags=re.M)
        if count != 1:
            raise BadInput(f"{deck} has no single '.param {key}=' line")
    (work / deck).write_text(body)
    return work / deck


def gain_record(run, out):
    result = {}
    for corner in CORNERS:
        deck = place(run, corner, "gain_fine.sp", out / "gain" / corner)
        text = ngspice(deck, deck.parent)
        points = [(float(m[1]), float(m[2])) for m in re.finditer(r"^fine x=(\S+) gain_db=(\S+)$", text, re.M)]
        if len(points) != 141:
            raise BadInput(f"{corner}: {len(points)} settings, not 141")
        figures = fine_figures(points)
        figures["gain_max_db"] = max(p[1] for p in points)
        result[corner] = figures
        (deck.parent / "gain.csv").write_text("x,gain_db\n" + "".join(f"{x:.2f},{g:.5f}\n" for x, g in sorted(points)))
    return result


def spectrum_record(run, out, gains):
    result = {}
    for corner in CORNERS:
        if corner not in gains:
            raise BadInput(f"no gain at {corner}: the spectrum record needs the gain record")
        ain = 0.4 / 10 ** (gains[corner]["gain_max_db"] / 20)
        deck = place(run, corner, "spectrum.sp", out / "spectrum" / corner, {"ain": ain})
        ngspice(deck, deck.parent)
        data = np.loadtxt(deck.parent / "spectrum.dat")
        t, v = data[:, 0], data[:, 1]
        keep = t >= 1e-6 - 1e-15
        t, v = t[keep], v[keep]
        n = int(round(256 / F_TONE / 0.1e-9))
        if len(v) < n:
            raise BadInput(f"{corner}: {len(v)} samples after 1 us, {n} needed")
        result[corner] = spectrum_figures(v[:n], 0.1e-9, F_TONE) | {"ain_v": ain}
    return result


def main(argv):
    if len(argv) >= 3 and argv[1] == "--doc":
        return write_doc(Path(argv[2]))
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])
    which = argv[3:] or ["gain", "spectrum", "cal"]
    out.mkdir(parents=True, exist_ok=True)
    status, gains = 0, None
    for record in which:
        started = time.time()
        entry = {"run": str(run), "record": record, "command": " ".join(argv),
                 "commit": git_head(), "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
        try:
            if record == "gain":
                entry["figures"] = gains = gain_record(run, out)
            elif record == "spectrum":
                if gains is None:
                    gains = json.loads((out / "gain.json").read_text())["figures"]
                entry["figures"] = spectrum_record(run, out, gains)
            elif record == "cal":
                import cal_record
                entry["figures"] = cal_record.run(run, out)
            else:
                raise BadInput(f"unknown record {record}")
            entry["status"] = "ran"
        except (OSError, BadInput, ValueError, KeyError, subprocess.TimeoutExpired) as error:
            entry["status"] = "failed"
            entry["error"] = str(error)
            print(f"records.py: {record}: {error}", file=sys.stderr)
            status = 1
        entry["seconds"] = round(time.time() - started, 1)
        (out / f"{record}.json").write_text(json.dumps(entry, indent=1))
    return status


def git_head():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


TITLES = {
    "gain": ("Gain against x in 0.01 steps (model)",
             ("range_db", "law_err_db", "slope_db", "max_step_db", "rising", "gain_max_db")),
    "spectrum": ("Long spectrum at maximum gain, 20 MHz, 0.8 Vppd out (model)",
                 ("thd_pct", "hd2_db", "hd3_db", "sfdr_db", "vout_ppd", "ain_v")),
    "cal": ("Calibration over seeded offsets (model and the logic through d_cosim, tt)",
            ("seeds", "in_span", "residual_max_mv", "residual_rms_mv", "code_min", "code_max",
             "misses", "done_max_us")),
}


def render(out):
    """doc/records.md from the .json files in out."""
    lines = ["<!-- Generated by scripts/records.py --doc (make records) from the records' .json",
             "     files; do not edit by hand. -->", "", "# BADGE: records too long for CI", "",
             "Each record runs on the Verilog-A model (model/badge_vga.va) with the cards that the",
             "model bench fitted in the sign-off run named below, one card a corner. Failures are",
             "recorded as they came.", ""]
    found = False
    for record, (title, keys) in TITLES.items():
        path = Path(out) / f"{record}.json"
        lines += [f"## {title}", ""]
        if not path.is_file():
            lines += ["Not run: no record in " + str(path) + ".", ""]
            continue
        found = True
        entry = json.loads(path.read_text())
        lines += [f"- command: `{entry['command']}`",
                  f"- cards from the sign-off run in `{entry['run']}`; commit {entry['commit']}, {entry['date']}",
                  f"- status: {entry['status']}, {entry['seconds']} s", ""]
        if entry["status"] != "ran":
            lines += [f"Failed: {entry.get('error', 'no reason recorded')}", ""]
            continue
        figures = entry["figures"]
        rows = figures.get("table", figures)
        lines += ["| corner | " + " | ".join(keys) + " |", "|---" * (len(keys) + 1) + "|"]
        for corner, values in rows.items():
            lines.append(f"| {corner} | " + " | ".join(fmt(values.get(k)) for k in keys) + " |")
        lines.append("")
        for note in figures.get("notes", []) if isinstance(figures.get("notes"), list) else []:
            lines.append(f"- {note}")
        lines.append("")
    if not found:
        raise BadInput(f"no record in {out}")
    return "\n".join(lines)


def fmt(value):
    if value is None:
        return "-"
    if isinstance(value, (int, np.integer)) or (isinstance(value, float) and value.is_integer() and abs(value) < 1e6):
        return str(int(value))
    return f"{value:.4g}"


def write_doc(out):
    try:
        (ROOT / "doc" / "records.md").write_text(render(out))
    except (OSError, BadInput, ValueError, KeyError) as error:
        print(f"records.py: --doc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
