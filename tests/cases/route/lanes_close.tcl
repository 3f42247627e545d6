# Outn lane in the inp lane's slot, just above it

source [file join [file dirname [info script]] clean.tcl]
dict set table outn lanes a slot -1
