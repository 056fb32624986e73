"""Tests of the datasheet's generator (scripts/datasheet.py): its readers on the
hand-written run in tests/cases/datasheet (known answers), worst and best picks
in both orders, and missing or garbled inputs, which must fail."""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
from datasheet import Missing  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


# ---- min, typ and max ----------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_min_typ_max_over_corners_in_both_orders(order):
    entries = [("tt", 5.0), ("ss_cold", 2.0), ("ss_hot", 9.0), ("ff_cold", 4.0)][::order]
    low, typ, high, how = datasheet.min_typ_max(entries, CORNERS)
    assert (low, typ, high, how) == (2.0, 5.0, 9.0, "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_typ_of_samples_is_the_median_at_tt(order):
    entries = [("tt sample 1", 3.0), ("tt sample 2", 1.0), ("tt sample 3", 2.0),
               ("ss_hot sample 1", 0.5), ("ss_hot sample 2", 12.0)][::order]
    low, typ, high, how = datasheet.min_typ_max(entries, CORNERS)
    assert (low, typ, high) == (0.5, 2.0, 12.0)
    assert how == "the median of 3 at tt"


def test_typ_is_none_where_tt_is_not_run():
    low, typ, high, _ = datasheet.min_typ_max([("ss_hot", 3.0), ("ss_cold", 1.0)], CORNERS)
    assert (low, typ, high) == (1.0, None, 3.0)


def test_no_values_fails():
    with pytest.raises(Missing):
        datasheet.min_typ_max([], CORNERS)


@pytest.mark.parametrize("where, corner", [
    ("tt", "tt"), ("ss_cold sample 8", "ss_cold"), ("ss_hot, sigma of 10 samples", "ss_hot"),
    ("tt fclk=25000000.0 sample 1", "tt"), ("the bounding box of badge_core", None)])
def test_corner_of(where, corner):
    assert datasheet.corner_of(where, CORNERS) == corner


# ---- values.csv and table.md -------------------------------------------------------

def test_read_values_known():
    values = datasheet.read_values(CASE / "run" / "badge" / "spec")
    assert values["gain_range"] == [("tt", 28.0, "dB", "schematic"), ("ss_hot", 25.2, "dB", "schematic")]
    assert len(values["offset"]) == 6
    assert values["comp_offset_sigma"][1][0] == "ss_hot, sigma of 3 samples"


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\ngain_range,tt,twenty,dB,schematic\n",   # not a number
    "row,where,value,unit,netlist\ngain_range,tt,nan,dB,schematic\n",      # not finite
    "row,where,value,unit,netlist\ngain_range,tt,28\n",                    # fields missing
    "row,value,unit\ngain_range,28,dB\n",                                  # wrong header
    "row,where,value,unit,netlist\n",                                      # empty
])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(Missing):
        datasheet.read_values(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(Missing, match="values.csv is missing"):
        datasheet.read_values(tmp_path)


def test_status_out_of_order_fails(tmp_path):
    rows, _ = datasheet.read_config(CASE / "config.toml")
    status = datasheet.read_status(CASE / "run" / "badge" / "spec", rows)
    assert status["offset_before_trim"] == "measured on the schematic (stretch)"
    lines = (CASE / "run" / "badge" / "spec" / "table.md").read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    (tmp_path / "table.md").write_text("\n".join(lines) + "\n")
    with pytest.raises(Missing, match="not where the table has it"):
        datasheet.read_status(tmp_path, rows)


def test_config_reads_the_included_rows_first():
    rows, corners = datasheet.read_config(CASE / "config.toml")
    assert [row["name"] for row in rows][:2] == ["gain_range", "offset"]
    assert rows[-1]["name"] == "comp_offset_sigma"
    assert [corner["name"] for corner in corners] == ["tt", "ss_hot"]


def test_every_bench_of_the_project_has_a_source():
    for config in ("signoff/badge.toml", "signoff/core.toml"):
        rows, _ = datasheet.read_config(ROOT / config)
        for row in rows:
            assert datasheet.source_of(row)


# ---- the ac bench's logs --------------------------------------------------------------

def test_ac_points_known():
    points = datasheet.read_ac_points(CASE / "run" / "badge", ["tt", "ss_hot"])
    assert points["tt"][-1][:2] == (0.7, pytest.approx(24.0))      # 20 dB/x * 0.7 + 10
    assert points["ss_hot"][0][1] == pytest.approx(-2.6)          # 18 dB/x * -0.7 + 10


def test_missing_ac_log_fails():
    with pytest.raises(Missing, match="ac.*ff_cold"):
        datasheet.read_ac_points(CASE / "run" / "badge", ["tt", "ff_cold"])


# ---- the model -------------------------------------------------------------------------

def test_model_card_known():
    params = datasheet.read_model_card(".model badge_vga_tt badge_vga\n+ k1=2.5\n+ pout=3e8\n", "tt", "card")
    assert params == {"k1": 2.5, "pout": 3e8}


@pytest.mark.parametrize("text", [
    ".model badge_vga_ss_hot badge_vga\n+ k1=2.5\n",     # another corner's card
    ".model badge_vga_tt badge_vga\n+ k1 2.5\n",         # not name=value
    ".model badge_vga_tt badge_vga\n+ k1=two\n",         # not a number
    ".model badge_vga_tt badge_vga\n+ k1=2\n+ k1=3\n",   # set twice
    ".model badge_vga_tt badge_vga\n",                   # no parameter
    "",
])
def test_garbled_model_card_fails(text):
    with pytest.raises(Missing):
        datasheet.read_model_card(text, "tt", "card")


def test_model_source_quotes_the_header():
    equations, note, params = datasheet.read_model_source(ROOT / "model" / "badge_vga.va")
    assert any(line.strip().startswith("A1(x) = k1") for line in equations)
    assert equations[-1].strip() == "vdd draws idd"
    assert "moderate inversion" in note
    names = [name for name, _, _ in params]
    text = (ROOT / "model" / "badge_vga.va").read_text()
    assert len(names) == text.count("parameter real")
    k1 = float(re.search(r"parameter real k1 = (\S+) ", text)[1])
    assert dict((name, default) for name, default, _ in params)["k1"] == pytest.approx(k1)


def test_model_run_known_and_missing_corner():
    _, _, params = datasheet.read_model_source(ROOT / "model" / "badge_vga.va")
    known = [name for name, _, _ in params]
    model = datasheet.read_model(CASE / "run" / "badge", ["tt", "ss_hot"], known)
    assert model["ss_hot"][0]["k1"] == 2.25
    assert model["ss_hot"][1]["err_db"] == 0.4
    with pytest.raises(Missing, match="badge_vga.mod is missing"):
        datasheet.read_model(CASE / "run" / "badge", ["tt", "ff_cold"], known)


def test_model_card_with_an_unknown_parameter_fails():
    with pytest.raises(Missing, match="not a parameter"):
        datasheet.read_model(CASE / "run" / "badge", ["tt"], ["k1", "pout"])   # aout unknown


# ---- curves ------------------------------------------------------------------------------

def test_thd_curve_known():
    log = (CASE / "curves" / "spec" / "curve_thd" / "tt" / "run.log").read_text()
    points = datasheet.read_thd_curve(log, "log")
    assert [(vout, thd) for vout, thd, _ in points] == [(0.41, 0.1), (0.79, 0.5), (1.18, 2.0)]


def test_thd_curve_without_its_fourier_block_fails():
    log = (CASE / "curves" / "spec" / "curve_thd" / "tt" / "run.log").read_text()
    cut = log.replace("Fourier analysis for vd:", "no analysis here:", 1)
    with pytest.raises(Missing, match="fourier blocks"):
        datasheet.read_thd_curve(cut, "log")


def test_noise_known():
    log = (CASE / "curves" / "spec" / "curve_noise" / "tt" / "run.log").read_text()
    figures, ratio = datasheet.read_noise(log, "log")
    assert figures["x07"] == {"in_nv": 7.5, "out_nv": 290.0, "in_uv": 90.0, "out_uv": 3100.0}
    assert figures["xm07"]["in_uv"] == 1300.0
    assert ratio == 1.0


@pytest.mark.parametrize("old, new", [
    ("poly_noise_ratio = 1.0", "poly_noise_ratio = 0.5"),   # silent poly resistors
    ("in_x0_nv = 18\n", ""),                                # a figure missing
    ("out_x07_uv = 3100", "out_x07_uv = 0"),                # not positive
])
def test_bad_noise_fails(old, new):
    log = (CASE / "curves" / "spec" / "curve_noise" / "tt" / "run.log").read_text()
    assert old in log
    with pytest.raises(Missing):
        datasheet.read_noise(log.replace(old, new), "log")


def test_dat_with_a_short_line_fails(tmp_path):
    (tmp_path / "a.dat").write_text("frequency gain_db phase_deg\n1 2 3\n4 5\n")
    with pytest.raises(Missing, match="line 3"):
        datasheet.read_dat(tmp_path / "a.dat", ["frequency", "gain_db", "phase_deg"])


def test_pins_match_the_netlist_and_a_new_port_fails():
    ports = datasheet.read_ports(ROOT / "netlist" / "badge.spice")
    datasheet.check_pins(ports)
    with pytest.raises(Missing):
        datasheet.check_pins(ports + ["vbg"])


# ---- the whole document ----------------------------------------------------------------------

def args(tmp_path, case=CASE, draft=False):
    out = [
        "--run-name", "test case", "--badge", str(case / "run" / "badge"), "--core", str(case / "run" / "core"),
        "--curves", str(case / "curves"), "--config", str(CASE / "config.toml"),
        "--core-config", str(CASE / "core.toml"), "--pending", str(CASE / "pending"),
        "--recal-sweep", str(case / "recal_sweep.csv"),
        "--out", str(tmp_path / "doc" / "datasheet.md"), "--plots", str(tmp_path / "doc" / "plots")]
    return out + (["--draft"] if draft else [])


def test_whole_document_from_the_case(tmp_path):
    assert datasheet.main(args(tmp_path)) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by scripts/datasheet.py")
    assert 'sign-off run "test case"' in text.splitlines()[0]
    assert "| tt | 30 / 60 / 100 | 1 / 2 / 3 | 11 / 12 / 13 | 31 / 32 / 33 | 3 |" in text
    assert "| ss_hot | 90 / 150 / 200 | 5 / 7 / 9 | 21 / 22 / 23 | 41 / 42 / 43 | 3 |" in text
    assert "| gain_range: Gain range, x from -0.7 to +0.7 | 25.2 | 28 | 28 | >= 24 | dB |" in text
    k1 = float(re.search(r"parameter real k1 = (\S+) ", (ROOT / "model" / "badge_vga.va").read_text())[1])
    assert f"| k1 | 2.5 | 2.25 | {datasheet.fmt(k1)} |" in text
    assert "| +0.7 | 32 | 7.5 | 90 | 290 | 3100 |" in text
    assert "NOT GENERATED" not in text
    # the offset held at the gain in use: the recalibration rows and the sweep's summary
    assert "## Holding the offset at the gain in use" in text
    assert "reaches 23 mV at x = 0 and 43 mV at x = -0.7" in text
    assert "| tt | 2 / 4 / 6 (3) | 3 / 7 / 9 (3) |" in text
    assert "| ss_hot | 1 / 5 / 8 (3) | not run at this corner |" in text
    assert "| +0.3 | 40 | 30 | 100 |" in text
    assert "| within 25 mV | x from +0.5 to +0.7 | x from -0.2 to +0.2 | x from -0.7 to -0.5 |" in text
    assert "signoff sim of curve_recal on commit 0123456 (test case)" in text
    assert "| offset_recal_x0: Output offset at x = 0 after a recalibration there | 1 | 4 | 8 | <= 25 | mV |" in text
    # the power row's worst setting, from the power bench's post script at tt
    assert ("6.25 mW at x = -0.7, 7 mW at x = 0 and 7.5 mW at x = +0.7 (power bench); "
            "the worst lies at x = +0.7.") in text
    for name in ("gain_vs_x", "group_delay", "ac_responses", "thd_amplitude", "cal_search", "recal_sweep"):
        png = tmp_path / "doc" / "plots" / f"{name}.png"
        assert 0 < png.stat().st_size < 100_000
        assert f"(plots/{name}.png)" in text


def copy_case(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(CASE, case)
    return case


@pytest.mark.parametrize("text", [None, "power_mw = 7.5\npower_x0_mw = 7\n",
                                  "power_xm07_mw = 6.25\npower_x0_mw = 7\npower_x07_mw = 7.5\npower_worst_x = x\n"])
def test_a_missing_or_garbled_power_log_fails(tmp_path, capsys, text):
    case = copy_case(tmp_path)
    log = case / "run" / "badge" / "spec" / "power" / "tt" / "post.log"
    if text is None:
        log.unlink()
    else:
        log.write_text(text)
    assert datasheet.main(args(tmp_path, case)) != 0
    assert "power" in capsys.readouterr().err


def test_missing_model_fails_and_a_draft_marks_it(tmp_path, capsys):
    case = copy_case(tmp_path)
    shutil.rmtree(case / "run" / "badge" / "spec" / "model" / "ss_hot")
    assert datasheet.main(args(tmp_path, case)) == 1
    assert "section 'Model'" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()
    assert datasheet.main(args(tmp_path, case, draft=True)) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "DRAFT" in text.splitlines()[1]
    assert "NOT GENERATED in this draft" in text and "badge_vga.mod is missing" in text


def test_missing_run_folder_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    shutil.rmtree(case / "run" / "core")
    assert datasheet.main(args(tmp_path, case)) == 1
    assert "--core folder" in capsys.readouterr().err


def test_garbled_values_csv_fails_the_document(tmp_path, capsys):
    case = copy_case(tmp_path)
    path = case / "run" / "badge" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain_range,tt,28,", "gain_range,tt,28 dB,"))
    assert datasheet.main(args(tmp_path, case)) == 1
    assert "is not a number" in capsys.readouterr().err


def test_missing_curves_run_name_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    (case / "curves" / "RUN").unlink()
    assert datasheet.main(args(tmp_path, case)) == 1
    assert "RUN is missing" in capsys.readouterr().err


def test_a_figure_printed_with_two_values_fails_only_when_asked_for():
    figures = datasheet.read_figures("g0 = 1\ng0 = 2\ndone_us = 1.5\ndone_us = 1.5\n", "log")
    assert datasheet.need(figures, ["done_us"], "log") == {"done_us": 1.5}
    with pytest.raises(Missing, match="printed twice"):
        datasheet.need(figures, ["g0"], "log")


# ---- one clean commit for the run and the curves (review G5) ------------------------------

OTHER = "fedcba9876543210fedcba9876543210fedcba98"


def edited_case(tmp_path, name, pattern, replacement):
    """A copy of the case with one source file (curves/RUN or run/SOURCE) edited."""
    case = copy_case(tmp_path)
    path = case / name
    path.write_text(re.sub(pattern, replacement, path.read_text()))
    return case


@pytest.mark.parametrize("name, pattern, replacement, message", [
    ("curves/RUN", "tree=clean", "tree=dirty", "curves run was made on a dirty tree"),
    ("curves/RUN", r"commit=\w+", f"commit={OTHER}",
     "the curves run is of commit fedcba9, the sign-off run of commit 0123456"),
    ("run/SOURCE", "tree=clean", "tree=dirty", "sign-off run was made on a dirty tree"),
])
def test_sources_not_of_one_clean_commit_are_refused(tmp_path, capsys, name, pattern, replacement, message):
    case = edited_case(tmp_path, name, pattern, replacement)
    assert datasheet.main(args(tmp_path, case)) == 1
    err = capsys.readouterr().err
    assert "refused" in err and message in err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_a_run_name_of_another_commit_is_refused(tmp_path, capsys):
    argv = args(tmp_path)
    argv[argv.index("--run-name") + 1] = "CI run of commit fedcba9"
    assert datasheet.main(argv) == 1
    assert "names commit fedcba9" in capsys.readouterr().err


def test_a_run_name_of_the_same_commit_passes(tmp_path):
    argv = args(tmp_path)
    argv[argv.index("--run-name") + 1] = "CI run of commit 0123456"
    assert datasheet.main(argv) == 0


@pytest.mark.parametrize("text", ["", "commit=0123\ntree=clean\n", f"commit={OTHER}\ntree=maybe\n"])
def test_a_missing_or_garbled_source_fails(tmp_path, capsys, text):
    case = copy_case(tmp_path)
    if text:
        (case / "run" / "SOURCE").write_text(text)
    else:
        (case / "run" / "SOURCE").unlink()
    assert datasheet.main(args(tmp_path, case)) == 1
    assert "SOURCE" in capsys.readouterr().err


def test_a_draft_of_a_dirty_tree_is_written_and_says_so(tmp_path, capsys):
    case = edited_case(tmp_path, "curves/RUN", "tree=clean", "tree=dirty")
    assert datasheet.main(args(tmp_path, case, draft=True)) == 0
    assert "DRAFT: not from one clean commit" in capsys.readouterr().err


def test_a_corner_that_a_row_leaves_out_is_printed_as_not_run(tmp_path):
    case = copy_case(tmp_path)
    config = case / "config.toml"
    config.write_text(config.read_text().replace(
        'figure = "cal.offset_x0_mv"\n', 'figure = "cal.offset_x0_mv"\ncorners = ["tt"]\n'))
    path = case / "run" / "badge" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("offset_x0,ss_hot")))
    command = args(tmp_path, case)
    command[command.index("--config") + 1] = str(config)
    assert datasheet.main(command) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "| tt | 30 / 60 / 100 | 1 / 2 / 3 | 11 / 12 / 13 | 31 / 32 / 33 | 3 |" in text
    assert "| ss_hot | 90 / 150 / 200 | 5 / 7 / 9 | not run at this corner | 41 / 42 / 43 | 3 |" in text


