# Build showcase cells

source [file join $kemrak::root cells table.tcl]
lassign $::argv outdir
if {$outdir eq {}} {
    error "build: usage: build.tcl OUTDIR CELL ..."
}
foreach cell [lrange $::argv 1 end] {
    if {![dict exists $table $cell]} {
        error "build: no cell named $cell in cells/"
    }
    lassign [dict get $table $cell] family params
    puts "build: $cell ($family)"
    kemrak::build $family $params $outdir
}
