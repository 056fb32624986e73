#!/usr/bin/env python3
"""logic_model: the calibration logic (rtl/badge_cal.sv, in Icarus through
ngspice's d_cosim) around the Verilog-A model of BADGE (model/badge_vga.va,
OpenVAF) in ngspice: one transient run a case of a case table
(tests/cases/logic/cases.txt), each judged here against the logic's header.

The model runs at x = +0.7 (maximum gain) with its inputs at one common mode,
vdd 1.8 V and its default parameters (the typical part). A case's offset is
given in trim LSBs, input-referred: the model's input offset vos is
offset * lsb_in, where lsb_in is the model's own output step a code near its
null over its own gain (a DC sweep of the code at vos = 0 and a small vos,
with cal high). The code that nulls a part's output is found by the model
itself: a DC sweep of the code 0..63 with the model at that vos and cal high;
the null code is the code of least |outp - outm|.

Case kinds (times in ns after en rises; en rises at 110 ns; bias_ok rises
`bias` ns after en, 300 by default, none for never):
  search   one calibration: cal at the 3rd clk edge after en; cal_done at the
           30th edge after bias_ok, within 2 us of en (when bias = 300);
           final code within 1 of the null code; trim, read port, cal and
           cal_done held to the end, the read port equal to trim.
  nobias   bias_ok never rises: cal_done stays low, cal high, trim and the
           read port at mid-scale (32).
  restart  en and bias_ok fall at `drop` and en rises again `low` ns later,
           bias_ok `bias` ns after that: every output back to reset at once
           and held while en is low; no cal_done before the new en; then as
           search from the new en.
  recal    recal rises at `recal`, falls `width` ns later (or never: hold). In
           the done state: cal_done falls and cal rises at the 3rd edge after
           recal, cal_done again at the 31st edge, within 2 us of recal, with
           a code within 1 of the null code; held after. In the wait or the
           search: ignored (one cal_done, at the 30th edge after bias_ok).
  force    force_code = `code` from `force` - 100 ns, force_en rises at
           `force`, the code becomes `code2` at `change` (optional), force_en
           falls at `release`. In the done state: trim = the forced code from
           the 2nd edge after force_en (and after a change), the read port,
           cal and cal_done unchanged, the output within a quarter of an LSB
           of the model's DC output at that code; released, trim = the held
           code from the 2nd edge, and the output back to its DC value there.
           In the wait or the search: trim = the forced code, cal high and no
           cal_done while forced; released, cal_done at the 30th edge after
           the release, with a right code.
Every case also counts as a failure any digital output of the logic that
stays at the bridges' unknown level (vdd/2) for more than 0.5 ns after en
first rises. cmpen, the comparator's clock enable, gates badge_comp's clock
(the model's comparator is continuous and does not use it), so it is judged
by its timing: it rises and falls only while clk is low (a fall when en drops
excepted), is high at a rising clk edge only with cal high, and in each
calibration is high at exactly the 6 decision edges, the 11th, 9th, ..., 1st
before cal_done's edge. A row's `at` (wait, search or done) says in which state its
event must land; a row whose events land elsewhere, or within 2 ns of a
rising clk edge, is an error of the table, not a failure.

Prints a line a failed check (FAIL ...), one a case, then
  model_cases = N
  model_checks = N
  model_failures = N
Exits non-zero when anything can't run: a missing tool or file, a garbled
case table, an ngspice error or time-out, a missing or unparsed waveform.

Usage: logic_model.py --cases FILE --vvp FILE --osdi FILE --out DIR [-j N]
"""
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

VDD = 1.8
TH = VDD / 2
EN_NS = 110.0           # en's first rise, absolute
EDGE_NS = 0.2           # stimulus edges
GUARD_NS = 2.0          # asynchronous events keep this far from a rising clk edge
MID = 32
BUDGET_NS = 2000.0      # cal_done within 2 us of en (and of a recal request)
DV = 1e-5               # V, the small vos of the scale sweep
RUN_TIMEOUT_S = 120     # a missing .vvp makes ngspice hang
DIGITAL = ["cal", "cmpen", "cal_done"] + [f"t{k}" for k in range(6)] + [f"c{k}" for k in range(6)]

KINDS = {
    "search": set(),
    "nobias": set(),
    "restart": {"drop", "low"},
    "recal": {"recal", "width"},
    "force": {"force", "code", "release"},
}
OPTIONAL = {"force": {"change", "code2"}}
COMMON = {"fclk", "phase", "offset", "bias", "at"}


class CaseError(ValueError):
    """A case table that can't be read or a case that does not test what it says."""


# ---- the case table -----------------------------------------------------------

