"""Tests of the op bench's post script (benches/opcheck.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import opcheck  # noqa: E402


def design(x, iref=20.0):
    return 150.0 * iref / 20.0 * (1 - x + 0.15)


def show(x, devices):
    """A show block in ngspice's layout: groups of three columns."""
    lines = [f"opshow x={x}"]
    for k in range(0, len(devices), 3):
        part = devices[k:k + 3]
        lines.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        lines.append("     device " + " ".join(name for name, *_ in part))
        lines.append("      model " + " ".join("xmodel" for _ in part))
        for index, key in enumerate(("id", "vds", "vdsat"), 1):
            lines.append(f"{key:>11} " + " ".join(f"{row[index]:.6g}" for row in part))
    lines.append("opshow end")
    return "\n".join(lines)


def log(diode=None, margins=None, iref=20.0):
    diode = diode or {}
    margins = margins or {}
    out = []
    for x in (-0.7, 0.0, 0.7, 0.8):
        s1, s2 = diode.get(x, (design(x, iref), design(x, iref)))
        out.append(f"opdiode x={x} iref_ua={iref} s1_ua={s1} s2_ua={s2}")
    for x in (-0.7, 0.7):
        devices = [("m.xdut.xip.xcore.xs1.xm1", 1e-4, 0.5, 0.1), ("m.xdut.xip.xout.xm1", 1e-3, 0.4, 0.15),
                   ("m.xdut.xip.xbias.xm9", 1e-5, 0.01, 0.2), ("m.xdut.xip.xcore.off", 1e-9, 0.0, 0.2)]
        devices += margins.get(x, [])
        out.append(show(x, devices))
    return "\n".join(out)


def test_known_margin_and_exact_diodes():
    result, device = opcheck.figures(log())
    assert result["min_sat_margin_mv"] == pytest.approx(250.0)  # 0.4 - 0.15 in OUT; bias and off devices left out
    assert device == "m.xdut.xip.xout.xm1"
    assert result["diode_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["diode_min_ua"] == pytest.approx(design(0.8))


@pytest.mark.parametrize("x", [-0.7, 0.7])
def test_worst_margin_found_at_either_end(x):
    result, device = opcheck.figures(log(margins={x: [("m.xdut.xip.xcore.xs2.xmt", 5e-4, 0.2, 0.17)]}))
    assert result["min_sat_margin_mv"] == pytest.approx(30.0)
    assert result["worst_at_x"] == x


@pytest.mark.parametrize("side", [0, 1])
def test_diode_error_on_either_stage(side):
    values = [design(0.7), design(0.7)]
    values[side] *= 0.5  # half the design current: a 50 % error, not 100 % or 25 %
    result, _ = opcheck.figures(log(diode={0.7: tuple(values)}))
    assert result["diode_err_pct"] == pytest.approx(50.0)
    assert result["diode_min_ua"] == pytest.approx(0.5 * design(0.7))


def test_design_current_follows_iref():
    result, _ = opcheck.figures(log(iref=16.6))
    assert result["diode_err_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    log().replace("opdiode x=0.8", "opdiode x=0.9"),
    log().replace("opshow x=0.7", "opshow x=0.6"),
    log().replace(" vdsat ", " vdsxx ", 1),
    log().replace("iref_ua=20.0", "iref_ua=abc", 1),
    "\n".join(line for line in log().splitlines() if not line.strip().startswith("vds ")),
])
def test_bad_input_fails(text):
    with pytest.raises(opcheck.BadInput):
        opcheck.figures(text)


def test_missing_log_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/opcheck.py"), str(tmp_path / "x.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
