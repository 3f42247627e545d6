# Outn lane in the vdd lane's slot

source [file join [file dirname [info script]] clean.tcl]
dict set table outn lanes a slot -4