def parse_cases(text):
    """Rows 'name kind key=value ...'; '#' starts a comment. Returns a list of
    dicts with name, kind and the keys as floats (bias and width may be None)."""
    cases, names = [], set()
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) < 2:
            raise CaseError(f"line {lineno}: want 'name kind key=value ...'")
        name, kind = words[0], words[1]
        if kind not in KINDS:
            raise CaseError(f"line {lineno}: unknown kind {kind!r}")
        if name in names:
            raise CaseError(f"line {lineno}: case {name!r} twice")
        names.add(name)
        case = {"name": name, "kind": kind, "bias": 300.0, "phase": 0.5,
                "offset": 0.0, "at": None}
        allowed = COMMON | KINDS[kind] | OPTIONAL.get(kind, set())
        seen = set()
        for word in words[2:]:
            if "=" not in word:
                raise CaseError(f"line {lineno}: {word!r} is not key=value")
            key, value = word.split("=", 1)
            if key not in allowed:
                raise CaseError(f"line {lineno}: key {key!r} not allowed for {kind}")
            if key in seen:
                raise CaseError(f"line {lineno}: key {key!r} twice")
            seen.add(key)
            if key == "at":
                if value not in ("wait", "search", "done"):
                    raise CaseError(f"line {lineno}: at={value!r}, want wait, search or done")
                case[key] = value
            elif (key, value) in (("bias", "none"), ("width", "hold")):
                case[key] = None
            else:
                try:
                    case[key] = float(value)
                except ValueError:
                    raise CaseError(f"line {lineno}: {key}={value!r} is not a number") from None
                if not math.isfinite(case[key]):
                    raise CaseError(f"line {lineno}: {key}={value!r} is not finite")
        missing = ({"fclk"} | KINDS[kind]) - seen
        if missing:
            raise CaseError(f"line {lineno}: {name} lacks {', '.join(sorted(missing))}")
        if kind == "nobias":
            case["bias"] = None
        elif case["bias"] is None:
            raise CaseError(f"line {lineno}: bias=none is the nobias kind")
        if "change" in seen and "code2" not in seen or "code2" in seen and "change" not in seen:
            raise CaseError(f"line {lineno}: change and code2 go together")
        if KINDS[kind] & {"drop", "recal", "force"} and case["at"] is None:
            raise CaseError(f"line {lineno}: {name} must say at= (wait, search or done)")
        if not 10.0 <= case["fclk"] <= 25.0:
            raise CaseError(f"line {lineno}: fclk {case['fclk']} MHz outside 10-25")
        if not 0.05 <= case["phase"] <= 1.0:
            raise CaseError(f"line {lineno}: phase {case['phase']} outside 0.05-1")
        for key in ("code", "code2"):
            if key in case and (case[key] != int(case[key]) or not 0 <= case[key] <= 63):
                raise CaseError(f"line {lineno}: {key} {case[key]} is not a code 0-63")
        cases.append(case)
    if not cases:
        raise CaseError("the case table has no case")
    return cases


# ---- the plan: stimulus and the logic's expected timeline ----------------------
# The logic acts on an asynchronous input at the edge after its synchroniser's
# second flop: bias_ok and force_en at the 3rd edge after them, recal's rise
# (third flop) at the 3rd too; trim follows the synchronised force_en at once,
# from the 2nd edge.

def clock_edges(case, stop_ns):
    """Rising clk edges (ns, threshold crossings) of the deck's PULSE source."""
    per = 1e3 / case["fclk"]
    first = case["phase"] * per + EDGE_NS / 2
    return [first + k * per for k in range(int((stop_ns - first) / per) + 2)]


def nth_edge(edges, t, n):
    """The nth rising edge after t (n = 1: the first)."""
    later = [e for e in edges if e > t]
    if len(later) < n:
        raise CaseError(f"no {n}th clk edge after {t:.1f} ns within the run")
    return later[n - 1]


