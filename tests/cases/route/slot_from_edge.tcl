# Outp lane three slots left of the slot nearest mn2's right edge

source [file join [file dirname [info script]] clean.tcl]
dict set table outp lanes a slot {mn2 right -3}
