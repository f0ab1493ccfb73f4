include = "tests/cases/characteristics_limits_locked.toml"

[[spec]]
name = "tc_box"
figure = "tc.tc_ppm"
max = 150
unit = "ppm/C"
