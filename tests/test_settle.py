"""Tests of the startup bench's post script (benches/settle.py)."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402


def table(signals, stop=1200e-9, step=0.5e-9):
    names = list(signals)
    rows = ["time " + " ".join(names)]
    for k in range(int(stop / step) + 1):
        t = k * step
        rows.append(f"{t:.6e} " + " ".join(f"{signals[name](t):.9e}" for name in names))
    return "\n".join(rows)


def rising(tau, start=200e-9, final=1.0):
    return lambda t: 0.0 if t < start else final * (1 - math.exp(-(t - start) / tau))


def test_known_exponential():
    # band = 1 % of 1 V = 10 mV; exp(-t/50 ns) = 0.01 at t = 50 ns * ln(100) = 230.3 ns
    result = settle.figures(table({"a": rising(50e-9)}))
    assert result["settle_ns"] == pytest.approx(230.3, abs=1.0)


def test_small_level_uses_5_mv_floor():
    # final 0.2 V: 1 % would be 2 mV, so the 5 mV floor holds: 0.2*exp(-t/tau) = 5 mV at tau*ln(40)
    result = settle.figures(table({"a": rising(50e-9, final=0.2)}))
    assert result["settle_ns"] == pytest.approx(50 * math.log(40), abs=1.0)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_signal_wins_in_either_order(order):
    shapes = {"fast": rising(20e-9), "slow": rising(80e-9)}
    result = settle.figures(table({name: shapes[name] for name in order}))
    assert result["settle_ns"] == pytest.approx(80 * math.log(100), abs=1.0)
    assert result["slowest"] == order.index("slow") + 1


def test_falling_signal():
    result = settle.figures(table({"a": lambda t: 1.0 if t < 200e-9 else 0.5 + 0.5 * math.exp(-(t - 200e-9) / 40e-9)}))
    # band 5 mV around 0.5 V: 0.5*exp(-t/40 ns) = 5 mV at 40*ln(100) = 184.2 ns
    assert result["settle_ns"] == pytest.approx(40 * math.log(100), abs=1.0)


@pytest.mark.parametrize("text", [
    "",
    "time a\n0 1\n",
    "t a\n0 1\n1e-6 1\n2e-6 1\n",
    "time a b\n0 1 2\n1e-6 1\n2e-6 1 2\n",
    "time a\n0 1\n1e-6 x\n2e-6 1\n",
    "time a\n0 1\n1e-6 nan\n2e-6 1\n",
    "time a\n0 1\n1e-7 1\n2e-7 1\n",
])
def test_bad_input_fails(text):
    with pytest.raises(settle.BadInput):
        settle.figures(text)


def test_missing_file_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/settle.py"), str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
