# Inp port on no side

source [file join [file dirname [info script]] clean.tcl]
dict set table inp port side west
