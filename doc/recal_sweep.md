# The offset as x leaves the gain of a calibration (recalibration sweep)

How far the output offset moves from a calibration's code as the gain control x
leaves the gain where the calibration was made: the datasheet's section "Holding
the offset at the gain in use" quotes this record. A design record, outside CI:
no row reads the bench, so `signoff run` leaves it out.

## What was run

    signoff sim signoff/badge.toml curve_recal --corner tt --samples 10 -j 2 --out build/signoff/sweep

Bench curve_recal, benches/curves/recal_sweep.sp, run from branch recalrow's
working tree on top of commit 7a65fa0, its deck and configuration committed
unchanged in 775817a: the whole IP (badge_core as Magic's extraction of its
drawn layout, capacitance only; every other block on its schematic), the
calibration logic through d_cosim, 10 fixed-seed mismatch samples (seed 1, the
draws of the cal bench's samples: the power-up codes are the cal bench's), tt,
20 MHz clock, the source with no difference (100 ohm a side, CM 1.0 V). In
each run: the power-up calibration at x = +0.7, then x stepped from +0.7 to
-0.7 in steps of 0.1 with its code held; a recalibration at x = -0.7 (recal
raised, en kept high), x stepped from -0.7 to +0.7 with that code; x set to 0
and a recalibration there, x stepped from +0.7 to -0.7 with that code. Each
step of x (10 ns, through 1 kohm a pin) is followed by 60 ns to settle and the
output averaged over one clock period (50 ns). 665.9 s of one core for the 10
runs (scripts/sim_time.py on build/signoff/sweep), about twice a recalx run.
scripts/recal_sweep.py wrote doc/recal_sweep.csv (the table below, which
scripts/datasheet.py reads) and doc/plots/recal_sweep.png from the run folders:

    python3 scripts/recal_sweep.py build/signoff/sweep/spec/curve_recal --run "..." \
        --csv doc/recal_sweep.csv --png doc/plots/recal_sweep.png

`make recal-sweep` runs both steps again (the bench, then the summary, naming
the commit it ran on).

## Figures

Worst |outp - outm| over the 10 samples (mV), and the sample that gave it,
with each calibration's code held:

| x | code of the power-up calibration at +0.7 | code of the recalibration at 0 | code of the recalibration at -0.7 |
|---|---|---|---|
| +0.7 | 15.59 (s7) | 76.00 (s2) | 121.25 (s2) |
| +0.6 | 21.69 (s2) | 53.91 (s2) | 100.66 (s5) |
| +0.5 | 35.21 (s2) | 36.92 (s2) | 89.32 (s5) |
| +0.4 | 45.59 (s2) | 26.89 (s5) | 79.12 (s5) |
| +0.3 | 53.71 (s2) | 19.75 (s5) | 69.89 (s5) |
| +0.2 | 60.17 (s2) | 13.09 (s5) | 61.42 (s5) |
| +0.1 | 65.38 (s2) | 9.68 (s9) | 53.57 (s5) |
| 0 | 69.64 (s2) | 9.05 (s2) | 46.19 (s5) |
| -0.1 | 73.16 (s2) | 14.13 (s2) | 39.18 (s5) |
| -0.2 | 76.09 (s2) | 18.47 (s2) | 32.45 (s5) |
| -0.3 | 78.55 (s2) | 22.19 (s2) | 25.90 (s5) |
| -0.4 | 80.60 (s2) | 25.40 (s2) | 19.47 (s5) |
| -0.5 | 82.33 (s2) | 28.18 (s2) | 13.08 (s5) |
| -0.6 | 83.76 (s2) | 32.95 (s5) | 6.66 (s5) |
| -0.7 | 84.95 (s2) | 38.81 (s5) | 7.51 (s10) |
| within 25 mV | x from +0.6 to +0.7 | x from -0.3 to +0.3 | x from -0.7 to -0.4 |

- At the calibration's own gain the worst offsets are 15.59 mV (+0.7, sample 7:
  the cal bench's offset row at tt reads 15.59 mV on the same draws), 9.05 mV
  (0, sample 2) and 7.51 mV (-0.7, sample 10): the recalx bench's rows at tt
  read 9.06 and 7.55 mV on the same draws (their reading windows differ by a
  few tens of ns).
- The power-up code held at x = 0 and -0.7 gives 69.64 and 84.95 mV worst,
  as rows offset_x0 and offset_xm07 read at tt (69.6 and 85.0 mV in the CI run
  of fd099e4).
- A code holds 25 mV over about 0.2 to 0.3 of x either side of where it was
  made, less towards the high gain: codes made at -0.7, 0 and +0.7 leave
  x = +0.4 and +0.5 over 25 mV (26.89 and 35.21 mV at best there), so a chip
  that keeps codes a gain band needs about four bands on these draws, or
  recalibrates after each AGC step.
- The codes move by up to 11 LSB between gains in one sample (sample 2: 22 at
  +0.7, 29 at 0, 33 at -0.7; sample 5: 41, 37, 32).

![offset with a code held](plots/recal_sweep.png)

## What was not run

Only tt, only seed 1's 10 samples, and only steps of 0.1 in x; no other corner,
clock or supply; no recalibration at +0.7 (the power-up calibration stands for
it: the same search at the same gain); one direction of each sweep (no check of
hysteresis); 60 ns of settling after each step, not checked against a longer
wait in this bench (cal.sp's 90 ns were checked against 140 ns: 0.2 uV).