def test_a_listed_corner_without_samples_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    path = case / "run" / "badge" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("offset_x0,ss_hot")))
    assert datasheet.main(args(tmp_path, case)) == 1
    assert "row offset_x0 has no mismatch sample at ss_hot" in capsys.readouterr().err


# ---- the offset held at the gain in use ------------------------------------------------

def test_missing_recal_sweep_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    (case / "recal_sweep.csv").unlink()
    assert datasheet.main(args(tmp_path, case)) == 1
    err = capsys.readouterr().err
    assert "section 'Holding the offset at the gain in use'" in err and "recal_sweep.csv is missing" in err


def test_garbled_recal_sweep_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    path = case / "recal_sweep.csv"
    path.write_text(path.read_text().replace("+0.3,40.000", "+0.3,forty"))
    assert datasheet.main(args(tmp_path, case)) == 1
    assert "not a number" in capsys.readouterr().err


def test_a_recal_row_without_values_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    path = case / "run" / "badge" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("offset_recal_xm07,")))
    assert datasheet.main(args(tmp_path, case)) == 1
    assert "offset_recal_xm07 has no values" in capsys.readouterr().err


def test_a_recal_row_missing_a_listed_corner_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    path = case / "run" / "badge" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("offset_recal_x0,ss_hot")))
    assert datasheet.main(args(tmp_path, case)) == 1
    assert "row offset_recal_x0 has no mismatch sample at ss_hot" in capsys.readouterr().err


def test_recal_time_is_the_worst_over_its_corners_in_either_order(tmp_path):
    for tt, ss_hot, worst in (("1.5", "1.6", "1.6"), ("1.7", "1.2", "1.7")):
        case = copy_case(tmp_path / worst)
        path = case / "run" / "badge" / "spec" / "values.csv"
        text = path.read_text().replace("recal_time,tt,1.5,", f"recal_time,tt,{tt},")
        path.write_text(text.replace("recal_time,ss_hot,1.6,", f"recal_time,ss_hot,{ss_hot},"))
        assert datasheet.main(args(tmp_path / worst, case)) == 0
        doc = (tmp_path / worst / "doc" / "datasheet.md").read_text()
        assert f"; {worst} us at 20 MHz in this run (row recal_time" in doc


def test_the_recal_section_without_recal_time_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    path = case / "run" / "badge" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("recal_time,")))
    assert datasheet.main(args(tmp_path, case)) == 1
    assert "row recal_time has no values" in capsys.readouterr().err
