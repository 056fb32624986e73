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
