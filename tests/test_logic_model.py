"""Tests of benches/logic_model.py, the logic bench around the Verilog-A model:
its case table, its plan of the logic's timeline, the model's null code and
scale, its waveform reader, and its judge on one real run (the logic through
d_cosim around the model) and on that run altered by one clock period, one
swapped bit or one flipped sign."""
import copy
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic_model as lm  # noqa: E402

TIMEOUT_S = 120


# ---- the case table ----------------------------------------------------------------

def test_parse_known_rows():
    cases = lm.parse_cases(
        "# comment\n"
        "a search fclk=20 offset=-3.5   # trailing comment\n"
        "b recal fclk=25 phase=0.3 recal=1700 width=hold at=done\n"
        "c nobias fclk=20\n")
    assert [c["name"] for c in cases] == ["a", "b", "c"]
    assert cases[0]["offset"] == -3.5 and cases[0]["bias"] == 300.0 and cases[0]["phase"] == 0.5
    assert cases[1]["width"] is None and cases[1]["at"] == "done" and cases[1]["recal"] == 1700
    assert cases[2]["bias"] is None


@pytest.mark.parametrize("row", [
    "a searching fclk=20",                        # unknown kind
    "a search",                                   # no fclk
    "a search fclk=20 offset=x",                  # not a number
    "a search fclk=20 offset=nan",                # not finite
    "a search fclk=20 recal=100",                 # key of another kind
    "a search fclk=20 fclk=25",                   # key twice
    "a search fclk=40",                           # clock out of range
    "a recal fclk=20 recal=1700 width=100",       # no at=
    "a force fclk=20 force=1 code=64 release=2 at=done",   # not a code
    "a force fclk=20 force=1 code=3 release=2 change=1.5 at=done",  # change without code2
    "a search fclk=20 bias=none",                 # that is nobias
    "a search fclk=20 offset",                    # not key=value
])
def test_garbled_rows_fail(row):
    with pytest.raises(lm.CaseError):
        lm.parse_cases(row + "\n")


def test_empty_table_and_duplicates_fail():
    with pytest.raises(lm.CaseError):
        lm.parse_cases("# nothing\n")
    with pytest.raises(lm.CaseError):
        lm.parse_cases("a search fclk=20\na nobias fclk=20\n")


def test_project_table_reads():
    cases = lm.parse_cases((ROOT / "tests" / "cases" / "logic" / "cases.txt").read_text())
    for case in cases:
        lm.plan(case)   # every row lands where it says, away from the clock's edges
    kinds = {c["kind"] for c in cases}
    assert kinds == set(lm.KINDS)
    assert {c["fclk"] for c in cases} == {20.0, 25.0}
    offsets = [c["offset"] for c in cases]
    assert min(offsets) < -31.5 and max(offsets) > 31.5 and 0.0 in offsets


# ---- the plan -----------------------------------------------------------------------

def test_plan_known_timeline():
    # 20 MHz, first edge at 25.1 ns, then every 50 ns; en at 110 ns, bias_ok at
    # 410 ns: its first edge is 425.1, the 30th is 425.1 + 29 * 50 = 1875.1 ns.
    case = lm.parse_cases("a search fclk=20 phase=0.5\n")[0]
    ev, exp = lm.plan(case)
    assert exp["done"] == pytest.approx(1875.1)
    assert ev["bias_ok"] == [(410.0, 1)]
    # at 25 MHz the 30th edge after 410 ns is 420.1 + 29 * 40 = 1580.1 ns
    case = lm.parse_cases("a search fclk=25 phase=0.5 bias=290\n")[0]
    assert lm.plan(case)[1]["done"] == pytest.approx(1580.1)


def test_plan_refuses_events_on_edges_and_wrong_states():
    # en at 110 ns lands on the edge at 10 + 50 * 2 ns with phase 0.2
    with pytest.raises(lm.CaseError):
        lm.plan(lm.parse_cases("a search fclk=20 phase=0.2\n")[0])
    # recal 1400 ns after en acts in the search, not in the done state
    with pytest.raises(lm.CaseError):
        lm.plan(lm.parse_cases("a recal fclk=20 recal=1400 width=100 at=done\n")[0])
    ev, exp = lm.plan(lm.parse_cases("a recal fclk=20 recal=1400 width=100 at=search\n")[0])
    assert exp["state"] == "search"
    # a force in the done state: the search reads force_en at its 3rd edge
    ev, exp = lm.plan(lm.parse_cases(
        "a force fclk=20 force=2000 code=5 release=2300 at=done\n")[0])
    assert exp["state"] == "done" and ev["force_code"] == [(2010.0, 5)]


def test_pwl_text():
    assert lm.pwl([(10.0, 1), (30.0, 0)], high=1.8) == \
        "PWL(0 0 10.0000n 0 10.2000n 1.8 30.0000n 1.8 30.2000n 0)"
    assert lm.code_bit_events([(5.0, 6)], 1) == [(5.0, 1)]
    assert lm.code_bit_events([(5.0, 6)], 0) == [(5.0, 0)]


