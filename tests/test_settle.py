"""Tests of the startup bench's post script (benches/settle.py): known settling
times, worst picks in both orders, a wrong final state that must fail, and
inputs that must fail."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402

STEP = 0.5e-9
STOP = 2400e-9
# en rises over 200-201 ns and 1400-1401 ns, falls over 1200-1201 ns: with 0.5 ns
# samples it crosses half its height at exactly 200.5, 1200.5 and 1400.5 ns.
EN1, OFF, EN2 = 200.5e-9, 1200.5e-9, 1400.5e-9


def ramp(t, t0):
    return min(max((t - t0 + 0.5e-9) / 1e-9, 0.0), 1.0)


def en_two(t):
    return 1.8 * (ramp(t, EN1) - ramp(t, OFF) + ramp(t, EN2))


def en_one(t):
    return 1.8 * ramp(t, EN1)


def table(signals, en=en_two, stop=STOP, step=STEP):
    names = list(signals)
    rows = ["time en " + " ".join(names)]
    for k in range(int(round(stop / step)) + 1):
        t = k * step
        rows.append(f"{t:.9e} {en(t):.9e} " + " ".join(f"{signals[name](t):.9e}" for name in names))
    return "\n".join(rows) + "\n"


def settling(tau1, tau2=None, final=1.0, start=0.0):
    """From start to final with tau1 after the first enable and tau2 after the second;
    back to start while en is low."""
    tau2 = tau1 if tau2 is None else tau2

    def value(t):
        if t < EN1 or OFF <= t < EN2:
            return start
        t0, tau = (EN1, tau1) if t < OFF else (EN2, tau2)
        return final + (start - final) * math.exp(-(t - t0) / tau)
    return value


def window(name, lo, hi, floor=5e-3, x=0):
    return f"startup_signal x={x} name={name} floor={floor} lo={lo} hi={hi}"


def at_op(name, op, floor=5e-3, x=0):
    return f"startup_signal x={x} name={name} floor={floor} op={op}"


def record(x=0, enables=2, file=None):
    return f"startup_record x={x} file={file or f'startup_x{x}.txt'} enables={enables}"


def measure(log_lines, files):
    return settle.figures("ngspice noise\n" + "\n".join(log_lines) + "\n", lambda name: files[name])


def test_known_exponential():
    # band = 1 % of 1 V = 10 mV; exp(-t/50 ns) = 0.01 at t = 50 ns * ln(100) = 230.3 ns
    result, lines = measure([record(), window("a", 0.95, 1.05)], {"startup_x0.txt": table({"a": settling(50e-9)})})
    assert result["settle_ns"] == pytest.approx(50 * math.log(100), abs=1.0)
    assert result["settle_en1_ns"] == pytest.approx(50 * math.log(100), abs=1.0)
    assert result["settle_x0_ns"] == pytest.approx(50 * math.log(100), abs=1.0)
    assert result["window_use"] == pytest.approx(0.0, abs=1e-3)
    assert lines[0].startswith("slowest: a at x 0")


def test_small_level_uses_floor():
    # final 0.2 V: 1 % would be 2 mV, so the 5 mV floor holds: 0.2*exp(-t/tau) = 5 mV at tau*ln(40)
    result, _ = measure([record(), window("a", 0.15, 0.25)], {"startup_x0.txt": table({"a": settling(50e-9, final=0.2)})})
    assert result["settle_ns"] == pytest.approx(50 * math.log(40), abs=1.0)


def test_current_floor_and_operating_point_window():
    # 20 uA with a 0.2 uA floor (1 %): tau ln(100); the op window is 20 uA +- 0.4 uA
    result, _ = measure([record(), at_op("i", 20e-6, floor=0.2e-6)],
                        {"startup_x0.txt": table({"i": settling(40e-9, final=20.3e-6)})})
    assert result["settle_ns"] == pytest.approx(40 * math.log(100), abs=1.0)
    assert result["window_use"] == pytest.approx(0.3 / 0.4, rel=1e-3)


def test_falling_signal():
    # band 5 mV around 0.5 V: 0.5*exp(-t/40 ns) = 5 mV at 40*ln(100) = 184.2 ns
    result, _ = measure([record(), window("a", 0.45, 0.55)],
                        {"startup_x0.txt": table({"a": settling(40e-9, final=0.5, start=1.0)})})
    assert result["settle_ns"] == pytest.approx(40 * math.log(100), abs=1.0)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_signal_wins_in_either_order(order):
    shapes = {"fast": settling(20e-9), "slow": settling(80e-9)}
    result, lines = measure([record()] + [window(name, 0.9, 1.1) for name in order],
                            {"startup_x0.txt": table({name: shapes[name] for name in order})})
    assert result["settle_ns"] == pytest.approx(80 * math.log(100), abs=1.0)
    assert result["settle_fast_ns"] == pytest.approx(20 * math.log(100), abs=1.0)
    assert lines[0].startswith("slowest: slow ")


@pytest.mark.parametrize("taus", [(30e-9, 90e-9), (90e-9, 30e-9)])
def test_slower_enable_wins_in_either_order(taus):
    result, lines = measure([record(), window("a", 0.9, 1.1)], {"startup_x0.txt": table({"a": settling(*taus)})})
    first, second = (tau * 1e9 * math.log(100) for tau in taus)
    assert result["settle_en1_ns"] == pytest.approx(first, abs=1.0)
    assert result["settle_en2_ns"] == pytest.approx(second, abs=1.0)
    assert result["settle_ns"] == pytest.approx(max(first, second), abs=1.0)
    assert f"enable {1 if taus[0] > taus[1] else 2}" in lines[0]


@pytest.mark.parametrize("slow_x", [0.7, -0.7])
def test_slowest_x_wins_in_either_order(slow_x):
    files, log = {}, []
    for x in (0.7, -0.7):
        files[f"startup_x{x}.txt"] = table({"a": settling(100e-9 if x == slow_x else 25e-9)})
        log += [record(x), window("a", 0.9, 1.1, x=x)]
    result, _ = measure(log, files)
    assert result["settle_ns"] == pytest.approx(100 * math.log(100), abs=2.0)
    assert result[f"settle_{settle.tag(slow_x)}_ns"] == pytest.approx(100 * math.log(100), abs=2.0)
    assert result[f"settle_{settle.tag(-slow_x)}_ns"] == pytest.approx(25 * math.log(100), abs=1.0)


def test_tags():
    assert (settle.tag(0), settle.tag(0.7), settle.tag(-0.7)) == ("x0", "xp07", "xm07")


def test_stuck_output_common_mode_fails():
    # failure 10 of the notes: the output CM settles fast, but at 1.3 V, not vocm +- 20 mV
    files = {"startup_x0.txt": table({"cm_out": settling(10e-9, final=1.3), "v12": settling(20e-9, final=1.2)})}
    with pytest.raises(settle.WrongState) as caught:
        measure([record(), window("cm_out", 0.88, 0.92), window("v12", 1.15, 1.25)], files)
    assert "cm_out" in str(caught.value)
    # no settle: each enable counts as its whole segment (1000 ns)
    assert caught.value.figures["settle_ns"] == pytest.approx(1000.0, abs=1.0)
    assert caught.value.figures["window_use"] == pytest.approx(0.4 / 0.02, rel=1e-3)


@pytest.mark.parametrize("final", [0.9 - 2.5 * 0.01, 0.9 + 2.5 * 0.01])
def test_outside_operating_point_window_fails_on_either_side(final):
    # op 0.9 V: band 9 mV, window +- 18 mV; 25 mV off either way is outside
    with pytest.raises(settle.WrongState):
        measure([record(), at_op("gnp", 0.9)], {"startup_x0.txt": table({"gnp": settling(20e-9, final=final)})})


def test_wrong_only_after_the_second_enable_fails():
    with pytest.raises(settle.WrongState) as caught:
        measure([record(), window("a", 0.9, 1.1)],
                {"startup_x0.txt": table({"a": lambda t: 1.5 if t >= EN2 else settling(20e-9)(t)})})
    assert "enable 2" in str(caught.value)


@pytest.mark.parametrize("final", [0.881, 0.919])
def test_just_inside_the_window_passes(final):
    result, lines = measure([record(), window("cm", 0.88, 0.92), window("v", 1.15, 1.25)],
                            {"startup_x0.txt": table({"cm": settling(20e-9, final=final), "v": settling(20e-9, final=1.21)})})
    assert result["window_use"] == pytest.approx(0.95, abs=1e-3)
    assert lines[1].startswith("closest to its window's edge: cm at x 0")


GOOD = {"startup_x0.txt": table({"a": settling(20e-9)})}


@pytest.mark.parametrize("log,files", [
    ([], GOOD),
    ([record()], GOOD),
    ([record(), window("a", 1.1, 0.9)], GOOD),
    ([record(), window("a", 0.9, 1.1), window("a", 0.9, 1.1)], GOOD),
    ([record(), window("a", 0.9, 1.1, x=0.7)], GOOD),
    ([record(), "startup_signal x=0 name=a floor=5e-3 lo=0.9"], GOOD),
    ([record(), "startup_signal x=0 name=a floor=5e-3 lo=0.9 hi=1.1 op=1"], GOOD),
    ([record(), "startup_signal x=0 name=a floor=5e-3 op=nan"], GOOD),
    ([record(), "startup_signal x=0 name=a floor=0 op=1"], GOOD),
    ([record(), "startup_signal x=0 name=a floor=5e-3 op=1 extra=2"], GOOD),
    ([record(), "startup_signal x=0 name=a floor=5mV op=1"], GOOD),
    (["startup_record x=0 file=startup_x0.txt", window("a", 0.9, 1.1)], GOOD),
    ([record(enables=1), window("a", 0.9, 1.1)], GOOD),
    ([record(enables=3), window("a", 0.9, 1.1)], GOOD),
    ([record(file="../startup_x0.txt"), window("a", 0.9, 1.1)], GOOD),
    ([record(), record(), window("a", 0.9, 1.1)], GOOD),
    ([record(), window("a", 0.9, 1.1), window("b", 0.9, 1.1)], GOOD),
    ([record(), window("a", 0.9, 1.1)], {"startup_x0.txt": table({"a": settling(20e-9), "b": settling(20e-9)})}),
    ([record(), window("a", 0.9, 1.1)], {"startup_x0.txt": GOOD["startup_x0.txt"].replace("time en", "time enable")}),
    ([record(), window("a", 0.9, 1.1)], {"startup_x0.txt": "time en a\n0 0 1\n"}),
    ([record(), window("a", 0.9, 1.1)], {"startup_x0.txt": "time en a\n0 0 1\n1e-6 1.8\n2e-6 1.8 1\n"}),
    ([record(), window("a", 0.9, 1.1)], {"startup_x0.txt": "time en a\n0 0 1\n1e-6 1.8 x\n2e-6 1.8 1\n"}),
    ([record(), window("a", 0.9, 1.1)], {"startup_x0.txt": "time en a\n0 0 1\n1e-6 1.8 nan\n2e-6 1.8 1\n"}),
    ([record(), window("a", 0.9, 1.1)], {"startup_x0.txt": "time en a\n0 0 1\n2e-6 1.8 1\n1e-6 1.8 1\n"}),
    ([record(enables=1), window("a", 0.9, 1.1)], {"startup_x0.txt": table({"a": settling(20e-9)}, stop=350e-9)}),
    ([record(enables=1), window("a", 0.9, 1.1)], {"startup_x0.txt": table({"a": lambda t: 1.0}, en=lambda t: 0.0)}),
])
def test_bad_input_fails(log, files):
    with pytest.raises(settle.BadInput):
        measure(log, files)


def test_one_enable_record_is_read():
    def once(t):
        return 0.0 if t < EN1 else 1.0 - math.exp(-(t - EN1) / 20e-9)
    result, _ = measure([record(enables=1), window("a", 0.9, 1.1)], {"startup_x0.txt": table({"a": once}, en=en_one)})
    assert result["settle_ns"] == pytest.approx(20 * math.log(100), abs=1.0)
    assert "settle_en2_ns" not in result


def run_command(folder, log_lines, files):
    (folder / "run.log").write_text("\n".join(log_lines) + "\n")
    for name, text in files.items():
        (folder / name).write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches/settle.py"), str(folder / "run.log")],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    done = run_command(tmp_path, [record(), window("a", 0.9, 1.1)], GOOD)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(values["settle_ns"]) == pytest.approx(20 * math.log(100), abs=1.0)


def test_command_fails_on_a_wrong_state(tmp_path):
    done = run_command(tmp_path, [record(), window("a", 0.88, 0.92)], GOOD)
    assert done.returncode != 0
    assert "wrong state" in done.stderr and "wrong state: a at x 0" in done.stdout


def test_command_fails_on_a_missing_table(tmp_path):
    done = run_command(tmp_path, [record(), window("a", 0.9, 1.1)], {})
    assert done.returncode != 0 and "error" in done.stderr


def test_missing_log_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/settle.py"), str(tmp_path / "none.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
