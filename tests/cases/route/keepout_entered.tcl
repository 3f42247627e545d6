# Outp lane across the shield

source [file join [file dirname [info script]] clean.tcl]
dict set table outp lanes a slot 4
