# Vss lanes that leave the frame out

source [file join [file dirname [info script]] clean.tcl]
dict set table vss lanes a joins {mn1 body}
dict set table vss lanes b joins {mn2 body}
