#!/usr/bin/env python3
"""Summed simulation time of a sign-off run, read from its run folders.

signoff keeps every run (one corner, one sample) in a folder of its own under
build/signoff/CONFIG/..., with the command line of each tool it started in a
file NAME.log.cmd (or command.log.cmd), written as the tool starts, and the
tool's log written until it ends. A run's time is taken as the time from its
first .cmd file to the last file written in its folder (post scripts
included); a bench's time is the sum over its run folders, one core each. A folder
with run folders inside it (a planted fault's, whose log spans its rerun)
is not counted itself.

    python3 scripts/sim_time.py build/signoff/badge build/signoff/core

prints one line a bench (the folder that holds its run folders, relative to
the root given), runs and seconds, then the total in seconds and CPU-hours:

    sim_time badge/spec/cal runs=100 s=12345.6
    sim_time_total runs=... s=... h=...

Exits non-zero, naming the folder, when a root is missing or holds no run
folder, or when a run folder has a command file but nothing written after
it (a run that never logged is not a zero).
"""
import os
import sys
from pathlib import Path


class BadRun(Exception):
    """A root or run folder that can't be read as a finished run."""


def run_seconds(folder):
    """Seconds from the first .cmd file of a run folder to its last file."""
    files = [entry for entry in os.scandir(folder) if not entry.is_dir(follow_symlinks=False)]
    starts = [entry.stat(follow_symlinks=False).st_mtime for entry in files
              if entry.name.endswith(".cmd")]
    if not starts:
        raise BadRun(f"{folder}: no .cmd file, not a run folder")
    start = min(starts)
    ends = [entry.stat(follow_symlinks=False).st_mtime for entry in files
            if not entry.name.endswith(".cmd")]
    end = max(ends, default=start)
    if end <= start:
        raise BadRun(f"{folder}: nothing written after its command file")
    return end - start


def run_folders(root):
    """Every folder under root that holds a .cmd file."""
    root = Path(root)
    if not root.is_dir():
        raise BadRun(f"{root}: no such folder")
    found = []
    for here, _dirs, names in os.walk(root):
        if any(name.endswith(".cmd") for name in names):
            found.append(Path(here))
    # A folder that holds run folders of its own (a planted fault's, which
    # logs the whole rerun that it wraps) is not a run: its time is theirs.
    nested = {parent for folder in found for parent in folder.parents}
    found = [folder for folder in found if folder not in nested]
    if not found:
        raise BadRun(f"{root}: no run folder")
    return sorted(found)


def bench_times(roots):
    """{bench label: [runs, seconds]}; a bench is the parent of its run folders,
    named from the parent of each root (CONFIG/spec/BENCH)."""
    sums = {}
    for root in roots:
        root = Path(root)
        for folder in run_folders(root):
            label = str(folder.parent.relative_to(root.parent)) if folder != root else root.name
            runs_seconds = sums.setdefault(label, [0, 0.0])
            runs_seconds[0] += 1
            runs_seconds[1] += run_seconds(folder)
    return sums


def report(sums):
    """The lines printed: benches from the longest down, then the total."""
    lines = []
    for label, (runs, seconds) in sorted(sums.items(), key=lambda item: (-item[1][1], item[0])):
        lines.append(f"sim_time {label} runs={runs} s={seconds:.1f}")
    runs = sum(value[0] for value in sums.values())
    seconds = sum(value[1] for value in sums.values())
    lines.append(f"sim_time_total runs={runs} s={seconds:.1f} h={seconds / 3600:.3f}")
    return lines


def main(argv):
    if len(argv) < 2:
        print("usage: sim_time.py RUN_ROOT [RUN_ROOT ...]", file=sys.stderr)
        return 2
    try:
        lines = report(bench_times(argv[1:]))
    except BadRun as error:
        print(f"sim_time: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
