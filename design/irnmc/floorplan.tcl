# Amplifier floorplan

# Rows from bottom to top, cells left to right: instance, cell, orientation
# The first stage is a block of its own, placed on the axis. The second and
# output stages stand at its side away from the input pair, and the MiM
# array beside every row, with its ports facing them.
set floorplan {
    cell irnmc
    axis xcore
    rows {
        {{xmb6 irnmc_mb6 N} {xbias_n irnmc_bias_n N}}
        {{xcore irnmc_core N} {xm17 irnmc_m17 N} {xm21 irnmc_m21 N}}
        {{xmb4 irnmc_mb4 N} {xbias_p irnmc_bias_p N} {xm18m19 irnmc_m18m19 N}}
    }
    beside {xcaps irnmc_caps N right}
}
