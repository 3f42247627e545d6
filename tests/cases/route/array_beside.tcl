# Clean table beside a MiM array placed as a block above the load, the metal3
# spacing from every lane

source [file join [file dirname [info script]] clean.tcl]
dict set placed xcaps {
    cell caps orientation N kind n row 0 block 1
    outline {2400 7000 9000 12000}
    ports {} tracks {} metal2 {} ring {} lower {}
}
set keepouts [concat $keepouts [kemrak::route::block_keepouts $placed]]
