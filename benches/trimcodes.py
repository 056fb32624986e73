#!/usr/bin/env python3
"""Post script of the trim bench: span and DNL of the offset-trim DAC at the output.

Reads the deck's lines 'trimpt code=N off_mv=X' ($SIGNOFF_DIR/run.log, or the
first argument). Every code 0..63 must be there once. Prints
    span_mv    min(off(63) - off(32), off(32) - off(0)): the smaller of the two
               directions from mid-code, signed, so a DAC that moves the
               output the wrong way gives a negative span
    dnl_lsb    largest |step / mean step - 1| over the 63 steps
    off0_mv, off32_mv, off63_mv, lsb_mv
Exits non-zero on a missing, repeated or garbled code, or a zero full scale.
"""
import math
import re
import sys

from postlib import BadInput, run

LINE = re.compile(r"^trimpt\s+code=(\S+)\s+off_mv=(\S+)\s*$")


def read_codes(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            if line.strip().startswith("trimpt"):
                raise BadInput(f"garbled line: {line.strip()}")
            continue
        try:
            code, value = int(match[1]), float(match[2])
        except ValueError:
            raise BadInput(f"garbled line: {line.strip()}") from None
        if not math.isfinite(value) or code in found or not 0 <= code <= 63:
            raise BadInput(f"bad or repeated code {code}: {line.strip()}")
        found[code] = value
    if sorted(found) != list(range(64)):
        raise BadInput(f"codes missing: {sorted(set(range(64)) - set(found))[:8]}")
    return [found[code] for code in range(64)]


def figures(offsets):
    full = offsets[63] - offsets[0]
    if full == 0:
        raise BadInput("the offset does not move with the code")
    lsb = full / 63
    steps = [b - a for a, b in zip(offsets, offsets[1:])]
    return {
        "span_mv": min(offsets[63] - offsets[32], offsets[32] - offsets[0]),
        "dnl_lsb": max(abs(step / lsb - 1) for step in steps),
        "lsb_mv": lsb,
        "off0_mv": offsets[0],
        "off32_mv": offsets[32],
        "off63_mv": offsets[63],
    }


def main(argv):
    return run("trimcodes.py", "run.log", lambda text: figures(read_codes(text)), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
