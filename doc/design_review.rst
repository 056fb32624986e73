BADGE: cases from the second review of the plan
================================================

Cases found by reading the plan and the specification, each checked here by
the shortest run that shows it. Each case below held for the plan as written;
the entry says what the design now does and which row keeps it.

Case 1: calibration too slow at the bottom of the clock range
--------------------------------------------------------------

The plan allowed a 10-25 MHz calibration clock but timed the sequence at
20 MHz only. The logic needs 2 synchroniser cycles, 16 wait cycles and 12
search cycles; at 10 MHz that is 3 us from enable, over the 2 us limit, and a
row run at the nominal clock would never see it.

What the design does: the clock port's range is 20-25 MHz (doc/interfaces.md,
rtl/badge_cal.sv). At 20 MHz the cal bench gives cal_done 1.58 us after enable
(tt, 10 samples). The project rows ``offset_25mhz`` and ``cal_time_25mhz`` run
the cal bench at 25 MHz, the top of the range, where the analog side gets the
least time to settle before each decision; the locked rows run it at 20 MHz,
the bottom, where the sequence is longest.

Case 2: a calibration bench that passes with a broken input short
-----------------------------------------------------------------

The plan's cal bench put no input difference on the source during
calibration, so a short that never acted would go unseen: the search would
trim out whatever DC the mixer gives at power-up, and leave it as offset once
the inputs are at zero.

What the design does: the cal bench drives 5 mV of differential DC and a 2 mV,
3 MHz tone through 100 ohm a side until calibration is over (2.05 us), then
removes them and measures the offset. With the short broken, 5 mV at about
35 dB would leave about 175 mV. The locked offset rows run it with +5 mV; the
project row ``offset_negative_dc`` runs the same bench with -5 mV at every
corner.
