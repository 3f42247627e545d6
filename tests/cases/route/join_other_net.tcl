# Inp lane joining the gate of mn2

source [file join [file dirname [info script]] clean.tcl]
dict set table inp lanes a joins {mn1 g mn2 g}
