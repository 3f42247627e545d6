# Amplifier layout: repeat, extraction and port nets

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source benches/studies/compose.tcl
source tests/nets.tcl

foreach path {build/mag/irnmc.mag build/mag/irnmc_core.block build/irnmc/irnmc.layout build/spice/irnmc.spice build/irnmc/sizes.tcl} {
    if {![file isfile $path]} {
        test::check "built $path" 0 "run make first"
        test::summary
        exit 1
    }
}

# Run the layout twice in a scratch folder
puts "top layout: two runs in a row"
set second [layout_twice build/tests/top_repeat irnmc build/spice/irnmc.spice \
    {design/irnmc/floorplan_core.tcl design/irnmc/floorplan.tcl} design/irnmc/routes.tcl]
test::check "the built cell is the same" [expr {$second ne {} && $second eq [cell_lines build/mag/irnmc.mag]}]

# Extract the amplifier
puts "top layout: signoff extract signoff/irnmc.toml irnmc"
lassign [test::run signoff extract signoff/irnmc.toml irnmc] status output
test::check "amplifier extracts" [expr {$status == 0 && [file isfile build/extracted/irnmc.spice]}] $output

set nets {out n1 n2 vdd vss ibias inp inn}
if {[catch {
    set extracted_text [test::slurp build/extracted/irnmc.spice]
    lassign [compose::block [compose::blocks $extracted_text] irnmc "the extraction"] -> extracted_lines
    set extracted [net_devices $extracted_lines $nets]
    set blocks [compose::blocks [test::slurp build/spice/irnmc.spice]]
    set expected [net_devices [flatten $blocks irnmc] $nets]
} message]} {
    test::check "extracted and schematic nets read" 0 $message
    set extracted {}
    set expected {}
}
foreach net $nets {
    set got [expr {[dict exists $extracted $net] ? [dict get $extracted $net] : {}}]
    set want [expr {[dict exists $expected $net] ? [dict get $expected $net] : {}}]
    test::check "extracted $net joins its ports and nothing else" [expr {$want ne {} && $got eq $want}] \
        "[llength $got] terminals extracted, [llength $want] in the schematic"
}
test::summary
