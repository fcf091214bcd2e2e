# Small configuration for the record tests
include = "signoff/demo.limits.toml"

[[bench]]
name = "stability"
deck = "benches/stability.sp"

[[fault]]
name = "swapped_gates"
patch = "tests/faults/swapped_gates.patch"
fails = "spec:readout_stability"
