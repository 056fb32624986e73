"""Tests of the stab bench's post script (benches/stab_step.py)."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stab_step  # noqa: E402

LOG = "noise\npm_cmfb_deg = 75.0\nugf_gpt_mhz = 120\npm_gpt_deg = 85.0\n"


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


def test_cmfb_margin_counts_when_smallest():
    result, _ = stab_step.figures(table({"g": second_order(0.6)}), "pm_cmfb_deg = 40\npm_gpt_deg = 85\n")
    assert result["pm_min_deg"] == pytest.approx(40.0)


@pytest.mark.parametrize("cmfb,gpt", [(40.0, 50.0), (50.0, 40.0)])
def test_probed_loops_worst_in_either_order(cmfb, gpt):
    # both AC-probed loops below the stepped one (zeta 0.6, 59.2 deg): the least wins
    result, lines = stab_step.figures(table({"g": second_order(0.6)}), f"pm_gpt_deg = {gpt}\npm_cmfb_deg = {cmfb}\n")
    assert result["pm_min_deg"] == pytest.approx(40.0)
    assert any("gpt by Middlebrook/Tian probe between gpt and gptg" in line for line in lines)


def test_probed_replica_loop_counts_when_smallest():
    result, _ = stab_step.figures(table({"g": second_order(0.6)}), "pm_cmfb_deg = 75\npm_gpt_deg = -12.5\n")
    assert result["pm_min_deg"] == pytest.approx(-12.5)
    # the probed margins are read, not printed again (the deck prints them)
    assert "pm_gpt_deg" not in result and "pm_cmfb_deg" not in result


def test_no_overshoot_gives_the_bound():
    result, _ = stab_step.figures(table({"g": lambda t: 0.5 if t < 100e-9 else 0.52 - 0.02 * math.exp(-(t - 100e-9) / 5e-9)}), LOG)
    assert result["pm_g_deg"] == pytest.approx(76.35, abs=0.1)


@pytest.mark.parametrize("step_text,log_text", [
    ("", LOG),
    (table({"g": second_order(0.5)}), "no margin here\n"),
    (table({"g": second_order(0.5)}), "pm_cmfb_deg = abc\npm_gpt_deg = 85\n"),
    (table({"g": second_order(0.5)}), "pm_cmfb_deg = 75\n"),
    (table({"g": second_order(0.5)}), "pm_gpt_deg = 85\n"),
    (table({"g": second_order(0.5)}), "pm_cmfb_deg = 75\npm_gpt_deg = abc\n"),
    (table({"g": second_order(0.5)}), "pm_cmfb_deg = 75\npm_gpt_deg = nan\n"),
    (table({"g": second_order(0.5)}), "pm_cmfb_deg = 75\npm_gpt_deg = inf\n"),
    (table({"g": second_order(0.5)}), "pm_cmfb_deg = 75\npm_gpt_deg =\n"),
    (table({"g": second_order(0.5)}), "pm_cmfb_deg = 75\npm_gpt_deg =\n85\n"),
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
