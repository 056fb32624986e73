"""Tests of the thd bench's post script (benches/fourier.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fourier  # noqa: E402

KNOWN = (ROOT / "tests/cases/fourier_known.log").read_text()
# The known block (THD 0.248 %, H3 2.5 mV on 1.0075 V) as the output, and as
# S2's output with its third harmonic scaled by k (THD k * 0.248 %).
BLOCK = KNOWN[KNOWN.index("Fourier analysis for"):KNOWN.index("Note:")]


def scaled(name, k):
    text = BLOCK.replace("for vd:", f"for {name}:")
    text = text.replace("THD: 0.248161 %", f"THD: {0.248161 * k:.6g} %")
    return text.replace("0.00250021  180         0.00248161", f"{0.00250021 * k:.6g}  180         {0.00248161 * k:.6g}")


def run_log(codes):
    """codes: [(code, vout_ppd, k_out, k_s2)] in the deck's order."""
    return "\n".join(f"thdcode c={c} vout_ppd={ppd} vo2_ppd=0.09 gmid_s2=12\n" + scaled("vd", ko) + scaled("v2", k2)
                     for c, ppd, ko, k2 in codes)


def test_known_third_harmonic():
    result = fourier.parse(KNOWN)
    assert result["thd_pct"] == pytest.approx(0.248, abs=0.002)  # 2.5 mV on 1.0075 V
    assert result["h3_dbc"] == pytest.approx(-52.1, abs=0.1)
    assert result["h2_dbc"] < -200


@pytest.mark.parametrize("order", [(32, 0, 63), (63, 0, 32)])
def test_codes_mid_code_judged_ends_reported(order):
    table = {32: (0.80, 1.0, 2.0), 0: (0.79, 3.0, 4.0), 63: (0.81, 2.0, 5.0)}
    result = fourier.parse(run_log([(c, *table[c]) for c in order]))
    assert result["thd_pct"] == pytest.approx(0.248, abs=0.002)
    assert result["thd_s2_pct"] == pytest.approx(0.496, abs=0.004)  # S2's block, not the output's
    assert result["thd_end_pct"] == pytest.approx(0.744, abs=0.005)  # code 0, the worse end
    assert result["thd_s2_end_pct"] == pytest.approx(1.241, abs=0.005)  # code 63
    assert result["thd_c63_pct"] == pytest.approx(0.496, abs=0.004)
    assert result["m_s2"] == pytest.approx(0.27)  # 12 * 0.09 / 4


@pytest.mark.parametrize("ppds, worst", [((0.80, 0.79, 0.805), 0.79), ((0.80, 0.805, 0.83), 0.83)])
def test_vout_ppd_is_the_farthest_from_0p8(ppds, worst):
    result = fourier.parse(run_log([(c, p, 1.0, 1.0) for c, p in zip((32, 0, 63), ppds)]))
    assert result["vout_ppd"] == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "",
    KNOWN.replace("Fourier analysis for", "Fourier for"),
    KNOWN.replace("THD:", "THX:"),
    "\n".join(line for line in KNOWN.split("\n") if not line.startswith(" 3 ")),
    KNOWN.replace(" 3       6e+07       0.00250021", " 3       6e+07       2.00250021"),
    run_log([(0, 0.8, 1.0, 1.0), (63, 0.8, 1.0, 1.0)]),  # no mid-code
    run_log([(32, 0.8, 1.0, 1.0)]).replace("for v2:", "for v3:"),  # S2's block missing
    run_log([(32, 0.8, 1.0, 1.0)]).replace("vout_ppd=0.8", "vout_ppd=abc"),
    run_log([(32, 0.8, 1.0, 1.0)]).replace("vout_ppd=0.8", "vout_ppd=-0.8"),
    run_log([(32, 0.8, 1.0, 1.0)]).replace("gmid_s2=12", "gmid_s2=x"),
])
def test_bad_input_fails(text):
    with pytest.raises(fourier.BadInput):
        fourier.parse(text)


def test_missing_log_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/fourier.py"), str(tmp_path / "none.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
