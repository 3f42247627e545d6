# GDS of one built cell

if {$::argc != 2} {
    error "write_gds: usage: write_gds.tcl CELL.mag OUTPUT.gds"
}
lassign $::argv source target

# Load the cell
# Magic's load makes a new empty cell when the file is missing, so the file is
# looked for first to avoid writing an empty GDS.
if {![file isfile $source]} {
    error "write_gds: no layout $source"
}
set cell [file rootname [file tail $source]]
puts "write_gds: loading $source"
addpath [file dirname [file normalize $source]]
load $cell -silent

# Refuse a cell with nothing drawn
select top cell
select area
set layers [lindex [what -list] 0]
set instances [lindex [what -list] 2]
select clear
if {[llength $layers] == 0 && [llength $instances] == 0} {
    error "write_gds: $cell has nothing drawn"
}

# Write the stream
file mkdir [file dirname $target]
file delete -force $target
gds write $target
if {![file isfile $target] || [file size $target] == 0} {
    error "write_gds: Magic wrote no $target"
}
puts "write_gds: wrote $target ([file size $target] bytes)"
