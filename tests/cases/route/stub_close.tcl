# Outp port leaving on the right at the height of the mn2 drain track

source [file join [file dirname [info script]] clean.tcl]
dict set table outp port {side right lane a at {mn2 d}}
