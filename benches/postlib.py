"""What every post script of a bench does around its own measurement: read the
file that the deck wrote in the run's folder, print each figure as
'name = number', and exit non-zero, saying why, when the input can't be read
or is garbled (a check that can't run fails)."""
import os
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
