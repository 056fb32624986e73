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
name = "offset_recal_x0"
about = "Output offset at x = 0 after a recalibration there"
figure = "recalx.offset_x0_mv"
max = 25
unit = "mV"
samples = 3

[[spec]]
name = "offset_recal_xm07"
about = "Output offset at x = -0.7 after a recalibration there"
figure = "recalx.offset_xm07_mv"
max = 25
unit = "mV"
samples = 3
corners = ["tt"]
reason = "test case: a row that leaves a corner out"

[[spec]]
name = "recal_time"
about = "Recalibration requested without dropping en: recal rising to cal_done rising"
figure = "recal.recal_us"
max = 2
unit = "us"

[[spec]]
name = "comp_offset_sigma"
about = "Comparator offset, sigma"
figure = "comp.offset_mv"
max = 2
unit = "mV"
samples = 3
statistic = "sigma"
