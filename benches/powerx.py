#!/usr/bin/env python3
"""Post script of the power bench: the supply power at its worst gain setting.

The power deck prints one line a gain setting x (-0.7, 0 and +0.7):
    powerpt x=<x> idd_ma=<vdd's mean current, mA> power_mw=<mean power, mW>
This script reads them from the run's log ($SIGNOFF_DIR/run.log, or a path
given as the first argument) and prints
    power_mw       the largest power over the settings (the row's figure)
    power_worst_x  the x where it lies
    idd_ma         vdd's current there
    power_xm07_mw, power_x0_mw, power_x07_mw  each setting's power
It exits non-zero, printing why, when a line is garbled or not finite, when a
power or current is not positive, when the three settings are not each there
exactly once, or when power_mw / idd_ma is not a supply voltage of the
specification's range (1.7-1.9 V, with 1 % for the supply's own droop).
"""
import math
import re
import sys

from postlib import BadInput, run

LINE = re.compile(r"^powerpt\s+(.*)$")
FIELDS = ("x", "idd_ma", "power_mw")
SETTINGS = {-0.7: "power_xm07_mw", 0.0: "power_x0_mw", 0.7: "power_x07_mw"}


def read_points(text):
    """{x: (idd_ma, power_mw)} from the deck's powerpt lines."""
    points = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        pairs = dict(part.split("=", 1) for part in match[1].split() if "=" in part)
        if sorted(pairs) != sorted(FIELDS) or len(match[1].split()) != len(FIELDS):
            raise BadInput(f"line {number}: expected {', '.join(FIELDS)}, got: {line.strip()}")
        try:
            x, idd, power = (float(pairs[name]) for name in FIELDS)
        except ValueError:
            raise BadInput(f"line {number}: a field is not a number: {line.strip()}") from None
        if not all(math.isfinite(v) for v in (x, idd, power)) or idd <= 0 or power <= 0:
            raise BadInput(f"line {number}: a field is not finite or not positive: {line.strip()}")
        if not 1.7 * 0.99 <= power / idd <= 1.9 * 1.01:
            raise BadInput(f"line {number}: power / current is {power / idd:.3f} V, not a supply of 1.7-1.9 V")
        key = round(x, 3)
        if key in points:
            raise BadInput(f"line {number}: x = {x:g} again")
        points[key] = (idd, power)
    if sorted(points) != sorted(SETTINGS):
        raise BadInput(f"settings read: {sorted(points)}; expected x = {sorted(SETTINGS)} once each")
    return points


def figures(points):
    worst = max(points, key=lambda x: points[x][1])
    return {"power_mw": points[worst][1], "power_worst_x": worst, "idd_ma": points[worst][0]} | \
        {name: points[x][1] for x, name in SETTINGS.items()}


def main(argv):
    return run("powerx.py", "run.log", lambda text: figures(read_points(text)), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
