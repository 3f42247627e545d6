# Outp port on metal3

source [file join [file dirname [info script]] clean.tcl]
dict set table outp port layer metal3
