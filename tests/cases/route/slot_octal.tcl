# Tail lane c in slot 010, which Tcl reads as octal 8

source [file join [file dirname [info script]] clean.tcl]
dict set table tail lanes c {slot 010}
dict set table tail runs {{from a to b at {mn1 s}} {from b to c at {mn2 s}}}
