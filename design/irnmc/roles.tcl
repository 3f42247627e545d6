# Amplifier role cells

# Names of the cells that the sizing script plans, in the schematic's order
set roles {
    irnmc_input irnmc_m7m8 irnmc_m10m9 irnmc_m11 irnmc_m12 irnmc_m13 irnmc_m14 irnmc_m15m16
    irnmc_bias_n irnmc_bias_p irnmc_mb4 irnmc_mb6 irnmc_m17 irnmc_m18m19 irnmc_m21 irnmc_caps
}

# Print the names when run on its own
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    puts [join $roles]
}