# ---- the model's null code and scale ---------------------------------------------------

def test_null_code_both_orders():
    vd = [0.1 * (c - 40.3) for c in range(64)]
    assert lm.null_code(vd) == 40
    assert lm.null_code(vd[::-1]) == 23          # the same sweep, the other way
    neg = [-x for x in vd]
    assert lm.null_code(neg) == 40               # least |output|, whatever its sign
    tie = [abs(c - 10.5) for c in range(64)]
    assert lm.null_code(tie) == 10               # a tie takes the lower code
    with pytest.raises(RuntimeError):
        lm.null_code(vd[:63])


def test_model_scale_known():
    vd0 = [0.04 * (c - 32.5) for c in range(64)]
    vd1 = [x + 250 * 1e-5 for x in vd0]
    lsb_out, gain = lm.model_scale(vd0, vd1, 1e-5)
    assert lsb_out == pytest.approx(0.04)
    assert gain == pytest.approx(250)
    with pytest.raises(RuntimeError):            # a trim of the wrong sign
        lm.model_scale([-x for x in vd0], vd1, 1e-5)
    with pytest.raises(RuntimeError):            # a gain of the wrong sign
        lm.model_scale(vd0, [x - 250 * 1e-5 for x in vd0], 1e-5)


# ---- the waveform reader ----------------------------------------------------------------

