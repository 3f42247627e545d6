# First stage layout: repeat, extraction and n1 wiring

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source design/irnmc/allowances.tcl
source tests/nets.tcl

foreach path {build/mag/irnmc_core.mag build/irnmc/irnmc_core.layout build/spice/irnmc_core.spice build/irnmc/sizes.tcl} {
    if {![file isfile $path]} {
        test::check "built $path" 0 "run make first"
        test::summary
        exit 1
    }
}

# Run the layout twice in a scratch folder
puts "core layout: two runs in a row"
layout_twice build/tests/core_repeat irnmc_core build/spice/irnmc_core.spice \
    design/irnmc/floorplan_core.tcl design/irnmc/routes_core.tcl

# Extract the core and read each net's devices, rc pieces joined
puts "core layout: signoff extract signoff/irnmc.toml irnmc_core"
lassign [test::run signoff extract signoff/irnmc.toml irnmc_core] status output
test::check "core extracts" [expr {$status == 0 && [file isfile build/extracted/irnmc_core.spice]}] $output

set nets {n1 inp inn tail vss vdd}
if {[catch {
    set extracted_text [test::slurp build/extracted/irnmc_core.spice]
    lassign [compose::block [compose::blocks $extracted_text] irnmc_core "the extraction"] -> extracted_lines
    set extracted [net_devices $extracted_lines $nets]
    set expected [net_devices [flatten [compose::blocks [test::slurp build/spice/irnmc_core.spice]] irnmc_core] $nets]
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

# Area and perimeter of the union of boxes, nm2 and nm
proc union_figures {boxes} {
    set xs [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 0] [lindex $box 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 1] [lindex $box 3]}]]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    array set covered {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        for {set i [lsearch -exact $xs $x1]} {[lindex $xs $i] < $x2} {incr i} {
            for {set j [lsearch -exact $ys $y1]} {[lindex $ys $j] < $y2} {incr j} {
                set covered($i,$j) 1
            }
        }
    }
    set area 0
    set perimeter 0
    foreach key [array names covered] {
        lassign [split $key ,] i j
        set width [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        set height [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
        incr area [expr {$width * $height}]
        foreach {di dj side} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
            if {![info exists covered([expr {$i + $di}],[expr {$j + $dj}])]} {
                incr perimeter $side
            }
        }
    }
    return [list $area $perimeter]
}

# n1 wiring capacitance by hand from the drawn lengths
# Area and fringe capacitance to substrate of each layer, aF/um2 and aF/um,
# as the kit's Magic technology file gives them (defaultareacap and
# defaultperimeter); couplings to other nets are taken as to ground. The
# cells' drain columns count too, as local interconnect and metal1.
set kit {li {36.99 40.70} metal1 {25.78 40.57} metal2 {17.5 37.76} metal3 {12.37 40.99} metal4 {8.42 36.68}}
set summary [test::slurp build/irnmc/irnmc_core.layout]
set layers {}
foreach shape [dict get $summary nets n1] {
    lassign $shape layer box
    dict lappend layers $layer $box
}
set hand 0.0
foreach layer [dict keys $kit] {
    if {![dict exists $layers $layer]} {
        test::check "n1 has $layer in the layout summary" 0
        continue
    }
    lassign [union_figures [dict get $layers $layer]] area perimeter
    lassign [dict get $kit $layer] per_area per_length
    set part [expr {$per_area * $area / 1e6 + $per_length * $perimeter / 1e3}]
    puts [format "core layout: n1 %-6s %8.2f um2 %8.2f um %6.2f fF" $layer [expr {$area / 1e6}] [expr {$perimeter / 1e3}] [expr {$part / 1e3}]]
    set hand [expr {$hand + $part}]
}
set hand [expr {$hand * 1e-18}]
set read 0.0
foreach line $extracted_lines {
    set parts [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^c} [lindex $parts 0]]} continue
    set ends [lmap piece [lrange $parts 1 2] {allowances::base $piece}]
    if {[llength [lsearch -all $ends n1]] == 1} {
        set read [expr {$read + [allowances::farads [lindex $parts 3]]}]
    }
}
puts [format "core layout: n1 wiring %.2f fF by hand, %.2f fF extracted" [expr {$hand * 1e15}] [expr {$read * 1e15}]]
test::check "n1 wiring within a factor of 1.5 of the hand sum" \
    [expr {$hand > 0 && $read > 0 && $read / $hand < 1.5 && $hand / $read < 1.5}] \
    [format "hand %.2f fF, extracted %.2f fF" [expr {$hand * 1e15}] [expr {$read * 1e15}]]
test::summary
