kind = "models"

[[corner]]
name = "fs"
process = "fs"

[library]
cells = ["buffer"]

[[bench]]
name = "idd"
deck = "benches/idd.sp"

[[corner]]
process = "ss"
name = "slow_cold_fastres"

[[bench]]
name = "startup_residual"
