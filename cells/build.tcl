# Build showcase cells

source [file join $kemrak::root cells primitives.tcl]
lassign $::argv outdir
if {$outdir eq {}} {
    error "build: usage: build.tcl OUTDIR CELL ..."
}
foreach cell [lrange $::argv 1 end] {
    if {![dict exists $primitives $cell]} {
        error "build: no showcase cell named $cell"
    }
    lassign [dict get $primitives $cell] family params
    puts "build: $cell ($family)"
    kemrak::build $family $params $outdir
}
