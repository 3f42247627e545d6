# DC gain and yield benches on the stand-in tests/cases/CASE.spice (-D case=CASE)

include = "signoff/irnmc.limits.toml"

[vars]
case = "dc_sense_inverting"

[library]
cells = ["irnmc"]
layout = ""
schematic = "tests/cases/$case.spice"
parasitics = "rc"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "dc"
deck = "benches/irnmc/dc.sp"

[[bench]]
name = "yield"
deck = "benches/irnmc/yield.sp"
may_fail = ["gain_db", "ugf_mhz", "pm_deg", "idd_ua", "vos_mv", "pass"]
