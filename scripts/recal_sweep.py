#!/usr/bin/env python3
"""The recalibration sweep's summary: how far the output offset moves from a
calibration's code as x leaves the gain where the calibration was made.

    python3 scripts/recal_sweep.py build/signoff/sweep/spec/curve_recal \\
        --run "signoff sim signoff/badge.toml curve_recal --corner tt on commit abc1234" \\
        --csv doc/recal_sweep.csv --png doc/plots/recal_sweep.png

reads every run folder of the bench curve_recal (benches/curves/recal_sweep.sp:
one mismatch sample a folder, its run.log printing off_<cal>_x<tag> = mV for
the calibrations cp07, c0 and cm07 and the 15 settings of x, and code_<cal>),
and writes for each x the worst |offset| over the samples for each
calibration, with the sample that gave it, to --csv (with the run named on
its first lines), prints the same as a markdown table, and plots it to --png.
A folder with a figure missing, printed twice or not a number, or no folder
at all, stops it with a non-zero exit that names the input.
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

# The calibrations of the sweep: printed name, the x it was made at, words.
CALS = (("cp07", 0.7, "power-up calibration at x = +0.7"),
        ("c0", 0.0, "recalibration at x = 0"),
        ("cm07", -0.7, "recalibration at x = -0.7"))
TAGS = ("p07", "p06", "p05", "p04", "p03", "p02", "p01", "0",
        "m01", "m02", "m03", "m04", "m05", "m06", "m07")
LIMIT_MV = 25.0   # the offset rows' limit
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class BadInput(Exception):
    """An input that is missing or cannot be read."""


def tag_x(tag):
    """'p07' -> 0.7, '0' -> 0.0, 'm03' -> -0.3."""
    if tag == "0":
        return 0.0
    m = re.fullmatch(r"([pm])(\d)(\d)", tag)
    if not m:
        raise BadInput(f"'{tag}' is not a setting of x")
    value = int(m[2]) + int(m[3]) / 10
    return value if m[1] == "p" else -value


def read_run(text, source):
    """The sweep's figures of one run log: {cal: {x: mV}} and {cal: code}."""
    seen = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        name, raw = m[1], m[2]
        try:
            value = float(raw)
        except ValueError:
            raise BadInput(f"{source}: {name} = {raw} is not a number") from None
        if not math.isfinite(value):
            raise BadInput(f"{source}: {name} = {raw} is not finite")
        if name in seen and seen[name] != value:
            raise BadInput(f"{source}: {name} printed twice with different values")
        seen[name] = value
    offsets, codes = {}, {}
    for cal, _, _ in CALS:
        offsets[cal] = {}
        for tag in TAGS:
            name = f"off_{cal}_x{tag}"
            if name not in seen:
                raise BadInput(f"{source}: {name} is missing")
            offsets[cal][tag_x(tag)] = seen[name]
        if f"code_{cal}" not in seen:
            raise BadInput(f"{source}: code_{cal} is missing")
        codes[cal] = int(seen[f"code_{cal}"])
    return offsets, codes


