# Test case: a small locked-limits file (two corners, a few rows).
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.7
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "gain_range"
about = "Gain range, x from -0.7 to +0.7"
figure = "ac.range_db"
min = 24
unit = "dB"

[[spec]]
name = "offset"
about = "Output offset after calibration"
figure = "cal.offset_mv"
max = 25
unit = "mV"
samples = 3

[[spec]]
name = "offset_before_trim"
about = "Output offset before trim"
figure = "cal.offset_raw_mv"
unit = "mV"
stretch = true
samples = 3

[[spec]]
name = "power"
about = "Supply power"
figure = "power.power_mw"
max = 9
unit = "mW"
corners = ["tt"]

[[spec]]
name = "model_agreement"
about = "Model gain against x"
figure = "model.err_db"
max = 0.5
unit = "dB"

[[spec]]
name = "logic_bench"
about = "Failures of the logic bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "core_area"
about = "Area of the drawn core"
figure = "badge_core.area_um2"
unit = "um2"
stretch = true
