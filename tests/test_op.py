"""Tests of the op bench's device matching (benches/op.py): extracted fingers
onto schematic instances."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import op  # noqa: E402

CASES = ROOT / "tests" / "cases"
N = "msky130_fd_pr__nfet_01v8"
C = "xdut.xip.xcore."


def dev(name, d, g, s, b="0", w=4.0, l=0.5, model=N):
    return op.Device(name + "." + model, model, d, g, s, b, w, l)


# schematic: S1's tail (m = 24 of 4/0.5 on one instance) and a diode-connected master
SCHEMATIC = [dev("xcore.xs1.xmt", C + "xs1.tail", "xdut.xip.gnp", "0", w=96.0),
             dev("xcore.xs1.xmfc", C + "xs1.gpsf", "xdut.xip.gnp", "0", w=16.0),
             dev("xout.xm1", "xdut.xip.xout.d1", "xdut.xip.o2p", "xdut.xip.xout.t", w=20.0)]


def fingers(count, swap_every=0, w=4.0, l=0.5):
    """S1's tail drawn as count fingers; every swap_every-th with drain and source swapped."""
    return [dev(f"xcore.x{k}", *((("0", "xdut.xip.gnp", C + "xs1_tail") if swap_every and k % swap_every == 0
                                  else (C + "xs1_tail", "xdut.xip.gnp", "0"))), w=w, l=l)
            for k in range(count)]


MASTER = [dev(f"xcore.x{100 + k}", C + "xs1_gpsf", "xdut.xip.gnp", "0") for k in range(4)]
OUT = [SCHEMATIC[2]]


def test_fingers_swapped_and_dummies_map():
    dummies = [dev("xcore.x900", "0", "0", "0"), dev("xcore.x901", C + "xctl_dm", C + "xctl_dm", C + "xctl_dm",
                                                      b=C + "xctl_sm")]
    mapping = op.match(fingers(24, swap_every=3) + MASTER + OUT + dummies, SCHEMATIC)
    assert sum(1 for v in mapping.values() if v.startswith("xcore.xs1.xmt.")) == 24
    assert sum(1 for v in mapping.values() if v.startswith("xcore.xs1.xmfc.")) == 4
    assert mapping["xout.xm1." + N] == "xout.xm1." + N  # a schematic block maps to itself
    assert "xcore.x900." + N not in mapping and "xcore.x901." + N not in mapping


@pytest.mark.parametrize("stray", [
    dev("xcore.x999", C + "xs1_tail", "xdut.xip.gnm", "0"),                  # another gate
    dev("xcore.x999", C + "xs1_tail", "xdut.xip.gnp", "0", b="vdd"),         # another bulk
    dev("xcore.x999", C + "xs1_tail", "xdut.xip.gnp", "0", model=N + "_lvt"),  # another model
    dev("xcore.x999", C + "xs1_tail", "xdut.xip.gnp", "0", l=1.0),           # another length
    dev("xcore.x999", C + "xs1_tail", "xdut.xip.gnp", C + "xs1_ls"),         # another source
])
def test_device_that_maps_to_nothing_fails(stray):
    with pytest.raises(op.BadInput, match="maps to no device"):
        op.match(fingers(24) + MASTER + OUT + [stray], SCHEMATIC)


@pytest.mark.parametrize("count", [23, 25])
def test_width_that_differs_fails(count):
    # a finger lost or one too many would change the summed current
    with pytest.raises(op.BadInput, match="width"):
        op.match(fingers(count) + MASTER + OUT, SCHEMATIC)


def test_missing_instance_fails():
    with pytest.raises(op.BadInput, match="width"):
        op.match(fingers(24) + OUT, SCHEMATIC)


def test_real_listing_merged_instances_share_by_width():
    schematic = op.parse_listing((CASES / "op_listing_schematic.txt").read_text())
    actual = op.parse_listing((CASES / "op_listing_extracted.txt").read_text())
    widths = {d.name.split(".")[2]: d.w for d in schematic}
    assert widths == pytest.approx({"xmsp": 180.0, "xmgp": 40.0, "xmdp": 10.0})  # w * m
    assert len(actual) == 15 and sum(op.dummy(d) for d in actual) == 2
    mapping = op.match(actual, schematic)
    count = {}
    for name in mapping.values():
        count[name.split(".")[2]] = count.get(name.split(".")[2], 0) + 1
    # XMsp and XMgp (same model and nodes) share the 11 fingers of 20 um as 9 and 2
    assert count == {"xmsp": 9, "xmgp": 2, "xmdp": 2}


def test_listing_without_devices_fails():
    with pytest.raises(op.BadInput):
        op.parse_listing("* nothing here\n  12 : r.xdut.xip.xcore.xr1 a b 1k\n")


def test_net_names_agree():
    assert op.net("xdut.xip.xcore.xs1.ls") == op.net("xdut.xip.xcore.xs1_ls") == "xs1_ls"
    assert op.net("xdut.xip.o1p") == "xdut.xip.o1p" and op.net("vdd") == "vdd"


# ---- the DC sweep over the settings: its sources and its raw file ----

# A raw file of two points and two saved quantities, in the layout of ngspice's
# ASCII raw files (set filetype=ascii, write), written here for these tests.
RAW = """\
Title: * op bench: operating points
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\ti(@m.xdut.xip.xout.xm1.msky130_fd_pr__nfet_01v8_lvt[id])\tcurrent
\t2\ti(vrsense)\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.250000000000000e-03
\t-2.000000000000000e-05
 1\t1.000000000000000e+00
\t-7.500000000000000e-04
\t-1.900000000000000e-05
"""


