# Mirror rows on the schematics alone

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root

# Run the mirror bench on the schematic views at every corner
# The schematic lists one device for each finger, so it must meet the rows as
# the extracted layout does, at every corner.
puts "schematic: signoff sim signoff/primitives.toml mirror --schematic"
lassign [test::run signoff sim signoff/primitives.toml mirror --schematic] status output
puts $output
test::check "sim status" [expr {$status == 0}] "exit status $status"

# Read each row's line
foreach size {small medium large} {
    set row mirror_error_$size
    set line [lindex [regexp -inline -line "^row $row, .*\$" $output] 0]
    test::check "$row met on the schematic" [string match "row $row, met on the schematic: *" $line] \
        "line '$line'"
    test::check "$row at 21 corners" [string match "*; 21 values from *" $line] "line '$line'"
}
test::summary
