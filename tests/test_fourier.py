"""Tests of the thd bench's post script (benches/fourier.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fourier  # noqa: E402

KNOWN = (ROOT / "tests/cases/fourier_known.log").read_text()


def test_known_third_harmonic():
    result = fourier.parse(KNOWN)
    assert result["thd_pct"] == pytest.approx(0.248, abs=0.002)  # 2.5 mV on 1.0075 V
    assert result["h3_dbc"] == pytest.approx(-52.1, abs=0.1)
    assert result["h2_dbc"] < -200


@pytest.mark.parametrize("text", [
    "",
    KNOWN.replace("Fourier analysis for", "Fourier for"),
    KNOWN.replace("THD:", "THX:"),
    "\n".join(line for line in KNOWN.split("\n") if not line.startswith(" 3 ")),
    KNOWN.replace(" 3       6e+07       0.00250021", " 3       6e+07       2.00250021"),
])
def test_bad_input_fails(text):
    with pytest.raises(fourier.BadInput):
        fourier.parse(text)


def test_missing_log_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/fourier.py"), str(tmp_path / "none.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
