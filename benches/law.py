#!/usr/bin/env python3
"""Post script of the ac bench: gain range, exponential-law error, bandwidth.

The ac deck prints one line a gain setting:
    acpt x=<x> gain_db=<dB at 1 MHz> bw_hz=<-3 dB frequency> gd50_ns=<group delay at 50 MHz>
This script reads those lines from the run's log ($SIGNOFF_DIR/run.log, or a
path given as the first argument) and prints:
    range_db      gain at the largest x less gain at the smallest x (signed, so a
                  swapped control polarity shows as a negative range)
    law_err_db    largest distance, in dB, of the gain from a straight line in x
                  over the central 20 dB of the range (the x where the gain
                  lies within 10 dB of the range's middle); the gain is taken
                  straight between the settings, the line is its least-squares
                  fit made uniformly in x over that whole window, and the
                  distance is read over the whole window, its ends included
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


def window_pieces(xs, gains, low, high):
    """The parts of the curve, straight between neighbouring settings, whose
    gain lies within [low, high]: [(u, v, gain at u, gain at v)], u < v, in
    order of x. A window end that falls between settings is cut there."""
    pieces = []
    for (x0, g0), (x1, g1) in zip(zip(xs, gains), zip(xs[1:], gains[1:])):
        if g0 == g1:
            if low <= g0 <= high:
                pieces.append((x0, x1, g0, g1))
            continue
        # the fractions of the segment at which the gain reaches low and high
        t_low, t_high = ((level - g0) / (g1 - g0) for level in (low, high))
        t0, t1 = max(0.0, min(t_low, t_high)), min(1.0, max(t_low, t_high))
        if t1 > t0:
            pieces.append((x0 + t0 * (x1 - x0), x0 + t1 * (x1 - x0),
                           g0 + t0 * (g1 - g0), g0 + t1 * (g1 - g0)))
    return pieces


def fit_pieces(pieces):
    """The least-squares line (slope, offset) fitted uniformly in x to the
    pieces of a curve that is straight on each: it makes the integral of
    (gain - slope*x - offset)^2 over the pieces least. The integrals are taken
    about the pieces' middle, for accuracy, and the offset moved back."""
    centre = (pieces[0][0] + pieces[-1][1]) / 2
    s0 = s1 = s2 = sg = sxg = 0.0
    for u, v, gu, gv in pieces:
        u, v = u - centre, v - centre
        q = (gv - gu) / (v - u)          # the piece's slope
        p = gu - q * u                   # its gain at the centre
        d1, d2, d3 = v - u, (v * v - u * u) / 2, (v ** 3 - u ** 3) / 3
        s0, s1, s2 = s0 + d1, s1 + d2, s2 + d3
        sg, sxg = sg + p * d1 + q * d2, sxg + p * d2 + q * d3
    det = s0 * s2 - s1 * s1
    if not det > 0:
        raise BadInput("the central window has no width in x")
    slope = (s0 * sxg - s1 * sg) / det
    offset = (sg - slope * s1) / s0
    return slope, offset - slope * centre


def central_fit(xs, gains, span_db=20.0):
    """The curve over the central span_db of the range, straight between the
    settings and cut where it crosses the window's ends, as its corner points
    [(x, gain)] in order of x, and the least-squares line (slope, offset)
    fitted uniformly in x over that whole window (the datasheet draws it)."""
    top, bottom = max(gains), min(gains)
    if top - bottom < span_db:
        raise BadInput(f"the range is {top - bottom:.2f} dB, under the {span_db:g} dB over which the law is judged")
    middle = (top + bottom) / 2
    inside = [g for g in gains if abs(g - middle) <= span_db / 2]
    if len(inside) < 3:
        raise BadInput(f"only {len(inside)} settings lie in the central {span_db:g} dB")
    pieces = window_pieces(xs, gains, middle - span_db / 2, middle + span_db / 2)
    corners = sorted({(u, gu) for u, _, gu, _ in pieces} | {(v, gv) for _, v, _, gv in pieces})
    return corners, fit_pieces(pieces)


def law_error(xs, gains, span_db=20.0):
    """Largest |gain - line| over the whole central span_db, and the line's
    slope. Between settings the curve and the line are both straight, so the
    largest distance lies at one of central_fit's corner points."""
    corners, (slope, offset) = central_fit(xs, gains, span_db)
    return max(abs(g - (slope * x + offset)) for x, g in corners), slope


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
