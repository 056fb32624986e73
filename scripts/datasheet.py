#!/usr/bin/env python3
"""Writes BADGE's datasheet (doc/datasheet.md) and its plots from one named
sign-off run and one run of the datasheet's curve benches.

    python3 scripts/datasheet.py --run-name "CI run of commit abc1234" \\
        --badge build/signoff/badge --core build/signoff/core \\
        --curves build/signoff/curves --out doc/datasheet.md --plots doc/plots

--badge and --core are the folders that `signoff run signoff/badge.toml` and
`signoff run signoff/core.toml` leave (spec/table.md, spec/values.csv and each
bench's run folders); --curves is the folder that `make datasheet-curves`
leaves (`signoff sim` of the benches curve_ac, curve_thd, curve_noise and
curve_cal at tt, and the file RUN that names its commit). It reads:
    rows and corners     --config (signoff/badge.toml and the locked limits it
                         includes) and --core-config (signoff/core.toml)
    figures and status   each run's spec/values.csv and spec/table.md
    gain and group delay spec/ac/<corner>/run.log ('acpt' lines, benches/law.py)
    the model            spec/model/<corner>/badge_vga.mod and run.log, and the
                         equations and parameters of model/badge_vga.va
    curves               the curve benches' run folders (ac_*.dat, run.log of
                         curve_thd and curve_noise, calsearch.dat)
    pins                 netlist/badge.spice's .subckt badge
    open items           signoff/pending
The sign-off run and the curves run must be of one commit, each made on a clean
tree: the SOURCE file that .ci/run writes beside the run's folders and the RUN
file of the curves each hold 'commit=HASH' and 'tree=clean|dirty' lines; a
dirty tree, two commits, or a run name that names another commit is refused
with an error that says which (review G5).
A section whose input is missing or garbled stops the script with a non-zero
exit that names the input: it never writes a blank. --draft writes such a
section as a plainly marked gap instead and puts DRAFT in the document's first
lines (for a look before the model bench exists; make datasheet-draft writes
it to build/, never to doc/).
"""
import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fourier  # noqa: E402
import law  # noqa: E402
from postlib import BadInput  # noqa: E402
sys.path.insert(0, str(ROOT / "scripts"))
import recal_sweep  # noqa: E402

PLOT_LIMIT_BYTES = 100_000
CURVE_BENCHES = {"ac": "curve_ac", "thd": "curve_thd", "noise": "curve_noise", "cal": "curve_cal"}
MODEL_FIGURES = ("err_db", "model_range_db", "tr_range_db", "model_law_err_db", "model_bw_min_mhz")
NOISE_TAGS = (("xm07", -0.7), ("x0", 0.0), ("x07", 0.7))
NOISE_BAND = "100 kHz to 150 MHz"
NOISE_SPOT = "10 MHz"

# What each bench simulates, for the Source column. A row whose bench is not
# here stops the script: a new bench must say what it runs on.
SOURCES = {
    "ac": "transistors, extracted core",
    "thd": "transistors, extracted core",
    "cal": "transistors, extracted core, logic in d_cosim",
    "power": "transistors, extracted core",
    "stab": "transistors, extracted core",
    "startup": "transistors, extracted core",
    "trim": "transistors, extracted core",
    "op": "transistors, extracted core",
    "comp": "schematic, badge_comp alone",
    "bias": "schematic, badge_bias alone",
    "model": "model against transistors (extracted core)",
    "logic": "RTL in Icarus, and through d_cosim around the model",
    "recal": "transistors, extracted core, logic in d_cosim",
    "recalx": "transistors, extracted core, logic in d_cosim",
    "flow": "gates, the kit's OpenROAD flow",
    "core_range": "extracted core alone",
    "badge_core": "drawn layout",
}

# The IP's pins (badge and its calibration logic), from the architecture's
# port table; checked against netlist/badge.spice's port list.
PINS = [
    ("vdd, vss", "supply", "1.7-1.9 V", "one supply"),
    ("inp, inm", "in", "CM 1.0 V +-50 mV; the calibration cancels the offset at a 1.0 V CM, and a CM away "
     "from it moves the offset with the part's offset before trim (at 1.05 V, slow and cold, a part can exceed 25 mV)",
     "signal input, from the anti-alias filter (benches: 100 ohm a side)"),
    ("outp, outm", "out", "CM = vocm", "signal output, to the ADC driver; outp - outm = +A(x) (inp - inm); 0.4 pF load each"),
    ("vocm", "in", "0.9 V", "output common-mode reference (benches: through 1 kohm); no DC load"),
    ("ctlp, ctln", "in", "CM 0.9 V, +-0.7 V differential", "gain control, x = (ctlp - ctln) / 1.0 V; x = +0.7 is the highest gain (benches: 1 kohm a pin)"),
    ("iref", "in", "20 uA into the pin", "bias reference, a bandgap voltage over a res_high_po resistor (follows 1/R of the kit's poly)"),
    ("en", "in", "1.8 V CMOS", "0 = logic reset and bias block off; the core's current is not cut (at cold corners it "
     "stays near its running value), so en = 0 is not a low-power state; a rising edge starts bias and calibration. "
     "Hold en low while the supply comes up, and raise it only once vdd is within 1.7-1.9 V and iref has settled. "
     "A calibration made while either is still rising does not hold the offset."),
    ("clk", "in", "20-25 MHz, 1.8 V CMOS", "calibration clock (20 MHz nominal)"),
    ("cal_done", "out", "1.8 V CMOS", "1 once the trim code is held; releases the chip's AGC"),
    ("recal", "in", "1.8 V CMOS", "a rising edge once calibrated starts a new calibration without dropping en"),
    ("force_en, force_code[5:0]", "in", "1.8 V CMOS", "test, or a code kept a gain band: while force_en is high the trim takes force_code; released, the held code returns"),
    ("code[5:0]", "out", "1.8 V CMOS", "read port: the trim code held (searched code during a search; the held code while forced)"),
]
INTERNAL = ["t0", "t1", "t2", "t3", "t4", "t5", "cal", "cmpen", "cmp", "bias_ok"]
LOGIC_PINS = ["cal_done", "recal", "force_en", "force_code[5:0]", "code[5:0]"]

DIAGRAM = """\
inp ─[INSW]─┬─[S1 NMOS pair / lvt PMOS diodes]─[S2 lvt PMOS pair / NMOS diodes]─┬─[OUT cascoded pair, poly RL, CMFB]─┬─ outp
inm ─[INSW]─┘   badge_gcn                        badge_gcp                      │   badge_out                         ├─ outm
                                                                     [TRIM 6-bit, CM-free]         [RC 15 MHz]─[StrongARM + SR latch]
ctlp,ctln ─[CTL: 2:1 dividers, degenerated pair: I0(1+x), I0(1-x)]─> S1, S2         badge_trim                badge_comp │ cmp
iref ─[BIAS: en, mirrors, 1.2 V and 1.0 V levels, bias_ok]─> every block                                                  ▼
clk, en ─────────────────────────────────────────> [CAL: successive-approximation search] ─> t0..t5, cal, cal_done"""

