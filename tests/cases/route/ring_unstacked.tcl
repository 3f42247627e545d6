# Vss lane b between the pair, off the ring of mn2

source [file join [file dirname [info script]] clean.tcl]
dict set table vss lanes b slot 0
