"""What every post script of a bench does around its own measurement: read the
file that the deck wrote in the run's folder, print each figure as
'name = number', and exit non-zero, saying why, when the input can't be read
or is garbled (a check that can't run fails)."""
import math
import os
import re
import subprocess
import sys


class BadInput(Exception):
    """The deck's output is missing, garbled or incomplete."""


def run(script, default_file, compute, argv):
    """compute(text) -> {name: number} or ({name: number}, [lines printed first])."""
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), default_file)
    try:
        with open(path) as stream:
            result = compute(stream.read())
    except (OSError, ValueError, BadInput) as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1
    figures, lines = result if isinstance(result, tuple) else (result, [])
    emit(figures, lines)
    return 0


def emit(figures, lines=()):
    """Prints the lines, then each figure as 'name = number'."""
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def ngspice(path):
    """Runs one deck of a command bench (ngspice -b in the deck's folder,
    output in <deck>.log and <deck>.err); returns its output, raising BadInput
    when ngspice exits non-zero, reports an error or aborts a simulation."""
    log, err = path.with_suffix(".log"), path.with_suffix(".err")
    with open(log, "w") as out, open(err, "w") as errors:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=errors, cwd=path.parent)
    text = log.read_text()
    bad = [line.strip() for line in (text + err.read_text()).splitlines()
           if re.match(r"\s*error\b", line, re.I) or "simulation(s) aborted" in line]
    if done.returncode or bad:
        raise BadInput(f"ngspice failed on {path.name} (exit {done.returncode}): {bad[:3]}")
    return text


def emit_finite(script, figures):
    """Prints each figure as 'name = number' and returns 0, or names the first
    figure that is not finite on stderr and returns 1 (a command bench's exit)."""
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"{script}: error: {bad[0]} is {figures[bad[0]]}", file=sys.stderr)
        return 1
    emit(figures)
    return 0
