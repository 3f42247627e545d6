# Inp lane without a slot

source [file join [file dirname [info script]] clean.tcl]
dict unset table inp lanes a slot
