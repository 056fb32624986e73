"""Tests of the op bench's judgement (benches/opcheck.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import opcheck  # noqa: E402

F = {"s1": 0.15, "s2": 4.0 / 9.0}
N = ".msky130_fd_pr__nfet_01v8"
P = ".msky130_fd_pr__pfet_01v8"
# (name, id, vds, vdsat): margins 400, 250 mV (S2's tail and master 380, 400; the
# diodes 500); a bias device and an off device left out
BASE = [("xcore.xs1.xm1" + N, 1e-4, 0.5, 0.1), ("xout.xm1" + N, 1e-3, 0.4, 0.15),
        ("xcore.xctl.xm2p" + N, 5e-5, 0.5, 0.1), ("xcore.xctl.xm2m" + N, 5e-5, 0.5, 0.1),
        ("xcore.xctl.xm1p" + N, 5e-5, 0.5, 0.1), ("xcore.xctl.xm1m" + N, 5e-5, 0.5, 0.1),
        ("xcore.xs2.xmt" + P, 4e-4, 0.5, 0.12), ("xcore.xs2.xmpt" + P, 7e-5, 0.52, 0.12),
        ("xcore.off" + N, 1e-9, 0.0, 0.2)]
OTHER = [("xbias.xm9" + N, 1e-5, 0.01, 0.2)]
DIODES = ["xcore.xs1.xmdp" + P + "_lvt", "xcore.xs1.xmdm" + P + "_lvt",
          "xcore.xs2.xmdp" + N + "_lvt", "xcore.xs2.xmdm" + N + "_lvt"]
SETTINGS = [(x, 32) for x in (-1.0, -0.7, 0.0, 0.7, 0.8, 1.0)] + [(x, c) for c in (0, 63) for x in (-0.7, 0.7, 0.8)]
THD = "gm_s2=0.00115 id_s2=0.0001 o2_over_out=0.1"  # gm/ID 11.5; m = 11.5 * 0.8 * 0.1 / 4 = 0.23


def design(stage, x, iref=20.0):
    return 150.0 * iref / 20.0 * (1 - x + F[stage])


def itr(x):
    return 0.375 * 50.0 * (1 + x)


def log(diode=None, extra=None, iref=20.0, drop=None, split=None, thd=THD):
    """diode: {(x, code): (s1p, s1m, s2p, s2m) in uA}; extra: {(x, code): [rows that replace
    BASE's]}; split: {name: [(share, sign, vds - vdsat offset)]}, a device as fingers, each
    with its share of the current and the sign of its vds (-1: drain and source swapped)."""
    diode, extra, split = diode or {}, extra or {}, split or {}
    out, counts = [], []
    for x, code in SETTINGS:
        out.append(f"opset x={x} code={code} iref_ua={iref} itr_ua={itr(x)}")
        s1, s2 = design("s1", x, iref), design("s2", x, iref)
        currents = diode.get((x, code), (s1, s1, s2, s2))
        rows = {row[0]: row for row in BASE + OTHER}
        rows.update({name: (name, i * 1e-6, 0.6, 0.1) for name, i in zip(DIODES, currents)})
        rows.update({row[0]: row for row in extra.get((x, code), [])})
        lines = []
        for name, i, vds, vdsat in rows.values():
            gm = f" gm={10 * i}" if name in DIODES else ""
            for k, (share, sign, worse) in enumerate(split.get(name, [(1.0, 1, 0.0)])):
                lines.append(f"opdev x={x} code={code} dev={name} fin={name}.f{k} "
                             f"id={i * share} vds={sign * (vds - worse)} vdsat={vdsat}{gm}")
        counts.append(len(lines))
        out += [line for line in lines if f" dev={drop} " not in line]
    out.insert(0, f"opdevs n={counts[0]}")
    out.append(f"opthd x=0.7 code=32 vcm=1.0 {thd}")
    return "\n".join(out)


def test_known_margin_and_exact_diodes():
    result, device = opcheck.figures(log())
    assert result["min_sat_margin_mv"] == pytest.approx(250.0)  # 0.4 - 0.15 in OUT; bias and off devices left out
    assert device.startswith("xdut.xip.xout.xm1.")
    assert result["diode_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["diode_min_ua"] == pytest.approx(design("s1", 0.8))  # S1's floor is the smaller
    assert (result["s2_tail_vsd_v"], result["s2_master_vsd_v"]) == (0.5, 0.52)
    assert result["s1_p07_ua"] == pytest.approx(design("s1", 0.7))
    assert result["gmid_s2"] == pytest.approx(11.5)
    assert result["m_s2"] == pytest.approx(0.23)
    # itr read at each x, not swapped: 31.875 uA at +0.7, 5.625 uA at -0.7
    assert (result["itr_p07_ua"], result["itr_m07_ua"]) == (pytest.approx(31.875), pytest.approx(5.625))


@pytest.mark.parametrize("x", [-0.7, 0.7])
@pytest.mark.parametrize("code", [32, 0, 63])
def test_worst_margin_found_at_either_end_and_code(x, code):
    extra = {(x, code): [("xcore.xs1.xm1" + N, 5e-4, 0.2, 0.17)]}
    result, _ = opcheck.figures(log(extra=extra))
    assert result["min_sat_margin_mv"] == pytest.approx(30.0)
    assert result["worst_at_x"] == x and result["worst_at_code"] == code


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_found_in_either_order(order):
    # the same two devices listed in both orders: the worse one wins either way
    rows = [("xcore.xs1.xm1" + N, 5e-4, 0.2, 0.17), ("xout.xm1" + N, 1e-3, 0.25, 0.19)][::order]
    result, device = opcheck.figures(log(extra={(0.7, 32): rows}))
    assert result["min_sat_margin_mv"] == pytest.approx(30.0)
    assert device.startswith("xdut.xip.xcore.xs1.xm1.")


def test_fingers_sum_their_currents_and_swapped_ones_count_by_magnitude():
    # S1's pair device as 4 fingers, two drawn swapped (vds negative); the last is 20 mV
    # worse than the others: 400 - 20 = 380 mV, not -620 mV from a signed vds
    s1m = [(0.25, 1, 0.0), (0.25, -1, 0.0), (0.25, 1, 0.0), (0.25, -1, 0.02)]
    # S1's p diode as 8 fingers of an eighth each, half swapped: its current is the sum
    diode = [(0.125, (-1) ** k, 0.0) for k in range(8)]
    extra = {(0.7, 32): [("xout.xm1" + N, 1e-3, 0.6, 0.15)]}  # OUT out of the way here
    result, device = opcheck.figures(log(split={"xcore.xs1.xm1" + N: s1m, DIODES[0]: diode}, extra=extra))
    assert result["min_sat_margin_mv"] == pytest.approx(250.0)  # OUT at the other settings
    margins = opcheck.read_devices(log(split={"xcore.xs1.xm1" + N: s1m}))[(0.7, 32)]
    pair = [row for row in margins if row[0].startswith("xcore.xs1.xm1.")][0]
    assert pair[1] == pytest.approx(1e-4)                      # summed: not a quarter
    assert (pair[2] - pair[3]) * 1000 == pytest.approx(380.0)  # worst finger, by magnitude
    assert pair[5].endswith(".f3")
    assert result["diode_err_pct"] == pytest.approx(0.0, abs=1e-9)  # not 87.5 % from one finger
    assert result["s1_p07_ua"] == pytest.approx(design("s1", 0.7))


def test_margin_at_x1_judged_for_ctl_only():
    core = {(1.0, 32): [("xcore.xs1.xm1" + N, 5e-4, 0.2, 0.17)]}
    assert opcheck.figures(log(extra=core))[0]["min_sat_margin_mv"] == pytest.approx(250.0)
    ctl = {(1.0, 32): [("xcore.xctl.xm1m" + N, 5e-5, 0.15, 0.11)]}
    result, _ = opcheck.figures(log(extra=ctl))
    assert result["min_sat_margin_mv"] == pytest.approx(40.0)
    assert result["ctl_margin_x1_mv"] == pytest.approx(40.0)


def test_off_half_of_ctl_left_out_at_x1():
    # at x = -1.0 the m side is off: its M1 in triode is not judged, the p side is
    rows = [("xcore.xctl.xm2m" + N, 1e-9, 0.6, 0.03), ("xcore.xctl.xm1m" + N, 4e-5, 0.07, 0.08)]
    text = log(extra={(-1.0, 32): rows})
    assert opcheck.figures(text)[0]["min_sat_margin_mv"] == pytest.approx(250.0)
    rows[1] = ("xcore.xctl.xm1p" + N, 4e-5, 0.07, 0.08)
    assert opcheck.figures(log(extra={(-1.0, 32): rows}))[0]["min_sat_margin_mv"] == pytest.approx(-10.0)


@pytest.mark.parametrize("index, stage", [(0, "s1"), (1, "s1"), (2, "s2"), (3, "s2")])
def test_diode_error_on_any_side(index, stage):
    values = [design("s1", 0.7)] * 2 + [design("s2", 0.7)] * 2
    values[index] *= 0.5  # half the design current: a 50 % error, not 100 % or 25 %
    result, _ = opcheck.figures(log(diode={(0.7, 32): tuple(values)}))
    assert result["diode_err_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("code", [0, 63])
def test_diode_floor_at_end_codes(code):
    values = (design("s1", 0.8), design("s1", 0.8), 20.0, design("s2", 0.8) + 30)
    result, _ = opcheck.figures(log(diode={(0.8, code): values}))
    assert result["diode_min_ua"] == pytest.approx(20.0)
    assert result["diode_err_pct"] == pytest.approx(0.0, abs=1e-9)  # judged at code 32 only


@pytest.mark.parametrize("order", [1, -1])
def test_diode_floor_worst_in_either_order(order):
    values = (25.0, 31.0)[::order] + (60.0, 60.0)
    result, _ = opcheck.figures(log(diode={(0.7, 0): values}))
    assert result["diode_min_ua"] == pytest.approx(25.0)


def test_design_current_follows_iref():
    result, _ = opcheck.figures(log(iref=16.6))
    assert result["diode_err_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    log().replace("opset x=0.8 code=0", "opset x=0.9 code=0"),
    log().replace("opdev x=0.7 code=63", "opdev x=0.6 code=63"),
    log().replace("iref_ua=20.0", "iref_ua=abc", 1),
    log().replace(" itr_ua=", " itr_xx=", 1),
    log().replace(f"itr_ua={itr(0.7)}", "itr_ua=", 1),
    log().replace(" vdsat=", " vdsxx=", 1),
    log().replace(" id=", " id=nan", 1),
    log().replace("opdevs n=", "opdevs m=", 1),
    log(thd="gm_s2=0.00115 o2_over_out=0.1"),
    log(thd="gm_s2=0.00115 id_s2=-0.0001 o2_over_out=0.1"),
    log().replace("opthd", "# opthd"),
    log(drop="xout.xm1" + N),  # a device missing from the deck's lines
    log(drop="xcore.xs2.xmpt" + P),
    log(drop=DIODES[3]),
    "\n".join(line for line in log().splitlines() if not line.startswith("opdev x=0.7 code=0 dev=xout")),
    log() + "\n" + log().splitlines()[2],  # a finger twice at one setting
])
def test_bad_input_fails(text):
    with pytest.raises(opcheck.BadInput):
        opcheck.figures(text)


def test_missing_log_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/opcheck.py"), str(tmp_path / "x.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
