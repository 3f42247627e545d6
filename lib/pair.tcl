# Split input pair

namespace eval kemrak::pair {
    # Halves, each with its gate and drain; every source is on tail
    variable halves {
        ap {gate inp drain dap}
        an {gate inn drain dan}
        bp {gate inp drain dbp}
        bn {gate inn drain dbn}
    }
    variable ports {inp inn dap dan dbp dbn tail body}
}

# Check the parameters and plan the first row
proc kemrak::pair::plan {params} {
    variable halves
    variable ports
    set family pair
    kemrak::check::keys $family $params {name device w l fingers} {}
    set name [kemrak::check::cell $family name [dict get $params name]]

    # One count for every half, or one for the a halves and one for the b halves
    set counts [dict get $params fingers]
    if {[llength $counts] ni {1 2}} {
        error "$family: parameter fingers: '$counts' is neither one count nor two"
    }
    set counts [lmap count $counts {kemrak::check::count $family fingers $count 1}]
    lassign $counts fingers other
    if {$other ne {} && $other != $fingers} {
        error "$family: parameter fingers: the a halves have $fingers fingers and the b halves $other; the halves of a split input must be equal"
    }
    if {$fingers % 4 != 0} {
        error "$family: parameter fingers: $fingers fingers per half can't be placed in common centroid, which puts an even number of each half's fingers in each of the two rows, so a multiple of 4"
    }

    # First row: a left half, then its mirror image with inp and inn swapped
    set units [expr {$fingers / 4}]
    set left {}
    for {set i 0} {$i < 2 * $units} {incr i} {
        set group [expr {$i % 2 ? "b" : "a"}]
        set side [expr {$i % 4 in {0 3} ? "p" : "n"}]
        lappend left $group$side
    }
    set right [lmap half [lreverse $left] {string map {p n n p} $half}]
    set order {}
    foreach half [concat $left $right] {
        lappend order $half $half
    }

    # Devices of the first row
    set devices {}
    dict for {half nets} $halves {
        lappend devices [dict create name $half drain [dict get $nets drain] gate [dict get $nets gate] \
            source tail fingers [expr {$fingers / 2}]]
    }
    return [kemrak::row::plan [dict create name $name device [dict get $params device] \
        w [dict get $params w] l [dict get $params l] devices $devices order $order ports $ports] $family]
}

# Draw the two rows, join them, ring them
# The second row is the first turned by 180 degrees about the array's centre,
# so every finger has its twin point-mirrored and all four halves share one
# centroid. The rows face each other with their diffusion tracks, and metal1
# straps on the right join each net's two tracks.
proc kemrak::pair::draw {plan entry} {
    set rule kemrak::tech::rule
    set first [kemrak::row::draw_strip $plan $entry]
    lassign [dict get $first box] x1 y1 x2 y2
    set gap [expr {max([$rule m1_space], [$rule m2_space])}]
    set turn_x [expr {$x1 + $x2}]
    set turn_y [expr {2 * $y2 + $gap}]
    kemrak::draw::turn [expr {$turn_x / 2.0}] [expr {$turn_y / 2.0}]
    kemrak::row::draw_strip $plan $entry
    kemrak::draw::unturn

    # Straps, one for each net, right of both rows
    set via [$rule via1]
    set via_half [expr {$via / 2}]
    set track [dict get $first track]
    set strip_right [lindex [dict get $first strip] 1]
    set pitch [expr {$via + [$rule m1_space]}]
    set x [expr {$x2 + [$rule m1_space] + $via_half}]
    set tracks [dict merge [dict get $first tracks top] [dict get $first tracks bottom]]
    foreach net [dict get $plan ports] {
        if {$net eq [dict get $plan body]} {
            continue
        }
        set y [dict get $tracks $net]
        set twin [expr {$turn_y - $y}]
        foreach level [list $y $twin] {
            kemrak::draw::rect metal2 $strip_right [expr {$level - $track / 2}] \
                [expr {$x + $via_half + [$rule m2_via1_end]}] [expr {$level + $track / 2}]
            kemrak::draw::rect via1 [expr {$x - $via_half}] [expr {$level - $via_half}] \
                [expr {$x + $via_half}] [expr {$level + $via_half}]
        }
        kemrak::draw::rect metal1 [expr {$x - $via_half}] [expr {min($y, $twin) - $via_half - [$rule m1_via1_end]}] \
            [expr {$x + $via_half}] [expr {max($y, $twin) + $via_half + [$rule m1_via1_end]}]
        set last [expr {$x + $via_half}]
        set x [expr {$x + $pitch}]
    }

    # Ring around both rows and the straps
    set clearance [$rule diff_tap_space]
    set kind [expr {[dict get $entry tap] eq "psd" ? "p" : "n"}]
    set ring [kemrak::ring::draw $kind [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
        [expr {$last + $clearance}] [expr {$turn_y - $y1 + $clearance}]]

    # Ports on the first row's tracks
    foreach net [dict get $plan ports] {
        if {$net eq [dict get $plan body]} {
            kemrak::draw::port $net metal1 {*}[dict get $ring label]
        } else {
            kemrak::draw::port $net metal2 {*}[dict get $first labels $net]
        }
    }
}

# Schematic devices: the first row's fingers, the second row's, four dummies
proc kemrak::pair::schematic_devices {plan} {
    set both $plan
    dict set both order [concat [dict get $plan order] [lreverse [dict get $plan order]]]
    set devices [lrange [kemrak::row::schematic_devices $both] 0 end-2]
    set dummies [lrange [kemrak::row::schematic_devices $plan] end-1 end]
    set index 0
    foreach row {1 2} {
        foreach dummy $dummies {
            dict set dummy name D[incr index]
            lappend devices $dummy
        }
    }
    return $devices
}

# Draw the pair and write its views
proc kemrak::pair::build {params outdir} {
    kemrak::row::make [plan $params] kemrak::pair::draw kemrak::pair::schematic_devices $outdir
}
