# Build one refusal case

source [file join $kemrak::root tests cases refusals.tcl]
lassign $::argv outdir label
foreach {name family params words} $refusals {
    if {$name eq $label} {
        kemrak::build $family $params $outdir
        return
    }
}
foreach {name family params} $controls {
    if {$name eq $label} {
        kemrak::build $family $params $outdir
        return
    }
}
error "refuse: no case named $label"
