# One MiM unit with MF=4 and with m=4, for the kit notes of doc/primitives.rst

include = "signoff/primitives.limits.toml"

[library]
cells = ["caps_small"]
layout = "build/mag/{cell}.mag"
schematic = "build/spice/{cell}.spice"
parasitics = "rc"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "mim_mf"
deck = "tests/cases/mim_mf.sp"
