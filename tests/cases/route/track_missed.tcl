# Inp lane off the gate track

source [file join [file dirname [info script]] clean.tcl]
dict set table inp lanes a slot 0
