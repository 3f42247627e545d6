# Inn without its port

source [file join [file dirname [info script]] clean.tcl]
dict unset table inn port
