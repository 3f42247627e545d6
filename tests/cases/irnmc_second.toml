# Second simulations of the amplifier's bench test

include = "signoff/irnmc.limits.toml"

[library]
cells = ["irnmc"]
layout = ""
schematic = "build/spice/irnmc.spice"
parasitics = "rc"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "psrr_tran"
deck = "tests/cases/irnmc_psrr_tran.sp"

