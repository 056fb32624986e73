#!/usr/bin/env python3
"""Judgement of the op bench (benches/op.py): saturation margins and diode currents.

Reads the operating-point log that op.py's deck writes ($SIGNOFF_DIR/op.log,
or the first argument):
  'opdevs n=N' once: the number of fingers printed at each setting;
  'opset x=X code=C iref_ua=I itr_ua=T' lines, one a setting (T: the trim
      reference current);
  'opdev x=X code=C dev=NAME fin=FINGER id= vds= vdsat= [gm=]' lines, one a
      finger and setting: NAME is the schematic instance under xdut.xip
      (block.instance.model: xcore.xs1..., xout...), FINGER the device as
      simulated (the instance itself on a schematic, a finger or copy of it in
      an extracted netlist). A device's current (and gm) is the sum of its
      fingers' magnitudes; a finger drawn with drain and source swapped reads
      vds negative, so each finger's margin is |vds| - vdsat, and the device's
      margin is its worst finger's;
  'opthd x=0.7 code=32 vcm=1.0 gm_s2= id_s2= o2_over_out=' once: S2's p-side
      diode at the thd bench's point, and |o2| / |out| at 20 MHz.
S1's and S2's diode currents are those of xcore.xs1.xmdp, xmdm and
xcore.xs2.xmdp, xmdm. The design diode current is I0(1 - x + f), f = 0.15 in
S1 and 4/9 in S2, with I0 = 150 uA scaled by iref/20 uA (the core's currents
follow iref). Prints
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
  itr_<x>_ua         the trim reference current at code 32, each x read
                     (review G8: the one figure that the files state)
  gmid_s2            gm/ID of S2's p-side diode at x = +0.7, code 32, input CM
                     1.0 V (the thd bench's point)
  m_s2               gmid_s2 times S2's swing a side at 0.8 Vppd out, taken as
                     0.8 V * |o2| / |out| at 20 MHz / 4 (review R3; the thd
                     bench reads the swing from its transient)
The worst device's full name and finger are printed on a line of their own
(not a figure). Exits non-zero on a missing setting, a missing or garbled
line, a non-finite number, or a setting with another number of fingers than
'opdevs' gives (a device missing from the deck).
"""
import math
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


DIODE_DEVS = {"s1p_ua": "xcore.xs1.xmdp.", "s1m_ua": "xcore.xs1.xmdm.",
              "s2p_ua": "xcore.xs2.xmdp.", "s2m_ua": "xcore.xs2.xmdm."}
DIODE_SETTINGS = [(x, 32) for x in (-0.7, 0.0, 0.7, 0.8)] + [(x, c) for c in (0, 63) for x in (0.7, 0.8)]
DEVICE_SETTINGS = [(x, c) for x in MARGIN_X for c in CODES] + [(x, 32) for x in CTL_X]


def read_fingers(text):
    """{(x, code): {dev: [(fin, id, vds, vdsat, gm)]}}, every setting with the
    number of fingers that the 'opdevs' line gives."""
    counts = [fields(line).get("n") for line in text.splitlines() if line.strip().startswith("opdevs")]
    if len(counts) != 1:
        raise BadInput(f"{len(counts)} 'opdevs' lines, not one")
    try:
        count = int(counts[0])
    except (TypeError, ValueError):
        raise BadInput(f"garbled 'opdevs' line: n={counts[0]}") from None
    settings, seen = {}, {}
    for line in text.splitlines():
        if line.strip().startswith("opdev "):
            found = fields(line)
            try:
                row = (found["fin"], number(found["id"]), number(found["vds"]), number(found["vdsat"]),
                       number(found["gm"]) if "gm" in found else None)
                dev = found["dev"]
            except (KeyError, ValueError):
                raise BadInput(f"garbled line: {line.strip()}") from None
            key = setting(found)
            if row[0] in seen.setdefault(key, set()):
                raise BadInput(f"finger {row[0]} twice at (x, code) = {key}")
            seen[key].add(row[0])
            settings.setdefault(key, {}).setdefault(dev, []).append(row)
    missing = [key for key in DEVICE_SETTINGS + DIODE_SETTINGS if key not in settings]
    if missing:
        raise BadInput(f"no opdev lines at (x, code) = {missing}")
    short = {key: len(fins) for key, fins in seen.items() if len(fins) != count}
    if short:
        raise BadInput(f"{count} fingers listed, but {short} at (x, code)")
    return settings


def device(fingers):
    """(id, vds, vdsat, gm) of one device from its fingers: currents summed by
    magnitude, |vds| and vdsat of the finger with the least margin."""
    worst = min(fingers, key=lambda row: abs(row[2]) - row[3])
    gm = sum(abs(row[4]) for row in fingers) if all(row[4] is not None for row in fingers) else None
    return sum(abs(row[1]) for row in fingers), abs(worst[2]), worst[3], gm, worst[0]


