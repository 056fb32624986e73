#!/usr/bin/env python3
"""Post script of the startup bench: settling time of every bias and common-mode
node after each enable, and a check that each one settles where it should.

The deck (benches/startup.sp) prints to its log ($SIGNOFF_DIR/run.log, or a path
given as the first argument), for each run at one x:
    startup_record x=<x> file=<table> enables=<number of en rising edges>
    startup_signal x=<x> name=<column> floor=<band floor> lo=<low> hi=<high>
    startup_signal x=<x> name=<column> floor=<band floor> op=<operating point>
and writes <table> beside the log: ngspice wrdata with wr_singlescale and
wr_vecnames, a header 'time en name1 name2 ...' and one row a time step.

Each enable is a rising edge of en (crossing half its largest value); its
segment runs to the next falling edge of en, or to the end of the table. In
each segment a signal's final value is its mean over the segment's last
100 ns, its band is max(floor, 1 % of the final value), and it has settled
from the last time that it lay outside the band (0 when it never did). The
final value must lie in its window: [lo, hi] as the deck gives it (a design
level), or the operating point +- twice the band taken at the operating point.
A signal that ends outside its window has not settled: its time is the whole
segment, and the script exits non-zero after printing, naming each such
signal (a wrong state fails the row however soon it was reached).

Prints settle_ns (the worst over every run, enable and signal), settle_en<k>_ns
(the worst at the k-th enable), settle_<tag>_ns for each x (tag x0, xp07,
xm07), settle_<signal>_ns, window_use (the largest |final - centre| over the
half-width of its window: above 1 is outside), and lines naming the slowest
signal and the one closest to its window's edge.
Exits non-zero when the log or a table is missing, garbled or not finite, when
a column has no startup_signal line or a signal no column, when the number of
enables differs from the record's, or when a segment is shorter than 200 ns.
"""
import math
import os
import re
import sys

from postlib import BadInput, emit

FINAL_WINDOW = 100e-9
SHARE = 0.01
MIN_SEGMENT = 200e-9

RECORD = re.compile(r"^startup_record\s+(.*)$")
SIGNAL = re.compile(r"^startup_signal\s+(.*)$")


