# Offset at x = 0 and -0.7 after one calibration at x = +0.7: attempt 3

The record of one of the three attempts on the project rows offset_x0 and
offset_xm07, which signoff/badge.toml lists as out of reach. Its text is as
the issue that recorded the rows out of reach gives it:

> attempt 3 (failure note 73): 17.5 uA fixed plus 0.1875 Ib(1+x): at most 86.0 and 103.2 mV against 100.3 and 113.9 mV for the fixed law on the same draws (offset bench, tt); not merged. Analysis (failure note 71; fourth review, H1): the offset against x has three parts with different laws, so one calibration at x = +0.7 holds 25 mV at one gain only; the best single law leaves 58 mV at x = 0 and 66 mV at x = -0.7 (tt)

The attempt itself, with its runs and figures, is failure note 73.
