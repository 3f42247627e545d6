# Block routing plans

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
namespace eval kemrak {}
foreach part {tech/sky130.tcl lib/check.tcl lib/place.tcl lib/route.tcl} {
    source [file join $test::root $part]
}
set cases tests/cases/route
source $cases/placed.tcl

# Plan one case's table over its own copy of the block
# A case file sets the table and may change the block or its keep-outs.
proc plan_case {name} {
    foreach variable {placed connections ports keepouts} {
        set $variable [set ::$variable]
    }
    source [file join $::cases $name.tcl]
    return [kemrak::route::plan $placed $table $connections $ports $keepouts]
}

# Planned shape by its description, or nothing
proc shape {routed what} {
    foreach shape [dict get $routed shapes] {
        if {[lindex $shape 3] eq $what} {
            return $shape
        }
    }
    return {}
}

# Compare one planned shape with a hand box
proc check_box {routed what layer box} {
    set shape [shape $routed $what]
    test::check "route clean $what" [expr {$shape ne {} && [lindex $shape 0] eq $layer && [lindex $shape 2] eq $box}] \
        "found '$shape', not $layer $box"
}

# Shapes off the drawing grid
proc off_grid {routed} {
    set grid $kemrak::tech::grid
    set result {}
    foreach shape [dict get $routed shapes] {
        foreach value [lindex $shape 2] {
            if {$value % $grid} {
                lappend result "[lindex $shape 3] at [lindex $shape 2]"
                break
            }
        }
    }
    return $result
}

puts "route: clean table"
if {[catch {plan_case clean} routed]} {
    test::check "route clean plans" 0 $routed
    set routed {shapes {} labels {} lanes {}}
} else {
    test::check "route clean plans" 1
}

# Check shapes worked out by hand
# Lane a of outn runs from the mn1 drain track (y 2.08) to the mp a track
# (y 5.56) in slot -3, 0.2 um past each via centre.
check_box $routed "lane a of outn" metal3 {-2055 1880 -1725 5760}
check_box $routed "via2 of lane a of outn on mp a" via2 {-2030 5420 -1750 5700}
lassign [lindex [shape $routed "via2 of lane a of outn on mp a"] 2] x1 y1 x2 y2
set centre [expr {$x1 eq {} ? {} : [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]}]
test::check "route clean via2 centre on the mp a track" [expr {$centre eq {-1890 5560}}] "centre '$centre'"
check_box $routed "run of tail from lane a to lane b" metal4 {-1425 995 1425 1325}
check_box $routed "outp port stub" metal2 {1725 7500 2055 8710}
check_box $routed "vss port stub" metal2 {-3315 -1380 -2985 -170}
set labels [dict get $routed labels]
test::check "route clean outp label past the top" [expr {[list outp {1725 8010 2055 8710} metal2] in $labels}] $labels
test::check "route clean vss label past the bottom" [expr {[list vss {-3315 -1380 -2985 -680} metal2] in $labels}] $labels

# Check every ring carries a stack
foreach {instance net} {mn1 vss mn2 vss mp vdd frame vss} {
    set stacks [lsearch -all -glob [lmap shape [dict get $routed shapes] {lindex $shape 3}] "stack of * of $net on the ring of $instance"]
    test::check "route clean stack on the ring of $instance" [expr {[llength $stacks] > 0}] "no stack of $net"
}
set off [off_grid $routed]
test::check "route clean on the grid" [expr {[llength $off] == 0}] [join $off {; }]

