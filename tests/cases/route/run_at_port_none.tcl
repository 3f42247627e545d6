# Run at the port's height on a net without a port

source [file join [file dirname [info script]] clean.tcl]
dict set table outn lanes b {slot -6}
dict set table outn runs {{from a to b at port}}
