# Clean table beside a pad under the block's left corner

source [file join [file dirname [info script]] clean.tcl]
lappend keepouts pad {-3400 -1600 -2800 -900}