def read_devices(text):
    """{(x, code): [(name, id, vds, vdsat, gm, worst finger)]}"""
    return {key: [(name, *device(rows)) for name, rows in devs.items()]
            for key, devs in read_fingers(text).items()}


def read_diodes(text, devices):
    """{(x, code): {iref_ua, s1p_ua, s1m_ua, s2p_ua, s2m_ua}} from the opset
    lines and the diodes' summed currents."""
    iref = {}
    for line in text.splitlines():
        if line.strip().startswith("opset"):
            found = fields(line)
            try:
                iref[setting(found)] = (number(found["iref_ua"]), number(found["itr_ua"]))
            except (KeyError, ValueError):
                raise BadInput(f"garbled line: {line.strip()}") from None
    missing = [key for key in DIODE_SETTINGS if key not in iref]
    if missing:
        raise BadInput(f"no opset line at (x, code) = {missing}")
    diodes = {}
    for key in sorted(set(iref) & set(devices)):
        values = {"iref_ua": iref[key][0], "itr_ua": iref[key][1]}
        for label, prefix in DIODE_DEVS.items():
            found = [i for name, i, *_ in devices[key] if name.startswith(prefix)]
            if len(found) != 1:
                raise BadInput(f"{len(found)} devices named {prefix}* at (x, code) = {key}")
            values[label] = found[0] * 1e6
        diodes[key] = values
    return diodes


def read_thd_point(text):
    """gm/ID of S2's p-side diode and |o2| / |out| at the thd bench's point."""
    lines = [line for line in text.splitlines() if line.strip().startswith("opthd")]
    if len(lines) != 1:
        raise BadInput(f"{len(lines)} 'opthd' lines, not one")
    found = fields(lines[0])
    try:
        gm, i, ratio = (number(found[key]) for key in ("gm_s2", "id_s2", "o2_over_out"))
    except (KeyError, ValueError):
        raise BadInput(f"garbled line: {lines[0].strip()}") from None
    if i <= 0 or gm <= 0 or ratio <= 0:
        raise BadInput(f"non-positive gm, id or ratio: {lines[0].strip()}")
    return gm / i, ratio


CTL_HALF = ("xm1", "xmb", "xmf", "xmfb", "xm2")  # one FVF half: instance + side letter


def ctl_off_side(rows):
    """The devices of CTL's half whose M2 is off (under 1 uA), at x = +-1.0."""
    currents = {name.split(".")[2]: abs(i) for name, i, *_ in rows if name.startswith("xcore.xctl.")}
    if "xm2p" not in currents or "xm2m" not in currents:
        raise BadInput("no xcore.xctl.xm2p or xm2m in the opdev lines")
    off = [side for side in "pm" if currents["xm2" + side] < 1e-6]
    return {"xcore.xctl." + stem + side for side in off for stem in CTL_HALF}


def figures(text):
    devices = read_devices(text)
    diodes = read_diodes(text, devices)
    gmid, ratio = read_thd_point(text)
    errors = []
    for x in (-0.7, 0.0, 0.7):
        values = diodes[(x, 32)]
        for stage in ("s1", "s2"):
            design = I0_UA * values["iref_ua"] / IREF_UA * (1 - x + F[stage])
            errors += [abs(values[stage + side + "_ua"] / design - 1) for side in ("p", "m")]
    margins = []
    for (x, code), rows in devices.items():
        off = ctl_off_side(rows) if x in CTL_X else set()
        margins += [((vds - vdsat) * 1000, x, code, name, fin) for name, i, vds, vdsat, gm, fin in rows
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
    vsd = {name.split(".")[2]: v for name, i, v, *_ in devices[(0.7, 32)] if name.startswith("xcore.xs2.")}
    if "xmt" not in vsd or "xmpt" not in vsd:
        raise BadInput("no S2 tail (xcore.xs2.xmt) or master (xcore.xs2.xmpt) at x = 0.7, code 32")
    result["s2_tail_vsd_v"], result["s2_master_vsd_v"] = vsd["xmt"], vsd["xmpt"]
    for (x, code), values in sorted(diodes.items()):
        if code == 32:
            tag = f"{'m' if x < 0 else 'p'}{abs(x):.1f}".replace(".", "")
            result[f"s1_{tag}_ua"] = values["s1p_ua"]
            result[f"s2_{tag}_ua"] = values["s2p_ua"]
            result[f"itr_{tag}_ua"] = values["itr_ua"]
    result["gmid_s2"] = gmid
    result["m_s2"] = gmid * 0.8 * ratio / 4
    return result, f"xdut.xip.{worst[3]} (finger {worst[4]}) at x = {worst[1]}, code {worst[2]}"


def main(argv):
    def compute(text):
        result, device = figures(text)
        return result, [f"worst device: {device}"]
    return run("opcheck.py", "op.log", compute, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