def test_raw_file_read_by_name_and_point():
    table = op.read_raw(RAW)
    assert list(table) == ["v(v-sweep)", "i(@m.xdut.xip.xout.xm1.msky130_fd_pr__nfet_01v8_lvt[id])", "i(vrsense)"]
    assert table["v(v-sweep)"] == [0.0, 1.0]
    assert table["i(@m.xdut.xip.xout.xm1.msky130_fd_pr__nfet_01v8_lvt[id])"] == [1.25e-3, -7.5e-4]  # sign kept
    assert table["i(vrsense)"] == [-2e-5, -1.9e-5]


@pytest.mark.parametrize("text", [
    "",
    RAW.replace("No. Points: 2", "No. Points: 3"),                 # a point short
    RAW.replace("No. Variables: 3", "No. Variables: 4"),           # a variable short
    RAW.replace("\t-7.500000000000000e-04\n", ""),                 # a value lost
    RAW.replace("-7.500000000000000e-04", "abc"),                  # not a number
    RAW.replace(" 1\t1.0000", " 2\t1.0000"),                       # a point out of order
    RAW.replace("Values:\n", ""),                                  # no table
])
def test_garbled_raw_file_fails(text):
    with pytest.raises(op.BadInput):
        op.read_raw(text)


def test_drive_steps_through_every_setting():
    # each step k of Vsw gives the setting SETTINGS[k]: x on ctlp - ctln, code on t0..t5
    lines = op.drive().splitlines()
    def table(prefix):
        line = next(line for line in lines if line.startswith(prefix))
        pairs = line.split("pwl(v(sw), ")[1].split(")")[0].split(", ")
        return [float(pair.split(",")[1]) for pair in pairs]
    xs = table("Bcp ")
    assert xs == [x for code, x in op.SETTINGS] and table("Bcn ") == xs
    assert "0.9 + pwl" in next(l for l in lines if l.startswith("Bcp ")) and \
        "0.9 - pwl" in next(l for l in lines if l.startswith("Bcn "))
    bits = [table(f"Bt{k} ") for k in range(6)]
    codes = [sum(int(bits[k][step]) << k for k in range(6)) for step in range(len(op.SETTINGS))]
    assert codes == [code for code, x in op.SETTINGS]
    assert (0, -0.7) in op.SETTINGS and (63, 0.8) in op.SETTINGS and 33 not in codes  # t0 high for 63 only
    assert op.SETTINGS.index(op.THD_SETTING) == 3


def sweep_table(mapping, scale=1.0, drop=None):
    n = len(op.SETTINGS)
    # the trim diode's id as ngspice signs a PMOS's drain current (negative)
    table = {"i(vrsense)": [-2e-5] * n, f"i(@{op.TRIM_DIODE}[id])": [-3.25e-5] * n}
    for k, (fin, dev, keys) in enumerate(op.probes(mapping)):
        for key in keys:
            name = f"@{op.PREFIX}{fin}[{key}]"
            name = name if key == "gm" else f"{'i' if key == 'id' else 'v'}({name})"
            table[name] = [scale * (k + 1) * {"id": 1e-4, "vds": 0.5, "vdsat": 0.1, "gm": 1e-3}[key]] * n
    table.pop(drop, None)
    return table


MAPPING = {"xcore.x1.msky130_fd_pr__pfet_01v8_lvt": "xcore.xs1.xmdp.msky130_fd_pr__pfet_01v8_lvt",
           "xcore.x0.msky130_fd_pr__pfet_01v8_lvt": "xcore.xs1.xmdp.msky130_fd_pr__pfet_01v8_lvt",
           "xout.xm1.msky130_fd_pr__nfet_01v8_lvt": "xout.xm1.msky130_fd_pr__nfet_01v8_lvt"}


def test_points_as_opcheck_lines():
    text = op.points(MAPPING, sweep_table(MAPPING))
    lines = text.splitlines()
    assert lines[0] == "opdevs n=3"
    assert sum(line.startswith("opset ") for line in lines) == len(op.SETTINGS)
    assert sum(line.startswith("opdev ") for line in lines) == 3 * len(op.SETTINGS)
    # i(vrsense) in uA, signed as ngspice gives it; itr as the current's size
    assert "opset x=-1.0 code=32 iref_ua=-20 itr_ua=32.5" in lines
    diode = [line for line in lines if line.startswith("opdev x=0.8 code=63 ") and "fin=xcore.x1." in line]
    # the diode's fingers carry gm; the second finger by sorted name is x1 (the second probe)
    assert diode == ["opdev x=0.8 code=63 dev=xcore.xs1.xmdp.msky130_fd_pr__pfet_01v8_lvt "
                     "fin=xcore.x1.msky130_fd_pr__pfet_01v8_lvt id=0.0002 vds=1 vdsat=0.2 gm=0.002"]
    out = [line for line in lines if line.startswith("opdev x=0.0 code=32 ") and "dev=xout." in line]
    assert out and "gm=" not in out[0] and "id=0.0003 " in out[0]


@pytest.mark.parametrize("drop", ["i(vrsense)", f"i(@{op.TRIM_DIODE}[id])", "v(@m.xdut.xip.xout.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])",
                                  "@m.xdut.xip.xcore.x0.msky130_fd_pr__pfet_01v8_lvt[gm]"])
def test_points_missing_quantity_fails(drop):
    with pytest.raises(op.BadInput, match="not in the sweep"):
        op.points(MAPPING, sweep_table(MAPPING, drop=drop))


def test_points_short_sweep_fails():
    table = {name: values[:-1] for name, values in sweep_table(MAPPING).items()}
    with pytest.raises(op.BadInput):
        op.points(MAPPING, table)