# Tables that must stop, each with the names its message must hold
# Slots lie 0.63 um apart and lanes are 0.33 um wide, so lanes in neighbouring
# slots are exactly 0.3 um apart and can never be too close. Lanes closer than
# the metal3 spacing only happen in one slot, one above the other.
set stops {
    lanes_overlap           {outn vdd metal3 overlaps}
    lanes_close             {inp outn metal3 comes}
    runs_close              {inp tail metal4 comes}
    stub_close              {outp inn mn2 metal2 comes}
    track_missed            {inp mn1 g track}
    track_end               {outp mn2 d track}
    schematic_port_unrouted {outn mp a}
    block_port_unrouted     {inn port}
    ring_unstacked          {vss mn2 ring}
    frame_untied            {frame ring}
    keepout_entered         {outp shield}
    array_crossed           {outp xcaps outline}
    block_wiring_close      {inp x1 xsub metal3 0.205}
    run_above_zero          {tail mn1 top pitches}
    port_layer_odd          {outp metal3}
    slot_edge_odd           {outp middle}
    stub_keepout            {vss pad}
    join_other_net          {inp inn mn2 g}
    table_odd               {table}
    routes_odd              {inp}
    lane_no_slot            {inp slot}
    joins_odd               {inp joins}
    slot_fraction           {inp slot}
    slot_octal              {tail 010}
    run_unknown_lane        {tail c}
    run_at_odd              {tail mn1}
    run_at_port_none        {outn port}
    port_side_unknown       {inp west}
}
puts "route: [expr {[llength $stops] / 2}] tables that must stop"
foreach {name words} $stops {
    if {![catch {plan_case $name} result]} {
        set detail "planned without a stop"
        if {$name eq "slot_octal"} {
            append detail ", lane c of tail at [dict get $result lanes tail c]"
        }
        test::check "route $name" 0 $detail
        continue
    }
    set missing {}
    foreach word $words {
        if {![regexp "(^|\[^A-Za-z0-9_\])[string map {. \\.} $word](\[^A-Za-z0-9_\]|$)" $result]} {
            lappend missing $word
        }
    }
    test::check "route $name" [expr {[string match "route: *" $result] && [llength $missing] == 0}] \
        "'$result' does not name [join $missing {, }]"
}

# Plan beside a block that is not crossed
puts "route: clean table beside a MiM array"
test::check "route array_beside" [expr {![catch {plan_case array_beside} result]}] $result

# Run above a cell, and a port on metal4
# mn1's top lies at 3.6 um, so two pitches above it is 4.86 um.
puts "route: run above a cell, port on metal4"
if {[catch {plan_case run_above} routed]} {
    test::check "route run_above plans" 0 $routed
} else {
    check_box $routed "run of tail from lane a to lane b" metal4 {-1425 4695 1425 5025}
    check_box $routed "via3 of the outp port" via3 {1730 7525 2050 7845}
    check_box $routed "outp port stub" metal4 {1725 7500 2055 8710}
    set labels [dict get $routed labels]
    test::check "route run_above outp label on metal4" [expr {[list outp {1725 8010 2055 8710} metal4] in $labels}] $labels
}

# Run at the port's height: the block's bottom lies at -0.68 um and the
# port's via 0.325 um above it, at -0.355 um, where the run meets the stub
puts "route: run at the port's height"
if {[catch {plan_case run_at_port} routed]} {
    test::check "route run_at_port plans" 0 $routed
} else {
    check_box $routed "run of vss from lane a to lane b" metal4 {-3315 -520 3315 -190}
    check_box $routed "vss port stub" metal4 {-3315 -1380 -2985 -170}
}

# A slot from a cell's edge: mn2's right edge at 3.4 um is nearest slot 5,
# so three slots left of it is slot 2, at 1.26 um
puts "route: slot from a cell's edge"
if {[catch {plan_case slot_from_edge} routed]} {
    test::check "route slot_from_edge plans" 0 $routed
} else {
    set box [dict get $routed lanes outp a]
    test::check "route slot_from_edge lane at 1.26 um" [expr {([lindex $box 0] + [lindex $box 2]) / 2 == 1260}] $box
}

# Plan over a track of odd height
puts "route: track 0.325 um tall"
if {[catch {plan_case track_odd_height} routed]} {
    test::check "route track_odd_height" 0 $routed
} else {
    set off [off_grid $routed]
    test::check "route track_odd_height" [expr {[llength $off] == 0}] [join $off {; }]
}
test::summary
