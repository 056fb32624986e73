"""Tests of the ac bench's post script (benches/law.py): known answers, worst picks
in both orders, and inputs that must fail."""
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import law  # noqa: E402


def lines(points):
    return "\n".join(f"acpt x={x:.2f} gain_db={g:.6f} bw_hz={b:.6e} gd50_ns={d:.6f}" for x, g, b, d in points)


def linear(slope=20.0, offset=10.0, bw=300e6, gd=1.0):
    xs = [round(-0.7 + 0.05 * k, 2) for k in range(29)]
    return [(x, slope * x + offset, bw, gd) for x in xs]


def test_known_line():
    result = law.figures(law.read_points(lines(linear(slope=20.0))))
    assert result["range_db"] == pytest.approx(28.0, abs=1e-3)  # 20 dB per unit x over 1.4
    assert result["law_err_db"] == pytest.approx(0.0, abs=1e-4)
    assert result["law_slope_db"] == pytest.approx(20.0, rel=1e-4)
    assert result["bw_min_mhz"] == pytest.approx(300.0, rel=1e-6)


@pytest.mark.parametrize("height", [2.0, -2.0])
def test_known_bump_in_the_centre(height):
    points = linear(slope=20.0)
    points = [(x, g + (height if x == 0.0 else 0.0), b, d) for x, g, b, d in points]
    err = law.figures(law.read_points(lines(points)))["law_err_db"]
    # Straight between settings, a 2 dB bump at x = 0 is a tent 0.1 wide at its
    # foot (area 0.1 dB x unit x) in the middle of a window of 20/20 = 1.0 unit
    # of x: the line rises by 0.1/1.0 dB and keeps its slope, so the largest
    # distance is 2 - 0.1 = 1.9 dB, up or down (a fit through the 21 settings
    # alone would give 2 - 2/21 = 1.905, and half the bump 1).
    assert err == pytest.approx(2.0 - 0.1, abs=1e-9)


def parabola(c, xs, slope=24.0):
    return [slope * x + c * x * x for x in xs]


def parabola_answer(c, xs, slope=24.0):
    """The known answer for gain = slope*x + c*x^2: on any window of half-width
    h the least-squares line leaves c*((x - m)^2 - h^2/3), so the largest
    distance is 2*|c|*h^2/3, at the window's ends. The window's ends solve the
    quadratic at the range's middle less and plus 10 dB."""
    gains = parabola(c, xs, slope)
    middle = (max(gains) + min(gains)) / 2
    ends = [(-slope + math.sqrt(slope * slope + 4 * c * level)) / (2 * c) for level in (middle - 10, middle + 10)]
    h = (ends[1] - ends[0]) / 2
    return 2 * abs(c) * h * h / 3


@pytest.mark.parametrize("c", [3.0, -3.0])
def test_known_parabola(c):
    fine = [round(-0.7 + 0.001 * k, 3) for k in range(1401)]
    err, _ = law.law_error(fine, parabola(c, fine))
    # about 0.35 dB; straight segments 0.001 apart add at most c*0.001^2/8
    assert err == pytest.approx(parabola_answer(c, fine), abs=1e-5)
    assert 0.3 < err < 0.4


def test_parabola_on_the_bench_steps_and_on_uneven_steps():
    # The fit is uniform in x: settings dense on one side weigh no more than
    # sparse ones. 0.05 steps on the left, 0.01 on the right: within the
    # straight segments' own error (c*0.05^2/8 = 0.001 dB) of the known answer.
    c = 3.0
    coarse = [round(-0.7 + 0.05 * k, 2) for k in range(29)]
    uneven = [x for x in coarse if x < 0] + [round(0.01 * k, 2) for k in range(71)]
    answer = parabola_answer(c, coarse)
    assert law.law_error(coarse, parabola(c, coarse))[0] == pytest.approx(answer, abs=2e-3)
    assert law.law_error(uneven, parabola(c, uneven))[0] == pytest.approx(answer, abs=2e-3)


