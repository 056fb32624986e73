#!/usr/bin/env python3
"""model bench, a command bench: the Verilog-A model's parameters from block
simulations at the corner that signoff sets, the model against the whole
circuit at the same corner.

In $SIGNOFF_DIR it
  1. runs the block decks of benches/model/ with $SIGNOFF_HEADER and
     $SIGNOFF_NETLIST (the cells that signoff supplies: the extracted core,
     OUT, the trim DAC, the comparator, the bias block and the input switches):
       core.sp  bias + core + trim: S1's and S2's gain against x, their poles
                at x = +0.7, the trim step at S2's output and the trim
                reference current at x = -0.7 and +0.7, S2's output CM;
       out.sp   OUT loaded by 0.4 pF and the comparator, driven at S2's output
                CM: gain, pole, output CM, DC transfer; the comparator's
                prefilter pole;
  2. fits the parameters of model/badge_vga.va (fit_stage: the gain law
     A = k (1 + x)^np / (1 - x + f)^nd by least squares in ln A, f on a grid;
     fit_vsat: OUT's compression at its working swing; trim_law: the trim
     step's law in x) and writes the card
     badge_vga.mod;
  3. runs the model in the ac bench's fixture (vga.sp, with the compiled
     model that signoff loads) and the whole circuit (whole.sp), both against
     x from -0.7 to +0.7 in 0.05 steps.
It prints the model's figures, model_range_db, model_law_err_db (benches/law.py's
fit over the central 20 dB; not printed, with a note, where the model's range
is under 20 dB), model_bw_min_mhz and model_gain_max_db, the
transistors' tr_range_db and tr_gain_max_db, and err_db, the largest distance
of the model's gain from the transistors' over x. Diagnostics: s1_fit_err_db
and s2_fit_err_db (the law's fit to its own block), blocks_err_db (the blocks'
gains in cascade against the whole circuit).
Exits non-zero when ngspice fails, a line is missing or garbled, or a fit fails.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import law  # noqa: E402
from postlib import BadInput, emit_finite, ngspice  # noqa: E402

DECKS = ROOT / "benches" / "model"
TOP = (ROOT / "netlist" / "badge.spice").resolve()
NETLIST = (ROOT / "netlist").resolve()
F_GRID = np.arange(0.0, 1.0001, 0.0025)
# The exponents that the fit may take, as model/badge_vga.va declares them:
# the gain must rise with the pair's current (np > 0); the diode's exponent may
# go below 0, where a broken stage's gain falls as its diode starves, so that
# the model still describes (and its rows judge) such a circuit.
NP_RANGE = (0.0, 3.0)
ND_RANGE = (-2.0, 3.0)
VSAT_GRID = np.arange(0.5, 20.0001, 0.01)
VOUT_FIT = 0.5                      # V, the swing fitted: 0.8 Vppd is 0.4 V a peak
X_REF = 0.7                        # the model's poles and trim step are referred here
TRIM_FIELDS = ("x", "step_v", "cm_v", "idd_a", "itr_a")
XTR_RANGE = (-0.3, math.inf)        # 1 + x + xtr > 0 over x = -0.7..+0.7
XTR_FIXED = 1e6                     # a reference within FIXED_TOL of fixed: (1 + x + xtr)/(1.7 + xtr) is 1
FIXED_TOL = 1e-6
# the card's order, each with its unit, as model/badge_vga.va names them
CARD = ("k1", "np1", "nd1", "f1", "p1c", "k2", "np2", "nd2", "f2", "p2c", "cmid", "lsbc", "ntr", "xtr",
        "aout", "pout", "vsat", "vcmo", "pcmp", "voscmp", "vos", "idd")


def inline(path):
    """A deck with its includes resolved: files under netlist/ are the cells
    that signoff supplies and go, except netlist/badge.spice, whose own
    subcircuits (badge, badge_loops) stay; bench includes are inlined, but
    for the model card (*.mod), which the run's folder holds."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found:
            target = (Path(path).parent / found[1].strip("'\"")).resolve()
            if target.suffix == ".mod":        # the card, written in the run's folder
                lines.append(line)
            elif target == TOP:
                lines.append(inline(target))
            elif target.parent != NETLIST:
                lines.append(inline(target))
        elif not re.match(r"\s*\.end\s*$", line, re.I):
            lines.append(line)
    return "\n".join(lines)


