# Table with a net name and no routes

source [file join [file dirname [info script]] clean.tcl]
append table " outn"
