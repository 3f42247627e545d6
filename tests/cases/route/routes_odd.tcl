# Inp routes with a key and no value

source [file join [file dirname [info script]] clean.tcl]
dict set table inp [concat [dict get $table inp] runs]