def deck(name, header, cells, params=None):
    """The text of benches/model/<name> with the corner's header and cells."""
    body = inline(DECKS / name)
    for key, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value:.6g}", body, flags=re.M)
        if count != 1:
            raise BadInput(f"{name} has no single '.param {key}=' line")
    return "\n".join([f"* {name}, for benches/model.py", f".include {header}", f".include {cells}",
                      body, ".end", ""])


def lines(text, tag, fields):
    """[{field: value}] from the lines 'tag field=value ...', in order; each
    must have exactly the fields, finite numbers."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        pairs = dict(part.split("=", 1) for part in parts[1:] if "=" in part)
        if sorted(pairs) != sorted(fields) or len(parts) != len(fields) + 1:
            raise BadInput(f"line {number}: expected {tag} {' '.join(fields)}, got: {line.strip()}")
        try:
            values = {key: float(pairs[key]) for key in fields}
        except ValueError:
            raise BadInput(f"line {number}: a field is not a number: {line.strip()}") from None
        if not all(math.isfinite(v) for v in values.values()):
            raise BadInput(f"line {number}: a field is not finite: {line.strip()}")
        found.append(values)
    if not found:
        raise BadInput(f"no '{tag}' line")
    return found


def fit_stage(xs, gains_db):
    """(k, np, nd, f, rms_db, max_db): A = k (1 + x)^np / (1 - x + f)^nd fitted
    to the gains by least squares in ln A; f on F_GRID. Fails when fewer than
    5 points, or when no f gives exponents within NP_RANGE and ND_RANGE."""
    xs, gains = np.asarray(xs, float), np.asarray(gains_db, float)
    if len(xs) < 5 or len(set(xs)) != len(xs):
        raise BadInput("a stage's fit needs at least 5 distinct settings")
    ln_a = gains * math.log(10) / 20
    best = None
    for f in F_GRID:
        if np.any(1 - xs + f <= 0):
            continue
        basis = np.column_stack([np.ones_like(xs), np.log(1 + xs), -np.log(1 - xs + f)])
        coef, *_ = np.linalg.lstsq(basis, ln_a, rcond=None)
        if not (NP_RANGE[0] < coef[1] < NP_RANGE[1] and ND_RANGE[0] < coef[2] < ND_RANGE[1]):
            continue
        err_db = (basis @ coef - ln_a) * 20 / math.log(10)
        rms = float(np.sqrt(np.mean(err_db ** 2)))
        if best is None or rms < best[4]:
            best = (float(math.exp(coef[0])), float(coef[1]), float(coef[2]), float(f), rms,
                    float(np.max(np.abs(err_db))))
    if best is None:
        raise BadInput(f"no floor f gives the gain law exponents within np {NP_RANGE}, nd {ND_RANGE}")
    return best


def fit_vsat(vin, vout, limit=VOUT_FIT):
    """OUT's compression at its working swing: vout = vsat tanh(g vin / vsat)
    fitted to the DC sweep's points with |vout| <= limit (the output's value
    at vin = 0 taken off), g by least squares in atanh for each vsat on
    VSAT_GRID, vsat by the least squares error in vout. Returns (vsat, g, rms
    error in V). Fails with fewer than 5 points, a sweep without vin = 0, or a
    best vsat at its grid's edge (no compression found)."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    zero = np.abs(vin) < 1e-9
    if not zero.any():
        raise BadInput("the DC sweep has no point at vin = 0")
    vout = vout - vout[zero][0]
    keep = np.abs(vout) <= limit
    vin, vout = vin[keep], vout[keep]
    if len(vin) < 5:
        raise BadInput(f"only {len(vin)} points of the DC sweep lie within {limit:g} V")
    best = None
    for vsat in VSAT_GRID:
        if np.max(np.abs(vout)) >= vsat:
            continue
        y = vsat * np.arctanh(vout / vsat)
        g = float(np.dot(vin, y) / np.dot(vin, vin))
        err = float(np.sqrt(np.mean((vsat * np.tanh(g * vin / vsat) - vout) ** 2)))
        if best is None or err < best[2]:
            best = (float(vsat), g, err)
    if best is None or best[0] in (VSAT_GRID[0], VSAT_GRID[-1]):
        raise BadInput("OUT's compression fit ends at its grid's edge")
    return best


