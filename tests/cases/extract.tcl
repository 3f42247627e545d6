# Extract one built cell with Magic

lassign $::argv library work cell
if {$library eq {} || $work eq {} || $cell eq {}} {
    error "extract: usage: extract.tcl LIBRARY WORK CELL"
}
if {![file isfile [file join $library $cell.mag]]} {
    error "extract: no layout $cell in $library"
}
file mkdir $work
addpath $library
load $cell
select top cell
extract path $work
extract all
puts "extract: wrote [file join $work $cell.ext]"
