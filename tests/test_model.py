"""Tests of the model bench's own measurements (benches/model.py): the gain
law's fit, OUT's swing fit, the worst distance, the line reader, the card."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from postlib import BadInput  # noqa: E402

XS = [round(-0.7 + 0.05 * i, 2) for i in range(29)]


def law_db(k, np_, nd, f):
    return [20 * math.log10(k * (1 + x) ** np_ / (1 - x + f) ** nd) for x in XS]


def test_fit_stage_recovers_a_known_law():
    k, np_, nd, f, rms, worst = model.fit_stage(XS, law_db(1.3, 0.6, 0.7, 0.2))
    assert k == pytest.approx(1.3, rel=0.01)
    assert np_ == pytest.approx(0.6, abs=0.01)
    assert nd == pytest.approx(0.7, abs=0.01)
    assert f == pytest.approx(0.2, abs=0.005)
    assert worst < 0.01


def test_fit_stage_tells_a_gain_twice_as_large():
    k, *_ = model.fit_stage(XS, [g + 20 * math.log10(2) for g in law_db(1.3, 0.6, 0.7, 0.2)])
    assert k == pytest.approx(2.6, rel=0.01)


def test_fit_stage_tells_the_control_swapped():
    # gain falling with x: no positive exponents fit it
    with pytest.raises(BadInput):
        model.fit_stage(XS, law_db(1.3, 0.6, 0.7, 0.2)[::-1])


def test_fit_stage_needs_points():
    with pytest.raises(BadInput):
        model.fit_stage(XS[:3], law_db(1.3, 0.6, 0.7, 0.2)[:3])


def test_fit_vsat_recovers_a_known_compression():
    vin = np.linspace(-0.11, 0.11, 23)
    vsat, gain, err = model.fit_vsat(vin, 3.8 * np.tanh(9.0 * vin / 3.8) + 0.01)   # 10 mV of offset
    assert vsat == pytest.approx(3.8, rel=0.02)
    assert gain == pytest.approx(9.0, rel=0.002)
    assert err < 1e-4


def test_fit_vsat_keeps_to_the_working_swing():
    # hard clipping at 1.2 V beyond the fitted 1 V does not reach the fit
    vin = np.linspace(-0.3, 0.3, 61)
    vout = np.clip(3.8 * np.tanh(9.0 * vin / 3.8), -1.2, 1.2)
    vsat, _, _ = model.fit_vsat(vin, vout)
    assert vsat == pytest.approx(3.8, rel=0.02)


def test_fit_vsat_fails_off_its_grid_or_without_zero():
    vin = np.linspace(-0.11, 0.11, 23)
    with pytest.raises(BadInput):
        model.fit_vsat(vin, 9.0 * vin)      # no compression at all
    with pytest.raises(BadInput):
        model.fit_vsat(vin[vin > 0.001], 9.0 * vin[vin > 0.001])


def test_worst_distance_in_both_orders():
    a = {-0.7: 1.0, 0.0: 10.0, 0.7: 20.0}
    b = {-0.7: 1.1, 0.0: 10.6, 0.7: 19.8}
    assert model.worst_distance(a, b) == pytest.approx(0.6)
    assert model.worst_distance(b, a) == pytest.approx(0.6)
    c = {-0.7: 1.0, 0.0: 10.0, 0.7: 20.9}
    assert model.worst_distance(a, c) == pytest.approx(0.9)


def test_worst_distance_needs_the_same_settings():
    with pytest.raises(BadInput):
        model.worst_distance({0.0: 1.0, 0.7: 2.0}, {0.0: 1.0})


def test_lines_reads_fields():
    text = "noise\nmcore x=0.7 a=1 b=2e-3\nmcore x=-0.7 a=3 b=4\n"
    found = model.lines(text, "mcore", ("x", "a", "b"))
    assert found == [{"x": 0.7, "a": 1.0, "b": 0.002}, {"x": -0.7, "a": 3.0, "b": 4.0}]


@pytest.mark.parametrize("text", [
    "",                                   # missing
    "mcore x=0.7 a=1\n",                  # a field missing
    "mcore x=0.7 a=1 b=two\n",            # garbled
    "mcore x=0.7 a=1 b=nan\n",            # not finite
    "mcore x=0.7 a=1 b=2 c=3\n",          # a field too many
])
def test_lines_fails_on_bad_input(text):
    with pytest.raises(BadInput):
        model.lines(text, "mcore", ("x", "a", "b"))


def test_card_has_every_parameter_and_fails_without_one():
    values = {key: 1.0 for key in model.CARD}
    text = model.card("tt", values)
    assert text.splitlines()[1] == ".model badge_vga_tt badge_vga"
    assert len([line for line in text.splitlines() if line.startswith("+ ")]) == len(model.CARD)
    del values["aout"]
    with pytest.raises(BadInput):
        model.card("tt", values)


def test_card_names_every_parameter_of_the_verilog_a():
    va = (Path(__file__).resolve().parents[1] / "model" / "badge_vga.va").read_text()
    for key in model.CARD:
        assert f"parameter real {key} " in va, key


def block_text(k1=1.3, k2=1.1, step=(0.5e-3, 4e-3), out_db=19.0, itr=(20e-6, 20e-6 * 1.7 / 0.3)):
    s1, s2 = law_db(k1, 0.6, 0.7, 0.2), law_db(k2, 0.6, 0.5, 0.1)
    core = "".join(f"mcore x={x} s1_db={a} s2_db={b}\n" for x, a, b in zip(XS, s1, s2))
    core += "mpole x=0.7 s1_hz=1e9 s2_hz=8e8\n"
    core += (f"mtrim x=-0.7 step_v={step[0]} cm_v=0.85 idd_a=2e-3 itr_a={itr[0]}\n"
             f"mtrim x=0.7 step_v={step[1]} cm_v=0.86 idd_a=2e-3 itr_a={itr[1]}\n")
    vin = [round(-0.11 + 0.01 * i, 2) for i in range(23)]
    gain = 10 ** (out_db / 20)
    out = f"mout gain_db={out_db} pole_hz=3e8 cm_v=0.001 idd_a=2.5e-3\nmcmp pole_hz=2e7\n"
    out += "".join(f"mdc vin={v} vout={3.5 * math.tanh(gain * v / 3.5)}\n" for v in vin)
    return core, out


def test_fit_takes_each_figure_from_its_block():
    values, blocks, diag = model.fit(*block_text())
    assert values["k1"] == pytest.approx(1.3, rel=0.01)
    assert values["aout"] == pytest.approx(10 ** (19 / 20), rel=1e-6)
    assert values["lsbc"] == pytest.approx(4e-3)       # the step at x = +0.7, not -0.7
    f2 = values["f2"]
    # itr follows 1 + x alone (20 uA at -0.7 against 113 uA at +0.7): xtr = 0, and
    # the steps' ratio 0.125 over the currents' 0.3/1.7 is the diode share's
    assert values["xtr"] == pytest.approx(0.0, abs=1e-9)
    assert values["ntr"] == pytest.approx(math.log(0.125 * 1.7 / 0.3) / math.log((0.3 + f2) / (1.7 + f2)))
    assert values["p1c"] == pytest.approx(1e9)
    assert values["p2c"] == pytest.approx(8e8)
    assert values["idd"] == pytest.approx(4.5e-3)
    assert values["vsat"] == pytest.approx(3.5, rel=0.02)
    assert blocks[0.7] == pytest.approx(law_db(1.3, 0.6, 0.7, 0.2)[-1] + law_db(1.1, 0.6, 0.5, 0.1)[-1] + 19.0)


def test_trim_law_known_answers():
    # a fixed reference: xtr = XTR_FIXED, the steps' ratio is the diode share's alone
    xtr, ntr = model.trim_law({"itr_a": 30e-6, "step_v": 1e-3}, {"itr_a": 30e-6, "step_v": 2e-3}, 0.2)
    assert xtr == model.XTR_FIXED
    assert ntr == pytest.approx(math.log(0.5) / math.log(0.5 / 1.9))
    # half of it from Ib(1+x) at x = +0.7: itr = 0.5 (1 + x)/1.7 + 0.5, r = 0.5882, xtr = 1.7
    r = 0.5 * 0.3 / 1.7 + 0.5
    xtr, ntr = model.trim_law({"itr_a": r * 30e-6, "step_v": r * 1e-3}, {"itr_a": 30e-6, "step_v": 1e-3}, 0.2)
    assert xtr == pytest.approx(1.7)
    assert ntr == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [
    ({"itr_a": 40e-6, "step_v": 1e-3}, {"itr_a": 30e-6, "step_v": 2e-3}),   # swapped: rises to x = -0.7
    ({"itr_a": 0.0, "step_v": 1e-3}, {"itr_a": 30e-6, "step_v": 2e-3}),     # no current at x = -0.7
    ({"itr_a": 1e-6, "step_v": 1e-3}, {"itr_a": 30e-6, "step_v": 2e-3}),    # step falls less than its current: ntr < 0
    ({"itr_a": 10e-6, "step_v": 3e-3}, {"itr_a": 30e-6, "step_v": 2e-3}),   # step rises: ntr < 0
])
def test_trim_law_refuses(low, high):
    with pytest.raises(BadInput):
        model.trim_law(low, high, 0.2)


def test_fit_fails_without_the_trim_current():
    core, out = block_text()
    core = core.replace(" itr_a=", " itr_b=")
    with pytest.raises(BadInput):
        model.fit(core, out)


def test_fit_fails_on_a_negative_trim_step():
    with pytest.raises(BadInput):
        model.fit(*block_text(step=(2e-3, -4e-3)))


def test_fit_fails_without_the_out_block():
    core, _ = block_text()
    with pytest.raises(BadInput):
        model.fit(core, "")


def test_model_figures_known_and_without_a_law():
    points = [(x, 20 * x + 10, 3e8 - 1e8 * x, 1.0) for x in XS]
    result, note = model.model_figures(points)
    assert result["range_db"] == pytest.approx(28.0)
    assert result["bw_min_mhz"] == pytest.approx(230.0)
    assert result["law_err_db"] == pytest.approx(0.0, abs=1e-9)
    assert note is None
    narrow = [(x, 10 * x, 3e8, 1.0) for x in XS]         # 14 dB: no central 20 dB
    result, note = model.model_figures(narrow)
    assert result["range_db"] == pytest.approx(14.0)
    assert "law_err_db" not in result and "20 dB" in note


def test_emit_finite_prints_or_fails(capsys):
    from postlib import emit_finite
    assert emit_finite("x.py", {"a": 1.5, "b": 2e-3}) == 0
    assert capsys.readouterr().out == "a = 1.5\nb = 0.002\n"
    assert emit_finite("x.py", {"a": 1.5, "b": float("nan")}) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "b is nan" in captured.err


def test_ngspice_runner_fails_on_an_error(tmp_path):
    from postlib import ngspice
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet x = nosuchvector\n.endc\n.end\n")
    with pytest.raises(BadInput):
        ngspice(deck)
    good = tmp_path / "good.sp"
    good.write_text("* good\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n")
    assert "va = 1" in ngspice(good)
