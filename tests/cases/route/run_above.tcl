# Tail run two pitches above the pair's left half, outp port on metal4

source [file join [file dirname [info script]] clean.tcl]
dict set table tail runs {{from a to b at {mn1 top 2}}}
dict set table outp port layer metal4
