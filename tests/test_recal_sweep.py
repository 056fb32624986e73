"""Tests of the recalibration sweep's summary (scripts/recal_sweep.py): a known
answer, the worst picked in both orders, the band around the calibration's
gain, and missing or garbled inputs, which must fail."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import recal_sweep  # noqa: E402
from recal_sweep import BadInput  # noqa: E402


def log(scale=1.0, sign=1.0, codes=(26, 27, 28), skip=None):
    """A run log whose offset is scale * (x - home) * 100 mV (signed by sign) for
    each calibration, so 10 mV a step of 0.1 in x from the calibration's gain."""
    lines = ["Circuit: * run at tt", "recal_c0_us = 1.52582"]
    for (cal, home, _), code in zip(recal_sweep.CALS, codes):
        for tag in recal_sweep.TAGS:
            name = f"off_{cal}_x{tag}"
            if name != skip:
                lines.append(f"{name} = {sign * scale * (recal_sweep.tag_x(tag) - home) * 100:.6g}")
        lines.append(f"code_{cal} = {code}")
    return "\n".join(lines) + "\n"


def folder(tmp_path, logs):
    for name, text in logs.items():
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(text)
    return tmp_path


@pytest.mark.parametrize("tag, x", [("p07", 0.7), ("p01", 0.1), ("0", 0.0), ("m03", -0.3), ("m07", -0.7)])
def test_tag_x(tag, x):
    assert recal_sweep.tag_x(tag) == pytest.approx(x)


def test_known_run():
    offsets, codes = recal_sweep.read_run(log(), "log")
    assert offsets["c0"][0.3] == pytest.approx(30.0)          # 0.3 from x = 0
    assert offsets["cp07"][-0.7] == pytest.approx(-140.0)     # the whole range below +0.7, its sign kept
    assert offsets["cm07"][-0.7] == pytest.approx(0.0)
    assert codes == {"cp07": 26, "c0": 27, "cm07": 28}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_samples_in_both_orders(order):
    names = ["tt_sample_1", "tt_sample_2"][::order]
    scales = [1.0, 2.5][::order]
    signs = [1.0, -1.0][::order]
    runs = {name: recal_sweep.read_run(log(scale, sign), name) for name, scale, sign in zip(names, scales, signs)}
    table = recal_sweep.worst(runs)
    value, signed, sample = table["c0"][-0.4]
    assert value == pytest.approx(100.0)                       # 2.5 * 0.4 * 100, as a magnitude
    assert sample == "tt_sample_2" and signed == pytest.approx(100.0)   # sign -1 times x - home < 0
    assert table["cp07"][0.7][0] == pytest.approx(0.0)


def test_band_around_the_calibration_gain():
    runs = {"s1": recal_sweep.read_run(log(), "s1")}
    table = recal_sweep.worst(runs)
    # 10 mV a step of 0.1: within 25 mV for 0.2 either side of the calibration's gain
    assert recal_sweep.band(table["c0"], 0.0) == (pytest.approx(-0.2), pytest.approx(0.2))
    assert recal_sweep.band(table["cp07"], 0.7) == (pytest.approx(0.5), pytest.approx(0.7))
    assert recal_sweep.band(table["cm07"], -0.7) == (pytest.approx(-0.7), pytest.approx(-0.5))
    table["c0"][0.0] = (30.0, 30.0, "s1")
    assert recal_sweep.band(table["c0"], 0.0) is None


def test_csv_round_trip_and_plot(tmp_path):
    runs_dir = tmp_path / "runs"
    runs_dir.mkdir()
    runs = recal_sweep.read_folder(folder(runs_dir, {"tt_sample_1": log(), "tt_sample_2": log(2.0)}))
    table = recal_sweep.worst(runs)
    recal_sweep.write_csv(tmp_path / "sweep.csv", table, "a test run", len(runs))
    run, samples, back = recal_sweep.read_csv(tmp_path / "sweep.csv")
    assert (run, samples) == ("a test run", "2")
    assert back["c0"][0.3] == (pytest.approx(60.0), "tt_sample_2")
    assert back["cm07"][0.7][0] == pytest.approx(280.0)
    size = recal_sweep.plot(table, tmp_path / "sweep.png", "a test run")
    assert 0 < size < 100_000


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(BadInput, match="off_c0_xm03 is missing"):
        recal_sweep.read_run(log(skip="off_c0_xm03"), "log")


@pytest.mark.parametrize("old, new, message", [
    ("off_c0_xp01 = 10", "off_c0_xp01 = ten", "not a number"),
    ("off_c0_xp01 = 10", "off_c0_xp01 = nan", "not finite"),
    ("code_c0 = 27", "", "code_c0 is missing"),
    ("off_c0_xp01 = 10", "off_c0_xp01 = 10\noff_c0_xp01 = 11", "printed twice"),
])
def test_garbled_log_fails(old, new, message):
    text = log()
    assert old in text
    with pytest.raises(BadInput, match=message):
        recal_sweep.read_run(text.replace(old, new), "log")


def test_no_runs_or_no_log_fails(tmp_path):
    with pytest.raises(BadInput, match="no run folder"):
        recal_sweep.read_folder(tmp_path)
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(BadInput, match="run.log is missing"):
        recal_sweep.read_folder(tmp_path)
    with pytest.raises(BadInput, match="no such folder"):
        recal_sweep.read_folder(tmp_path / "none")


@pytest.mark.parametrize("old, new, message", [
    ("# run: a test run\n", "", "run:' or '# samples:' line"),
    ("x,cp07_mv", "x,cp7_mv", "header"),
    ("+0.3,", "+0.3,abc,", "fields"),
    ("\n-0.7,", "\n-0.8,", "the 15"),
])
def test_garbled_csv_fails(tmp_path, old, new, message):
    table = recal_sweep.worst({"s1": recal_sweep.read_run(log(), "s1")})
    recal_sweep.write_csv(tmp_path / "sweep.csv", table, "a test run", 1)
    text = (tmp_path / "sweep.csv").read_text()
    assert old in text
    (tmp_path / "sweep.csv").write_text(text.replace(old, new, 1))
    with pytest.raises(BadInput, match=message):
        recal_sweep.read_csv(tmp_path / "sweep.csv")
    with pytest.raises(BadInput, match="is missing"):
        recal_sweep.read_csv(tmp_path / "none.csv")


def test_main_fails_on_a_bad_folder(tmp_path, capsys):
    assert recal_sweep.main([str(tmp_path / "none"), "--run", "r", "--csv", str(tmp_path / "a.csv")]) == 1
    assert "no such folder" in capsys.readouterr().err
    assert not (tmp_path / "a.csv").exists()
