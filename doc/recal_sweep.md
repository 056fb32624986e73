# The offset as x leaves the gain of a calibration (recalibration sweep)

How far the output offset moves from a calibration's code as the gain control x
leaves the gain where the calibration was made: the datasheet's section "Holding
the offset at the gain in use" quotes this record. A design record, outside CI:
no row reads the bench, so `signoff run` leaves it out.

## What was run

    signoff sim signoff/badge.toml curve_recal --corner tt --samples 10 -j 2 --out build/signoff/sweep

Bench curve_recal, benches/curves/recal_sweep.sp, run by `make recal-sweep`
on a clean clone of commit b6f0494 (the commit of the CI run that the
README's table names), on 2026-12-25: the whole IP (badge_core as Magic's extraction of its drawn
layout, capacitance only; every other block on its schematic), the
calibration logic through d_cosim, 10 fixed-seed mismatch samples (seed 1, the
draws of the cal bench's samples: the power-up codes are the cal bench's), tt,
20 MHz clock, the source with no difference (100 ohm a side, CM 1.0 V). In
each run: the power-up calibration at x = +0.7, then x stepped from +0.7 to
-0.7 in steps of 0.1 with its code held; a recalibration at x = -0.7 (recal
raised, en kept high), x stepped from -0.7 to +0.7 with that code; x set to 0
and a recalibration there, x stepped from +0.7 to -0.7 with that code. Each
step of x (10 ns, through 1 kohm a pin) is followed by 60 ns to settle and the
output averaged over one clock period (50 ns). 1011.8 s of one core for the 10
runs and their setup (scripts/sim_time.py on build/signoff/sweep). scripts/recal_sweep.py
wrote doc/recal_sweep.csv (the table below, which scripts/datasheet.py reads)
and doc/plots/recal_sweep.png from the run folders:

    python3 scripts/recal_sweep.py build/signoff/sweep/spec/curve_recal --run "..." \
        --csv doc/recal_sweep.csv --png doc/plots/recal_sweep.png

Earlier records of this sweep (commits 775817a, 14b0bdb and 841f9cf, on
former drawings, draws or OUT) gave the same picture: a code holds 25 mV over a band of
0.2 to 0.8 of x about the gain where it was made.

`make recal-sweep` runs both steps again (the bench, then the summary, naming
the commit it ran on).

## Figures

Worst |outp - outm| over the 10 samples (mV), and the sample that gave it,
with each calibration's code held (doc/recal_sweep.csv):

| x | code of the power-up calibration at +0.7 | code of the recalibration at 0 | code of the recalibration at -0.7 |
|---|---|---|---|
| +0.7 | 15.71 (s5) | 109.43 (s2) | 137.95 (s6) |
| +0.6 | 26.09 (s3) | 75.56 (s2) | 113.79 (s6) |
| +0.5 | 41.25 (s8) | 54.34 (s6) | 95.23 (s6) |
| +0.4 | 53.08 (s2) | 41.10 (s6) | 80.54 (s6) |
| +0.3 | 61.33 (s2) | 30.42 (s6) | 68.61 (s6) |
| +0.2 | 67.01 (s2) | 21.57 (s6) | 58.67 (s6) |
| +0.1 | 71.17 (s8) | 14.63 (s5) | 50.20 (s6) |
| +0.0 | 74.58 (s8) | 9.13 (s5) | 42.82 (s6) |
| -0.1 | 77.10 (s8) | 12.88 (s8) | 36.28 (s6) |
| -0.2 | 78.91 (s8) | 16.26 (s8) | 30.37 (s6) |
| -0.3 | 80.13 (s8) | 18.89 (s8) | 24.94 (s6) |
| -0.4 | 80.84 (s8) | 20.89 (s8) | 19.88 (s6) |
| -0.5 | 81.10 (s8) | 22.32 (s8) | 15.09 (s6) |
| -0.6 | 83.73 (s6) | 25.36 (s9) | 10.50 (s6) |
| -0.7 | 86.87 (s6) | 28.41 (s9) | 11.39 (s1) |
| within 25 mV | x = +0.7 only | x from -0.5 to +0.2 | x from -0.7 to -0.3 |

- At the calibration's own gain the worst offsets are 15.71 mV (+0.7, sample
  5: the offset row at tt reads 15.63 mV in the CI run of b6f0494, on the
  same draws), 9.13 mV (0, sample 5) and 11.39 mV (-0.7, sample 1): the
  recalx bench's rows at tt read 9.20 and 11.38 mV in that CI run (their
  reading windows differ by a few tens of ns).
- The power-up code held at x = 0 and -0.7 gives 74.58 and 86.87 mV worst,
  as rows offset_x0 and offset_xm07 read at tt in that CI run (74.57 and
  86.88 mV).
- A code holds 25 mV over 0 to 0.7 of x about where it was made, least
  towards the high gain: the power-up code made at +0.7 leaves x = +0.6 at
  26.09 mV, and codes made at -0.7, 0 and +0.7 leave x from +0.3 to +0.6 over
  25 mV, so a chip that keeps codes a gain band needs more bands towards the
  high gain on these draws, or recalibrates after each AGC step.
- The codes over the samples span 18-51 (power-up at +0.7), 14-45 (at 0) and
  11-47 (at -0.7).

![offset with a code held](plots/recal_sweep.png)

## What was not run

Only tt, only seed 1's 10 samples, and only steps of 0.1 in x; no other corner,
clock or supply; no recalibration at +0.7 (the power-up calibration stands for
it: the same search at the same gain); one direction of each sweep (no check of
hysteresis); 60 ns of settling after each step, not checked against a longer
wait in this bench (cal.sp's 90 ns were checked against 140 ns: 0.2 uV).
