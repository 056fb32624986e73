"""Tests of the records' own measurements (scripts/records.py and
scripts/cal_record.py): the fine gain figures, the spectrum, the offset spread
read from a run, the case lines and the calibration summary."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import cal_record  # noqa: E402
import records  # noqa: E402
from postlib import BadInput  # noqa: E402

XS = [round(-0.7 + 0.01 * i, 2) for i in range(141)]


def test_fine_figures_known_line_in_both_orders():
    points = [(x, 25 * x + 10) for x in XS]
    for order in (points, points[::-1]):
        f = records.fine_figures(order)
        assert f["range_db"] == pytest.approx(35.0)
        assert f["law_err_db"] == pytest.approx(0.0, abs=1e-9)
        assert f["max_step_db"] == pytest.approx(0.25)
        assert f["rising"] == 1


def test_fine_figures_tells_a_dip_and_a_bend():
    points = [(x, 25 * x + 10 + (0.5 if abs(x) < 0.005 else 0.0) - (1.0 if abs(x - 0.01) < 0.005 else 0.0))
              for x in XS]
    f = records.fine_figures(points)
    assert f["rising"] == 0
    assert f["max_step_db"] == pytest.approx(1.25)
    assert f["law_err_db"] == pytest.approx(1.0, abs=0.05)


def test_fine_figures_fails_on_bad_input():
    with pytest.raises(BadInput):
        records.fine_figures([(0.0, 1.0), (0.1, 2.0)])
    with pytest.raises(BadInput):
        records.fine_figures([(x, 5 * x) for x in XS])      # 7 dB: no central 20 dB


def tone(a1, a2, a3, f0=20e6, dt=0.1e-9, n=128000):
    t = np.arange(n) * dt
    return (a1 * np.sin(2 * np.pi * f0 * t) + a2 * np.sin(2 * np.pi * 2 * f0 * t + 0.3)
            + a3 * np.sin(2 * np.pi * 3 * f0 * t + 1.1))


def test_spectrum_known_harmonics():
    f = records.spectrum_figures(tone(0.4, 0.004, 0.002), 0.1e-9, 20e6)
    assert f["thd_pct"] == pytest.approx(100 * math.hypot(0.01, 0.005), rel=1e-3)
    assert f["hd2_db"] == pytest.approx(40.0, abs=0.01)
    assert f["hd3_db"] == pytest.approx(46.02, abs=0.01)
    assert f["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert f["vout_ppd"] == pytest.approx(0.8, rel=1e-3)


def test_spectrum_tells_twice_the_distortion():
    one = records.spectrum_figures(tone(0.4, 0.004, 0.0), 0.1e-9, 20e6)["thd_pct"]
    two = records.spectrum_figures(tone(0.4, 0.008, 0.0), 0.1e-9, 20e6)["thd_pct"]
    assert two == pytest.approx(2 * one, rel=1e-3)


def test_spectrum_fails_off_coherence_or_short():
    with pytest.raises(BadInput):
        records.spectrum_figures(tone(0.4, 0, 0, n=128003), 0.1e-9, 20e6)
    with pytest.raises(BadInput):
        records.spectrum_figures(np.zeros(100), 0.1e-9, 20e6)


def test_offset_sigma_known_and_garbled(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\n"
                    + "".join(f"offset_before_trim,tt sample {k},{v},mV,schematic\n"
                              for k, v in enumerate((30, 40, 30, 40, 30, 40), 1))
                    + "offset,tt sample 1,999,mV,schematic\n")
    sigma, count = cal_record.offset_sigma_mv(good)
    assert count == 6
    assert sigma == pytest.approx(math.sqrt((3 * 900 + 3 * 1600) / 6))
    bad = tmp_path / "bad.csv"
    bad.write_text(good.read_text().replace(",40,", ",forty,", 1))
    with pytest.raises(BadInput):
        cal_record.offset_sigma_mv(bad)
    none = tmp_path / "none.csv"
    none.write_text("row,where,value,unit,netlist\noffset,tt,1,mV,schematic\n")
    with pytest.raises(BadInput):
        cal_record.offset_sigma_mv(none)


def test_lsb_out_from_a_card():
    card = ".model badge_vga_tt badge_vga\n+ lsbc=0.0012\n+ aout=10\n"
    assert cal_record.lsb_out_mv(card) == pytest.approx(12.0)
    with pytest.raises(BadInput):
        cal_record.lsb_out_mv(".model x badge_vga\n+ aout=10\n")


def test_draw_is_fixed_and_spread_as_asked():
    a, b = cal_record.draw(9.0), cal_record.draw(9.0)
    assert np.array_equal(a, b)
    assert len(a) == 1000
    assert np.std(a) == pytest.approx(9.0, rel=0.08)


def test_read_cases_and_summary_in_both_orders():
    text = ("model: 12.5 mV a code\n"
            "case r0000 (search, 20 MHz, offset +3.2 LSB, null 28): 12 checks, 0 failed\n"
            "case r0001 (search, 20 MHz, offset -40 LSB, null 63): 12 checks, 1 failed\n"
            "case garbled line\n")
    cases = cal_record.read_cases(text)
    assert cases == {"r0000": (3.2, 28, 12, 0), "r0001": (-40.0, 63, 12, 1)}
    rows = [(3.2, 28, 4.0, 1.55, 0), (-2.0, 34, -6.0, 1.60, 0), (-40.0, 63, 90.0, 1.5, 1)]
    for order in (rows, rows[::-1]):
        s = cal_record.summary(order)
        assert s["in_span"] == 2
        assert s["misses"] == 1
        assert s["residual_max_mv"] == pytest.approx(6.0)     # the out-of-span case left out
        assert s["residual_rms_mv"] == pytest.approx(math.sqrt((16 + 36) / 2))
        assert (s["code_min"], s["code_max"]) == (28, 63)
        assert s["done_max_us"] == pytest.approx(1.60)
    with pytest.raises(BadInput):
        cal_record.summary([])


def test_doc_fails_without_records(tmp_path):
    with pytest.raises(BadInput):
        records.render(tmp_path)
