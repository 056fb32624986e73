# Test case: the drawn core's configuration.
kind = "analog"
kit = "sky130"
name = "core"

[[spec]]
name = "core_gain_range"
about = "Gain range of the drawn core alone"
figure = "core_range.core_range_db"
min = 24
unit = "dB"
