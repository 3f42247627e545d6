# Inp run at the gate track, 0.13 um above the tail run

source [file join [file dirname [info script]] clean.tcl]
dict set table inp lanes b {slot 0}
dict set table inp runs {{from a to b at {mn1 g}}}
