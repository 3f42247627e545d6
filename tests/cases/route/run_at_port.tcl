# Supply run at the height of its metal4 port

source [file join [file dirname [info script]] clean.tcl]
dict set table vss runs {{from a to b at port}}
dict set table vss port layer metal4