def read_folder(folder):
    """Every run folder under folder (spec/curve_recal): {sample: (offsets, codes)}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BadInput(f"{folder}: no such folder")
    runs = {}
    for run in sorted(p for p in folder.iterdir() if p.is_dir()):
        log = run / "run.log"
        if not log.is_file():
            raise BadInput(f"{log} is missing")
        runs[run.name] = read_run(log.read_text(), log)
    if not runs:
        raise BadInput(f"{folder}: no run folder")
    return runs


def worst(runs):
    """{cal: {x: (worst |mV|, the signed mV, sample)}} over the runs."""
    out = {}
    for cal, _, _ in CALS:
        out[cal] = {}
        for tag in TAGS:
            x = tag_x(tag)
            best = None
            for sample, (offsets, _) in runs.items():
                value = offsets[cal][x]
                if best is None or abs(value) > best[0]:
                    best = (abs(value), value, sample)
            out[cal][x] = best
    return out


def band(per_x, home, limit=LIMIT_MV):
    """The contiguous span of x around home where every worst |offset| is at most limit:
    (lowest x, highest x), or None when even home exceeds it."""
    xs = sorted(per_x)
    if home not in per_x or per_x[home][0] > limit:
        return None
    i = xs.index(home)
    lo = hi = i
    while lo > 0 and per_x[xs[lo - 1]][0] <= limit:
        lo -= 1
    while hi < len(xs) - 1 and per_x[xs[hi + 1]][0] <= limit:
        hi += 1
    return xs[lo], xs[hi]


def write_csv(path, table, run, samples):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        f.write("# recal_sweep: the worst |output offset| over the mismatch samples (mV) at each x, with the code of "
                "each calibration held\n")
        f.write(f"# run: {run}\n")
        f.write(f"# samples: {samples}\n")
        writer = csv.writer(f, lineterminator="\n")
        writer.writerow(["x"] + [f"{cal}_{what}" for cal, _, _ in CALS for what in ("mv", "sample")])
        for x in sorted(table[CALS[0][0]], reverse=True):
            cells = [f"{x:+.1f}"]
            for cal, _, _ in CALS:
                cells += [f"{table[cal][x][0]:.3f}", table[cal][x][2]]
            writer.writerow(cells)


def read_csv(path):
    """The sweep's CSV: (run, samples, {cal: {x: (worst mV, sample)}})."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing (scripts/recal_sweep.py writes it)")
    lines = path.read_text().splitlines()
    meta = {}
    for line in lines:
        m = re.match(r"# (run|samples): (.+)$", line)
        if m:
            meta[m[1]] = m[2].strip()
    if "run" not in meta or "samples" not in meta:
        raise BadInput(f"{path}: its '# run:' or '# samples:' line is missing")
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    header = ["x"] + [f"{cal}_{what}" for cal, _, _ in CALS for what in ("mv", "sample")]
    if not rows or rows[0] != header:
        raise BadInput(f"{path}: header is not {','.join(header)}")
    table = {cal: {} for cal, _, _ in CALS}
    for n, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise BadInput(f"{path}: data line {n} has {len(row)} fields, not {len(header)}")
        try:
            x = float(row[0])
            values = [float(row[1 + 2 * i]) for i in range(len(CALS))]
        except ValueError:
            raise BadInput(f"{path}: data line {n} holds a field that is not a number") from None
        if not all(math.isfinite(v) and v >= 0 for v in values + [abs(x)]):
            raise BadInput(f"{path}: data line {n} holds a value that is negative or not finite")
        for i, (cal, _, _) in enumerate(CALS):
            table[cal][round(x, 1)] = (values[i], row[2 + 2 * i])
    expected = {tag_x(tag) for tag in TAGS}
    for cal, home, _ in CALS:
        if set(table[cal]) != expected:
            raise BadInput(f"{path}: the settings of x are not the 15 from -0.7 to +0.7")
    return meta["run"], meta["samples"], table


def markdown(table):
    out = ["| x | " + " | ".join(f"{words} (code held): worst mV, sample" for _, _, words in CALS) + " |",
           "|---|" + "---|" * len(CALS)]
    for x in sorted(table[CALS[0][0]], reverse=True):
        out.append(f"| {x:+.1f} | " + " | ".join(f"{table[cal][x][0]:.2f}, {table[cal][x][2]}" for cal, _, _ in CALS)
                   + " |")
    return "\n".join(out) + "\n"


def plot(table, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for cal, home, words in CALS:
        xs = sorted(table[cal])
        ax.plot(xs, [table[cal][x][0] for x in xs], marker="o", ms=3, label=words)
        ax.axvline(home, color=ax.lines[-1].get_color(), lw=0.6, ls=":")
    ax.axhline(LIMIT_MV, color="k", lw=0.8, ls="--", label=f"{LIMIT_MV:g} mV (offset rows' limit)")
    ax.set_xlabel("x (gain control)")
    ax.set_ylabel("worst |offset| over samples (mV)")
    ax.set_yscale("log")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Offset with a calibration's code held, as x moves", fontsize=9)
    fig.text(0.01, 0.01, run, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path.stat().st_size


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("folder", help="the bench's run folders (OUT/spec/curve_recal)")
    parser.add_argument("--run", required=True, help="the command and commit that made the runs")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--png")
    args = parser.parse_args(argv)
    try:
        runs = read_folder(args.folder)
        table = worst(runs)
    except BadInput as error:
        print(f"recal_sweep.py: error: {error}", file=sys.stderr)
        return 1
    write_csv(args.csv, table, args.run, len(runs))
    print(markdown(table))
    for cal, home, words in CALS:
        span = band(table[cal], home)
        print(f"{words}: worst |offset| at most {LIMIT_MV:g} mV for x in "
              + (f"[{span[0]:+.1f}, {span[1]:+.1f}]" if span else "no setting"))
        codes = sorted({codes[cal] for _, codes in runs.values()})
        print(f"  codes over the samples: {codes}")
    if args.png:
        size = plot(table, args.png, args.run)
        print(f"recal_sweep.py: {args.png}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
