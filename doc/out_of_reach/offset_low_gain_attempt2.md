# Offset at x = 0 and -0.7 after one calibration at x = +0.7: attempt 2

The record of one of the three attempts on the project rows offset_x0 and
offset_xm07, which signoff/badge.toml lists as out of reach. Its text is as
the issue that recorded the rows out of reach gives it:

> attempt 2 (failure note 72): 12.5 uA fixed plus 0.25 Ib(1+x): at most 48.5 mV at x = 0 and 62.2 mV at x = -0.7 (offset bench, ideal calibration, tt, 10 samples); dropped

The attempt itself, with its runs and figures, is failure note 72.
