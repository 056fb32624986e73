"""Tests of the stab bench's post script (benches/stab_step.py)."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stab_step  # noqa: E402

# every loop the deck probes in AC, each above the stepped signals' margins
# of these tests (zeta 0.6 reads 59.2 deg)
MARGINS = {"cmfb": 75.0, "gpt": 85.0, "dm_xp07": 70.0, "dp_xp07": 78.0, "dm_x0": 64.0,
           "dp_x0": 66.0, "dm_xm07": 77.0, "dp_xm07": 71.0}


def margins_log(margins=MARGINS, reverse=False):
    items = list(margins.items())
    if reverse:
        items.reverse()
    return "noise\n" + "".join(f"ugf_{k}_mhz = 120\npm_{k}_deg = {v}\n" for k, v in items)


LOG = margins_log()


def second_order(zeta, wn=2 * math.pi * 100e6, start=0.5, size=0.02, t0=100e-9):
    wd = wn * math.sqrt(1 - zeta ** 2)

    def value(t):
        if t < t0:
            return start
        s = t - t0
        return start + size * (1 - math.exp(-zeta * wn * s) * (math.cos(wd * s) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(wd * s)))
    return value


def table(signals, t_start=50e-9, stop=300e-9, step=0.05e-9):
    names = list(signals)
    rows = ["time " + " ".join(names)]
    for k in range(int((stop - t_start) / step) + 1):
        t = t_start + k * step
        rows.append(f"{t:.6e} " + " ".join(f"{signals[n](t):.12e}" for n in names))
    return "\n".join(rows)


@pytest.mark.parametrize("zeta,pm", [(0.5, 51.83), (0.3, 33.27)])
def test_known_second_order(zeta, pm):
    result, _ = stab_step.figures(table({"g": second_order(zeta)}), LOG)
    assert result["os_g_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.2)
    assert result["pm_g_deg"] == pytest.approx(pm, abs=0.5)
    assert result["pm_min_deg"] == pytest.approx(pm, abs=0.5)


def test_falling_step_is_judged_the_same():
    rising = second_order(0.4)
    falling = lambda t: 1.0 - rising(t)
    a, _ = stab_step.figures(table({"g": rising}), LOG)
    b, _ = stab_step.figures(table({"g": falling}), LOG)
    assert a["pm_g_deg"] == pytest.approx(b["pm_g_deg"], abs=0.1)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_loop_in_either_order(order):
    shapes = {"a": second_order(0.6), "b": second_order(0.3)}
    result, _ = stab_step.figures(table({n: shapes[n] for n in order}), LOG)
    assert result["pm_min_deg"] == pytest.approx(33.27, abs=0.5)


def test_the_deck_probes_every_follower_loop_at_three_x():
    assert set(stab_step.AC_LOOPS) == {"cmfb", "gpt"} | {f"{side}_{x}" for side in ("dm", "dp")
                                                       for x in ("xp07", "x0", "xm07")}


@pytest.mark.parametrize("loop", list(MARGINS))
@pytest.mark.parametrize("reverse", [False, True])
def test_each_probed_loop_counts_when_smallest(loop, reverse):
    # one loop at 40.7 deg, another at 44.1, the rest and the step (59.2 deg) above
    margins = dict(MARGINS, **{loop: 40.7})
    other = next(k for k in MARGINS if k != loop)
    margins[other] = 44.1
    result, lines = stab_step.figures(table({"g": second_order(0.6)}), margins_log(margins, reverse))
    assert result["pm_min_deg"] == pytest.approx(40.7)
    assert lines[-1] == f"worst: {loop} ({stab_step.AC_LOOPS[loop]}), 40.70 deg"
    # the probed margins are read, not printed again (the deck prints them)
    assert not any(f"pm_{k}_deg" in result for k in MARGINS)


@pytest.mark.parametrize("reverse", [False, True])
def test_follower_loops_worst_in_either_order(reverse):
    # the m side's follower loop at x = +0.7 below its p-side twin at -0.7
    margins = dict(MARGINS, dm_xp07=40.7, dp_xm07=46.8)
    result, lines = stab_step.figures(table({"g": second_order(0.6)}), margins_log(margins, reverse))
    assert result["pm_min_deg"] == pytest.approx(40.7)
    assert "dm_xp07" in lines[-1] and "between dm and dmg, x = +0.7" in lines[-1]
    margins = dict(MARGINS, dm_xp07=46.8, dp_xm07=40.7)
    result, lines = stab_step.figures(table({"g": second_order(0.6)}), margins_log(margins, reverse))
    assert result["pm_min_deg"] == pytest.approx(40.7)
    assert "dp_xm07" in lines[-1]
    assert any("dm_x0 by Middlebrook/Tian probe between dm and dmg, x = 0" in line for line in lines)


def test_negative_probed_margin_counts():
    result, _ = stab_step.figures(table({"g": second_order(0.6)}), margins_log(dict(MARGINS, gpt=-12.5)))
    assert result["pm_min_deg"] == pytest.approx(-12.5)


def test_the_step_counts_when_it_is_the_least():
    result, lines = stab_step.figures(table({"v12": second_order(0.3)}), LOG)
    assert result["pm_min_deg"] == pytest.approx(33.27, abs=0.5)
    assert lines[-1].startswith("worst: v12 (closed-loop step)")


def test_a_step_named_as_a_probed_loop_fails():
    with pytest.raises(stab_step.BadInput):
        stab_step.figures(table({"dm_xp07": second_order(0.6)}), LOG)


def test_no_overshoot_gives_the_bound():
    result, _ = stab_step.figures(table({"g": lambda t: 0.5 if t < 100e-9 else 0.52 - 0.02 * math.exp(-(t - 100e-9) / 5e-9)}), LOG)
    assert result["pm_g_deg"] == pytest.approx(76.35, abs=0.1)


def without(loop):
    return margins_log({k: v for k, v in MARGINS.items() if k != loop})


@pytest.mark.parametrize("loop", list(MARGINS))
def test_a_missing_probed_loop_fails(loop):
    with pytest.raises(stab_step.BadInput):
        stab_step.figures(table({"g": second_order(0.5)}), without(loop))


@pytest.mark.parametrize("step_text,log_text", [
    ("", LOG),
    (table({"g": second_order(0.5)}), "no margin here\n"),
    (table({"g": second_order(0.5)}), without("cmfb") + "pm_cmfb_deg = abc\n"),
    (table({"g": second_order(0.5)}), without("dm_xp07") + "pm_dm_xp07_deg = abc\n"),
    (table({"g": second_order(0.5)}), without("dp_xm07") + "pm_dp_xm07_deg = nan\n"),
    (table({"g": second_order(0.5)}), without("dm_x0") + "pm_dm_x0_deg = inf\n"),
    (table({"g": second_order(0.5)}), without("gpt") + "pm_gpt_deg =\n"),
    (table({"g": second_order(0.5)}), without("dp_x0") + "pm_dp_x0_deg =\n85\n"),
    (table({"g": second_order(0.5)}), without("dm_xm07") + "pm_dm_xm07_degx = 85\n"),
    (table({"g": lambda t: 0.5}), LOG),
    (table({"g": second_order(0.5)}).replace("time", "tiem", 1), LOG),
    (table({"g": second_order(0.5)}) + "\n1e-6 nan", LOG),
])
def test_bad_input_fails(step_text, log_text):
    with pytest.raises(stab_step.BadInput):
        stab_step.figures(step_text, log_text)


def test_missing_file_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/stab_step.py"), str(tmp_path / "a"), str(tmp_path / "b")],
                          capture_output=True, text=True)
    assert done.returncode != 0


def two_steps(zeta_first, zeta_second, t_second=200e-9):
    """A step at 100 ns, then a second one of its own at t_second (a signal
    judged in its own window, as gnm and gnp are in the deck)."""
    first = second_order(zeta_first)
    later = second_order(zeta_second, start=0.0, size=-0.01, t0=t_second)
    return lambda t: first(t) + later(t)


WINDOWS = LOG + "step_window a 100e-9 200e-9\nstep_window b 200e-9 300e-9\n"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_step_windows_judge_each_signal_on_its_own_step(order):
    shapes = {"a": two_steps(0.3, 0.6), "b": two_steps(0.6, 0.3)}
    result, _ = stab_step.figures(table({n: shapes[n] for n in order}), WINDOWS)
    # a: its 100 ns step (zeta 0.3), not the later one; b: the 200 ns step (zeta 0.3)
    assert result["pm_a_deg"] == pytest.approx(33.27, abs=0.5)
    assert result["pm_b_deg"] == pytest.approx(33.27, abs=0.5)
    assert result["pm_min_deg"] == pytest.approx(33.27, abs=0.5)


def test_step_window_changes_the_reading():
    shape = {"b": two_steps(0.3, 0.6)}
    judged_late, _ = stab_step.figures(table(shape), LOG + "step_window b 200e-9 300e-9\n")
    assert judged_late["pm_b_deg"] == pytest.approx(59.19, abs=0.5)
    # without the window the 100 ns step of zeta 0.3 would be read, against a
    # final value that the later step has moved
    judged_whole, _ = stab_step.figures(table(shape), LOG)
    assert judged_whole["pm_b_deg"] < 45


@pytest.mark.parametrize("lines", [
    "step_window a 100e-9\n",
    "step_window a 100e-9 abc\n",
    "step_window c 100e-9 200e-9\n",
    "step_window a 100e-9 200e-9\nstep_window a 100e-9 200e-9\n",
    "step_window a 200e-9 100e-9\n",
    "step_window a 100e-9 400e-9\n",
])
def test_bad_step_window_fails(lines):
    with pytest.raises(stab_step.BadInput):
        stab_step.figures(table({"a": two_steps(0.5, 0.5)}), LOG + lines)
