kind = "models"

[[corner]]
name = "tt"
vdd = 1.2

[[spec]]
name = "tc_box"
figure = "tc.tc_ppm"
max = 200
unit = "ppm/C"

[[spec]]
name = "tc_box_stretch"
figure = "tc.tc_ppm"
max = 100
unit = "ppm/C"
stretch = true

[[spec]]
name = "trim_mismatch"
figure = "trim.error_pct"
max = 0.5
unit = "%"
samples = 20

[[spec]]
name = "trim_range"
figure = "trim.headroom_codes"
min = 1
unit = "codes"
samples = 20

[[spec]]
name = "untrimmed_spread"
figure = "trim.untrimmed_pct"
stretch = true
samples = 20
statistic = "3sigma"
unit = "%"

[[spec]]
name = "startup_level"
figure = "startup.final_code14_mv"
min = 510
max = 690
unit = "mV"

[[spec]]
name = "model_agreement"
figure = "model.error_mv"
max = 3
unit = "mV"
