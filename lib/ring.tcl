# Guard ring

namespace eval kemrak::ring {}

# Draw a closed tap ring whose inner edge is the given box
proc kemrak::ring::draw {kind x1 y1 x2 y2} {
    set rule kemrak::tech::rule
    set entry [dict get $kemrak::tech::rings $kind]
    set licon [$rule licon]
    set tap_width [expr {$licon + 2 * [$rule tap_licon_end]}]
    set li_grow [$rule li_licon_end]
    set m1_grow [$rule m1_mcon_end]

    # Sides as boxes of the tap
    set outer [list [expr {$x1 - $tap_width}] [expr {$y1 - $tap_width}] [expr {$x2 + $tap_width}] [expr {$y2 + $tap_width}]]
    lassign $outer ox1 oy1 ox2 oy2
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]

    # Contact strips along the centre line, overlapping at the corners
    set half [expr {$licon / 2}]
    set inset [expr {$tap_width / 2}]
    set lx [expr {$ox1 + $inset}]
    set ly [expr {$oy1 + $inset}]
    set hx [expr {$ox2 - $inset}]
    set hy [expr {$oy2 - $inset}]
    set strips [list \
        [list [expr {$lx - $half}] [expr {$ly - $half}] [expr {$hx + $half}] [expr {$ly + $half}]] \
        [list [expr {$lx - $half}] [expr {$hy - $half}] [expr {$hx + $half}] [expr {$hy + $half}]] \
        [list [expr {$lx - $half}] [expr {$ly - $half}] [expr {$lx + $half}] [expr {$hy + $half}]] \
        [list [expr {$hx - $half}] [expr {$ly - $half}] [expr {$hx + $half}] [expr {$hy + $half}]]]

    # Tap, li1 and metal1
    foreach side $sides strip $strips {
        kemrak::draw::rect [dict get $entry tap] {*}$side
        lassign $strip cx1 cy1 cx2 cy2
        kemrak::draw::rect locali [expr {$cx1 - $li_grow}] [expr {$cy1 - $li_grow}] [expr {$cx2 + $li_grow}] [expr {$cy2 + $li_grow}]
        kemrak::draw::rect metal1 [expr {$cx1 - $m1_grow}] [expr {$cy1 - $m1_grow}] [expr {$cx2 + $m1_grow}] [expr {$cy2 + $m1_grow}]
    }

    # Contacts on top, the tap's in groups
    # Every tap contact becomes a node of the body net when the cell is
    # extracted with resistance, so they are kept to short groups.
    foreach strip $strips {
        lassign $strip cx1 cy1 cx2 cy2
        if {$cx2 - $cx1 > $cy2 - $cy1} {
            foreach group [groups $cx1 $cx2] {
                lassign $group start end
                kemrak::draw::rect [dict get $entry tap_contact] $start $cy1 $end $cy2
            }
        } else {
            foreach group [groups $cy1 $cy2] {
                lassign $group start end
                kemrak::draw::rect [dict get $entry tap_contact] $cx1 $start $cx2 $end
            }
        }
        kemrak::draw::rect mcon {*}$strip
    }

    # Well over the ring and all it holds
    if {[dict get $entry well] ne {}} {
        set grow [$rule nwell_enclosure]
        kemrak::draw::rect [dict get $entry well] [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]
    }

    # Label on the bottom strap
    set label [list [expr {$lx - $half - $m1_grow}] [expr {$ly - $half - $m1_grow}] \
        [expr {$hx + $half + $m1_grow}] [expr {$ly + $half + $m1_grow}]]
    return [dict create outer $outer label $label]
}

# Contact groups along a strip from low to high, as start and end pairs
# The first group begins at low and the last ends at high, so every corner
# has contacts, and no two neighbouring groups lie more than the pitch apart.
proc kemrak::ring::groups {low high} {
    set grid $kemrak::tech::grid
    set pitch [kemrak::tech::rule ring_contact_pitch]
    set length [kemrak::tech::rule ring_contact_length]

    # One group over a strip too short for two
    set travel [expr {$high - $low - $length}]
    if {$travel < $length + [kemrak::tech::rule licon_space]} {
        return [list [list $low $high]]
    }

    # Starts on the grid, spread evenly between the two ends
    set count [expr {($travel + $pitch - 1) / $pitch}]
    set steps [expr {$travel / $grid}]
    set result {}
    for {set i 0} {$i <= $count} {incr i} {
        set start [expr {$low + $grid * ($i * $steps / $count)}]
        lappend result [list $start [expr {$start + $length}]]
    }
    return $result
}

# Check the parameters of a standalone ring
proc kemrak::ring::plan {params} {
    set family ring
    kemrak::check::keys $family $params {name kind width height} {}
    set plan [dict create]
    dict set plan name [kemrak::check::cell $family name [dict get $params name]]
    set kind [dict get $params kind]
    if {![dict exists $kemrak::tech::rings $kind]} {
        error "$family: parameter kind: '$kind' is neither p nor n"
    }
    dict set plan kind $kind
    set minimum [expr {2 * [kemrak::tech::rule diff_tap_space]}]
    dict set plan width [kemrak::check::length $family width [dict get $params width] $minimum]
    dict set plan height [kemrak::check::length $family height [dict get $params height] $minimum]
    return $plan
}

# Draw a standalone ring and write its views
proc kemrak::ring::build {params outdir} {
    set plan [plan $params]
    set cell [dict get $plan name]
    kemrak::draw::start $cell
    set ring [draw [dict get $plan kind] 0 0 [dict get $plan width] [dict get $plan height]]
    kemrak::draw::port tap metal1 {*}[dict get $ring label]
    kemrak::write_views $cell $outdir {tap} {}
}
