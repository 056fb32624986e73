"""Tests of the trim bench's post script (benches/trimcodes.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trimcodes  # noqa: E402


def lines(offsets):
    return "\n".join(f"trimpt code={code} off_mv={value:.6f}" for code, value in enumerate(offsets))


def ideal(lsb=10.0, centre=31.5):
    return [(code - centre) * lsb for code in range(64)]


def test_known_ideal_dac():
    result = trimcodes.figures(trimcodes.read_codes(lines(ideal(10.0))))
    assert result["span_mv"] == pytest.approx(310.0)  # 31 LSB up from code 32 (32 down)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["lsb_mv"] == pytest.approx(10.0)


def test_known_dnl_at_the_msb():
    offsets = ideal(10.0)
    offsets = [value + (5.0 if code >= 32 else 0.0) for code, value in enumerate(offsets)]
    result = trimcodes.figures(trimcodes.read_codes(lines(offsets)))
    lsb = 635.0 / 63
    assert result["dnl_lsb"] == pytest.approx(15.0 / lsb - 1, rel=1e-6)  # the 32nd step is 1.5 LSB
    assert result["span_mv"] == pytest.approx(min(offsets[63] - offsets[32], offsets[32] - offsets[0]))


@pytest.mark.parametrize("low,high", [(200.0, 330.0), (330.0, 200.0)])
def test_span_is_the_smaller_side_in_either_order(low, high):
    offsets = [(-low + low * code / 32) if code <= 32 else high * (code - 32) / 31 for code in range(64)]
    assert trimcodes.figures(trimcodes.read_codes(lines(offsets)))["span_mv"] == pytest.approx(min(low, high))


def test_dac_moving_the_wrong_way_gives_negative_span():
    result = trimcodes.figures(trimcodes.read_codes(lines(ideal(-10.0))))
    assert result["span_mv"] < 0


@pytest.mark.parametrize("text", [
    "",
    lines(ideal())[: lines(ideal()).rindex("\n")],            # code 63 missing
    lines(ideal()) + "\ntrimpt code=5 off_mv=1.0",             # repeated
    lines(ideal()).replace("off_mv=-315", "off_mv=x", 1),       # garbled
    lines(ideal()).replace("code=7 ", "code=seven ", 1),
    lines([0.0] * 64),                                          # does not move
])
def test_bad_input_fails(text):
    with pytest.raises(trimcodes.BadInput):
        trimcodes.figures(trimcodes.read_codes(text))


def test_missing_log_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/trimcodes.py"), str(tmp_path / "x.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