def plan(case):
    """Events (absolute ns) and the expected timeline of one case."""
    per = 1e3 / case["fclk"]
    en = EN_NS
    ev = {"en": [(en, 1)], "bias_ok": [], "recal": [], "force_en": [], "force_code": []}
    exp = {"per": per, "en": [en]}
    kind = case["kind"]
    if case["bias"] is not None:
        if case["bias"] < 4 * per:
            raise CaseError(f"{case['name']}: bias_ok less than 4 cycles after en")
        ev["bias_ok"].append((en + case["bias"], 1))
        exp["bias"] = [en + case["bias"]]
    last = en + (case["bias"] or 0.0)
    if kind == "restart":
        drop = en + case["drop"]
        rise = drop + case["low"]
        ev["en"] += [(drop, 0), (rise, 1)]
        ev["bias_ok"] += [(drop, 0), (rise + case["bias"], 1)]
        exp.update(drop=drop, en=[en, rise], bias=[en + case["bias"], rise + case["bias"]])
        last = rise + case["bias"]
    elif kind == "recal":
        t = en + case["recal"]
        ev["recal"].append((t, 1))
        if case["width"] is not None:
            ev["recal"].append((t + case["width"], 0))
        exp["recal"] = t
        last = max(last, t)
    elif kind == "force":
        t, rel = en + case["force"], en + case["release"]
        ev["force_code"].append((t - 100.0, int(case["code"])))
        ev["force_en"] += [(t, 1), (rel, 0)]
        exp.update(force=t, release=rel, code=int(case["code"]))
        if "change" in case:
            tc = en + case["change"]
            if not t < tc < rel:
                raise CaseError(f"{case['name']}: change not between force and release")
            ev["force_code"].append((tc, int(case["code2"])))
            exp.update(change=tc, code2=int(case["code2"]))
        if not t < rel:
            raise CaseError(f"{case['name']}: release before force")
        last = max(last, rel)
    stop = last + 33 * per + 300.0
    if kind == "nobias":
        stop = en + 2500.0
    exp["stop"] = stop
    edges = clock_edges(case, stop)
    exp["edges"] = edges
    # Asynchronous events away from the clock's rising edges.
    for name, items in ev.items():
        for t, _ in items:
            near = min(abs(t + EDGE_NS / 2 - e) for e in edges)
            if near < GUARD_NS:
                raise CaseError(f"{case['name']}: {name} at {t:.1f} ns is {near:.2f} ns "
                                "from a rising clk edge")
    # Where the event lands: the state at the edge where the logic acts on it.
    if case["bias"] is not None:
        done_edge = nth_edge(edges, exp["bias"][0], 30)
        search_edge = nth_edge(edges, exp["bias"][0], 18)
        exp["done"] = done_edge

        def state_at(t):
            if t < search_edge - 1:
                return "wait"
            if t < done_edge - 1:
                return "search"
            if t > done_edge + 1:
                return "done"
            raise CaseError(f"{case['name']}: an event acts at the done edge itself")

        if kind == "restart":
            exp["state"] = state_at(exp["drop"])
        elif kind == "recal":
            exp["state"] = state_at(nth_edge(edges, exp["recal"], 3))
        elif kind == "force":
            exp["state"] = state_at(nth_edge(edges, exp["force"], 3))
        if case["at"] is not None and exp.get("state") != case["at"]:
            raise CaseError(f"{case['name']}: its event lands in {exp.get('state')}, "
                            f"not {case['at']}")
    return ev, exp


def pwl(events, high=VDD):
    """PWL text from [(t_ns, level)], level 0/1, starting low."""
    pts = ["0 0"]
    level = 0
    for t, new in sorted(events):
        if new == level:
            continue
        pts.append(f"{t:.4f}n {level * high:g}")
        pts.append(f"{t + EDGE_NS:.4f}n {new * high:g}")
        level = new
    return "PWL(" + " ".join(pts) + ")"


def code_bit_events(code_events, bit):
    return [(t, (code >> bit) & 1) for t, code in code_events]


# ---- decks ----------------------------------------------------------------------

MODEL_FIXTURE = """Vdd vdd 0 {vdd}
Vip inp 0 1.0
Vim inm 0 1.0
Vocm vocm 0 0.9
* x = +0.7: maximum gain, where the logic calibrates
Vcp ctlp 0 1.25
Vcn ctln 0 0.55
"""


def logic_subckt(root):
    """rtl/badge_cal_logic.spice with the logic named in the run's folder (ngspice
    lowers the case of a path in sim_args)."""
    text = (Path(root) / "rtl" / "badge_cal_logic.spice").read_text()
    key = '"$ROOT/build/logic/badge_cal.vvp"'
    if key not in text:
        raise CaseError("rtl/badge_cal_logic.spice does not load $ROOT/build/logic/badge_cal.vvp")
    return text.replace(key, '"./badge_cal.vvp"')