NOT_COVERED = [
    "Noise is a small-signal estimate from .noise at tt in signal mode: ngspice has no periodic noise analysis "
    "and its devices are silent in transient, so the comparator's decision noise during calibration is not simulated.",
    "Every block other than badge_core (S1, S2 and CTL) is simulated on its schematic, with junction areas and "
    "estimated wire loads: only badge_core is drawn and extracted (capacitance only, no resistance or inductance).",
    "Mismatch is {samples} fixed-seed samples a corner, in the rows that run samples: a spread, not a yield.",
    "The curves (AC responses, THD against amplitude, noise, the calibration search) are at tt only, without mismatch; "
    "the recalibration sweep is at tt only, with mismatch.",
    "Supply power is judged at tt only. Power-supply and common-mode rejection, input impedance, overload "
    "recovery and the settling of a gain step are not measured.",
    "The model is judged against the transistors on gain against x alone (model_agreement); no row judges its "
    "poles, limiting or offset terms.",
    "Crossings outside the five corners (poly opposite to the transistors: ss with low poly, ff with high) are run "
    "outside CI by make crossings and are not in this document.",
    "No ESD protection, pads or package are part of the IP; area is the drawn core's bounding box alone.",
    "A second output range (a long-range radar mode) is not built.",
]


class Missing(Exception):
    """A section's input is missing or garbled."""


# ---- readers -----------------------------------------------------------------

