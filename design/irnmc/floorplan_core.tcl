# First stage floorplan

# Rows from bottom to top, cells left to right: instance, cell, orientation
# The NMOS cascodes flank the sinks and are turned over, so their n1 and y1
# drain tracks lie at the bottom, away from the input pair, and the input
# lanes pass down over the sinks alone. A bar puts the gap between two
# mirror images on the axis, so a resized one leaves the other in place.
set floorplan {
    cell irnmc_core
    frame 1
    rows {
        {{xm13 irnmc_m13 S} {xm15m16 irnmc_m15m16 N} {xm14 irnmc_m14 FS}}
        {{xinput irnmc_input N}}
        {{xm11 irnmc_m11 N} | {xm12 irnmc_m12 FN}}
        {{xm7m8 irnmc_m7m8 N} | {xm10m9 irnmc_m10m9 FN}}
    }
}
