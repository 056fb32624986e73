* The calibration inputs held idle through 50 ohm: cal = 0, cmpen = 0 (the
* comparator in reset), clk = 0.
Rcal 0 cal 50
Rcmpen 0 cmpen 50
Rclk 0 clk 50
