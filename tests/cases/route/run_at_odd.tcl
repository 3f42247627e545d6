# Tail run at an instance without a port

source [file join [file dirname [info script]] clean.tcl]
dict set table tail runs {{from a to b at {mn1}}}