def tran_deck(case, vos, ev, exp, subckt):
    fclk = case["fclk"]
    per = 1e3 / fclk
    delay = case["phase"] * per
    lines = [
        f"BADGE logic bench, case {case['name']}: rtl/badge_cal.sv (d_cosim) around the Verilog-A model",
        "* written by benches/logic_model.py for one run; not a source file",
        f".param vdd={VDD}",
        subckt.rstrip(),
        MODEL_FIXTURE.format(vdd=VDD).rstrip(),
        f"Vclk clk 0 PULSE(0 {VDD} {delay:.4f}n {EDGE_NS}n {EDGE_NS}n "
        f"{per / 2 - EDGE_NS:.4f}n {per:.4f}n)",
        f"Ven en 0 {pwl(ev['en'])}",
        f"Vbias bias_ok 0 {pwl(ev['bias_ok'])}",
        f"Vrecal recal 0 {pwl(ev['recal'])}",
        f"Vforce force_en 0 {pwl(ev['force_en'])}",
    ]
    for k in range(6):
        lines.append(f"Vf{k} f{k} 0 {pwl(code_bit_events(ev['force_code'], k))}")
    lines += [
        "Xlogic clk en bias_ok cmp recal force_en f0 f1 f2 f3 f4 f5 t0 t1 t2 t3 t4 t5 cal cmpen cal_done",
        "+ c0 c1 c2 c3 c4 c5 badge_cal_logic",
        "N1 inp inm outp outm vocm ctlp ctln cal t5 t4 t3 t2 t1 t0 cmp vdd 0 vgamod",
        f".model vgamod badge_vga vos={vos:.9e}",
        ".control",
        "pre_osdi ./badge_vga.osdi",
        "save clk " + " ".join(DIGITAL) + " outp outm",
        f"tran 0.5n {exp['stop']:.1f}n 0 1n",
        "set wr_singlescale",
        "set wr_vecnames",
        "let vd = v(outp) - v(outm)",
        "wrdata wave.txt v(clk) " + " ".join(f"v({n})" for n in DIGITAL) + " vd",
        'echo "case_finished = 1"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dc_deck(vos_list):
    """One DC sweep of the code 0..63 with cal high, one model instance a vos."""
    lines = [
        "BADGE logic bench: the model's output against the trim code, cal high",
        "* written by benches/logic_model.py for one run; not a source file",
        MODEL_FIXTURE.format(vdd=VDD).rstrip(),
        f"Vcal cal 0 {VDD}",
        "Vcode code 0 0",
    ]
    for k in range(6):
        lines.append(f"Bt{k} t{k} 0 V = {VDD}*(floor((v(code)+0.5)/{2**k}) - "
                     f"2*floor((v(code)+0.5)/{2**(k + 1)}))")
    for i, vos in enumerate(vos_list):
        lines.append(f"N{i} inp inm op{i} om{i} vocm ctlp ctln cal t5 t4 t3 t2 t1 t0 k{i} vdd 0 m{i}")
        lines.append(f".model m{i} badge_vga vos={vos:.9e}")
    lets = [f"let d{i} = v(op{i}) - v(om{i})" for i in range(len(vos_list))]
    lines += [".control", "pre_osdi ./badge_vga.osdi", "dc Vcode 0 63 1",
              "set wr_singlescale", "set wr_vecnames"] + lets + [
        "wrdata dc.txt " + " ".join(f"d{i}" for i in range(len(vos_list))),
        'echo "case_finished = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- running ngspice --------------------------------------------------------------

def run_deck(folder, deck_text, vvp, osdi, need_logic):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "badge_vga.osdi").symlink_to(Path(osdi).resolve())
    if need_logic:
        (folder / "badge_cal.vvp").symlink_to(Path(vvp).resolve())
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{folder.name}: ngspice timed out") from None
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise RuntimeError(f"{folder.name}: ngspice exited {proc.returncode}")
    bad = [l for l in (proc.stdout + proc.stderr).splitlines()
           if re.match(r"\s*(error|fatal)", l, re.I)]
    if bad:
        raise RuntimeError(f"{folder.name}: ngspice: {bad[0].strip()}")
    if not re.search(r"^case_finished = 1\s*$", proc.stdout, re.M):
        raise RuntimeError(f"{folder.name}: ngspice did not finish the deck")


def read_wrdata(path, names):
    """wrdata with one scale column and a header; returns {name: [floats]}."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} is missing")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if len(header) != len(names) + 1:
        raise RuntimeError(f"{path}: {len(header)} columns, want {len(names) + 1}")
    cols = [[] for _ in header]
    for row in rows[1:]:
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != len(header):
            raise RuntimeError(f"{path}: a row of {len(fields)} fields")
        try:
            for col, f in zip(cols, fields):
                col.append(float(f))
        except ValueError:
            raise RuntimeError(f"{path}: unparsed row {row.strip()[:60]!r}") from None
    if len(cols[0]) < 2:
        raise RuntimeError(f"{path}: no data")
    out = {"time": cols[0]}
    for name, col in zip(names, cols[1:]):
        out[name] = col
    return out


# ---- the model's own null code -------------------------------------------------------

def null_code(vd):
    """Code of least |output| over the sweep (vd[c] at code c); the lower code on a tie."""
    if len(vd) != 64:
        raise RuntimeError(f"a code sweep of {len(vd)} points, want 64")
    return min(range(64), key=lambda c: (abs(vd[c]), c))


def model_scale(vd0, vd1, dv):
    """lsb_out (V a code near the null, from vd0) and the gain (V/V, vd1 - vd0 at
    that code over dv); lsb_in = lsb_out / gain."""
    c = min(max(null_code(vd0), 1), 62)
    lsb_out = (vd0[c + 1] - vd0[c - 1]) / 2
    gain = (vd1[c] - vd0[c]) / dv
    if not lsb_out > 0:
        raise RuntimeError(f"the model's output falls as the code rises ({lsb_out * 1e3:.3g} mV a code)")
    if not gain > 0:
        raise RuntimeError(f"the model's gain at the null is {gain:.3g}")
    return lsb_out, gain


# ---- waveform helpers -----------------------------------------------------------------

class Wave:
    def __init__(self, data):
        self.d = data
        self.t = [x * 1e9 for x in data["time"]]   # ns
        for a, b in zip(self.t, self.t[1:]):
            if b < a:
                raise RuntimeError("the time column goes back")

    def _index(self, t):
        lo, hi = 0, len(self.t) - 1
        if t <= self.t[0]:
            return 0
        if t >= self.t[-1]:
            return hi - 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if self.t[mid] <= t:
                lo = mid
            else:
                hi = mid
        return lo

    def value(self, name, t):
        if t > self.t[-1] + 1e-6 or t < self.t[0]:
            raise RuntimeError(f"{t:.1f} ns is outside the run (ends {self.t[-1]:.1f} ns)")
        i = self._index(t)
        t0, t1 = self.t[i], self.t[i + 1]
        v0, v1 = self.d[name][i], self.d[name][i + 1]
        return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    def bit(self, name, t):
        return self.value(name, t) > TH

    def code(self, prefix, t):
        return sum(self.bit(f"{prefix}{k}", t) << k for k in range(6))

    def samples(self, t0, t1):
        """Times of the samples in [t0, t1], with both ends."""
        inside = [t for t in self.t if t0 < t < t1]
        return [t0] + inside + [t1]

    def crossings(self, name, rising=True):
        v, out = self.d[name], []
        for i in range(len(v) - 1):
            a, b = v[i], v[i + 1]
            if (rising and a <= TH < b) or (not rising and a > TH >= b):
                out.append(self.t[i] + (TH - a) / (b - a) * (self.t[i + 1] - self.t[i]))
        return out

    def mean(self, name, t0, t1):
        ts = self.samples(t0, t1)
        vals = [self.value(name, t) for t in ts]
        area = sum((ts[i + 1] - ts[i]) * (vals[i] + vals[i + 1]) / 2 for i in range(len(ts) - 1))
        return area / (t1 - t0)

    def unknown_runs(self, name, after, longest=0.5):
        """Stretches (start, length) longer than `longest` ns with the signal
        within 0.3-0.7 vdd: the bridges' unknown level."""
        v, runs, start = self.d[name], [], None
        for t, x in zip(self.t, v):
            inband = 0.3 * VDD < x < 0.7 * VDD and t > after
            if inband and start is None:
                start = t
            elif not inband and start is not None:
                if t - start > longest:
                    runs.append((start, t - start))
                start = None
        if start is not None and self.t[-1] - start > longest:
            runs.append((start, self.t[-1] - start))
        return runs


def edge_count(edges, t0, t1):
    """Rising clk edges in (t0, t1]."""
    return sum(1 for e in edges if t0 < e <= t1)


# ---- judging a case ----------------------------------------------------------------------

class Result:
    def __init__(self, name):
        self.name, self.checks, self.fails = name, 0, []

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.fails.append(what)
        return ok


def check_held(res, w, t0, t1, code, what, done=True):
    """trim = read port = code, cal_done = done, cal = not done, over [t0, t1]."""
    bad = None
    for t in w.samples(t0, t1):
        got = (w.code("t", t), w.code("c", t), w.bit("cal_done", t), w.bit("cal", t))
        if got != (code, code, done, not done):
            bad = (t, got)
            break
    res.check(bad is None, f"{what}: at {bad[0]:.1f} ns trim {bad[1][0]}, read port {bad[1][1]}, "
              f"cal_done {int(bad[1][2])}, cal {int(bad[1][3])}; want {code}, {code}, "
              f"{int(done)}, {int(not done)}" if bad else what)


def check_calibration(res, w, exp, nul, t_from, t_trigger, n_edges, t_limit_from, label):
    """One calibration: cal_done's first rise after t_from at the n_edges-th
    edge after t_trigger, within BUDGET_NS of t_limit_from (None: no limit),
    with a code within 1 of nul. Returns (t_done, code) or (None, None)."""
    edges = exp["edges"]
    rises = [t for t in w.crossings("cal_done") if t > t_from]
    if not res.check(bool(rises), f"{label}: no cal_done"):
        return None, None
    t_done = rises[0]
    n = edge_count(edges, t_trigger, t_done)
    res.check(n == n_edges, f"{label}: cal_done at the {n}th clk edge after its trigger, "
              f"want the {n_edges}th")
    if t_limit_from is not None:
        res.check(t_done - t_limit_from <= BUDGET_NS,
                  f"{label}: cal_done {(t_done - t_limit_from) / 1e3:.3f} us after its start, "
                  f"limit {BUDGET_NS / 1e3:.1f} us")
    code = w.code("t", t_done + 2.0)
    res.check(abs(code - nul) <= 1, f"{label}: code {code}, the model's null code {nul}")
    # the comparator clocked on the search's 6 decision edges alone
    after = [e for e in edges if t_trigger < e <= t_done]
    clocked = [k + 1 for k, e in enumerate(after) if w.bit("cmpen", e)]
    want = [n_edges - 11 + 2 * i for i in range(6)]
    res.check(clocked == want, f"{label}: cmpen high at edges {clocked} after the trigger, "
              f"want {want}")
    return t_done, code


def check_cmpen(res, w, exp):
    """cmpen changes only while clk is low (a fall within 3 ns of en's drop
    excepted) and is high at a rising clk edge only while cal is high."""
    drops = [exp["drop"]] if "drop" in exp else []
    bad = []
    for rising in (True, False):
        for t in w.crossings("cmpen", rising):
            if not rising and any(0.0 <= t - d <= 3.0 for d in drops):
                continue
            if w.bit("clk", t):
                bad.append(f"cmpen {'rises' if rising else 'falls'} at {t:.1f} ns with clk high")
    for e in exp["edges"]:
        if e < exp["stop"] and w.bit("cmpen", e) and not w.bit("cal", e):
            bad.append(f"cmpen high with cal low at the clk edge at {e:.1f} ns")
    res.check(not bad, bad[0] if bad else "")


def check_unknown(res, w, after):
    for name in DIGITAL:
        runs = w.unknown_runs(name, after)
        res.check(not runs, f"{name} at the unknown level for {runs[0][1]:.1f} ns from "
                  f"{runs[0][0]:.1f} ns" if runs else "")


def judge(case, exp, w, dc, lsb_out):
    """Every check of one case; dc is the model's DC output a code at its vos."""
    res = Result(case["name"])
    kind, edges, per = case["kind"], exp["edges"], exp["per"]
    nul = null_code(dc)
    stop = exp["stop"]
    en = exp["en"][0]
    check_unknown(res, w, en + 1.0)
    check_cmpen(res, w, exp)
    # cal rises at the 3rd edge after en.
    cal_rises = [t for t in w.crossings("cal") if t > en]
    if res.check(bool(cal_rises), "cal never rises"):
        n = edge_count(edges, en, cal_rises[0])
        res.check(n == 3, f"cal rises at the {n}th edge after en, want the 3rd")
    dones = [t for t in w.crossings("cal_done") if t > en]

    if kind == "nobias":
        res.check(not dones and not w.bit("cal_done", stop),
                  f"cal_done rose without bias_ok at {dones[0]:.1f} ns" if dones
                  else "cal_done high at the end without bias_ok")
        t_cal = nth_edge(edges, en, 3) + 2.0
        bad = [t for t in w.samples(en + 2.0, stop)
               if w.code("t", t) != MID or w.code("c", t) != MID
               or (t > t_cal and not w.bit("cal", t))]
        res.check(not bad, f"without bias_ok: trim {w.code('t', bad[0])}, read port "
                  f"{w.code('c', bad[0])} or cal low at {bad[0]:.1f} ns" if bad else "")
        rises = w.crossings("cmpen")
        res.check(not rises, f"without bias_ok: cmpen rose at {rises[0]:.1f} ns" if rises else "")
        return res

    bias = exp["bias"][0]
    if kind == "search" or (kind in ("recal", "force") and exp["state"] == "done"):
        limit = en if case["bias"] == 300.0 else None
        t_done, code = check_calibration(res, w, exp, nul, en, bias, 30, limit, "calibration")
        if t_done is None:
            return res
        end_first = stop
        if kind == "recal":
            end_first = exp["recal"] + 1.0
        elif kind == "force":
            end_first = exp["force"] + 1.0
        check_held(res, w, t_done + 2.0, end_first, code, "held after cal_done")

        if kind == "recal":
            t_r = exp["recal"]
            falls = [t for t in w.crossings("cal_done", rising=False) if t > t_r]
            if res.check(bool(falls), "recal in the done state: cal_done never falls"):
                n = edge_count(edges, t_r, falls[0])
                res.check(n == 3, f"recal: cal_done falls at the {n}th edge after recal, want the 3rd")
                res.check(w.bit("cal", falls[0] + 2.0), "recal: cal not high with cal_done low")
                res.check(w.code("t", falls[0] + 2.0) == MID and w.code("c", falls[0] + 2.0) == MID,
                          "recal: the code is not back to mid-scale")
            t2, code2 = check_calibration(res, w, exp, nul, t_r, t_r, 31, t_r, "recalibration")
            if t2 is not None:
                res.check(abs(code2 - code) <= 1, f"recalibration: code {code2}, first {code}")
                check_held(res, w, t2 + 2.0, stop, code2, "held after the recalibration")
            n_done = len(dones)
            res.check(n_done == 2, f"{n_done} rises of cal_done, want 2 (recal "
                      + ("held high" if case["width"] is None else "once") + ")")

        if kind == "force":
            check_force_done(res, w, exp, dc, lsb_out, code, t_done)
            res.check(len(dones) == 1, f"{len(dones)} rises of cal_done, want 1")
        if kind == "search":
            res.check(len(dones) == 1, f"{len(dones)} rises of cal_done, want 1")
        return res

    if kind == "restart":
        drop, rise = exp["drop"], exp["en"][1]
        n_first = 0
        if exp["state"] == "done":
            # en dropped after a whole calibration: that one first, held to the drop
            t_done, code = check_calibration(res, w, exp, nul, en, bias, 30, en, "calibration")
            if t_done is not None:
                check_held(res, w, t_done + 2.0, drop, code, "held after cal_done")
            n_first = 1
        res.check(len([t for t in dones if t < rise]) == n_first,
                  f"cal_done rose before the new en (en dropped at {drop:.1f} ns, "
                  f"in the {exp['state']})")
        bad = None
        for t in w.samples(drop + 3.0, rise):
            got = (w.code("t", t), w.code("c", t), w.bit("cal", t), w.bit("cal_done", t))
            if got != (MID, MID, False, False):
                bad = (t, got)
                break
        res.check(bad is None, f"en low: at {bad[0]:.1f} ns trim {bad[1][0]}, read port "
                  f"{bad[1][1]}, cal {int(bad[1][2])}, cal_done {int(bad[1][3])}; want reset"
                  if bad else "")
        cal2 = [t for t in w.crossings("cal") if t > rise]
        if res.check(bool(cal2), "cal never rises after the new en"):
            n = edge_count(edges, rise, cal2[0])
            res.check(n == 3, f"cal rises at the {n}th edge after the new en, want the 3rd")
        t_done, code = check_calibration(res, w, exp, nul, rise, exp["bias"][1], 30, rise,
                                         "calibration after the new en")
        if t_done is not None:
            check_held(res, w, t_done + 2.0, stop, code, "held after cal_done")
        res.check(len(dones) == n_first + 1, f"{len(dones)} rises of cal_done, want {n_first + 1}")
        return res

    if kind == "recal":   # in the wait or the search: ignored
        t_done, code = check_calibration(res, w, exp, nul, en, bias, 30, en, "calibration")
        if t_done is not None:
            check_held(res, w, t_done + 2.0, stop, code, "held after cal_done, recal ignored")
        res.check(len(dones) == 1, f"{len(dones)} rises of cal_done, want 1 (recal ignored)")
        return res

    # force in the wait or the search: held in the wait while forced
    t_f, t_rel = exp["force"], exp["release"]
    from_t = nth_edge(edges, t_f, 2) + 2.0
    to_t = nth_edge(edges, t_rel, 2) - 1.0
    bad = None
    for t in w.samples(from_t, to_t):
        want = exp["code"]
        if "change" in exp and t > nth_edge(edges, exp["change"], 2) + 2.0:
            want = exp["code2"]
        elif "change" in exp and t > exp["change"]:
            continue
        got = (w.code("t", t), w.bit("cal", t), w.bit("cal_done", t))
        if got != (want, True, False):
            bad = (t, got, want)
            break
    res.check(bad is None, f"forced in the search: at {bad[0]:.1f} ns trim {bad[1][0]}, cal "
              f"{int(bad[1][1])}, cal_done {int(bad[1][2])}; want {bad[2]}, 1, 0" if bad else "")
    t_done, code = check_calibration(res, w, exp, nul, t_rel, t_rel, 30, None,
                                     "calibration after the release")
    if t_done is not None:
        check_held(res, w, t_done + 2.0, stop, code, "held after cal_done")
    res.check(len(dones) == 1, f"{len(dones)} rises of cal_done, want 1")
    return res


def check_force_done(res, w, exp, dc, lsb_out, held, t_done):
    """A code forced in the done state, and its release."""
    edges = exp["edges"]
    t_f, t_rel = exp["force"], exp["release"]
    spans = []   # (from, to, forced code)
    t_end = exp.get("change", t_rel)
    spans.append((nth_edge(edges, t_f, 2) + 2.0, t_end, exp["code"]))
    if "change" in exp:
        spans.append((nth_edge(edges, exp["change"], 2) + 2.0, t_rel, exp["code2"]))
    for t0, t1, forced in spans:
        bad = None
        for t in w.samples(t0, t1):
            got = (w.code("t", t), w.code("c", t), w.bit("cal_done", t), w.bit("cal", t))
            if got != (forced, held, True, False):
                bad = (t, got)
                break
        res.check(bad is None, f"forced {forced}: at {bad[0]:.1f} ns trim {bad[1][0]}, read port "
                  f"{bad[1][1]}, cal_done {int(bad[1][2])}, cal {int(bad[1][3])}; want {forced}, "
                  f"{held}, 1, 0" if bad else "")
        # the output settles to the model's DC value at the forced code
        out = w.mean("vd", t1 - 20.0, t1)
        res.check(abs(out - dc[forced]) <= 0.25 * lsb_out,
                  f"forced {forced}: output {out * 1e3:.2f} mV, the model's DC output there "
                  f"{dc[forced] * 1e3:.2f} mV (tolerance {0.25 * lsb_out * 1e3:.2f} mV)")
    t_back = nth_edge(edges, t_rel, 2) + 2.0
    check_held(res, w, t_back, exp["stop"], held, "released: the held code")
    out = w.mean("vd", exp["stop"] - 20.0, exp["stop"])
    res.check(abs(out - dc[held]) <= 0.25 * lsb_out,
              f"released: output {out * 1e3:.2f} mV, the model's DC output at {held} "
              f"{dc[held] * 1e3:.2f} mV")


# ---- the whole bench ------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cases", required=True)
    ap.add_argument("--vvp", required=True)
    ap.add_argument("--osdi", required=True)
    ap.add_argument("--root", default=str(Path(__file__).resolve().parents[1]))
    ap.add_argument("--out", required=True)
    ap.add_argument("-j", type=int, default=2)
    args = ap.parse_args(argv)
    try:
        for tool in ("ngspice",):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")
        for f in (args.cases, args.vvp, args.osdi):
            if not Path(f).is_file():
                raise RuntimeError(f"{f} is missing")
        cases = parse_cases(Path(args.cases).read_text())
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        subckt = logic_subckt(args.root)

        # The model's scale: lsb_in from its own sweeps.
        run_deck(out / "scale", dc_deck([0.0, DV]), args.vvp, args.osdi, False)
        s = read_wrdata(out / "scale" / "dc.txt", ["d0", "d1"])
        lsb_out, gain = model_scale(s["d0"], s["d1"], DV)
        lsb_in = lsb_out / gain
        print(f"model: {lsb_out * 1e3:.3f} mV a code at the output near its null, gain "
              f"{gain:.1f} V/V, lsb_in {lsb_in * 1e6:.2f} uV; null code at vos = 0: "
              f"{null_code(s['d0'])}", flush=True)

        # The null code of every case's vos, by the model's own DC sweep.
        offsets = sorted({c["offset"] for c in cases})
        vos_of = {o: o * lsb_in for o in offsets}
        run_deck(out / "null", dc_deck([vos_of[o] for o in offsets]), args.vvp, args.osdi, False)
        n = read_wrdata(out / "null" / "dc.txt", [f"d{i}" for i in range(len(offsets))])
        dc_of = {o: n[f"d{i}"] for i, o in enumerate(offsets)}

        plans = {c["name"]: plan(c) for c in cases}

        def one_run(case):
            ev, exp = plans[case["name"]]
            folder = out / "cases" / case["name"]
            deck = tran_deck(case, vos_of[case["offset"]], ev, exp, subckt)
            run_deck(folder, deck, args.vvp, args.osdi, True)
            w = Wave(read_wrdata(folder / "wave.txt", ["clk"] + DIGITAL + ["vd"]))
            return judge(case, exp, w, dc_of[case["offset"]], lsb_out)

        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
            results = list(pool.map(one_run, cases))
    except (CaseError, RuntimeError, OSError) as err:
        print(f"logic_model: {err}", file=sys.stderr)
        return 1

    checks = failures = 0
    for case, res in zip(cases, results):
        checks += res.checks
        failures += len(res.fails)
        for what in res.fails:
            print(f"FAIL {res.name}: {what}")
        print(f"case {res.name} ({case['kind']}, {case['fclk']:g} MHz, offset "
              f"{case['offset']:+g} LSB, null {null_code(dc_of[case['offset']])}): "
              f"{res.checks} checks, {len(res.fails)} failed")
    print(f"model_cases = {len(cases)}")
    print(f"model_checks = {checks}")
    print(f"model_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
