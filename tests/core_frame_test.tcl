# First stage between two stand-in cells

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
set cases tests/cases/core_frame
set folder build/tests/core_frame

foreach path {build/mag/irnmc_core.mag build/mag/irnmc_core.block build/spice/irnmc_core.spice} {
    if {![file isfile $path]} {
        test::check "built $path" 0 "run make first"
        test::summary
        exit 1
    }
}
file delete -force $folder
file mkdir [file join $folder mag]

# Build the stand-ins and netlist them
puts "core frame: stand-in cells"
lassign [test::run lib/magic.sh $cases/standins.tcl $folder] status output
test::check "stand-in cells build" [expr {$status == 0}] $output
set parts [list [test::slurp $cases/top.spice] [test::slurp build/spice/irnmc_core.spice]]
foreach cell {standin_n standin_p} {
    lassign [test::run lib/netlist.sh [file join $folder xschem $cell.sch] [file join $folder $cell.spice]] status output
    test::check "$cell netlists" [expr {$status == 0}] $output
    if {$status == 0} {
        lappend parts [test::slurp [file join $folder $cell.spice]]
    }
}
set text [join [lmap part $parts {regsub -all -line {^\.end\s*$} $part {}}] \n]
set channel [open [file join $folder core_frame.spice] w]
puts $channel "$text\n.end"
close $channel

# Place the core between them and route a lane to each of its ports
puts "core frame: place and route"
foreach name {irnmc_core.mag irnmc_core.block} {
    file copy -force [file join build mag $name] [file join $folder mag $name]
}
lassign [test::run lib/magic.sh $cases/place_route.tcl $folder [file join $folder core_frame.spice]] status output
test::check "core placed between the stand-ins and routed" [expr {$status == 0}] $output

# Sign off DRC and LVS of the whole
puts "core frame: signoff run $cases/frame.toml --only drc,lvs"
lassign [test::run signoff run $cases/frame.toml --only drc,lvs] status output
foreach check {drc lvs} {
    test::check "core frame clean in $check" [regexp -line "^PASS +$check " $output] $output
}
test::summary
