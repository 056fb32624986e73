#!/usr/bin/env python3
"""Post script of the startup bench: settling time of every bias and common-mode node.

Reads $SIGNOFF_DIR/startup.txt (ngspice wrdata with wr_singlescale and
wr_vecnames: a header line 'time name1 name2 ...', then one row a time step)
and the enable time t_en_ns (argument 2, default 200). For each signal the final
value is the mean over the last 100 ns; the signal has settled from the last
time it lay outside max(5 mV, 1 % of the final value) of it. Prints
settle_ns (the latest over all signals, less t_en_ns), settle_<name>_ns for
each, and slowest = index of the slowest signal. Exits non-zero when the file
is missing, garbled, shorter than 300 ns, or holds a non-finite value.
"""
import math
import sys

from postlib import BadInput, run


def read_table(text):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise BadInput("fewer than two rows of data")
    names = rows[0]
    if names[0].lower() != "time" or len(names) < 2:
        raise BadInput(f"the header must be 'time name ...', not {' '.join(names)[:60]}")
    data = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise BadInput(f"row {number} has {len(row)} fields, the header {len(names)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise BadInput(f"row {number} is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"row {number} holds a non-finite value")
        data.append(values)
    times = [row[0] for row in data]
    if any(b < a for a, b in zip(times, times[1:])):
        raise BadInput("time goes backwards")
    if times[-1] - times[0] < 300e-9:
        raise BadInput("the run is shorter than 300 ns")
    return names, data


def settle_time(times, values, window=100e-9, floor=5e-3, share=0.01):
    """The last time the signal lies outside its band, or the first time if never."""
    tail = [v for t, v in zip(times, values) if t >= times[-1] - window]
    final = sum(tail) / len(tail)
    band = max(floor, share * abs(final))
    last = times[0]
    for t, v in zip(times, values):
        if abs(v - final) > band:
            last = t
    return last


def figures(text, t_en_ns=200.0):
    names, data = read_table(text)
    times = [row[0] for row in data]
    result, worst, slowest = {}, -math.inf, 0
    for index, name in enumerate(names[1:], 1):
        t = (settle_time(times, [row[index] for row in data]) * 1e9) - t_en_ns
        result[f"settle_{name}_ns"] = t
        if t > worst:
            worst, slowest = t, index
    return {"settle_ns": worst, "slowest": slowest} | result


def main(argv):
    t_en = float(argv[2]) if len(argv) > 2 else 200.0
    return run("settle.py", "startup.txt", lambda text: figures(text, t_en), argv[:2])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
