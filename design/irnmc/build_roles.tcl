# Build amplifier role cells

source [file join $kemrak::root design irnmc roles.tcl]
source [file join $kemrak::root design irnmc predict.tcl]
lassign $::argv outdir sizes_path
if {$outdir eq {} || $sizes_path eq {}} {
    error "roles: usage: build_roles.tcl OUTDIR SIZES CELL ..."
}

# Read the planned cells
if {[catch {dict get [irnmc::read_sizes $sizes_path] cells} planned]} {
    error "roles: $planned"
}

# Build each asked cell from its plan
foreach cell [lrange $::argv 2 end] {
    if {$cell ni $roles} {
        error "roles: $cell is not a role cell of the amplifier"
    }
    if {![dict exists $planned $cell]} {
        error "roles: $sizes_path plans no cell $cell"
    }
    lassign [dict get $planned $cell] family params
    puts "roles: $cell ($family)"
    kemrak::build $family $params $outdir
}
