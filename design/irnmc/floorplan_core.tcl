# First stage floorplan

# Rows from bottom to top, cells left to right: instance, cell, orientation
# The NMOS cascodes are turned over so that their n1 and y1 drain tracks lie
# at the bottom, away from the input pair.
set floorplan {
    cell irnmc_core
    frame 1
    rows {
        {{xm15m16 irnmc_m15m16 N}}
        {{xm13 irnmc_m13 S} {xm14 irnmc_m14 FS}}
        {{xinput irnmc_input N}}
        {{xm11 irnmc_m11 N} {xm12 irnmc_m12 FN}}
        {{xm7m8 irnmc_m7m8 N} {xm10m9 irnmc_m10m9 FN}}
    }
}
