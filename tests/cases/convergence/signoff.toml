# Cut-down sign-off configuration for the convergence tests
include = "signoff/wakesram.limits.toml"

[spice]
options = "klu"

[[bench]]
name    = "macro"
deck    = "benches/macro.sp"
post    = "python3 scripts/readback.py macro"

[[bench]]
name = "column"
deck = "benches/column.sp"

[[fault]]
patch = "tests/faults/read_enable_gate.patch"
fails = "spec:bitline_difference"
