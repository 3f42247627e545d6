# Cells built only for the structure check's tests

# A 1:1 mirror as a row: dummy, diode-connected input, output, dummy
set structure_cells {
    structure_diode_row {row {name structure_diode_row device nfet_01v8 w 1 l 0.5 devices {
        {name in drain in gate in source s fingers 1}
        {name out drain out gate in source s fingers 1}} order {in out}}}
}

lassign $::argv outdir
if {$outdir eq {}} {
    error "structure_cells: usage: structure_cells.tcl OUTDIR"
}
dict for {cell entry} $structure_cells {
    lassign $entry family params
    puts "structure_cells: $cell ($family)"
    kemrak::build $family $params $outdir
}