def test_read_wrdata(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text(" time a b\n 0 1 2\n 1e-9 3 4\n")
    d = lm.read_wrdata(f, ["a", "b"])
    assert d["time"] == [0.0, 1e-9] and d["b"] == [2.0, 4.0]
    with pytest.raises(RuntimeError):
        lm.read_wrdata(tmp_path / "none.txt", ["a", "b"])
    with pytest.raises(RuntimeError):
        lm.read_wrdata(f, ["a"])                 # a column too many
    f.write_text(" time a b\n 0 1 2\n 1e-9 3\n")
    with pytest.raises(RuntimeError):
        lm.read_wrdata(f, ["a", "b"])            # a short row
    f.write_text(" time a b\n 0 1 x\n")
    with pytest.raises(RuntimeError):
        lm.read_wrdata(f, ["a", "b"])            # unparsed


def test_wave_edges_and_unknown_level():
    w = lm.Wave({"time": [0, 1e-9, 2e-9, 3e-9, 5e-9], "s": [0, 0, 1.8, 1.0, 1.0]})
    assert w.crossings("s") == [pytest.approx(1.5)]
    assert w.crossings("s", rising=False) == []
    assert w.unknown_runs("s", after=0) == [(3.0, 2.0)]
    assert lm.edge_count([1.0, 2.0, 3.0], 1.0, 3.0) == 2


# ---- the judge on a real run ----------------------------------------------------------------

@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    for tool in ("iverilog", "openvaf", "ngspice"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH: the test can't run")
    tmp = tmp_path_factory.mktemp("logic_model")
    vvp, osdi = tmp / "badge_cal.vvp", tmp / "badge_vga.osdi"
    subprocess.run(["iverilog", "-g2012", "-s", "badge_cal_cosim", "-o", str(vvp),
                    "rtl/badge_cal_cosim.sv", "rtl/badge_cal.sv"], cwd=ROOT, check=True,
                   timeout=TIMEOUT_S)
    subprocess.run(["openvaf", "model/badge_vga.va", "-o", str(osdi)], cwd=ROOT, check=True,
                   capture_output=True, timeout=TIMEOUT_S)
    lm.run_deck(tmp / "scale", lm.dc_deck([0.0, lm.DV]), vvp, osdi, False)
    s = lm.read_wrdata(tmp / "scale" / "dc.txt", ["d0", "d1"])
    lsb_out, gain = lm.model_scale(s["d0"], s["d1"], lm.DV)
    offset = 10.3
    vos = [offset * lsb_out / gain, -offset * lsb_out / gain]
    lm.run_deck(tmp / "null", lm.dc_deck(vos), vvp, osdi, False)
    n = lm.read_wrdata(tmp / "null" / "dc.txt", ["d0", "d1"])
    case = lm.parse_cases(f"k search fclk=20 offset={offset}\n")[0]
    ev, exp = lm.plan(case)
    deck = lm.tran_deck(case, vos[0], ev, exp, lm.logic_subckt(ROOT))
    lm.run_deck(tmp / "k", deck, vvp, osdi, True)
    data = lm.read_wrdata(tmp / "k" / "wave.txt", ["clk"] + lm.DIGITAL + ["vd"])
    return case, exp, data, n["d0"], n["d1"], lsb_out


def test_judge_real_run_passes(real_run):
    case, exp, data, dc_pos, dc_neg, lsb_out = real_run
    # a positive offset of 10.3 LSB: its null code is about 10 below mid-scale
    assert 19 <= lm.null_code(dc_pos) <= 23
    assert 41 <= lm.null_code(dc_neg) <= 45
    res = lm.judge(case, exp, lm.Wave(data), dc_pos, lsb_out)
    assert res.fails == [] and res.checks >= 20


def test_judge_catches_the_other_sign(real_run):
    case, exp, data, dc_pos, dc_neg, lsb_out = real_run
    res = lm.judge(case, exp, lm.Wave(data), dc_neg, lsb_out)
    assert any("null code" in f for f in res.fails)


def test_judge_catches_a_late_cal_done(real_run):
    case, exp, data, dc_pos, dc_neg, lsb_out = real_run
    late = copy.deepcopy(data)
    per = 1e-6 / case["fclk"]
    t, v = late["time"], late["cal_done"]
    # cal_done one clock period later: value at t - per
    w = lm.Wave(data)
    late["cal_done"] = [w.value("cal_done", max(0.0, x * 1e9 - per * 1e9)) for x in t]
    res = lm.judge(case, exp, lm.Wave(late), dc_pos, lsb_out)
    assert any("31th clk edge" in f for f in res.fails)


def test_judge_catches_swapped_bits(real_run):
    case, exp, data, dc_pos, dc_neg, lsb_out = real_run
    # swap the highest set and the highest clear bit of the code found
    w = lm.Wave(data)
    code = w.code("t", w.t[-1])
    i = max(k for k in range(6) if (code >> k) & 1)
    j = max(k for k in range(6) if not (code >> k) & 1)
    swapped = copy.deepcopy(data)
    swapped[f"t{i}"], swapped[f"t{j}"] = data[f"t{j}"], data[f"t{i}"]
    res = lm.judge(case, exp, lm.Wave(swapped), dc_pos, lsb_out)
    assert any("null code" in f for f in res.fails)
    assert any("read port" in f for f in res.fails)


def shifted(data, name, delay_s):
    """A copy of data with signal name delayed by delay_s."""
    out = copy.deepcopy(data)
    w = lm.Wave(data)
    out[name] = [w.value(name, max(0.0, (x - delay_s) * 1e9)) for x in data["time"]]
    return out


def test_judge_real_run_clocks_six_decisions(real_run):
    case, exp, data, dc_pos, dc_neg, lsb_out = real_run
    w = lm.Wave(data)
    # cmpen rises 6 times, each about 0.8 ns after a falling clk edge
    rises = w.crossings("cmpen")
    assert len(rises) == 6
    assert all(not w.bit("clk", t) and w.bit("clk", t - 2.0) for t in rises)


def test_judge_catches_cmpen_a_period_late(real_run):
    case, exp, data, dc_pos, dc_neg, lsb_out = real_run
    late = shifted(data, "cmpen", 1e-6 / case["fclk"])
    res = lm.judge(case, exp, lm.Wave(late), dc_pos, lsb_out)
    assert any("cmpen high at edges [20, 22, 24, 26, 28, 30]" in f for f in res.fails)


def test_judge_catches_cmpen_changing_with_clk_high(real_run):
    # cmpen half a period late (decide itself, from the rising edge): the
    # gated clock would be cut into runt pulses
    case, exp, data, dc_pos, dc_neg, lsb_out = real_run
    half = shifted(data, "cmpen", 0.5e-6 / case["fclk"])
    res = lm.judge(case, exp, lm.Wave(half), dc_pos, lsb_out)
    assert any("with clk high" in f for f in res.fails)


def test_judge_catches_an_unknown_output(real_run):
    case, exp, data, dc_pos, dc_neg, lsb_out = real_run
    bad = copy.deepcopy(data)
    bad["c3"] = [0.9 if 1.0e-6 < x < 1.2e-6 else y for x, y in zip(bad["time"], bad["c3"])]
    res = lm.judge(case, exp, lm.Wave(bad), dc_pos, lsb_out)
    assert any("unknown level" in f for f in res.fails)


def test_missing_inputs_fail(tmp_path):
    # a missing logic or model, or a garbled table: the bench exits non-zero
    cases = tmp_path / "cases.txt"
    cases.write_text("a search fclk=20\n")
    assert lm.main(["--cases", str(cases), "--vvp", str(tmp_path / "no.vvp"),
                    "--osdi", str(tmp_path / "no.osdi"), "--out", str(tmp_path / "o")]) == 1
    (tmp_path / "x.vvp").write_text("")
    (tmp_path / "x.osdi").write_text("")
    cases.write_text("a search\n")
    assert lm.main(["--cases", str(cases), "--vvp", str(tmp_path / "x.vvp"),
                    "--osdi", str(tmp_path / "x.osdi"), "--out", str(tmp_path / "o")]) == 1
