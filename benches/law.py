#!/usr/bin/env python3
"""Post script of the ac bench: gain range, exponential-law error, bandwidth.

The ac deck prints one line a gain setting:
    acpt x=<x> gain_db=<dB at 1 MHz> bw_hz=<-3 dB frequency> gd50_ns=<group delay at 50 MHz>
This script reads those lines from the run's log ($SIGNOFF_DIR/run.log, or a
path given as the first argument) and prints:
    range_db      gain at the largest x less gain at the smallest x (signed, so a
                  swapped control polarity shows as a negative range)
    law_err_db    largest distance, in dB, of the gain from a straight line in x
                  fitted by least squares over the central 20 dB of the range:
                  the settings whose gain lies within 10 dB of the range's
                  middle and the two ends of that window, interpolated onto the
                  curve between the settings that straddle them (fitted and
                  judged alike), so the whole window is judged
    bw_min_mhz    smallest -3 dB bandwidth over every setting
    gd_spread_ns  largest less smallest group delay at 50 MHz over every setting
    gain_max_db, gain_min_db
and from the one line that the deck prints at x = +0.7 (review R4):
    acpole x=<x> s1_db=<dB> s1_hz=<Hz> s2_db=<dB> s2_hz=<Hz> out_db=<dB> out_hz=<Hz>
(each stage's own low-frequency gain and -3 dB frequency, output node over
input node) it prints pole_s1_mhz, pole_s2_mhz, pole_out_mhz and the stages'
gains stage_s1_db, stage_s2_db, stage_out_db.
It exits non-zero, printing why, when a line is missing, garbled or not finite,
when fewer than 5 settings were read, when two settings share an x, or when the
range is under 20 dB (the central 20 dB then does not exist), and when the
acpole line is missing, repeated, garbled, not finite or has a pole at or
below 0 Hz.
"""
import math
import re
import sys

from postlib import BadInput, run

LINE = re.compile(r"^acpt\s+(.*)$")
FIELDS = ("x", "gain_db", "bw_hz", "gd50_ns")
POLE_LINE = re.compile(r"^acpole\s+(.*)$")
POLE_FIELDS = ("x", "s1_db", "s1_hz", "s2_db", "s2_hz", "out_db", "out_hz")
STAGES = ("s1", "s2", "out")


def read_points(text):
    """[(x, gain_db, bw_hz, gd50_ns)] from the deck's acpt lines, sorted by x."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        pairs = dict(part.split("=", 1) for part in match[1].split() if "=" in part)
        if sorted(pairs) != sorted(FIELDS):
            raise BadInput(f"line {number}: expected {', '.join(FIELDS)}, got: {line.strip()}")
        try:
            values = tuple(float(pairs[name]) for name in FIELDS)
        except ValueError:
            raise BadInput(f"line {number}: a field is not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"line {number}: a field is not finite: {line.strip()}")
        points.append(values)
    if len(points) < 5:
        raise BadInput(f"only {len(points)} acpt lines; at least 5 gain settings are needed")
    xs = [point[0] for point in points]
    if len(set(xs)) != len(xs):
        raise BadInput("two acpt lines have the same x")
    return sorted(points)


def read_poles(text):
    """{field: value} from the deck's one acpole line."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = POLE_LINE.match(line.strip())
        if match:
            found.append((number, line.strip(), match[1]))
    if len(found) != 1:
        raise BadInput(f"{len(found)} acpole lines; exactly one is needed")
    number, line, rest = found[0]
    pairs = dict(part.split("=", 1) for part in rest.split() if "=" in part)
    if sorted(pairs) != sorted(POLE_FIELDS) or len(rest.split()) != len(POLE_FIELDS):
        raise BadInput(f"line {number}: expected {', '.join(POLE_FIELDS)}, got: {line}")
    try:
        values = {name: float(pairs[name]) for name in POLE_FIELDS}
    except ValueError:
        raise BadInput(f"line {number}: a field is not a number: {line}") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise BadInput(f"line {number}: a field is not finite: {line}")
    if any(values[f"{stage}_hz"] <= 0 for stage in STAGES):
        raise BadInput(f"line {number}: a pole at or below 0 Hz: {line}")
    return values


def pole_figures(values):
    return {f"pole_{stage}_mhz": values[f"{stage}_hz"] / 1e6 for stage in STAGES} | \
        {f"stage_{stage}_db": values[f"{stage}_db"] for stage in STAGES}


def fit_line(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def window_ends(xs, gains, low, high):
    """The points of the curve, straight between neighbouring settings, where
    the gain crosses low or high: [(x, gain)], so that the window's ends are
    judged even where they fall between settings. A setting that lies exactly
    on an end is one of the settings already, and gives no extra point."""
    ends = []
    for (x0, g0), (x1, g1) in zip(zip(xs, gains), zip(xs[1:], gains[1:])):
        for level in (low, high):
            if (g0 - level) * (g1 - level) < 0:
                ends.append((x0 + (level - g0) * (x1 - x0) / (g1 - g0), level))
    return ends


def central_fit(xs, gains, span_db=20.0):
    """The points of the central span_db of the range, as [(x, gain)]: the
    settings within span_db/2 of the range's middle and the curve's crossings
    of the window's two ends (window_ends), and the least-squares line (slope,
    offset) through them (the datasheet draws it)."""
    top, bottom = max(gains), min(gains)
    if top - bottom < span_db:
        raise BadInput(f"the range is {top - bottom:.2f} dB, under the {span_db:g} dB over which the law is judged")
    middle = (top + bottom) / 2
    chosen = [(x, g) for x, g in zip(xs, gains) if abs(g - middle) <= span_db / 2]
    if len(chosen) < 3:
        raise BadInput(f"only {len(chosen)} settings lie in the central {span_db:g} dB")
    chosen = sorted(chosen + window_ends(xs, gains, middle - span_db / 2, middle + span_db / 2))
    cx, cg = zip(*chosen)
    return chosen, fit_line(cx, cg)


def law_error(xs, gains, span_db=20.0):
    """Largest |gain - line| over the central span_db (central_fit's points)."""
    chosen, (slope, offset) = central_fit(xs, gains, span_db)
    return max(abs(g - (slope * x + offset)) for x, g in chosen), slope


def figures(points):
    xs, gains, bws, gds = (list(column) for column in zip(*points))
    err, slope = law_error(xs, gains)
    return {
        "range_db": gains[-1] - gains[0],
        "law_err_db": err,
        "law_slope_db": slope,
        "bw_min_mhz": min(bws) / 1e6,
        "gd_spread_ns": max(gds) - min(gds),
        "gain_max_db": max(gains),
        "gain_min_db": min(gains),
    }


def main(argv):
    return run("law.py", "run.log", lambda text: figures(read_points(text)) | pole_figures(read_poles(text)), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
