#!/usr/bin/env python3
"""Post script of the stab bench: the least phase margin over every loop of the IP.

Reads, from $SIGNOFF_DIR/run.log, the margins of the loops that the deck
probes in AC by double injection at a port pair (AC_LOOPS: the first
pm_<loop>_deg line of each), and $SIGNOFF_DIR/stab_step.txt (wrdata with
wr_singlescale and wr_vecnames: 'time name ...'; the step is applied at
t_step = 100 ns), the closed-loop steps of the loops that no port opens (v12's
buffer inside badge_bias). For each stepped loop output, the
overshoot OS = (peak excursion - final step) / final step, with the initial
value the mean over 20 ns before the step and the final one the mean over the
last 20 ns, gives the damping of a second-order loop,
    zeta = -ln(OS) / sqrt(pi^2 + ln(OS)^2),
and its phase margin
    PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
With no overshoot (zeta >= 1) the margin is at least 76.3 deg, and that bound is
printed. Prints os_<name>_pct and pm_<name>_deg for each stepped signal,
pm_min_deg over them and every probed loop, a line naming each method and a
line naming the loop with the least margin. Exits non-zero on a missing or
garbled file, a probed loop's margin missing, not a number or not finite, or
a step smaller than 10 uV.

A signal stepped at another time, or judged before a later step of its own
copy, is named in run.log by a line 'step_window NAME T_STEP T_END' (seconds):
its initial value is then the mean over 20 ns before T_STEP, its final one
the mean over 20 ns before T_END, and its peak is sought between them. A
signal with no such line is judged from 100 ns to the end of the file. A
step_window line that is garbled, names no signal of the file, repeats a
name or does not fit inside the file fails.
"""
import math
import os
import re
import sys

from postlib import BadInput, emit

T_STEP = 100e-9
# loops probed in AC by the deck (Tian's double injection at a port pair):
# name in pm_<name>_deg, and where the loop is opened
AC_LOOPS = {
    "cmfb": "between cmo and pg, x = +0.7",
    "gpt": "between gpt and gptg, x = +0.7",
    "dm_xp07": "between dm and dmg, x = +0.7",
    "dp_xp07": "between dp and dpg, x = +0.7",
    "dm_x0": "between dm and dmg, x = 0",
    "dp_x0": "between dp and dpg, x = 0",
    "dm_xm07": "between dm and dmg, x = -0.7",
    "dp_xm07": "between dp and dpg, x = -0.7",
}


def read_waves(text):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 10 or rows[0][0].lower() != "time":
        raise BadInput("the step file has no 'time ...' header or too few rows")
    names = rows[0][1:]
    data = []
    for row in rows[1:]:
        if len(row) != len(names) + 1:
            raise BadInput("a row of the step file has the wrong number of fields")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise BadInput("a row of the step file is not numbers") from None
        if not all(math.isfinite(v) for v in values):
            raise BadInput("the step file holds a non-finite value")
        data.append(values)
    return names, data


def overshoot(times, values, t_step=T_STEP, window=20e-9, t_end=None):
    end = times[-1] if t_end is None else t_end
    if not t_step < end <= times[-1] * (1 + 1e-9):
        raise BadInput(f"the window {t_step:.3g}-{end:.3g} s does not fit the step file (to {times[-1]:.3g} s)")
    before = [v for t, v in zip(times, values) if t_step - window <= t < t_step]
    after = [v for t, v in zip(times, values) if end - window <= t <= end]
    if not before or not after:
        raise BadInput("the step file does not span the windows before the step and at the end")
    start, final = sum(before) / len(before), sum(after) / len(after)
    step = final - start
    if abs(step) < 1e-5:
        raise BadInput(f"the step is only {step * 1e6:.3g} uV")
    peak = max((v - start) / step for t, v in zip(times, values) if t_step <= t <= end)
    return peak - 1.0


def step_windows(log_text, names):
    """{name: (t_step, t_end)} from the log's 'step_window NAME T_STEP T_END' lines."""
    found = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != "step_window":
            continue
        if len(words) != 4:
            raise BadInput(f"garbled line: {line.strip()}")
        try:
            t_step, t_end = float(words[2]), float(words[3])
        except ValueError:
            raise BadInput(f"garbled line: {line.strip()}") from None
        if words[1] not in names or words[1] in found:
            raise BadInput(f"step_window names no signal of the step file, or repeats one: {line.strip()}")
        if not (math.isfinite(t_step) and math.isfinite(t_end) and 0 < t_step < t_end):
            raise BadInput(f"step_window times out of order: {line.strip()}")
        found[words[1]] = (t_step, t_end)
    return found


def phase_margin(os_ratio):
    """Degrees, for a second-order loop with this overshoot; 76.3 (zeta = 1) when there is none."""
    if os_ratio <= 1e-6:
        zeta = 1.0
    else:
        log = math.log(min(os_ratio, 0.999))
        zeta = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def probed_margins(log_text):
    """{loop: degrees} for every loop of AC_LOOPS, from its pm_<loop>_deg line."""
    margins = {}
    for loop in AC_LOOPS:
        match = re.search(rf"^pm_{loop}_deg[ \t]*=[ \t]*(\S+)", log_text, re.M)
        if not match:
            raise BadInput(f"run.log has no pm_{loop}_deg")
        try:
            margins[loop] = float(match[1])
        except ValueError:
            raise BadInput(f"pm_{loop}_deg is not a number: {match[1]}") from None
        if not math.isfinite(margins[loop]):
            raise BadInput(f"pm_{loop}_deg is not finite")
    return margins


def figures(step_text, log_text):
    probed = probed_margins(log_text)
    names, data = read_waves(step_text)
    times = [row[0] for row in data]
    windows = step_windows(log_text, names)
    result = {}
    lines = [f"method: {loop} by Middlebrook/Tian probe {where} (AC)" for loop, where in AC_LOOPS.items()]
    for index, name in enumerate(names, 1):
        if name in AC_LOOPS:
            raise BadInput(f"the step file's signal {name} is also a loop probed in AC")
        t_step, t_end = windows.get(name, (T_STEP, None))
        os_ratio = overshoot(times, [row[index] for row in data], t_step, t_end=t_end)
        result[f"os_{name}_pct"] = 100 * os_ratio
        result[f"pm_{name}_deg"] = phase_margin(os_ratio)
        lines.append(f"method: {name} by closed-loop step, overshoot {100 * os_ratio:.2f} %, second-order fit")
    every = dict(probed)
    every.update({key[3:-4]: value for key, value in result.items() if key.startswith("pm_")})
    worst = min(every, key=every.get)
    result["pm_min_deg"] = every[worst]
    where = AC_LOOPS.get(worst, "closed-loop step")
    lines.append(f"worst: {worst} ({where}), {every[worst]:.2f} deg")
    return result, lines


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    step = argv[1] if len(argv) > 1 else os.path.join(folder, "stab_step.txt")
    log = argv[2] if len(argv) > 2 else os.path.join(folder, "run.log")
    try:
        with open(step) as a, open(log) as b:
            result, lines = figures(a.read(), b.read())
    except (OSError, BadInput) as error:
        print(f"stab_step.py: error: {error}", file=sys.stderr)
        return 1
    emit(result, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
