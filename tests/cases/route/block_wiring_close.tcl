# Lane inside a block placed left of the pair, 0.205 um from the inp lane

source [file join [file dirname [info script]] clean.tcl]
dict set placed xsub {
    cell sub orientation N kind m row 0 block 1
    outline {-1400 -600 -900 600}
    ports {} tracks {} metal2 {} ring {} lower {}
    wiring {{metal3 x1 {-1330 -500 -1000 500}}}
}
