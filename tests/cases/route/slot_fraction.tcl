# Inp lane in slot -1.5

source [file join [file dirname [info script]] clean.tcl]
dict set table inp lanes a slot -1.5
