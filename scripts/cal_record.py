"""The calibration record of scripts/records.py: the calibration logic
(rtl/badge_cal.sv through d_cosim) around the Verilog-A model at its typical
card (the model's defaults), over SEEDS offsets drawn with a fixed seed from
the measured spread of the offset before trim.

The spread: the sign-off run's offset_before_trim row (cal bench, |output
offset| at x = +0.7 and mid-code, every mismatch sample of every corner in
spec/values.csv); for a spread about zero the RMS of |offset| is its sigma.
Each offset, drawn at the output in mV, is given to benches/logic_model.py in
trim LSBs (the typical card's step a code at the output, lsbc aout) as a
'search' case at 20 MHz; that bench checks each case as the logic bench does
(final code within 1 of the model's null code, cal_done within its clock
budget, held code and read port) and this record reads, from each case's
waveform, the code held and the output left at the end.
Figures: seeds, in_span (offsets within +-31.5 LSB), misses (cases with a
failed check), residual_max_mv and residual_rms_mv (|output| after
calibration, cases within the span), code_min, code_max, done_max_us.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from postlib import BadInput  # noqa: E402

SEEDS = 1000
SEED = 20261223
SPAN_LSB = 31.5
CASE = re.compile(r"^case (\S+) \((\w+), \S+ MHz, offset (\S+) LSB, null (\d+)\): (\d+) checks, (\d+) failed$")


def offset_sigma_mv(values_csv):
    """RMS of the offset_before_trim values (|offset| in mV) of a run's
    spec/values.csv; fails with fewer than 5 values or a garbled one."""
    found = []
    for number, line in enumerate(Path(values_csv).read_text().splitlines(), 1):
        fields = line.split(",")
        if fields[0] != "offset_before_trim":
            continue
        try:
            found.append(float(fields[2]))
        except (IndexError, ValueError):
            raise BadInput(f"{values_csv}:{number}: garbled: {line}") from None
    if len(found) < 5 or not all(math.isfinite(v) and v >= 0 for v in found):
        raise BadInput(f"{values_csv}: {len(found)} usable offset_before_trim values, at least 5 needed")
    return math.sqrt(sum(v * v for v in found) / len(found)), len(found)


def lsb_out_mv(card_text):
    """The card's output step a code at x = +0.7: lsbc aout, in mV."""
    values = dict(re.findall(r"^\+\s*(\w+)=(\S+)$", card_text, re.M))
    try:
        return float(values["lsbc"]) * float(values["aout"]) * 1e3
    except (KeyError, ValueError):
        raise BadInput("the card has no usable lsbc or aout") from None


def draw(sigma_lsb, seeds=SEEDS, seed=SEED):
    return np.random.default_rng(seed).normal(0.0, sigma_lsb, seeds)


def cases_text(offsets):
    return "".join(f"r{k:04d} search fclk=20 phase=0.5 offset={o:+.4f}\n" for k, o in enumerate(offsets))


def read_cases(text):
    """{name: (offset_lsb, null, checks, failed)} from logic_model.py's case lines."""
    found = {}
    for line in text.splitlines():
        m = CASE.match(line.strip())
        if m:
            found[m[1]] = (float(m[3]), int(m[4]), int(m[5]), int(m[6]))
    return found


def summary(rows):
    """rows: [(offset_lsb, code, residual_mv, done_us, failed)] -> figures."""
    if not rows:
        raise BadInput("no case")
    inside = [r for r in rows if abs(r[0]) <= SPAN_LSB]
    residual = [abs(r[2]) for r in inside]
    return {"seeds": len(rows), "in_span": len(inside), "misses": sum(1 for r in rows if r[4]),
            "residual_max_mv": max(residual) if residual else float("nan"),
            "residual_rms_mv": math.sqrt(sum(v * v for v in residual) / len(residual)) if residual else float("nan"),
            "code_min": min(r[1] for r in rows), "code_max": max(r[1] for r in rows),
            "done_max_us": max(r[3] for r in rows)}


def run(run_dir, out, seeds=SEEDS, jobs=4):
    import logic_model
    sigma_mv, count = offset_sigma_mv(Path(run_dir) / "spec" / "values.csv")
    card = Path(run_dir) / "spec" / "model" / "tt" / "badge_vga.mod"
    if not card.is_file():
        raise BadInput(f"no typical card {card}")
    lsb = lsb_out_mv(card.read_text())
    offsets = draw(sigma_mv / lsb, seeds)
    work = Path(out) / "cal"
    work.mkdir(parents=True, exist_ok=True)
    (work / "cases.txt").write_text(f"# {seeds} offsets, seed {SEED}, sigma {sigma_mv:.2f} mV at the output "
                                    f"({count} samples), {lsb:.3f} mV a code\n" + cases_text(offsets))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_model.py"), "--cases",
                           str(work / "cases.txt"), "--vvp", str(ROOT / "build" / "logic" / "badge_cal.vvp"),
                           "--osdi", str(ROOT / "build" / "model" / "badge_vga.osdi"), "--out", str(work / "run"),
                           "-j", str(jobs)], capture_output=True, text=True, timeout=6 * 3600)
    (work / "logic_model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BadInput(f"logic_model.py exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    cases = read_cases(done.stdout)
    if len(cases) != seeds:
        raise BadInput(f"{len(cases)} case lines for {seeds} offsets")
    rows = []
    for name, (offset, null, checks, failed) in sorted(cases.items()):
        w = logic_model.read_wrdata(work / "run" / "cases" / name / "wave.txt",
                                    ["clk"] + logic_model.DIGITAL + ["vd"])
        code = sum((1 << k) for k in range(6) if w[f"t{k}"][-1] > logic_model.TH)
        done_t = [t for t, a, b in zip(w["time"], w["cal_done"], w["cal_done"][1:]) if a < logic_model.TH <= b]
        rows.append((offset, code, w["vd"][-1] * 1e3, (done_t[0] * 1e9 - logic_model.EN_NS) / 1e3 if done_t
                     else float("inf"), failed))
    figures = summary(rows)
    (work / "cases.csv").write_text("offset_lsb,code,residual_mv,done_us,failed\n"
                                    + "".join(",".join(f"{v:.6g}" for v in r) + "\n" for r in rows))
    notes = [f"offsets drawn from sigma {sigma_mv:.1f} mV at the output (RMS of the {count} offset_before_trim "
             f"values of the run), {lsb:.2f} mV a code on the typical card: sigma {sigma_mv / lsb:.2f} LSB, "
             f"seed {SEED}",
             "the logic runs around the model's defaults (the typical card); "
             "residual_max_mv and residual_rms_mv are over the offsets within the trim span"]
    return {"table": {"tt": figures}, "notes": notes}