def card(corner, values):
    """The model card, one parameter a line."""
    missing = [key for key in CARD if key not in values]
    if missing:
        raise BadInput(f"no value for {', '.join(missing)}")
    return "\n".join([f"* BADGE model card at {corner}, written by benches/model.py from the block decks",
                      f".model badge_vga_{corner} badge_vga"]
                     + [f"+ {key}={values[key]:.6g}" for key in CARD]) + "\n"


def worst_distance(model, whole):
    """Largest |model - whole| in dB over the x that both have; both are
    {x: gain_db} and must hold the same settings."""
    if sorted(model) != sorted(whole):
        raise BadInput("the model's and the transistors' settings differ")
    if not model:
        raise BadInput("no setting to compare")
    return max(abs(model[x] - whole[x]) for x in model)


def fit(core_text, out_text):
    """The card's values from the block decks' outputs, and the diagnostics."""
    stages = lines(core_text, "mcore", ("x", "s1_db", "s2_db"))
    poles = lines(core_text, "mpole", ("x", "s1_hz", "s2_hz"))
    trims = {round(t["x"], 3): t for t in lines(core_text, "mtrim", TRIM_FIELDS)}
    out = lines(out_text, "mout", ("gain_db", "pole_hz", "cm_v", "idd_a"))
    cmp_pole = lines(out_text, "mcmp", ("pole_hz",))
    dc = lines(out_text, "mdc", ("vin", "vout"))
    if len(out) != 1 or len(cmp_pole) != 1:
        raise BadInput("expected one mout and one mcmp line")
    if sorted(trims) != [-0.7, 0.7]:
        raise BadInput("expected mtrim lines at x = -0.7 and +0.7")
    xs = [s["x"] for s in stages]
    if len(poles) != 1 or abs(poles[0]["x"] - X_REF) > 1e-9:
        raise BadInput(f"expected one mpole line, at x = {X_REF}")
    if min(poles[0]["s1_hz"], poles[0]["s2_hz"]) <= 0:
        raise BadInput("a stage's pole is at or below 0 Hz")
    k1, np1, nd1, f1, rms1, max1 = fit_stage(xs, [s["s1_db"] for s in stages])
    k2, np2, nd2, f2, rms2, max2 = fit_stage(xs, [s["s2_db"] for s in stages])
    aout = 10 ** (out[0]["gain_db"] / 20)
    vsat, _, _ = fit_vsat([d["vin"] for d in dc], [d["vout"] for d in dc])
    if min(t["step_v"] for t in trims.values()) <= 0:
        raise BadInput("the trim step at S2's output is not positive: a higher code must raise outp - outm")
    xtr, ntr = trim_law(trims[-0.7], trims[0.7], f2)
    values = {
        "k1": k1, "np1": np1, "nd1": nd1, "f1": f1, "p1c": poles[0]["s1_hz"],
        "k2": k2, "np2": np2, "nd2": nd2, "f2": f2, "p2c": poles[0]["s2_hz"],
        "cmid": 31.5, "lsbc": trims[0.7]["step_v"], "ntr": ntr, "xtr": xtr,
        "aout": aout, "pout": out[0]["pole_hz"], "vsat": vsat, "vcmo": out[0]["cm_v"],
        "pcmp": cmp_pole[0]["pole_hz"], "voscmp": 0.0, "vos": 0.0,
        "idd": trims[0.7]["idd_a"] + out[0]["idd_a"],
    }
    blocks = {round(s["x"], 3): s["s1_db"] + s["s2_db"] + out[0]["gain_db"] for s in stages}
    diag = {"s1_fit_err_db": max1, "s2_fit_err_db": max2}
    return values, blocks, diag


