# Offset at x = 0 and -0.7 after one calibration at x = +0.7: attempt 1

The record of one of the three attempts on the project rows offset_x0 and
offset_xm07, which signoff/badge.toml lists as out of reach. Its text is as
the issue that recorded the rows out of reach gives it:

> attempt 1 (failure note 71): trim unit current from Ib(1+x) alone, S2's diodes at twice the area: offset_x0 at most 58.9 mV, offset_xm07 at most 66.6 mV (cal bench, tt, 10 samples); dropped for its saturation margin, mismatch_op and startup costs

The attempt itself, with its runs and figures, is failure note 71.
