#!/usr/bin/env python3
"""Post script of the op bench: saturation margins and diode currents.

Reads the deck's log ($SIGNOFF_DIR/run.log, or the first argument):
  'opdiode x=X code=C iref_ua=I s1p_ua= s1m_ua= s2p_ua= s2m_ua=' lines, one a
      setting: S1's and S2's diode currents on both sides;
  'opdev x=X code=C dev=NAME id= vds= vdsat=' lines, one a device and setting,
      NAME = block.instance.model under xdut.xip (xcore.xs1..., xout...);
  one ngspice 'show m : id' table between 'opshow x=X' and 'opshow end', whose
      names ngspice cuts to 21 characters: it is only counted, so that a core
      or OUT device missing from the deck's lists fails the bench.
The design diode current is I0(1 - x + f), f = 0.15 in S1 and 4/9 in S2, with
I0 = 150 uA scaled by iref/20 uA (the core's currents follow iref). Prints
  min_sat_margin_mv  smallest vds - vdsat (mV) over the devices of the core and
                     OUT that carry at least 1 uA, at x = -0.7 and +0.7 and trim
                     codes 32, 0 and 63, and over CTL's devices at x = -1.0 and
                     +1.0, code 32 (review R6). At x = +-1.0 one half of the
                     class-A converter is off by definition (its M2 carries
                     Ib(1 - |x|) = 0 and its local loop has railed): the half
                     whose M2 carries under 1 uA is left out, the other half
                     (M2 at 2 Ib, its Ib source at its lowest Vsd) is judged
  worst_at_x, worst_at_code  where that device is
  ctl_margin_x1_mv   the smallest margin of CTL's devices at x = +-1.0
  diode_err_pct      largest |measured / design - 1| of the four diode
                     currents at x = -0.7, 0 and +0.7, code 32
  diode_min_ua       smallest diode current at x = +0.7 and +0.8 over codes 32,
                     0 and 63 (review R2 wants at least 0.2 I0 = 30 uA, F3)
  s2_tail_vsd_v, s2_master_vsd_v  Vsd of S2's tail and of its master on the
                     tail's replica at x = +0.7, code 32 (review F1: they match)
  s1_<x>_ua, s2_<x>_ua  the p-side diode currents at code 32, each x read
The worst device's full name is printed on a line of its own (not a figure).
Exits non-zero on a missing setting, a missing or garbled line or table, a
non-finite number, or a device count that differs from the show table's.
"""
import math
import re
import sys

from postlib import BadInput, run

I0_UA, IREF_UA = 150.0, 20.0
F = {"s1": 0.15, "s2": 4.0 / 9.0}
BLOCKS = ("xcore.", "xout.")
MARGIN_X, CTL_X, CODES = (-0.7, 0.7), (-1.0, 1.0), (32, 0, 63)
DIODE_KEYS = ("iref_ua", "s1p_ua", "s1m_ua", "s2p_ua", "s2m_ua")


def number(word):
    value = float(word)
    if not math.isfinite(value):
        raise BadInput(f"non-finite value {word}")
    return value


def fields(line):
    return dict(part.split("=", 1) for part in line.split()[1:] if "=" in part)


def setting(found):
    try:
        return round(number(found["x"]), 3), int(found["code"])
    except (KeyError, ValueError):
        raise BadInput(f"no x or code in {found}") from None


def read_diodes(text):
    diodes = {}
    for line in text.splitlines():
        if line.strip().startswith("opdiode"):
            found = fields(line)
            try:
                diodes[setting(found)] = {key: number(found[key]) for key in DIODE_KEYS}
            except (KeyError, ValueError):
                raise BadInput(f"garbled line: {line.strip()}") from None
    needed = [(x, 32) for x in (-0.7, 0.0, 0.7, 0.8)] + [(x, c) for c in (0, 63) for x in (0.7, 0.8)]
    missing = [key for key in needed if key not in diodes]
    if missing:
        raise BadInput(f"no opdiode line at (x, code) = {missing}")
    return diodes


def read_devices(text):
    """{(x, code): [(name, id, vds, vdsat)]}"""
    devices = {}
    for line in text.splitlines():
        if line.strip().startswith("opdev"):
            found = fields(line)
            try:
                row = (found["dev"], number(found["id"]), number(found["vds"]), number(found["vdsat"]))
            except (KeyError, ValueError):
                raise BadInput(f"garbled line: {line.strip()}") from None
            devices.setdefault(setting(found), []).append(row)
    needed = [(x, c) for x in MARGIN_X for c in CODES] + [(x, 32) for x in CTL_X]
    missing = [key for key in needed if key not in devices]
    if missing:
        raise BadInput(f"no opdev lines at (x, code) = {missing}")
    return devices


