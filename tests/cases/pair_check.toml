# Pair offset, read twice on the schematics (tests/pair_test.tcl)

include = "signoff/primitives.limits.toml"

[library]
cells = ["pair_small", "pair_medium", "pair_large"]
layout = "build/mag/{cell}.mag"
schematic = "build/spice/{cell}.spice"
parasitics = "rc"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "pair"
deck = "benches/primitives/pair.sp"

[[bench]]
name = "servo"
deck = "tests/cases/pair_servo.sp"
