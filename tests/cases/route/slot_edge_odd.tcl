# Outp lane from the middle of mn2

source [file join [file dirname [info script]] clean.tcl]
dict set table outp lanes a slot {mn2 middle -3}