def read_config(path):
    """(rows, corners) of a configuration and the files it includes; each row gets
    'config' (the file's name attribute or stem)."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"configuration {path} is missing")
    data = tomllib.loads(path.read_text())
    rows, corners = [], []
    if "include" in data:
        inner_rows, inner_corners = read_config(ROOT / data["include"])
        rows += inner_rows
        corners += inner_corners
    rows += data.get("spec", [])
    corners += data.get("corner", [])
    return rows, corners


def read_values(spec):
    """{row: [(where, value, unit, netlist)]} from a run's spec/values.csv."""
    path = Path(spec, "values.csv")
    if not path.is_file():
        raise Missing(f"{path} is missing (no sign-off run there)")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise Missing(f"{path}: header is {reader.fieldnames}, not row,where,value,unit,netlist")
        for number, entry in enumerate(reader, 2):
            if None in entry or None in entry.values():
                raise Missing(f"{path}: line {number} has the wrong number of fields")
            try:
                value = float(entry["value"])
            except ValueError:
                raise Missing(f"{path}: line {number}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise Missing(f"{path}: line {number}: value {entry['value']!r} is not finite")
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    if not values:
        raise Missing(f"{path} holds no values")
    return values


def read_status(spec, rows):
    """{row name: status} from a run's spec/table.md, whose lines follow the rows' order."""
    path = Path(spec, "table.md")
    if not path.is_file():
        raise Missing(f"{path} is missing")
    lines = [line for line in path.read_text().strip().split("\n")[2:] if line.strip()]
    if len(lines) != len(rows):
        raise Missing(f"{path} has {len(lines)} rows, the configuration {len(rows)}")
    status = {}
    for row, line in zip(rows, lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if cells[0].replace("\\|", "|") != row.get("about", row["name"]):
            raise Missing(f"{path}: row {row['name']} is not where the table has it")
        status[row["name"]] = cells[-1]
    return status


def corner_of(where, corners):
    """The corner named first in a values.csv 'where' ('tt sample 3', 'ss_hot, sigma of 10
    samples', 'tt fclk=25000000.0 sample 1'), or None ('the bounding box of badge_core')."""
    first = where.split()[0].rstrip(",") if where.split() else ""
    return first if first in corners else None


def min_typ_max(entries, corners, typical="tt"):
    """(least, typ, greatest, how typ was found) over a row's entries [(where, value, ...)].
    typ is the value at the typical corner, the median where it has several (samples);
    None where it has none."""
    if not entries:
        raise Missing("a row has no values")
    values = [entry[1] for entry in entries]
    at_typical = [entry[1] for entry in entries if corner_of(entry[0], corners) == typical]
    if len(at_typical) == 1:
        typ, how = at_typical[0], typical
    elif at_typical:
        typ, how = statistics.median(at_typical), f"the median of {len(at_typical)} at {typical}"
    elif len(entries) == 1 and corner_of(entries[0][0], corners) is None:
        typ, how = values[0], entries[0][0]
    else:
        typ, how = None, f"not run at {typical}"
    return min(values), typ, max(values), how


def read_figures(text, source):
    """{name: [values]} of the 'name = number' lines of a log (a loop may print a
    name once a pass; need() takes only names printed with one value)."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        figures.setdefault(match[1], []).append(value)
    return figures


def need(figures, names, source):
    """{name: value} of the names asked for; fails when one is missing, printed with
    two values or not finite."""
    lost = [name for name in names if name not in figures]
    if lost:
        raise Missing(f"{source}: no figure {', '.join(lost)}")
    twice = [name for name in names if len(set(figures[name])) > 1]
    if twice:
        raise Missing(f"{source}: {', '.join(twice)} printed twice with different values")
    bad = [name for name in names if not math.isfinite(figures[name][0])]
    if bad:
        raise Missing(f"{source}: figure {', '.join(bad)} is not finite")
    return {name: figures[name][0] for name in names}


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path} is missing ({what})")
    return path.read_text(errors="replace")


def read_ac_points(badge, corners):
    """{corner: [(x, gain_db, bw_hz, gd50_ns)]} from the ac bench's logs."""
    points = {}
    for corner in corners:
        path = Path(badge, "spec", "ac", corner, "run.log")
        try:
            points[corner] = law.read_points(read_text(path, "the ac bench at this corner"))
        except BadInput as error:
            raise Missing(f"{path}: {error}") from None
    return points


def read_model_card(text, corner, source):
    """{parameter: value} of a card '.model badge_vga_<corner> badge_vga' with one
    '+ name=value' line a parameter."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.strip().startswith("*")]
    if not lines:
        raise Missing(f"{source}: empty model card")
    head = lines[0].split()
    if len(head) != 3 or head[0].lower() != ".model" or head[1] != f"badge_vga_{corner}" or head[2] != "badge_vga":
        raise Missing(f"{source}: first line is {lines[0]!r}, not '.model badge_vga_{corner} badge_vga'")
    params = {}
    for line in lines[1:]:
        match = re.match(r"^\+\s*([A-Za-z_]\w*)\s*=\s*(\S+)$", line)
        if not match:
            raise Missing(f"{source}: line {line!r} is not '+ name=value'")
        try:
            value = float(match[2])
        except ValueError:
            raise Missing(f"{source}: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise Missing(f"{source}: {match[1]} is not finite")
        if match[1] in params:
            raise Missing(f"{source}: {match[1]} is set twice")
        params[match[1]] = value
    if not params:
        raise Missing(f"{source}: the card sets no parameter")
    return params


def read_model_source(path):
    """(equation lines, note, [(name, default, comment)]) of model/badge_vga.va: the
    equations are the header's indented lines after 'Signal path', the note the
    unindented comment lines after them up to the first blank comment line, the
    parameters its 'parameter real' lines."""
    text = read_text(path, "the model's source")
    lines = text.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.startswith("// Signal path"))
    except StopIteration:
        raise Missing(f"{path}: no '// Signal path' header") from None
    equations, notes = [], []
    for line in lines[start + 1:]:
        if not line.startswith("//") or not line[2:].strip():
            break
        if line.startswith("//  ") and not notes:
            equations.append(line[3:])
        else:
            notes.append(line[2:].strip())
    if not equations:
        raise Missing(f"{path}: the 'Signal path' header holds no equation")
    params = []
    for match in re.finditer(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)[^;]*;\s*(?://\s*(.*))?$", text, re.M):
        params.append((match[1], float(match[2]), (match[3] or "").strip()))
    if not params:
        raise Missing(f"{path}: no 'parameter real' line")
    return equations, " ".join(notes), params


def read_model(badge, corners, known):
    """{corner: (card parameters, figures)} from the model bench's run folders."""
    model = {}
    for corner in corners:
        folder = Path(badge, "spec", "model", corner)
        card = folder / "badge_vga.mod"
        params = read_model_card(read_text(card, "the model bench's card at this corner"), corner, card)
        stray = sorted(set(params) - set(known))
        if stray:
            raise Missing(f"{card}: {', '.join(stray)} is not a parameter of model/badge_vga.va")
        # a command bench's output is command.log (a deck's is run.log)
        log = folder / "command.log"
        if not log.is_file() and (folder / "run.log").is_file():
            log = folder / "run.log"
        figures = need(read_figures(read_text(log, "the model bench's log"), log), MODEL_FIGURES, log)
        model[corner] = (params, figures)
    return model


POWER_FIGURES = ("power_xm07_mw", "power_x0_mw", "power_x07_mw", "power_worst_x")


def read_power(badge):
    """{figure: value} of the power bench at tt (its post script's log): the
    power at x = -0.7, 0 and +0.7 and the x of the worst, which the row holds."""
    log = Path(badge, "spec", "power", "tt", "post.log")
    return need(read_figures(read_text(log, "the power bench's post script at tt"), log), POWER_FIGURES, log)


def read_dat(path, columns):
    """{column: [values]} of a wrdata file written with wr_singlescale and wr_vecnames."""
    text = read_text(path, "a curve bench's data")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != columns:
        raise Missing(f"{path}: header is {lines[0] if lines else 'missing'}, not {' '.join(columns)}")
    data = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(columns):
            raise Missing(f"{path}: line {number} has {len(fields)} fields, not {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise Missing(f"{path}: line {number} is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise Missing(f"{path}: line {number} is not finite")
        for name, value in zip(columns, values):
            data[name].append(value)
    if len(lines) < 3:
        raise Missing(f"{path}: fewer than two points")
    return data


def curve_folder(curves, key):
    return Path(curves, "spec", CURVE_BENCHES[key], "tt")


def read_curve_ac(curves):
    """{tag: data} of curve_ac, with its printed gains and bandwidths."""
    folder = curve_folder(curves, "ac")
    log = folder / "run.log"
    figures = read_figures(read_text(log, "curve_ac's log"), log)
    names = [f"{kind}_{tag}_{unit}" for tag, _ in NOISE_TAGS for kind, unit in (("gain", "db"), ("bw", "mhz"))]
    figures = need(figures, names, log)
    data = {tag: read_dat(folder / f"ac_{tag}.dat", ["frequency", "gain_db", "phase_deg"]) for tag, _ in NOISE_TAGS}
    return data, figures


def read_thd_curve(text, source):
    """[(vout_ppd, thd_pct, target_ppd)] from curve_thd's log: each 'thdamp' line and
    the fourier block after it (read by benches/fourier.py's parser)."""
    marks = list(re.finditer(r"^thdamp\s+(.*)$", text, re.M))
    if len(marks) < 3:
        raise Missing(f"{source}: {len(marks)} 'thdamp' lines, at least 3 are needed")
    points = []
    for k, mark in enumerate(marks):
        pairs = dict(part.split("=", 1) for part in mark[1].split() if "=" in part)
        try:
            target, vout = float(pairs["target_ppd"]), float(pairs["vout_ppd"])
        except (KeyError, ValueError):
            raise Missing(f"{source}: garbled line {mark[0]!r}") from None
        segment = text[mark.end():(marks[k + 1].start() if k + 1 < len(marks) else len(text))]
        found = fourier.blocks(segment)
        if len(found) != 1:
            raise Missing(f"{source}: {len(found)} fourier blocks after {mark[0]!r}, not one")
        (name, block), = found.items()
        try:
            thd = fourier.parse_block(block, name)["thd"]
        except BadInput as error:
            raise Missing(f"{source}: {error}") from None
        if not (math.isfinite(vout) and vout > 0):
            raise Missing(f"{source}: output amplitude {vout} is not positive")
        points.append((vout, thd, target))
    return points


def read_noise(text, source):
    """{tag: {in_nv, out_nv, in_uv, out_uv}} and the poly check's ratio from curve_noise's log."""
    figures = read_figures(text, source)
    names = ["poly_noise_ratio"] + [f"{side}_{tag}_{unit}" for tag, _ in NOISE_TAGS
                                    for side in ("in", "out") for unit in ("nv", "uv")]
    figures = need(figures, names, source)
    ratio = figures["poly_noise_ratio"]
    if not 0.9 <= ratio <= 1.1:
        raise Missing(f"{source}: poly_noise_ratio = {ratio:g}: the kit's poly resistors do not make "
                      "their 4kTR noise in .noise, so the noise figures are not trusted")
    for name in names[1:]:
        if figures[name] <= 0:
            raise Missing(f"{source}: {name} = {figures[name]:g} is not positive")
    return {tag: {key: figures[f"{key.split('_')[0]}_{tag}_{key.split('_')[1]}"]
                  for key in ("in_nv", "out_nv", "in_uv", "out_uv")} for tag, _ in NOISE_TAGS}, ratio


def read_cal_curve(curves):
    folder = curve_folder(curves, "cal")
    log = folder / "run.log"
    figures = need(read_figures(read_text(log, "curve_cal's log"), log), ["done_us", "offset_mv", "code"], log)
    data = read_dat(folder / "calsearch.dat", ["time", "vd_mv", "code", "cal_v", "cal_done_v"])
    return data, figures


def read_curves_name(curves):
    """The curves run's name: the first line of RUN (make datasheet-curves)."""
    path = Path(curves, "RUN")
    text = read_text(path, "the curves run's name, written by make datasheet-curves").strip()
    if not text:
        raise Missing(f"{path} is empty")
    return text.splitlines()[0].strip()


def read_source(path, what):
    """(commit, tree) from a file of 'commit=HASH' and 'tree=clean|dirty' lines: RUN
    of make datasheet-curves, SOURCE of .ci/run beside a sign-off run's folders."""
    text = read_text(path, what)
    found = dict(re.findall(r"^(commit|tree)=(\S*)\s*$", text, re.M))
    commit, tree = found.get("commit", ""), found.get("tree", "")
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise Missing(f"{path}: no 'commit=' line with a whole commit hash")
    if tree not in ("clean", "dirty"):
        raise Missing(f"{path}: no 'tree=clean' or 'tree=dirty' line")
    return commit, tree


def check_one_source(run_source, curves_source, run_name):
    """The sign-off run and the curves run must come from one clean commit, the one
    the run's name names (if it names one): else the document could not be rebuilt."""
    (run_commit, run_tree), (curves_commit, curves_tree) = run_source, curves_source
    if run_tree != "clean":
        raise Missing(f"the sign-off run was made on a dirty tree (commit {run_commit[:7]} with uncommitted "
                      "changes): run it again from a clean checkout")
    if curves_tree != "clean":
        raise Missing(f"the curves run was made on a dirty tree (commit {curves_commit[:7]} with uncommitted "
                      "changes): run make datasheet-curves again from a clean checkout")
    if curves_commit != run_commit:
        raise Missing(f"the curves run is of commit {curves_commit[:7]}, the sign-off run of commit "
                      f"{run_commit[:7]}: run make datasheet-curves on the sign-off run's commit")
    for word in re.findall(r"\b[0-9a-f]{7,40}\b", run_name):
        if not run_commit.startswith(word):
            raise Missing(f"the run name '{run_name}' names commit {word}, but the sign-off run is of commit "
                          f"{run_commit[:7]}")


def read_ports(netlist):
    text = read_text(netlist, "the analog top")
    match = re.search(r"^\.subckt\s+badge\s+(.*)$", text, re.M)
    if not match:
        raise Missing(f"{netlist}: no '.subckt badge' line")
    return match[1].split()


def check_pins(ports):
    """The pin table's names, the internal nets and the logic's pins against badge's ports."""
    named = [name.strip() for names, *_ in PINS for name in names.split(",")]
    expected = sorted(set(named) - set(LOGIC_PINS) | set(INTERNAL))
    if sorted(ports) != expected:
        raise Missing(f"netlist/badge.spice's ports {' '.join(ports)} differ from the datasheet's pin table "
                      f"and internal nets ({' '.join(expected)})")


def read_pending(path):
    rows = []
    for line in read_text(path, "the open items").splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


# ---- formatting ----------------------------------------------------------------

def fmt(value, digits=4):
    if value is None:
        return "-"
    if value == 0:
        return "0"
    text = f"{float(f'{value:.{digits}g}'):g}"
    return text.replace("e+0", "e").replace("e-0", "e-").replace("e+", "e")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {fmt(row['min'])}")
    if "max" in row:
        parts.append(f"<= {fmt(row['max'])}")
    text = ", ".join(parts) if parts else "none (reported)"
    return text + (" (stretch)" if row.get("stretch") and parts else "")


def bench_of(row):
    return row["figure"].split(".")[0]


def source_of(row):
    bench = bench_of(row)
    if bench not in SOURCES:
        raise Missing(f"row {row['name']}: bench {bench} is not in the datasheet's SOURCES table")
    return SOURCES[bench]


def over_text(entries, corners):
    used = sorted({corner_of(entry[0], corners) for entry in entries} - {None}, key=corners.index)
    samples = sum(bool(re.search(r"\bsample \d+$", entry[0])) for entry in entries)
    text = ", ".join(used) if used else "-"
    if samples:
        text += f"; {samples} samples"
    return text


# ---- plots ---------------------------------------------------------------------

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(fig, path, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.text(0.01, 0.01, textwrap.fill(source, 130), fontsize=6, color="0.35")
    fig.savefig(path, dpi=100, metadata={"Software": None,
                                         "Description": f"Generated by scripts/datasheet.py; {source}"})
    import matplotlib.pyplot as plt
    plt.close(fig)
    size = path.stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise Missing(f"{path} is {size} bytes, over the {PLOT_LIMIT_BYTES} a plot may take")
    return size


def plot_gain(points, corners, path, source):
    plt = plotting()
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in corners:
        xs, gains = [p[0] for p in points[corner]], [p[1] for p in points[corner]]
        chosen, (slope, offset) = law.central_fit(xs, gains)
        line = ax.plot(xs, gains, "o", ms=3, label=f"{corner}")[0]
        cx = [c[0] for c in chosen]
        ax.plot([min(cx), max(cx)], [slope * min(cx) + offset, slope * max(cx) + offset], "-",
                color=line.get_color(), lw=1, label=f"{corner} fit, {slope:.1f} dB/unit x")
    ax.set_xlabel("x = (ctlp - ctln) / 1.0 V")
    ax.set_ylabel("gain at 1 MHz (dB)")
    ax.set_title("Gain against x, and the line fitted over the central 20 dB")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return save(fig, path, source)


def plot_group_delay(points, corners, path, source):
    plt = plotting()
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for corner in corners:
        ax.plot([p[0] for p in points[corner]], [p[3] for p in points[corner]], "-o", ms=2.5, lw=1, label=corner)
    ax.set_xlabel("x")
    ax.set_ylabel("group delay at 50 MHz (ns)")
    ax.set_title("Group delay against x")
    ax.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return save(fig, path, source)


def plot_ac(data, path, source):
    plt = plotting()
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for tag, x in NOISE_TAGS:
        ax.semilogx(data[tag]["frequency"], data[tag]["gain_db"], lw=1.2, label=f"x = {x:+.1f}" if x else "x = 0")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("(outp - outm) / (inp - inm) (dB)")
    ax.set_title("AC response at x = -0.7, 0 and +0.7")
    ax.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return save(fig, path, source)


def plot_thd(points, path, source):
    plt = plotting()
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.semilogy([p[0] for p in points], [p[1] for p in points], "-o", ms=3, lw=1.2, label="THD, x = +0.7, 20 MHz")
    ax.axhline(1.0, color="r", lw=0.8, ls="--", label="limit 1 % at 0.8 Vppd")
    ax.axvline(0.8, color="0.5", lw=0.8, ls=":")
    ax.set_xlabel("output amplitude (V peak-to-peak differential)")
    ax.set_ylabel("THD (%)")
    ax.set_title("THD against output amplitude at maximum gain")
    ax.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return save(fig, path, source)


def plot_cal(data, path, source):
    plt = plotting()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    step = max(1, len(data["time"]) // 6000)
    t = [value * 1e6 for value in data["time"][::step]]
    top.plot(t, data["vd_mv"][::step], lw=0.7)
    top.set_ylabel("outp - outm (mV)")
    top.set_ylim(-450, 450)
    top.set_title("Calibration: output and trim code from enable (en at 0.1 us)")
    bottom.step(t, data["code"][::step], where="post", lw=1, label="trim code")
    bottom.plot(t, [63 * v / max(max(data["cal_done_v"]), 1e-9) for v in data["cal_done_v"][::step]],
                lw=0.8, ls="--", label="cal_done (scaled)")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-2, 66)
    bottom.legend(fontsize=7, loc="center left")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return save(fig, path, source)


# ---- the document ------------------------------------------------------------------

class Document:
    def __init__(self, draft):
        self.draft = draft
        self.parts = []
        self.gaps = []

    def section(self, title, build):
        """build() returns the section's text; a Missing input stops the script, or in a
        draft becomes a marked gap."""
        try:
            body = build()
        except Missing as error:
            if not self.draft:
                raise Missing(f"section '{title}': {error}") from None
            self.gaps.append(f"{title}: {error}")
            body = f"**NOT GENERATED in this draft: {error}**\n"
        self.parts.append(f"## {title}\n\n{body.rstrip()}\n")


def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--run-name", required=True, help="the sign-off run, e.g. 'CI run of commit abc1234'")
    parser.add_argument("--badge", required=True, help="signoff run folder of signoff/badge.toml")
    parser.add_argument("--core", required=True, help="signoff run folder of signoff/core.toml")
    parser.add_argument("--curves", required=True, help="folder of make datasheet-curves")
    parser.add_argument("--run-source", help="the sign-off run's SOURCE file (commit= and tree= lines; "
                        "default: SOURCE beside the --badge folder, as .ci/run writes it)")
    parser.add_argument("--config", default="signoff/badge.toml")
    parser.add_argument("--core-config", default="signoff/core.toml")
    parser.add_argument("--model-source", default="model/badge_vga.va")
    parser.add_argument("--netlist", default="netlist/badge.spice")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--core-png", default="doc/badge_core.png")
    parser.add_argument("--recal-sweep", default="doc/recal_sweep.csv",
                        help="the recalibration sweep's summary (scripts/recal_sweep.py; doc/recal_sweep.md)")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--draft", action="store_true", help="write missing sections as marked gaps")
    args = parser.parse_args(argv)
    try:
        text, gaps, sizes = build(args)
    except Missing as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for name, size in sizes.items():
        print(f"datasheet.py: {name}: {size} bytes")
    for gap in gaps:
        print(f"datasheet.py: DRAFT gap: {gap}", file=sys.stderr)
    print(f"datasheet.py: wrote {out}" + (f" (DRAFT, {len(gaps)} sections missing)" if args.draft else ""))
    return 0


def build(args):
    for folder, what in ((args.badge, "--badge"), (args.core, "--core")):
        if not Path(folder).is_dir():
            raise Missing(f"{what} folder {folder} is missing")
    run_source_path = Path(args.run_source) if args.run_source else Path(args.badge).parent / "SOURCE"
    try:
        check_one_source(read_source(run_source_path, "the sign-off run's source, written by .ci/run"),
                         read_source(Path(args.curves, "RUN"), "the curves run's name, written by "
                                     "make datasheet-curves"), args.run_name)
    except Missing as error:
        if not args.draft:
            raise Missing(f"refused: {error}") from None
        print(f"datasheet.py: DRAFT: not from one clean commit: {error}", file=sys.stderr)
    rows, corner_defs = read_config(args.config)
    core_rows, _ = read_config(args.core_config)
    corners = [corner["name"] for corner in corner_defs]
    if "tt" not in corners:
        raise Missing(f"{args.config}: no corner tt")
    badge_spec, core_spec = Path(args.badge, "spec"), Path(args.core, "spec")
    out_dir = Path(args.out).parent
    plots = Path(args.plots)
    link = lambda path: Path(path).resolve().relative_to(out_dir.resolve()).as_posix() \
        if Path(path).resolve().is_relative_to(out_dir.resolve()) else Path(path).resolve().as_posix()
    run = args.run_name
    doc = Document(args.draft)
    sizes = {}
    cache = {}

    def values():
        if "values" not in cache:
            cache["values"] = (read_values(badge_spec), read_status(badge_spec, rows),
                               read_values(core_spec), read_status(core_spec, core_rows))
        return cache["values"]

    def ac_points():
        if "ac" not in cache:
            cache["ac"] = read_ac_points(args.badge, corners)
        return cache["ac"]

    def curves_name():
        if "curves" not in cache:
            cache["curves"] = read_curves_name(args.curves)
        return cache["curves"]

    # -- what BADGE is
    def intro():
        return (
            "BADGE is a self-calibrating variable-gain amplifier IP for SKY130 (1.8 V devices), for the baseband "
            "receive chain of an automotive short-range FMCW radar: it sits between the mixer's anti-alias filter "
            "and the ADC driver, under the chip's AGC loop. Its gain follows an exponential law in the differential "
            "control voltage over at least 24 dB, with at least 150 MHz of bandwidth at every setting, and at "
            "power-up, with its inputs shorted, it cancels its own output offset by a 6-bit trim found by a "
            "successive-approximation search before it releases the AGC (cal_done).\n\n"
            "The gain comes from MOS devices alone: a control current x*I0 steers the tail currents of a "
            "differential pair and of its diode-connected load pair, so each stage's gain gm(pair)/gm(diode) "
            "follows sqrt((1+x)/(1-x)) in square law (steeper in moderate inversion). Two such stages are "
            "cascaded, the second a flipped mirror of the first, followed by a fixed-gain output stage with poly "
            "loads and common-mode feedback. Supply 1.7-1.9 V, -40 to 125 C.\n")
    doc.section("What BADGE is", intro)

    def diagram():
        core_png = Path(args.core_png)
        if not core_png.is_file():
            raise Missing(f"{core_png} is missing (make layout-png)")
        return (f"```\n{DIAGRAM}\n```\n\n"
                "badge_core (S1, S2 and CTL) is the drawn block; every other block is a schematic.\n\n"
                f"![badge_core as drawn]({link(core_png)})\n\n"
                "*badge_core as drawn (layout/badge_core.py; make layout-png).*\n")
    doc.section("Block diagram", diagram)

    def pins():
        check_pins(read_ports(ROOT / args.netlist if not Path(args.netlist).is_absolute() else args.netlist))
        return (table(["pin", "direction", "level", "function"], PINS) +
                "\nBetween badge and its calibration logic (not pins of the IP): " + ", ".join(INTERNAL) + ".\n")
    doc.section("Pins", pins)

    def corners_section():
        out = []
        for corner in corner_defs:
            poly = {"high": "high", "low": "low"}.get(corner.get("res", ""), "typical")
            out.append([corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C", poly])
        return (table(["corner", "transistors", "supply", "temperature", "poly resistance, capacitance"], out) +
                "\nEvery figure below names where it comes from: the sign-off run "
                f"**{run}** (configuration badge: the whole IP with badge_core as Magic's extraction of its "
                "drawn layout, capacitance only, and every other block on its schematic; configuration core: "
                "the drawn core alone), or the curves run named with the curves.\n")
    doc.section("Corners", corners_section)

    # -- electrical characteristics
    def characteristics():
        badge_values, badge_status, core_values, core_status = values()
        points = ac_points()
        out, notes = [], []
        for config, config_rows, config_values, config_status in (
                ("badge", rows, badge_values, badge_status), ("core", core_rows, core_values, core_status)):
            for row in config_rows:
                if bench_of(row) in ("logic", "flow"):
                    continue
                entries = config_values.get(row["name"], [])
                if not entries:
                    why = f"row {row['name']} has no values in the run's values.csv ({config_status[row['name']]})"
                    if not args.draft:
                        raise Missing(why)
                    doc.gaps.append(f"Electrical characteristics: {why}")
                    out.append([f"{row['name']}: {row.get('about', '')}", "**NOT MEASURED in this run**", "", "",
                                limit_text(row), row.get("unit", ""), "", f"{source_of(row)} [{config}]",
                                config_status[row["name"]]])
                    continue
                low, typ, high, how = min_typ_max(entries, corners)
                if how != "tt":
                    notes.append((row["name"], how))
                out.append([f"{row['name']}: {row.get('about', '')}", fmt(low), fmt(typ), fmt(high),
                            limit_text(row), row.get("unit", ""), over_text(entries, corners),
                            f"{source_of(row)} [{config}]", config_status[row["name"]]])
        # figures of the ac bench that no row holds
        for label, pick, unit in (
                ("Gain at x = +0.7, 1 MHz", lambda p: max(p, key=lambda q: q[0])[1], "dB"),
                ("Gain at x = -0.7, 1 MHz", lambda p: min(p, key=lambda q: q[0])[1], "dB"),
                ("Slope of the fitted line (central 20 dB)",
                 lambda p: law.central_fit([q[0] for q in p], [q[1] for q in p])[1][0], "dB per unit x"),
                ("-3 dB bandwidth at x = +0.7", lambda p: max(p, key=lambda q: q[0])[2] / 1e6, "MHz"),
                ("-3 dB bandwidth at x = -0.7", lambda p: min(p, key=lambda q: q[0])[2] / 1e6, "MHz")):
            entries = [(corner, pick(points[corner])) for corner in corners]
            low, typ, high, _ = min_typ_max(entries, corners)
            out.append([label + " (ac bench's settings, no row)", fmt(low), fmt(typ), fmt(high), "none", unit,
                        ", ".join(corners), f"{SOURCES['ac']} [badge]", "measured"])
        text = table(["characteristic (row: its words)", "min", "typ", "max", "limit", "unit", "over",
                      "source [configuration]", "sign-off status"], out)
        text += (f"\nAll from the sign-off run **{run}**; [badge] is its run of signoff/badge.toml, [core] of "
                 "signoff/core.toml. min and max are over every corner (and mismatch sample) that the row "
                 "runs; typ is the value at tt. signoff's status says \"on the schematic\" for every badge row "
                 "because the blocks other than badge_core are schematics; the core in those benches is the "
                 "extracted one.\n")
        power = read_power(args.badge)
        text += (f"\nSupply power (row power) is the worst of three gain settings at tt: "
                 f"{fmt(power['power_xm07_mw'], 4)} mW at x = -0.7, {fmt(power['power_x0_mw'], 4)} mW at x = 0 and "
                 f"{fmt(power['power_x07_mw'], 4)} mW at x = +0.7 (power bench); the worst lies at "
                 f"x = {power['power_worst_x']:+.1f}.\n")
        grouped = {}
        for name, how in notes:
            grouped.setdefault(how, []).append(name)
        for how, names in grouped.items():
            text += f"\n- typ is {how}: {', '.join(names)}"
        text += "\n" if grouped else ""
        badge_values, badge_status = values()[0], values()[1]
        logic = [[row["name"], row.get("about", ""), fmt(min_typ_max(badge_values[row["name"]], corners)[2]),
                  limit_text(row), row.get("unit", ""), f"{source_of(row)}", badge_status[row["name"]]]
                 for row in rows if bench_of(row) in ("logic", "flow") and badge_values.get(row["name"])]
        lost = [row["name"] for row in rows if bench_of(row) in ("logic", "flow") and not badge_values.get(row["name"])]
        if lost:
            raise Missing(f"rows {', '.join(lost)} have no values in the run's values.csv")
        text += "\nThe calibration logic (no process corner bears on these):\n\n"
        text += table(["row", "what", "figure", "limit", "unit", "source", "sign-off status"], logic)
        return text
    doc.section("Electrical characteristics", characteristics)

    # -- the model
    def model():
        equations, note, params = read_model_source(ROOT / args.model_source)
        cards = read_model(args.badge, corners, [name for name, _, _ in params])
        text = (f"The Verilog-A model (model/badge_vga.va, compiled by OpenVAF). Its equations, quoted from the "
                "header of model/badge_vga.va:\n\n```\n" + "\n".join(equations) + "\n```\n\n" +
                (f"From the same header: {note}\n\n" if note else ""))
        text += (f"Parameters at each corner, from the model bench's cards (spec/model/<corner>/badge_vga.mod of "
                 f"the sign-off run **{run}**); a parameter that a card does not set keeps its default, "
                 "shown in italics:\n\n")
        out = []
        for name, default, comment in params:
            cells = []
            for corner in corners:
                card = cards[corner][0]
                cells.append(fmt(card[name], 5) if name in card else f"*{fmt(default, 5)}*")
            out.append([name] + cells + [fmt(default, 5), comment])
        text += table(["parameter"] + corners + ["default", "unit, and the block bench that sets it"], out)
        out = []
        for label, key, unit in (("largest |model - transistors| gain over x = -0.7..0.7 (model_agreement)",
                                  "err_db", "dB"),
                                 ("model's gain range", "model_range_db", "dB"),
                                 ("transistors' gain range", "tr_range_db", "dB"),
                                 ("model's law error", "model_law_err_db", "dB"),
                                 ("model's smallest -3 dB bandwidth", "model_bw_min_mhz", "MHz")):
            out.append([label] + [fmt(cards[corner][1][key]) for corner in corners] + [unit])
        text += "\nThe model against the transistors (model bench, same run):\n\n"
        text += table(["figure"] + corners + ["unit"], out)
        return text
    doc.section("Model", model)

    def sample_spreads(badge_values, names):
        """[(corner, [the mismatch samples' values of each row, or None where
        the row leaves the corner out])] over the run's corners. A row runs at
        the corners it lists (all of them where it lists none); a listed corner
        with no sample is a missing input. Cases with parameters of their own
        ("tt fclk=... sample 1") are not the row's samples."""
        row_corners = {row["name"]: row.get("corners", corners) for row in rows}
        out = []
        for corner in corners:
            spreads = []
            for name in names:
                vals = [entry[1] for entry in badge_values[name]
                        if corner_of(entry[0], corners) == corner and "sample" in entry[0]
                        and len(entry[0].split()) == 3]
                if not vals and corner in row_corners.get(name, corners):
                    raise Missing(f"row {name} has no mismatch sample at {corner}")
                spreads.append(vals or None)
            out.append((corner, spreads))
        return out

    # -- offset
    def offset():
        badge_values, _, _, _ = values()
        names = {"offset_before_trim": "before trim", "offset": "after calibration, x = +0.7",
                 "offset_x0": "after calibration, x = 0", "offset_xm07": "after calibration, x = -0.7"}
        for name in names:
            if not badge_values.get(name):
                raise Missing(f"row {name} has no values in the run's values.csv")
        # A row runs at the corners it lists (all of them where it lists none):
        # a corner it leaves out is printed as not run; a listed corner with no
        # sample is a missing input.
        out = []
        for corner, spreads in sample_spreads(badge_values, names):
            cells = [corner]
            counts = []
            for vals in spreads:
                if vals is None:
                    cells.append("not run at this corner")
                    continue
                counts.append(len(vals))
                cells.append(f"{fmt(min(vals), 3)} / {fmt(statistics.median(vals), 3)} / {fmt(max(vals), 3)}")
            cells.append(str(max(counts)) if counts else "0")
            out.append(cells)
        row_limit = next((row for row in rows if row["name"] == "offset"), {})
        text = ("Magnitude of the output offset, outp - outm, in mV: least / median / greatest over the fixed-seed "
                "mismatch samples at each corner (cal bench: the whole IP from enable, with the calibration logic "
                "in d_cosim; transistors, extracted core). Calibration runs at x = +0.7 with the inputs shorted; "
                "the code it leaves is held at x = 0 and -0.7. The code cancels the offset at the temperature and "
                "supply where the calibration ran. It does not hold the offset within 25 mV while either moves "
                "afterwards, so the chip requests a recalibration (recal) after such a change, as after an AGC "
                "step. The limit after calibration is "
                f"{limit_text(row_limit)} mV at x = +0.7. Sign-off run **{run}**.\n\n")
        text += table(["corner"] + list(names.values()) + ["samples"], out)
        return text
    doc.section("Offset before and after calibration", offset)

    # -- the offset held at the gain in use
    def recalibration():
        badge_values, _, _, _ = values()
        names = {"offset_recal_x0": "after a recalibration at x = 0",
                 "offset_recal_xm07": "after a recalibration at x = -0.7"}
        configured = {row["name"] for row in rows}
        for name in names:
            if name not in configured:
                raise Missing(f"row {name} is not in {args.config}")
        for name in list(names) + ["offset_x0", "offset_xm07", "recal_time"]:
            if not badge_values.get(name):
                raise Missing(f"row {name} has no values in the run's values.csv")
        out = []
        for corner, spreads in sample_spreads(badge_values, names):
            out.append([corner] + ["not run at this corner" if vals is None else
                                   f"{fmt(min(vals), 3)} / {fmt(statistics.median(vals), 3)} / {fmt(max(vals), 3)} "
                                   f"({len(vals)})" for vals in spreads])
        worst_fixed = {name: fmt(max(entry[1] for entry in badge_values[name]), 3)
                       for name in ("offset_x0", "offset_xm07")}
        try:
            sweep_run, sweep_samples, sweep = recal_sweep.read_csv(args.recal_sweep)
        except recal_sweep.BadInput as error:
            raise Missing(str(error)) from None
        recal_time = (f"; {fmt(max(entry[1] for entry in badge_values['recal_time']), 4)} us at 20 MHz in this "
                      "run (row recal_time, worst over its corners)")
        text = (
            "The output offset against x has three parts with different laws: one referred to the input (it follows "
            "the whole gain), one referred to S1's output (it follows S2's and OUT's gain) and one that does not "
            "follow x. The code that a calibration finds cancels their sum at one gain only")
        text += (f": with the power-up code (made at x = +0.7) the offset reaches {worst_fixed['offset_x0']} mV "
                 f"at x = 0 and {worst_fixed['offset_xm07']} mV at x = -0.7 in this run (rows offset_x0 and "
                 "offset_xm07, recorded out of reach)")
        text += (
            ". The chip therefore holds the offset at the gain in use, in one of two ways.\n\n"
            "**Recalibration after an AGC step.** Once the AGC has set x (between chirps), the chip raises recal "
            "with en kept high. Its rising edge passes a two-flop synchroniser; the logic then drops cal_done, raises "
            "cal (the IP opens inp and inm and ties S1's gates to its own 1.0 V level: the signal path is "
            "interrupted), waits 16 clock cycles for the output to settle at the new gain, runs the 6-step search "
            "at that gain and raises cal_done with the new code: about 31 clock cycles from recal by the logic's "
            "count (1.55 us at 20 MHz, 1.24 us at 25 MHz)" + recal_time + ". A rising edge during a calibration is "
            "ignored; recal must fall "
            "and rise again for the next one. Output offset (mV, magnitude) after a recalibration at the gain where "
            "it is read, least / median / greatest over the fixed-seed mismatch samples (their number in brackets) "
            "at each corner that the rows run (bench recalx: the power-up calibration at x = +0.7, then x = 0 and a "
            "recalibration, then x = -0.7 and another; transistors, extracted core, logic in d_cosim; limit 25 mV; "
            f"sign-off run **{run}**):\n\n")
        text += table(["corner"] + list(names.values()), out)
        text += (
            "\n**Codes kept per gain band.** The read port code[5:0] gives the held code while cal_done is high. "
            "A chip that recalibrates once at the centre of each gain band can store the codes and drive the one of "
            "the band in use through force_en and force_code[5:0] (set force_code a clock period before force_en "
            "rises; the trim takes it two clock edges later; released, the held code returns at once). No search "
            "runs and the input is never opened, but the offset then grows as x leaves the gain where the code was "
            "made. Worst |offset| (mV) over the mismatch samples with each code held as x moves, and the span of x "
            f"around the calibration's gain where it stays within {recal_sweep.LIMIT_MV:g} mV (bench curve_recal, "
            f"benches/curves/recal_sweep.sp, {sweep_samples} samples at tt, outside CI; run: {sweep_run}; record "
            "doc/recal_sweep.md):\n\n")
        header = ["x"] + [f"code made at x = {home:+.1f}" if home else "code made at x = 0" for _, home, _ in
                          recal_sweep.CALS]
        sweep_rows = [[f"{x:+.1f}" if x else "0"] + [fmt(sweep[cal][x][0], 3) for cal, _, _ in recal_sweep.CALS]
                      for x in sorted(sweep[recal_sweep.CALS[0][0]], reverse=True)]
        spans = []
        for cal, home, _ in recal_sweep.CALS:
            span = recal_sweep.band(sweep[cal], home)
            made = f"x = {home:+.1f}" if home else "x = 0"
            spans.append(f"{made}: " + (f"x from {span[0]:+.1f} to {span[1]:+.1f}" if span else "no setting of x"))
        sweep_rows.append([f"within {recal_sweep.LIMIT_MV:g} mV"] + [s.split(": ", 1)[1] for s in spans])
        text += table(header, sweep_rows)
        sizes["recal_sweep.png"] = recal_sweep.plot(sweep, plots / "recal_sweep.png", f"curve_recal: {sweep_run}")
        text += (f"\n![offset with a code held]({link(plots / 'recal_sweep.png')})\n\n*Worst |offset| over the "
                 f"samples against x with each calibration's code held. Source: curve_recal at tt, "
                 f"{sweep_samples} samples; {sweep_run}.*\n")
        return text
    doc.section("Holding the offset at the gain in use", recalibration)

    # -- noise
    def noise():
        log = curve_folder(args.curves, "noise") / "run.log"
        figures, ratio = read_noise(read_text(log, "curve_noise's log"), log)
        _, ac_figures = read_curve_ac(args.curves)
        out = []
        for tag, x in NOISE_TAGS:
            f = figures[tag]
            out.append([f"{x:+.1f}" if x else "0", fmt(ac_figures[f"gain_{tag}_db"]), fmt(f["in_nv"], 3), fmt(f["in_uv"], 3),
                        fmt(f["out_nv"], 3), fmt(f["out_uv"], 3)])
        text = ("**An estimate**: ngspice has no periodic noise analysis and its devices are silent in transient, "
                "so these are .noise figures of signal mode (cal = 0 and cmpen = 0, the comparator held in reset) about the "
                "operating point, at tt, on the whole IP (transistors, extracted core). The source's 100 ohm a side "
                "are made noiseless, so the figures are the IP's own noise; the 200 ohm would add 1.8 nV/rtHz. "
                f"Band {NOISE_BAND} (the specification's smallest bandwidth); density at {NOISE_SPOT}. "
                ".noise runs on ngspice's default matrix solver (KLU does no noise); the bench checks that the "
                f"kit's poly resistors make their 4kTR noise in .noise (ratio {ratio:.3f}). "
                f"Curves run: **{curves_name()}** (bench curve_noise).\n\n")
        text += table(["x", "gain (dB, 1 MHz)", f"input-referred (nV/rtHz, {NOISE_SPOT})",
                       f"input-referred (uV rms, {NOISE_BAND})", f"output (nV/rtHz, {NOISE_SPOT})",
                       f"output (uV rms, {NOISE_BAND})"], out)
        return text
    doc.section("Input-referred noise (estimate)", noise)

    # -- curves
    def curves():
        points = ac_points()
        parts = []
        signoff_source = f"ac bench at each corner; transistors, extracted core; sign-off run {run}"
        sizes["gain_vs_x.png"] = plot_gain(points, corners, plots / "gain_vs_x.png", signoff_source)
        parts.append((f"![gain against x]({link(plots / 'gain_vs_x.png')})\n\n*Gain against x at each corner, "
                      f"with the line fitted over the central 20 dB (benches/law.py). Source: {signoff_source}.*\n"))
        sizes["group_delay.png"] = plot_group_delay(points, corners, plots / "group_delay.png", signoff_source)
        parts.append((f"![group delay against x]({link(plots / 'group_delay.png')})\n\n*Group delay at 50 MHz "
                      f"against x at each corner. Source: {signoff_source}.*\n"))
        name = curves_name()
        data, _ = read_curve_ac(args.curves)
        source = f"curve_ac at tt; transistors, extracted core; curves run {name}"
        sizes["ac_responses.png"] = plot_ac(data, plots / "ac_responses.png", source)
        parts.append((f"![AC responses]({link(plots / 'ac_responses.png')})\n\n*Differential gain against frequency "
                      f"at x = -0.7, 0 and +0.7, 0.4 pF on each output. Source: {source}.*\n"))
        log = curve_folder(args.curves, "thd") / "run.log"
        thd = read_thd_curve(read_text(log, "curve_thd's log"), log)
        source = f"curve_thd at tt; transistors, extracted core; curves run {name}"
        sizes["thd_amplitude.png"] = plot_thd(thd, plots / "thd_amplitude.png", source)
        parts.append((f"![THD against amplitude]({link(plots / 'thd_amplitude.png')})\n\n*THD at 20 MHz against "
                      f"the output amplitude at x = +0.7, trim at mid-code. Source: {source}.*\n\n" +
                      table(["output (Vppd)", "THD (%)"], [[fmt(v, 3), fmt(t, 3)] for v, t, _ in thd])))
        cal, cal_figures = read_cal_curve(args.curves)
        source = f"curve_cal at tt, no mismatch; transistors, extracted core, logic in d_cosim; curves run {name}"
        sizes["cal_search.png"] = plot_cal(cal, plots / "cal_search.png", source)
        parts.append((f"![calibration search]({link(plots / 'cal_search.png')})\n\n*The calibration's search over "
                      f"time: enable at 0.1 us, the wait for bias_ok and 16 clocks, six successive-approximation "
                      f"steps at 20 MHz, then cal_done (at {fmt(cal_figures['done_us'], 4)} us after enable here, "
                      f"code {fmt(cal_figures['code'])}, {fmt(cal_figures['offset_mv'], 3)} mV left at x = +0.7). "
                      "Until 2.05 us the source carries 5 mV of differential DC and a 2 mV, 3 MHz tone, as in the cal "
                      "bench: shorted out during the search, amplified once cal_done opens the input. Then x = +0.7 "
                      f"until 2.35 us, 0 until 2.65 us and -0.7. Source: {source}.*\n"))
        return "\n".join(parts)
    doc.section("Curves", curves)

    # -- not covered
    def not_covered():
        counts = sorted({row["samples"] for row in rows if row.get("samples")})
        samples = " or ".join(str(count) for count in counts) if counts else "no"
        text = "\n".join(f"- {item.format(samples=samples)}" for item in NOT_COVERED) + "\n"
        pending = read_pending(ROOT / args.pending if not Path(args.pending).is_absolute() else args.pending)
        if pending:
            text += ("\nOpen items (signoff/pending of the tree that generated this document): rows not met and "
                     "parts not built, each with its reason:\n\n")
            text += "\n".join(f"- `{key}`: {reason}" for key, reason in pending) + "\n"
        return text
    doc.section("What this datasheet does not cover", not_covered)

    head = [f"<!-- Generated by scripts/datasheet.py (make datasheet) from the sign-off run \"{run}\"; "
            "do not edit by hand. -->"]
    if args.draft:
        head.append("**DRAFT: some sections are missing their inputs and are marked NOT GENERATED below; "
                    "this is not the datasheet.**\n")
    head.append("# BADGE: self-calibrating variable-gain amplifier for SKY130\n")
    head.append(f"Generated by scripts/datasheet.py (`make datasheet`) from the sign-off run **{run}** and, for the "
                "curves and noise, the curves run named with them. Figures marked transistors are ngspice "
                "simulations of the kit's devices; none is a measurement of silicon.\n")
    return "\n".join(head) + "\n" + "\n".join(doc.parts), doc.gaps, sizes


if __name__ == "__main__":
    sys.exit(main())
