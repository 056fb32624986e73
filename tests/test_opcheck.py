"""Tests of the op bench's post script (benches/opcheck.py)."""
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
# (name, id, vds, vdsat): margins 400, 250 mV (S2's tail and master 380, 400); a bias
# device and an off device left out
BASE = [("xcore.xs1.xm1" + N, 1e-4, 0.5, 0.1), ("xout.xm1" + N, 1e-3, 0.4, 0.15),
        ("xcore.xctl.xm2p" + N, 5e-5, 0.5, 0.1), ("xcore.xctl.xm2m" + N, 5e-5, 0.5, 0.1),
        ("xcore.xctl.xm1p" + N, 5e-5, 0.5, 0.1), ("xcore.xctl.xm1m" + N, 5e-5, 0.5, 0.1),
        ("xcore.xs2.xmt" + P, 4e-4, 0.5, 0.12), ("xcore.xs2.xmpt" + P, 7e-5, 0.52, 0.12),
        ("xcore.off" + N, 1e-9, 0.0, 0.2)]
OTHER = [("xbias.xm9" + N, 1e-5, 0.01, 0.2)]


def design(stage, x, iref=20.0):
    return 150.0 * iref / 20.0 * (1 - x + F[stage])


def show(devices):
    """A show block in ngspice's layout: names cut to 21 characters, three a row."""
    lines = ["opshow x=0.7"]
    names = ["m.xdut.xip." + name for name, *_ in devices]
    for k in range(0, len(names), 3):
        lines.append("     device " + " ".join(name[:21] for name in names[k:k + 3]))
        lines.append("         id " + " ".join("1e-06" for _ in names[k:k + 3]))
    lines.append("opshow end")
    return "\n".join(lines)


def log(diode=None, extra=None, iref=20.0, drop=None):
    """diode: {(x, code): (s1p, s1m, s2p, s2m)}; extra: {(x, code): [rows that replace BASE's]}"""
    diode, extra = diode or {}, extra or {}
    out = []
    for code in (32, 0, 63):
        for x in (-1.0, -0.7, 0.0, 0.7, 0.8, 1.0):
            s1, s2 = design("s1", x, iref), design("s2", x, iref)
            d = diode.get((x, code), (s1, s1, s2, s2))
            out.append(f"opdiode x={x} code={code} iref_ua={iref} s1p_ua={d[0]} s1m_ua={d[1]} s2p_ua={d[2]} s2m_ua={d[3]}")
            rows = {row[0]: row for row in BASE + OTHER}
            rows.update({row[0]: row for row in extra.get((x, code), [])})
            for name, i, vds, vdsat in rows.values():
                if name != drop:
                    out.append(f"opdev x={x} code={code} dev={name} id={i} vds={vds} vdsat={vdsat}")
    out.append(show(BASE + OTHER))
    return "\n".join(out)


def test_known_margin_and_exact_diodes():
    result, device = opcheck.figures(log())
    assert result["min_sat_margin_mv"] == pytest.approx(250.0)  # 0.4 - 0.15 in OUT; bias and off devices left out
    assert device.startswith("xdut.xip.xout.xm1.")
    assert result["diode_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["diode_min_ua"] == pytest.approx(design("s1", 0.8))  # S1's floor is the smaller
    assert (result["s2_tail_vsd_v"], result["s2_master_vsd_v"]) == (0.5, 0.52)


@pytest.mark.parametrize("x", [-0.7, 0.7])
@pytest.mark.parametrize("code", [32, 0, 63])
def test_worst_margin_found_at_either_end_and_code(x, code):
    extra = {(x, code): [("xcore.xs1.xm1" + N, 5e-4, 0.2, 0.17)]}
    result, _ = opcheck.figures(log(extra=extra))
    assert result["min_sat_margin_mv"] == pytest.approx(30.0)
    assert result["worst_at_x"] == x and result["worst_at_code"] == code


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


def test_design_current_follows_iref():
    result, _ = opcheck.figures(log(iref=16.6))
    assert result["diode_err_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    log().replace("opdiode x=0.8 code=0", "opdiode x=0.9 code=0"),
    log().replace("opdev x=0.7 code=63", "opdev x=0.6 code=63"),
    log().replace("iref_ua=20.0", "iref_ua=abc", 1),
    log().replace(" vdsat=", " vdsxx=", 1),
    log().replace("opshow x=0.7", "opshow"),
    log(drop="xout.xm1" + N),  # a device missing from the deck's lists
    log(drop="xcore.xs2.xmpt" + P),
])
def test_bad_input_fails(text):
    with pytest.raises(opcheck.BadInput):
        opcheck.figures(text)


def test_missing_log_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/opcheck.py"), str(tmp_path / "x.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