def show_count(text):
    """Number of core and OUT devices in the show table (names cut by ngspice)."""
    match = re.search(r"^opshow x=\S+\s*$(.*?)^opshow end", text, re.M | re.S)
    if not match:
        raise BadInput("no show table")
    names = []
    for line in match[1].splitlines():
        words = line.split()
        if words and words[0] == "device":
            names += words[1:]
    if not names:
        raise BadInput("the show table is empty")
    return sum(name.startswith(tuple("m.xdut.xip." + block for block in BLOCKS)) for name in names)


CTL_HALF = ("xm1", "xmb", "xmf", "xmfb", "xm2")  # one FVF half: instance + side letter


def ctl_off_side(rows):
    """The devices of CTL's half whose M2 is off (under 1 uA), at x = +-1.0."""
    currents = {name.split(".")[2]: abs(i) for name, i, *_ in rows if name.startswith("xcore.xctl.")}
    if "xm2p" not in currents or "xm2m" not in currents:
        raise BadInput("no xcore.xctl.xm2p or xm2m in the opdev lines")
    off = [side for side in "pm" if currents["xm2" + side] < 1e-6]
    return {"xcore.xctl." + stem + side for side in off for stem in CTL_HALF}


def figures(text):
    diodes, devices = read_diodes(text), read_devices(text)
    for key, rows in devices.items():
        listed = len({name for name, *_ in rows if name.startswith(BLOCKS)})
        if listed != show_count(text):
            raise BadInput(f"{listed} core and OUT devices named at {key}, {show_count(text)} in the show table")
    errors = []
    for x in (-0.7, 0.0, 0.7):
        values = diodes[(x, 32)]
        for stage in ("s1", "s2"):
            design = I0_UA * values["iref_ua"] / IREF_UA * (1 - x + F[stage])
            errors += [abs(values[stage + side + "_ua"] / design - 1) for side in ("p", "m")]
    margins = []
    for (x, code), rows in devices.items():
        off = ctl_off_side(rows) if x in CTL_X else set()
        margins += [((vds - vdsat) * 1000, x, code, name) for name, i, vds, vdsat in rows
                    if abs(i) >= 1e-6 and ((x in MARGIN_X and name.startswith(BLOCKS))
                                           or (x in CTL_X and code == 32 and name.startswith("xcore.xctl.")
                                               and name.rsplit(".", 1)[0] not in off))]
    ctl = [m for m in margins if m[1] in CTL_X]
    if not ctl or len(ctl) == len(margins):
        raise BadInput("no device of the core or OUT carries current in the opdev lines")
    worst = min(margins)
    result = {
        "min_sat_margin_mv": worst[0],
        "worst_at_x": worst[1],
        "worst_at_code": worst[2],
        "ctl_margin_x1_mv": min(ctl)[0],
        "diode_err_pct": 100 * max(errors),
        "diode_min_ua": min(values[key] for (x, code), values in diodes.items() if x in (0.7, 0.8)
                            for key in DIODE_KEYS[1:]),
    }
    vsd = {name.split(".")[2]: v for name, i, v, _ in devices[(0.7, 32)] if name.startswith("xcore.xs2.")}
    if "xmt" not in vsd or "xmpt" not in vsd:
        raise BadInput("no S2 tail (xcore.xs2.xmt) or master (xcore.xs2.xmpt) at x = 0.7, code 32")
    result["s2_tail_vsd_v"], result["s2_master_vsd_v"] = vsd["xmt"], vsd["xmpt"]
    for (x, code), values in sorted(diodes.items()):
        if code == 32:
            tag = f"{'m' if x < 0 else 'p'}{abs(x):.1f}".replace(".", "")
            result[f"s1_{tag}_ua"] = values["s1p_ua"]
            result[f"s2_{tag}_ua"] = values["s2p_ua"]
    return result, f"xdut.xip.{worst[3]} at x = {worst[1]}, code {worst[2]}"


def main(argv):
    def compute(text):
        result, device = figures(text)
        return result, [f"worst device: {device}"]
    return run("opcheck.py", "run.log", compute, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
