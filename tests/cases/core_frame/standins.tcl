# Core frame case: stand-in cells

# NMOS stand-in below the core and PMOS stand-in above it, each with a
# track for every core port on its side
lassign $::argv outdir
kemrak::build row {name standin_n device nfet_01v8 w 1 l 1 devices {
    {name a drain tail gate inp source vss fingers 12}
    {name b drain ncas gate inn source vss fingers 12}
}} $outdir
kemrak::build row {name standin_p device pfet_01v8 w 1 l 1 devices {
    {name a drain n1 gate pcas source vdd fingers 8}
}} $outdir