def test_only_the_central_20_db_is_judged():
    points = linear(slope=20.0)
    # 3 dB off at x = +0.7, which lies 14 dB above the middle: outside the central 20 dB.
    points = [(x, g + (3.0 if x == 0.7 else 0.0), b, d) for x, g, b, d in points]
    assert law.figures(law.read_points(lines(points)))["law_err_db"] == pytest.approx(0.0, abs=1e-4)


def test_a_setting_outside_the_window_is_not_judged():
    # 24 dB per unit x: the window runs from -0.4167 to +0.4167; a setting at
    # x = +0.60, 1 dB off (not the range's top), lies outside it and with its
    # segments (0.55 to 0.65) away from the window's ends.
    xs = [round(-0.7 + 0.05 * k, 2) for k in range(29)]
    gains = [24.0 * x + 10.0 + (1.0 if x == 0.6 else 0.0) for x in xs]
    assert law.law_error(xs, gains)[0] == pytest.approx(0.0, abs=1e-9)


def test_window_ends_between_settings_are_on_the_curve():
    # 24 dB per unit x from -0.7 to +0.7: range -6.8..26.8 dB, middle 10 dB, so
    # the window's ends (0 and 20 dB) fall at x = -/+10/24 = -/+0.41667, between
    # the settings -0.45/-0.40 and 0.40/0.45: both are judged, on the line.
    xs = [round(-0.7 + 0.05 * k, 2) for k in range(29)]
    corners, (slope, offset) = law.central_fit(xs, [24.0 * x + 10.0 for x in xs])
    ends = [(x, g) for x, g in corners if x not in xs]
    assert [round(x, 5) for x, _ in ends] == [-0.41667, 0.41667]
    assert [g for _, g in ends] == pytest.approx([0.0, 20.0], abs=1e-12)
    assert (slope, offset) == pytest.approx((24.0, 10.0), rel=1e-9)


def end_dip_case(at_low_end):
    """A line of 24 dB per unit x whose setting just outside one window end is
    3 dB off (down below the low end, up above the high end): the settings
    inside lie on the line, and only the curve between the end and the first
    setting inside leaves it."""
    xs = [round(-0.7 + 0.05 * k, 2) for k in range(29)]
    gains = [24.0 * x + 10.0 for x in xs]
    where = xs.index(-0.45) if at_low_end else xs.index(0.45)
    gains[where] += -3.0 if at_low_end else 3.0
    return xs, gains


@pytest.mark.parametrize("at_low_end", [True, False])
def test_a_bend_outside_the_settings_of_the_window_is_judged_at_its_end(at_low_end):
    xs, gains = end_dip_case(at_low_end)
    # By hand: at the low end the segment runs from (-0.45, -3.8) to (-0.40, 0.4),
    # so gain 0 lies at x = -0.45 + 3.8/4.2 * 0.05 = -0.40476, where the line
    # gives 0.286 dB. Against it, a fit made by numpy on the same curve sampled
    # densely and uniformly in x over the window, read at the same samples.
    cut = -0.45 + 3.8 / 4.2 * 0.05
    lo, hi = (cut, 10.0 / 24) if at_low_end else (-10.0 / 24, -cut)
    dense = numpy.linspace(lo, hi, 400001)
    curve = numpy.interp(dense, xs, gains)
    slope, offset = numpy.polyfit(dense, curve, 1)
    expected = numpy.max(numpy.abs(curve - (slope * dense + offset)))
    err, _ = law.law_error(xs, gains)
    assert err == pytest.approx(expected, abs=1e-5)
    # the bent end is 0.286 dB off the line it came from and the fit takes a
    # little of that; the settings alone lie on the line and would judge 0 dB
    assert 0.2 < err < 0.286
    settings_only = [(x, g) for x, g in zip(xs, gains) if abs(g - 10.0) <= 10.0]
    assert all(abs(g - (24.0 * x + 10.0)) < 1e-9 for x, g in settings_only)


def test_a_bend_gives_the_same_error_at_either_end():
    low = law.law_error(*end_dip_case(True))[0]
    high = law.law_error(*end_dip_case(False))[0]
    assert low == pytest.approx(high, rel=1e-9)


