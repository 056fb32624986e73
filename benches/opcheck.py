#!/usr/bin/env python3
"""Post script of the op bench: saturation margins and diode currents.

Reads the deck's log ($SIGNOFF_DIR/run.log, or the first argument):
  'opdiode x=X iref_ua=I s1_ua=A s2_ua=B' lines, one a setting, and
  ngspice 'show m : id vds vdsat' tables between 'opshow x=X' and 'opshow end'.
The design diode current is I0(1 - x + f) with f = 0.15 and I0 = 150 uA
scaled by iref/20 uA (the core's currents follow iref). Prints
  min_sat_margin_mv  smallest vds - vdsat (mV) over the MOS devices of the core
                     and OUT that carry at least 1 uA, at x = -0.7 and +0.7
  worst_at_x         the x of that device
  diode_err_pct      largest |measured / design - 1| of S1's and S2's diode
                     currents at x = -0.7, 0 and +0.7
  diode_min_ua       smallest diode current at x = +0.7 and +0.8 (review R2
                     wants at least 0.2 I0 = 30 uA)
  s1_<x>_ua, s2_<x>_ua for each setting read
The name of the worst device is printed on a line of its own (not a figure).
Exits non-zero on a missing setting (-0.7, 0, +0.7, +0.8), a missing or
garbled table, or a non-finite number.
"""
import math
import re
import sys

from postlib import BadInput, run

F, I0_UA, IREF_UA = 0.15, 150.0, 20.0
BLOCKS = ("m.xdut.xip.xcore.", "m.xdut.xip.xout.")


def number(word):
    value = float(word)
    if not math.isfinite(value):
        raise BadInput(f"non-finite value {word}")
    return value


def read_diodes(text):
    found = {}
    for line in text.splitlines():
        if line.strip().startswith("opdiode"):
            fields = dict(part.split("=", 1) for part in line.split()[1:] if "=" in part)
            try:
                found[round(number(fields["x"]), 3)] = {key: number(fields[key]) for key in ("iref_ua", "s1_ua", "s2_ua")}
            except (KeyError, ValueError):
                raise BadInput(f"garbled line: {line.strip()}") from None
    missing = [x for x in (-0.7, 0.0, 0.7, 0.8) if x not in found]
    if missing:
        raise BadInput(f"no opdiode line at x = {missing}")
    return found


def read_tables(text):
    """{x: [(device, id, vds, vdsat)]} from the show blocks, a group of columns at a time."""
    tables = {}
    for match in re.finditer(r"^opshow x=(\S+)\s*$(.*?)^opshow end", text, re.M | re.S):
        x = round(number(match[1]), 3)
        groups = []
        for line in match[2].splitlines():
            words = line.split()
            if words and words[0] == "device":
                groups.append({"device": words[1:]})
            elif words and words[0] in ("id", "vds", "vdsat") and groups:
                try:
                    groups[-1][words[0]] = [number(word) for word in words[1:]]
                except ValueError:
                    raise BadInput(f"garbled row at x = {x}: {line.strip()}") from None
        if not groups:
            raise BadInput(f"the show table at x = {x} is empty")
        rows = []
        for group in groups:
            if any(len(group.get(key, [])) != len(group["device"]) for key in ("id", "vds", "vdsat")):
                raise BadInput(f"a show table at x = {x} lacks id, vds or vdsat for {group['device'][:1]}")
            rows += list(zip(group["device"], group["id"], group["vds"], group["vdsat"]))
        tables[x] = rows
    for x in (-0.7, 0.7):
        if x not in tables:
            raise BadInput(f"no show table at x = {x}")
    return tables


def figures(text):
    diodes, tables = read_diodes(text), read_tables(text)
    errors = []
    for x in (-0.7, 0.0, 0.7):
        design = I0_UA * diodes[x]["iref_ua"] / IREF_UA * (1 - x + F)
        errors += [abs(diodes[x][key] / design - 1) for key in ("s1_ua", "s2_ua")]
    margins = [((vds - vdsat) * 1000, x, name) for x in (-0.7, 0.7) for name, i, vds, vdsat in tables[x]
               if name.startswith(BLOCKS) and abs(i) >= 1e-6]
    if not margins:
        raise BadInput("no device of the core or OUT in the show tables")
    worst = min(margins)
    result = {
        "min_sat_margin_mv": worst[0],
        "worst_at_x": worst[1],
        "diode_err_pct": 100 * max(errors),
        "diode_min_ua": min(diodes[x][key] for x in (0.7, 0.8) for key in ("s1_ua", "s2_ua")),
    }
    for x, values in sorted(diodes.items()):
        tag = f"{'m' if x < 0 else 'p'}{abs(x):.1f}".replace(".", "")
        result[f"s1_{tag}_ua"] = values["s1_ua"]
        result[f"s2_{tag}_ua"] = values["s2_ua"]
    return result, worst[2]


def main(argv):
    def compute(text):
        result, device = figures(text)
        return result, [f"worst device: {device}"]
    return run("opcheck.py", "run.log", compute, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
