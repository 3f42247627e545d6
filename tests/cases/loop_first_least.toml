# Loop bench on the stand-in tests/cases/loop_first_least.spice

include = "signoff/irnmc.limits.toml"

[library]
cells = ["irnmc"]
layout = ""
schematic = "tests/cases/loop_first_least.spice"
parasitics = "rc"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "loop"
deck = "benches/irnmc/loop.sp"
