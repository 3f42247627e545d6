# Guard ring contact groups

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
namespace eval kemrak {}
foreach part {tech/sky130.tcl lib/ring.tcl} {
    source [file join $test::root $part]
}
set grid $kemrak::tech::grid
set pitch [kemrak::tech::rule ring_contact_pitch]
set length [kemrak::tech::rule ring_contact_length]
set space [kemrak::tech::rule licon_space]

# Problems of one list of groups along a strip, or nothing
proc group_problems {groups low high} {
    global grid pitch length space
    set problems {}
    if {[lindex $groups 0 0] != $low} {
        lappend problems "first group starts at [lindex $groups 0 0]"
    }
    if {[lindex $groups end 1] != $high} {
        lappend problems "last group ends at [lindex $groups end 1]"
    }
    set last {}
    foreach group $groups {
        lassign $group start end
        if {$start % $grid || $end % $grid} {
            lappend problems "group $start $end is off the grid"
        }
        if {[llength $groups] > 1 && $end - $start != $length} {
            lappend problems "group $start $end is not $length long"
        }
        if {$last ne {}} {
            lassign $last previous_start previous_end
            if {$start - $previous_start > $pitch} {
                lappend problems "groups at $previous_start and $start are more than $pitch apart"
            }
            if {$start - $previous_end < $space} {
                lappend problems "groups end at $previous_end and start at $start, under $space apart"
            }
        }
        set last $group
    }
    return $problems
}

# Groups of strips short, at the pitch and long, some from below zero
puts "ring_contacts: groups along strips of 0.17 to 200 um"
foreach {low high} [list 0 170 0 500 0 850 0 [expr {2 * $length + $space}] \
        0 [expr {$pitch + $length}] 0 [expr {$pitch + $length + $grid}] \
        -290 23450 -415 40165 0 200000 -85 12345] {
    set groups [kemrak::ring::groups $low $high]
    set problems [group_problems $groups $low $high]
    test::check "strip $low to $high" [expr {[llength $problems] == 0}] [join $problems {; }]
}

# Contact rectangles of one layer in a .mag, in nm
# The kit's Magic lambda is 10 nm, and magscale divides it.
proc mag_rects {path layer} {
    set rects {}
    set inside 0
    set unit 10
    foreach line [split [test::slurp $path] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {10 * [lindex $line 1] / [lindex $line 2]}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend rects [lmap value [lrange $line 1 4] {expr {$value * $unit}}]
        }
    }
    return $rects
}

# Covered spans of the rectangles that lie on one line across the axis
proc covered {rects axis at} {
    set spans {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$axis eq "x" && $y1 <= $at && $at <= $y2} {
            lappend spans [list $x1 $x2]
        } elseif {$axis eq "y" && $x1 <= $at && $at <= $x2} {
            lappend spans [list $y1 $y2]
        }
    }
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span a b
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($b, [lindex $merged end 1])}]
        } else {
            lappend merged $span
        }
    }
    return $merged
}

# Built rings: contacts reach both ends of every side, gaps under the pitch
puts "ring_contacts: tap contacts of the six showcase rings in build/mag"
foreach {cell layer} {ring_p_small psubdiffcont ring_p_medium psubdiffcont ring_p_large psubdiffcont
        ring_n_small nsubdiffcont ring_n_medium nsubdiffcont ring_n_large nsubdiffcont} {
    set path build/mag/$cell.mag
    if {![file exists $path]} {
        test::check "$cell contacts" 0 "no $path (run make first)"
        continue
    }
    set rects [mag_rects $path $layer]
    if {![llength $rects]} {
        test::check "$cell contacts" 0 "no $layer in $path"
        continue
    }
    set x1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    set middle [expr {[kemrak::tech::rule licon] / 2}]
    set problems {}
    foreach {side axis at low high} [list bottom x [expr {$y1 + $middle}] $x1 $x2 \
            top x [expr {$y2 - $middle}] $x1 $x2 \
            left y [expr {$x1 + $middle}] $y1 $y2 \
            right y [expr {$x2 - $middle}] $y1 $y2] {
        set spans [covered $rects $axis $at]
        if {[lindex $spans 0 0] != $low || [lindex $spans end 1] != $high} {
            lappend problems "$side side's contacts span [lindex $spans 0 0] to [lindex $spans end 1], not $low to $high"
        }
        for {set i 1} {$i < [llength $spans]} {incr i} {
            set gap [expr {[lindex $spans $i 0] - [lindex $spans $i-1 1]}]
            if {$gap > $pitch - $length} {
                lappend problems "$side side has a gap of $gap nm"
            }
        }
    }
    test::check "$cell contacts" [expr {[llength $problems] == 0}] [join $problems {; }]
}
test::summary
