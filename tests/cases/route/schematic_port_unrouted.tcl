# Load's a port left off the outn lane

source [file join [file dirname [info script]] clean.tcl]
dict set table outn lanes a joins {mn1 d}
