# The offset as x leaves the gain of a calibration (recalibration sweep)

How far the output offset moves from a calibration's code as the gain control x
leaves the gain where the calibration was made: the datasheet's section "Holding
the offset at the gain in use" quotes this record. A design record, outside CI:
no row reads the bench, so `signoff run` leaves it out.

## What was run

    signoff sim signoff/badge.toml curve_recal --corner tt --samples 10 -j 2 --out build/signoff/sweep

Bench curve_recal, benches/curves/recal_sweep.sp, run by `make recal-sweep`
on a clean clone of commit 841f9cf (the drawing of failure note 117, whose
CI run the README's table names), on 2026-12-25: the whole IP (badge_core as Magic's extraction of its drawn
layout, capacitance only; every other block on its schematic), the
calibration logic through d_cosim, 10 fixed-seed mismatch samples (seed 1, the
draws of the cal bench's samples: the power-up codes are the cal bench's), tt,
20 MHz clock, the source with no difference (100 ohm a side, CM 1.0 V). In
each run: the power-up calibration at x = +0.7, then x stepped from +0.7 to
-0.7 in steps of 0.1 with its code held; a recalibration at x = -0.7 (recal
raised, en kept high), x stepped from -0.7 to +0.7 with that code; x set to 0
and a recalibration there, x stepped from +0.7 to -0.7 with that code. Each
step of x (10 ns, through 1 kohm a pin) is followed by 60 ns to settle and the
output averaged over one clock period (50 ns). 1303.5 s of one core for the 10
runs and their setup (scripts/sim_time.py on build/signoff/sweep; the machine
ran other jobs at the time, so the figure is high). scripts/recal_sweep.py
wrote doc/recal_sweep.csv (the table below, which scripts/datasheet.py reads)
and doc/plots/recal_sweep.png from the run folders:

    python3 scripts/recal_sweep.py build/signoff/sweep/spec/curve_recal --run "..." \
        --csv doc/recal_sweep.csv --png doc/plots/recal_sweep.png

Earlier records of this sweep (commits 775817a and 14b0bdb, on former
drawings and draws) gave the same picture: a code holds 25 mV over a band of
0.2 to 0.8 of x about the gain where it was made.

`make recal-sweep` runs both steps again (the bench, then the summary, naming
the commit it ran on).

## Figures

Worst |outp - outm| over the 10 samples (mV), and the sample that gave it,
with each calibration's code held (doc/recal_sweep.csv):

| x | code of the power-up calibration at +0.7 | code of the recalibration at 0 | code of the recalibration at -0.7 |
|---|---|---|---|
| +0.7 | 14.61 (s5) | 108.07 (s2) | 137.94 (s6) |
| +0.6 | 26.81 (s8) | 74.45 (s2) | 113.96 (s6) |
| +0.5 | 42.30 (s8) | 54.93 (s6) | 95.53 (s6) |
| +0.4 | 53.37 (s8) | 41.79 (s6) | 80.95 (s6) |
| +0.3 | 61.47 (s8) | 31.19 (s6) | 69.11 (s6) |
| +0.2 | 67.49 (s8) | 22.41 (s6) | 59.24 (s6) |
| +0.1 | 72.01 (s8) | 14.96 (s6) | 50.83 (s6) |
| +0.0 | 75.39 (s8) | 8.49 (s6) | 43.51 (s6) |
| -0.1 | 77.89 (s8) | 9.90 (s1) | 37.01 (s6) |
| -0.2 | 79.69 (s8) | 11.77 (s1) | 31.14 (s6) |
| -0.3 | 80.90 (s8) | 14.84 (s9) | 25.75 (s6) |
| -0.4 | 81.61 (s8) | 18.59 (s9) | 20.73 (s6) |
| -0.5 | 81.87 (s8) | 22.08 (s9) | 15.97 (s6) |
| -0.6 | 82.15 (s6) | 25.32 (s9) | 11.42 (s6) |
| -0.7 | 85.27 (s6) | 28.34 (s9) | 7.69 (s4) |
| within 25 mV | x = +0.7 only | x from -0.5 to +0.2 | x from -0.7 to -0.4 |

- At the calibration's own gain the worst offsets are 14.61 mV (+0.7, sample
  5: the offset row at tt reads 14.53 mV in the CI run of 841f9cf, on the
  same draws), 8.49 mV (0, sample 6) and 7.69 mV (-0.7, sample 4): the
  recalx bench's rows at tt read 8.46 and 7.71 mV in that CI run (their
  reading windows differ by a few tens of ns).
- The power-up code held at x = 0 and -0.7 gives 75.39 and 85.27 mV worst,
  as rows offset_x0 and offset_xm07 read at tt in that CI run (75.4 and 85.3
  mV).
- A code holds 25 mV over 0.1 to 0.7 of x about where it was made, least
  towards the high gain: the power-up code made at +0.7 leaves x = +0.6 at
  26.81 mV, and codes made at -0.7, 0 and +0.7 leave x from +0.3 to +0.6 over
  25 mV, so a chip that keeps codes a gain band needs more bands towards the
  high gain on these draws, or recalibrates after each AGC step.
- The codes over the samples span 18-51 (power-up at +0.7), 14-46 (at 0) and
  11-48 (at -0.7).

![offset with a code held](plots/recal_sweep.png)

## What was not run

Only tt, only seed 1's 10 samples, and only steps of 0.1 in x; no other corner,
clock or supply; no recalibration at +0.7 (the power-up calibration stands for
it: the same search at the same gain); one direction of each sweep (no check of
hysteresis); 60 ns of settling after each step, not checked against a longer
wait in this bench (cal.sp's 90 ns were checked against 140 ns: 0.2 uV).
