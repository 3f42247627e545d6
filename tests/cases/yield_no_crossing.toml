# Yield bench on a copy of the amplifier's netlist whose output device has no gain

include = "signoff/irnmc.limits.toml"

[library]
cells = ["irnmc"]
layout = ""
schematic = "build/tests/irnmc_mc/no_crossing/irnmc.spice"
parasitics = "rc"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "yield"
deck = "benches/irnmc/yield.sp"
may_fail = ["gain_db", "ugf_mhz", "pm_deg", "idd_ua", "vos_mv", "pass"]
