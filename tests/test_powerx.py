"""Tests of the power bench's post script (benches/powerx.py): a known answer,
the worst setting in every order, and inputs that must fail."""
import itertools
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import powerx  # noqa: E402


def lines(points, vdd=1.8):
    return "\n".join(f"powerpt x={x} idd_ma={idd:.6f} power_mw={idd * vdd:.6f}" for x, idd in points)


def test_known_answer():
    result = powerx.figures(powerx.read_points(lines([(-0.7, 4.368), (0, 4.716), (0.7, 5.144)])))
    assert result["power_mw"] == pytest.approx(5.144 * 1.8, rel=1e-6)  # 9.259 mW at x = +0.7
    assert result["power_worst_x"] == pytest.approx(0.7)
    assert result["idd_ma"] == pytest.approx(5.144, rel=1e-6)
    assert result["power_xm07_mw"] == pytest.approx(4.368 * 1.8, rel=1e-6)
    assert result["power_x0_mw"] == pytest.approx(4.716 * 1.8, rel=1e-6)


@pytest.mark.parametrize("order", list(itertools.permutations([0, 1, 2])))
@pytest.mark.parametrize("worst", [0, 1, 2])
def test_worst_in_every_order(order, worst):
    xs = [-0.7, 0, 0.7]
    currents = {x: (5.5 if k == worst else 4.0 + 0.1 * k) for k, x in enumerate(xs)}
    text = lines([(xs[k], currents[xs[k]]) for k in order])
    result = powerx.figures(powerx.read_points(text))
    assert result["power_worst_x"] == pytest.approx(xs[worst])
    assert result["power_mw"] == pytest.approx(5.5 * 1.8, rel=1e-6)


GOOD = [(-0.7, 4.3), (0, 4.7), (0.7, 5.1)]


@pytest.mark.parametrize("text", [
    "",
    lines(GOOD[:2]),
    lines(GOOD) + "\n" + lines(GOOD[:1]),
    lines(GOOD).replace("power_mw=", "power=", 1),
    lines(GOOD).replace("idd_ma=4.3", "idd_ma=x4.3", 1),
    lines(GOOD).replace(f"power_mw={4.3 * 1.8:.6f}", "power_mw=nan", 1),
    lines(GOOD).replace(f"idd_ma={5.1:.6f}", "idd_ma=inf", 1),
    lines(GOOD).replace("x=0.7", "x=0.5", 1),
    lines(GOOD) + " extra=1",
    lines([(-0.7, -4.3), (0, 4.7), (0.7, 5.1)]),
    lines(GOOD, vdd=1.2),  # a power that is not vdd times the current
])
def test_bad_input_fails(text):
    with pytest.raises(powerx.BadInput):
        powerx.figures(powerx.read_points(text))


def test_command_prints_figures_and_fails_on_a_missing_file(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\n" + lines(GOOD) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/powerx.py"), str(log)], capture_output=True, text=True)
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["power_mw"]) == pytest.approx(5.1 * 1.8, rel=1e-5)
    missing = subprocess.run([sys.executable, str(ROOT / "benches/powerx.py"), str(tmp_path / "none.log")],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "error" in missing.stderr
