# The offset as x leaves the gain of a calibration (recalibration sweep)

How far the output offset moves from a calibration's code as the gain control x
leaves the gain where the calibration was made: the datasheet's section "Holding
the offset at the gain in use" quotes this record. A design record, outside CI:
no row reads the bench, so `signoff run` leaves it out.

## What was run

    signoff sim signoff/badge.toml curve_recal --corner tt --samples 10 -j 4 --out build/signoff/sweep

Bench curve_recal, benches/curves/recal_sweep.sp, run on a clean clone of
commit 14b0bdb (the commit whose CI run the README's table names), on
2026-12-24: the whole IP (badge_core as Magic's extraction of its drawn
layout, capacitance only; every other block on its schematic), the
calibration logic through d_cosim, 10 fixed-seed mismatch samples (seed 1, the
draws of the cal bench's samples: the power-up codes are the cal bench's), tt,
20 MHz clock, the source with no difference (100 ohm a side, CM 1.0 V). In
each run: the power-up calibration at x = +0.7, then x stepped from +0.7 to
-0.7 in steps of 0.1 with its code held; a recalibration at x = -0.7 (recal
raised, en kept high), x stepped from -0.7 to +0.7 with that code; x set to 0
and a recalibration there, x stepped from +0.7 to -0.7 with that code. Each
step of x (10 ns, through 1 kohm a pin) is followed by 60 ns to settle and the
output averaged over one clock period (50 ns). 652.4 s of one core for the 10
runs (scripts/sim_time.py on build/signoff/sweep). scripts/recal_sweep.py
wrote doc/recal_sweep.csv (the table below, which scripts/datasheet.py reads)
and doc/plots/recal_sweep.png from the run folders:

    python3 scripts/recal_sweep.py build/signoff/sweep/spec/curve_recal --run "..." \
        --csv doc/recal_sweep.csv --png doc/plots/recal_sweep.png

The first record of this sweep (commit 775817a, before the drawing of failure
notes 98-100) gave the same picture on the former draws: codes holding 25 mV
over x = +0.6..+0.7, -0.3..+0.3 and -0.7..-0.4.

`make recal-sweep` runs both steps again (the bench, then the summary, naming
the commit it ran on).

## Figures

Worst |outp - outm| over the 10 samples (mV), and the sample that gave it,
with each calibration's code held:

| x | code of the power-up calibration at +0.7 | code of the recalibration at 0 | code of the recalibration at -0.7 |
|---|---|---|---|
| +0.7 | 10.31 (s6) | 82.57 (s4) | 100.58 (s2) |
| +0.6 | 22.63 (s6) | 56.95 (s4) | 77.27 (s2) |
| +0.5 | 33.35 (s4) | 39.00 (s2) | 60.97 (s1) |
| +0.4 | 44.16 (s4) | 27.47 (s2) | 56.70 (s1) |
| +0.3 | 51.73 (s4) | 18.79 (s2) | 52.01 (s1) |
| +0.2 | 56.95 (s4) | 12.10 (s2) | 47.08 (s1) |
| +0.1 | 60.43 (s4) | 7.25 (s1) | 42.00 (s1) |
| +0.0 | 62.60 (s4) | 7.93 (s10) | 36.83 (s1) |
| -0.1 | 63.72 (s4) | 10.70 (s10) | 31.58 (s1) |
| -0.2 | 64.01 (s4) | 13.10 (s10) | 26.26 (s1) |
| -0.3 | 63.62 (s6) | 15.20 (s6) | 20.86 (s1) |
| -0.4 | 65.10 (s6) | 19.31 (s9) | 15.37 (s1) |
| -0.5 | 66.28 (s6) | 23.95 (s9) | 9.74 (s1) |
| -0.6 | 67.15 (s6) | 28.82 (s9) | 6.64 (s3) |
| -0.7 | 67.73 (s6) | 34.01 (s9) | 6.96 (s6) |
| within 25 mV | x from +0.6 to +0.7 | x from -0.5 to +0.3 | x from -0.7 to -0.3 |

- At the calibration's own gain the worst offsets are 10.31 mV (+0.7, sample 6:
  the offset row at tt reads 10.36 mV in the CI run of 14b0bdb, on the same
  draws), 7.93 mV (0, sample 10) and 6.96 mV (-0.7, sample 6): the recalx
  bench's rows at tt read 7.89 and 6.94 mV in that CI run (their reading
  windows differ by a few tens of ns).
- The power-up code held at x = 0 and -0.7 gives 62.60 and 67.73 mV worst,
  as rows offset_x0 and offset_xm07 read at tt in that CI run (62.6 and 67.7
  mV).
- A code holds 25 mV over about 0.2 to 0.5 of x either side of where it was
  made, less towards the high gain: codes made at -0.7, 0 and +0.7 leave
  x = +0.4 and +0.5 over 25 mV (27.47 and 33.35 mV at best there), so a chip
  that keeps codes a gain band needs about four bands on these draws, or
  recalibrates after each AGC step.
- The codes move by up to 8 LSB between gains in one sample (sample 2: 37 at
  +0.7, 31 at 0, 29 at -0.7; sample 6: 30, 36, 38).

![offset with a code held](plots/recal_sweep.png)

## What was not run

Only tt, only seed 1's 10 samples, and only steps of 0.1 in x; no other corner,
clock or supply; no recalibration at +0.7 (the power-up calibration stands for
it: the same search at the same gain); one direction of each sweep (no check of
hysteresis); 60 ns of settling after each step, not checked against a longer
wait in this bench (cal.sp's 90 ns were checked against 140 ns: 0.2 uV).