def test_swapped_control_sign_gives_negative_range():
    result = law.figures(law.read_points(lines(linear(slope=-20.0))))
    assert result["range_db"] == pytest.approx(-28.0, abs=1e-3)


@pytest.mark.parametrize("where", [0, -1])
def test_smallest_bandwidth_in_either_order(where):
    points = linear()
    low = list(points[where])
    low[2] = 120e6
    points[where] = tuple(low)
    assert law.figures(law.read_points(lines(points)))["bw_min_mhz"] == pytest.approx(120.0, rel=1e-6)


@pytest.mark.parametrize("first,last", [(0.5, 1.7), (1.7, 0.5)])
def test_group_delay_spread_in_either_order(first, last):
    points = linear()
    points[0] = points[0][:3] + (first,)
    points[-1] = points[-1][:3] + (last,)
    assert law.figures(law.read_points(lines(points)))["gd_spread_ns"] == pytest.approx(1.2, abs=1e-6)


def test_lines_out_of_order_are_sorted():
    points = linear()
    assert law.figures(law.read_points(lines(points[::-1])))["range_db"] == pytest.approx(28.0, abs=1e-3)


@pytest.mark.parametrize("text", [
    "",
    lines(linear()[:4]),
    lines(linear()).replace("gain_db=", "gain=", 1),
    lines(linear()).replace("bw_hz=3", "bw_hz=x3", 1),
    lines(linear()) + "\nacpt x=0.10 gain_db=nan bw_hz=1e8 gd50_ns=1",
    lines(linear()) + "\n" + lines(linear()[:1]),
    lines(linear(slope=10.0)),  # 14 dB of range: no central 20 dB to judge
])
def test_bad_input_fails(text):
    with pytest.raises(law.BadInput):
        law.figures(law.read_points(text))


def test_missing_file_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/law.py"), str(tmp_path / "none.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "error" in done.stderr


POLES = "acpole x=0.7 s1_db=9.5 s1_hz=6.2e8 s2_db=8.25 s2_hz=9.1e8 out_db=19.0 out_hz=3.3e8"


def test_known_poles():
    result = law.pole_figures(law.read_poles("noise\n" + POLES + "\n"))
    # Hz to MHz, each stage under its own name (a swap of s1 and s2 shows)
    assert result["pole_s1_mhz"] == pytest.approx(620.0, rel=1e-9)
    assert result["pole_s2_mhz"] == pytest.approx(910.0, rel=1e-9)
    assert result["pole_out_mhz"] == pytest.approx(330.0, rel=1e-9)
    assert (result["stage_s1_db"], result["stage_s2_db"], result["stage_out_db"]) == (9.5, 8.25, 19.0)


@pytest.mark.parametrize("text", [
    "",
    lines(linear()),
    POLES + "\n" + POLES,
    POLES.replace("s2_hz=", "s2=", 1),
    POLES.replace(" out_hz=3.3e8", ""),
    POLES + " extra=1",
    POLES.replace("s1_hz=6.2e8", "s1_hz=6.2e8MHz"),
    POLES.replace("s2_hz=9.1e8", "s2_hz=nan"),
    POLES.replace("out_db=19.0", "out_db=inf"),
    POLES.replace("s1_hz=6.2e8", "s1_hz=0"),
    POLES.replace("out_hz=3.3e8", "out_hz=-3.3e8"),
])
def test_bad_pole_line_fails(text):
    with pytest.raises(law.BadInput):
        law.read_poles(text)


def run_law(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches/law.py"), str(log)], capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    done = run_law(tmp_path, "noise\n" + lines(linear()) + "\n" + POLES + "\n")
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert math.isclose(float(values["range_db"]), 28.0, abs_tol=1e-3)
    assert math.isclose(float(values["pole_s2_mhz"]), 910.0, rel_tol=1e-6)


def test_command_without_poles_fails(tmp_path):
    done = run_law(tmp_path, "noise\n" + lines(linear()) + "\n")
    assert done.returncode != 0 and "acpole" in done.stderr
