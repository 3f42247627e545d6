# Slew bench on the stand-in tests/cases/slew_rise_slower.spice

include = "signoff/irnmc.limits.toml"

[library]
cells = ["irnmc"]
layout = ""
schematic = "tests/cases/slew_rise_slower.spice"
parasitics = "rc"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "slew"
deck = "benches/irnmc/slew.sp"