def trim_law(low, high, f2):
    """(xtr, ntr) of the model's trim step from the mtrim lines at x = -0.7
    (low) and +0.7 (high). The trim reference current follows 1 + x + xtr
    (xtr = 0 for a reference drawn from Ib(1+x) alone, larger with a fixed
    part), so xtr = (0.3 - 1.7 r) / (r - 1) with r = itr(-0.7) / itr(+0.7).
    The step is that current over S2's diode and OUT's input, whose share
    follows ((0.3 + f2) / (1 - x + f2))^ntr: ntr is the logarithm of the
    steps' ratio over the currents' ratio, against that of the diodes'
    currents. A reference within FIXED_TOL of fixed gets xtr = XTR_FIXED.
    Fails on a current that is not positive or rises from x = +0.7 to -0.7,
    and on an xtr or ntr outside the model's ranges."""
    if min(low["itr_a"], high["itr_a"]) <= 0:
        raise BadInput("the trim reference current is not positive")
    ratio = low["itr_a"] / high["itr_a"]
    if ratio > 1 + FIXED_TOL:
        raise BadInput(f"the trim reference current rises from x = +0.7 to -0.7 (ratio {ratio:.4g})")
    xtr = XTR_FIXED if ratio > 1 - FIXED_TOL else (0.3 - 1.7 * ratio) / (ratio - 1)
    ntr = math.log(low["step_v"] / high["step_v"] / ratio) / math.log((0.3 + f2) / (1.7 + f2))
    if not XTR_RANGE[0] < xtr < XTR_RANGE[1]:
        raise BadInput(f"the trim current's law 1 + x + xtr gives xtr = {xtr:.3g}, outside {XTR_RANGE}")
    if not 0 <= ntr < 2:
        raise BadInput(f"the trim step's exponent {ntr:.3g} is outside [0, 2)")
    return xtr, ntr


def model_figures(points):
    """The model's range, smallest bandwidth and largest gain from its acpt
    points, and its law error (benches/law.py) where the range spans the
    central 20 dB over which the law is judged; else a note says why it is
    not printed (a broken circuit's model: the range row still judges it)."""
    xs, gains_db, bws = [p[0] for p in points], [p[1] for p in points], [p[2] for p in points]
    result = {"range_db": gains_db[-1] - gains_db[0], "bw_min_mhz": min(bws) / 1e6,
              "gain_max_db": max(gains_db)}
    try:
        result["law_err_db"] = law.law_error(xs, gains_db)[0]
    except BadInput as error:
        return result, f"model_law_err_db not printed: {error}"
    return result, None


def gains(text, tag):
    """{x: gain_db} from the acpt or mwhole lines."""
    if tag == "acpt":
        return {round(p[0], 3): p[1] for p in law.read_points(text)}
    return {round(p["x"], 3): p["gain_db"] for p in lines(text, tag, ("x", "gain_db"))}


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        (work / "core.sp").write_text(deck("core.sp", header, cells))
        core_text = ngspice(work / "core.sp")
        cm = {round(t["x"], 3): t["cm_v"] for t in lines(core_text, "mtrim", TRIM_FIELDS)}
        if 0.7 not in cm:
            raise BadInput("no mtrim line at x = +0.7")
        (work / "out.sp").write_text(deck("out.sp", header, cells, {"vin_cm": cm[0.7]}))
        values, blocks, diag = fit(core_text, ngspice(work / "out.sp"))
        (work / "badge_vga.mod").write_text(card(corner, values))
        vga = inline(DECKS / "vga.sp").replace("badge_vga_card", f"badge_vga_{corner}")
        (work / "vga.sp").write_text("\n".join([f"* vga.sp, for benches/model.py", f".include {header}",
                                                vga, ".end", ""]))
        points = law.read_points(ngspice(work / "vga.sp"))
        model, note = model_figures(points)
        model_gain = gains((work / "vga.log").read_text(), "acpt")
        (work / "whole.sp").write_text(deck("whole.sp", header, cells))
        whole = gains(ngspice(work / "whole.sp"), "mwhole")
        figures = {
            "err_db": worst_distance(model_gain, whole),
            "model_range_db": model["range_db"],
            "model_bw_min_mhz": model["bw_min_mhz"],
            "model_gain_max_db": model["gain_max_db"],
            "tr_range_db": whole[0.7] - whole[-0.7],
            "tr_gain_max_db": max(whole.values()),
            "blocks_err_db": worst_distance(blocks, whole),
        } | diag | ({"model_law_err_db": model["law_err_db"]} if "law_err_db" in model else {})
    except (OSError, BadInput, ValueError, KeyError) as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 1
    print("card: " + " ".join(f"{key}={values[key]:.4g}" for key in CARD))
    if note:
        print(note)
    for x in sorted(whole):
        print(f"gain x={x:+.2f} transistors={whole[x]:.3f} model={model_gain[x]:.3f} blocks={blocks[x]:.3f}")
    return emit_finite("model.py", figures)


if __name__ == "__main__":
    sys.exit(main())
