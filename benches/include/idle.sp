* The calibration inputs held idle through 50 ohm: cal = 0, clk = 0.
Rcal 0 cal 50
Rclk 0 clk 50