class WrongState(Exception):
    """A signal's final value lies outside its window; figures holds what was measured."""

    def __init__(self, message, figures, lines):
        super().__init__(message)
        self.figures = figures
        self.lines = lines


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BadInput(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BadInput(f"{what} is not finite: {text!r}")
    return value


def fields(rest, line_number, needed, optional=()):
    pairs = {}
    for part in rest.split():
        if "=" not in part:
            raise BadInput(f"log line {line_number}: {part!r} is not name=value")
        key, value = part.split("=", 1)
        pairs[key] = value
    missing = [key for key in needed if key not in pairs]
    extra = [key for key in pairs if key not in needed and key not in optional]
    if missing or extra:
        raise BadInput(f"log line {line_number}: missing {missing}, unknown {extra}")
    return pairs


def band(value, floor):
    return max(floor, SHARE * abs(value))


def tag(x):
    """Figure-name tag of a control value: 0 -> x0, 0.7 -> xp07, -0.7 -> xm07."""
    sign = "m" if x < 0 else "p" if x > 0 else ""
    return "x" + sign + f"{abs(x):g}".replace(".", "")


def read_log(text):
    """{x: {'file', 'enables', 'signals': {name: (floor, lo, hi)}}} from the deck's lines."""
    records, signals = {}, []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        match = RECORD.match(line)
        if match:
            pairs = fields(match[1], line_number, ("x", "file", "enables"))
            x = number(pairs["x"], f"log line {line_number}: x")
            if x in records:
                raise BadInput(f"log line {line_number}: a second record at x = {x:g}")
            name = pairs["file"]
            if not name or "/" in name or name.startswith("."):
                raise BadInput(f"log line {line_number}: the table {name!r} must be a plain file name")
            enables = number(pairs["enables"], f"log line {line_number}: enables")
            if enables < 1 or enables != int(enables):
                raise BadInput(f"log line {line_number}: enables must be a whole number >= 1")
            records[x] = {"file": name, "enables": int(enables), "signals": {}}
            continue
        match = SIGNAL.match(line)
        if match:
            pairs = fields(match[1], line_number, ("x", "name", "floor"), ("lo", "hi", "op"))
            signals.append((line_number, pairs))
    if not records:
        raise BadInput("the log has no startup_record line")
    for line_number, pairs in signals:
        x = number(pairs["x"], f"log line {line_number}: x")
        if x not in records:
            raise BadInput(f"log line {line_number}: no startup_record at x = {x:g}")
        name = pairs["name"]
        floor = number(pairs["floor"], f"log line {line_number}: floor")
        if floor <= 0:
            raise BadInput(f"log line {line_number}: floor must be positive")
        if "op" in pairs and "lo" not in pairs and "hi" not in pairs:
            op = number(pairs["op"], f"log line {line_number}: op")
            lo, hi = op - 2 * band(op, floor), op + 2 * band(op, floor)
        elif "lo" in pairs and "hi" in pairs and "op" not in pairs:
            lo = number(pairs["lo"], f"log line {line_number}: lo")
            hi = number(pairs["hi"], f"log line {line_number}: hi")
            if not lo < hi:
                raise BadInput(f"log line {line_number}: lo must be below hi")
        else:
            raise BadInput(f"log line {line_number}: give either op, or lo and hi")
        table = records[x]["signals"]
        if name in table:
            raise BadInput(f"log line {line_number}: signal {name} given twice at x = {x:g}")
        table[name] = (floor, lo, hi)
    for x, record in records.items():
        if not record["signals"]:
            raise BadInput(f"no startup_signal line at x = {x:g}")
    return records


def read_table(text):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise BadInput("fewer than two rows of data")
    names = rows[0]
    if names[0].lower() != "time" or len(names) < 3 or "en" not in names:
        raise BadInput(f"the header must be 'time en name ...', not {' '.join(names)[:60]}")
    if len(set(names)) != len(names):
        raise BadInput("a column name is repeated")
    data = []
    for row_number, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise BadInput(f"row {row_number} has {len(row)} fields, the header {len(names)}")
        data.append([number(word, f"row {row_number}") for word in row])
    times = [row[0] for row in data]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BadInput("time does not increase")
    return {name: [row[k] for row in data] for k, name in enumerate(names)}


def crossing(t0, v0, t1, v1, level):
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def segments(times, en):
    """[(start, end)]: each rising edge of en to the next falling edge or the end."""
    level = max(en) / 2
    if level <= 0:
        return []
    rises, falls = [], []
    for k in range(1, len(times)):
        if en[k - 1] < level <= en[k]:
            rises.append(crossing(times[k - 1], en[k - 1], times[k], en[k], level))
        elif en[k - 1] >= level > en[k]:
            falls.append(crossing(times[k - 1], en[k - 1], times[k], en[k], level))
    return [(rise, min([fall for fall in falls if fall > rise], default=times[-1])) for rise in rises]


def settle(times, values, start, end, floor):
    """(settling time from start, final value) of one signal in one segment,
    judged on the samples from start up to, not at, end (where en falls)."""
    tail = [v for t, v in zip(times, values) if end - FINAL_WINDOW <= t < end]
    if not tail:
        raise BadInput("no sample in a segment's last 100 ns")
    final = sum(tail) / len(tail)
    width = band(final, floor)
    last = start
    for t, v in zip(times, values):
        if start <= t < end and abs(v - final) > width:
            last = t
    return last - start, final


def figures(log_text, read_file):
    """(figures, lines) from the log and read_file(name) -> a table's text; raises
    WrongState, carrying them, when a final value lies outside its window."""
    records = read_log(log_text)
    result, worst = {}, (-math.inf, "")
    per_enable, per_signal, wrong = {}, {}, []
    use, closest = 0.0, ""
    for x, record in sorted(records.items()):
        columns = read_table(read_file(record["file"]))
        declared = record["signals"]
        extra = sorted(set(columns) - set(declared) - {"time", "en"})
        missing = sorted(set(declared) - set(columns))
        if extra or missing:
            raise BadInput(f"{record['file']}: columns without a startup_signal line {extra}, signals without a column {missing}")
        times = columns["time"]
        spans = segments(times, columns["en"])
        if len(spans) != record["enables"]:
            raise BadInput(f"{record['file']}: {len(spans)} enables in en, the record says {record['enables']}")
        record_worst = -math.inf
        for index, (start, end) in enumerate(spans, 1):
            if end - start < MIN_SEGMENT:
                raise BadInput(f"{record['file']}: enable {index} lasts {1e9 * (end - start):.0f} ns, under 200 ns")
            for name, (floor, lo, hi) in declared.items():
                t, final = settle(times, columns[name], start, end, floor)
                share = abs(final - (lo + hi) / 2) / ((hi - lo) / 2)
                if share >= use:
                    use, closest = share, f"closest to its window's edge: {name} at x {x:g}, enable {index}, final {final:.6g} in [{lo:.6g}, {hi:.6g}]"
                if not lo <= final <= hi:
                    t = end - start
                    wrong.append(f"{name} at x {x:g}, enable {index}: final {final:.6g} outside [{lo:.6g}, {hi:.6g}]")
                t_ns = 1e9 * t
                record_worst = max(record_worst, t_ns)
                per_enable[index] = max(per_enable.get(index, -math.inf), t_ns)
                per_signal[name] = max(per_signal.get(name, -math.inf), t_ns)
                if t_ns > worst[0]:
                    worst = (t_ns, f"slowest: {name} at x {x:g}, enable {index}, {t_ns:.1f} ns")
        result[f"settle_{tag(x)}_ns"] = record_worst
    result = {"settle_ns": worst[0]} | {f"settle_en{k}_ns": v for k, v in sorted(per_enable.items())} \
        | result | {f"settle_{name}_ns": v for name, v in per_signal.items()} | {"window_use": use}
    lines = [worst[1], closest] + [f"wrong state: {text}" for text in wrong]
    if wrong:
        raise WrongState(f"{len(wrong)} final values outside their windows; first: {wrong[0]}", result, lines)
    return result, lines


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    folder = os.path.dirname(os.path.abspath(path))

    def read_file(name):
        with open(os.path.join(folder, name)) as stream:
            return stream.read()

    try:
        with open(path) as stream:
            result, lines = figures(stream.read(), read_file)
    except (OSError, ValueError, BadInput) as error:
        print(f"settle.py: error: {error}", file=sys.stderr)
        return 1
    except WrongState as error:
        emit(error.figures, error.lines)
        print(f"settle.py: error: wrong state: {error}", file=sys.stderr)
        return 1
    emit(result, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
