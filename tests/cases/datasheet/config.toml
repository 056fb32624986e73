# Test case: the configuration, which includes limits.toml and adds rows.
include = "tests/cases/datasheet/limits.toml"
name = "badge"

[[spec]]
name = "offset_x0"
about = "Output offset at x = 0 after calibration"
figure = "cal.offset_x0_mv"
unit = "mV"
stretch = true
samples = 3

[[spec]]
name = "offset_xm07"
about = "Output offset at x = -0.7 after calibration"
figure = "cal.offset_xm07_mv"
unit = "mV"
stretch = true
samples = 3

[[spec]]
name = "comp_offset_sigma"
about = "Comparator offset, sigma"
figure = "comp.offset_mv"
max = 2
unit = "mV"
samples = 3
statistic = "sigma"
