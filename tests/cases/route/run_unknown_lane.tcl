# Tail run to a lane the net lacks

source [file join [file dirname [info script]] clean.tcl]
dict set table tail runs {{from a to c at {mn1 s}}}
