# Tail run no pitch above the pair's left half

source [file join [file dirname [info script]] clean.tcl]
dict set table tail runs {{from a to b at {mn1 top 0}}}
