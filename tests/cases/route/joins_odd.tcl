# Inp joins with an instance and no port

source [file join [file dirname [info script]] clean.tcl]
dict set table inp lanes a joins {mn1 g mn1}
