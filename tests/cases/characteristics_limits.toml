include = "tests/cases/characteristics_limits_locked.toml"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 20  # from the end of the ramp
unit = "us"
at = {temp = [-40, 125], vdd = [1.08, 1.32]}
