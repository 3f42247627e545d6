# Outp lane within 0.185 um of the drain track's end

source [file join [file dirname [info script]] clean.tcl]
dict set table outp lanes a slot 5
