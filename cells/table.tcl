# Cell table

set cells_folder [file dirname [file normalize [info script]]]
source [file join $cells_folder primitives.tcl]
source [file join $cells_folder extremes.tcl]
set table [dict merge $primitives $extremes]

# Print the cell names when run on its own
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    puts [dict keys $table]
}
