# General MOS row

namespace eval kemrak::row {}

# Check the parameters and resolve the finger order
# A primitive built on the row passes its own name, so messages name it.
proc kemrak::row::plan {params {family row}} {
    kemrak::check::keys $family $params {name device w l devices} {order ports body}
    set plan [dict create]
    dict set plan name [kemrak::check::cell $family name [dict get $params name]]
    set model [kemrak::check::model $family device [dict get $params device]]
    set entry [kemrak::tech::device $model]
    dict set plan device $model
    dict set plan w [kemrak::check::length $family w [dict get $params w] [dict get $entry wmin]]
    dict set plan l [kemrak::check::length $family l [dict get $params l] [dict get $entry lmin]]
    set body body
    if {[dict exists $params body]} {
        set body [kemrak::check::name $family body [dict get $params body]]
    }
    dict set plan body $body

    set resolved [check_devices $family [dict get $params devices] $body]
    dict set plan devices $resolved
    set order [check_order $family $params $resolved]
    dict set plan order $order
    dict set plan diffusion [orient $resolved $order]

    # Ports
    set nets {}
    foreach name $order {
        foreach terminal {drain gate source} {
            set net [dict get $resolved $name $terminal]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    lappend nets $body
    if {[dict exists $params ports]} {
        set ports [dict get $params ports]
        if {[lsort $ports] ne [lsort $nets]} {
            error "$family: parameter ports: '$ports' are not the nets '$nets'"
        }
    } else {
        set ports $nets
    }
    dict set plan ports $ports
    return $plan
}

# Check each device and its nets, keyed by name
proc kemrak::row::check_devices {family devices body} {
    if {[llength $devices] == 0} {
        error "$family: parameter devices: no device given"
    }
    set names {}
    set resolved {}
    foreach device $devices {
        kemrak::check::keys "$family device" $device {name drain gate source fingers} {}
        set name [kemrak::check::name $family devices [dict get $device name]]
        if {$name in $names} {
            error "$family: parameter devices: device $name given twice"
        }
        lappend names $name
        set nets {}
        foreach terminal {drain gate source} {
            set net [kemrak::check::name $family "$name $terminal" [dict get $device $terminal]]
            if {$net eq $body} {
                error "$family: parameter devices: $name $terminal is on the body net $body, which the row does not join"
            }
            dict set nets $terminal $net
        }
        dict set nets fingers [kemrak::check::count $family "$name fingers" [dict get $device fingers] 1]
        dict set resolved $name $nets
    }
    return $resolved
}

# Finger order, given or in device order, with every finger placed once
proc kemrak::row::check_order {family params resolved} {
    if {[dict exists $params order]} {
        set order [dict get $params order]
    } else {
        set order {}
        dict for {name device} $resolved {
            lappend order {*}[lrepeat [dict get $device fingers] $name]
        }
    }
    foreach name $order {
        if {![dict exists $resolved $name]} {
            error "$family: parameter order: no device named $name"
        }
    }
    dict for {name device} $resolved {
        set placed [llength [lsearch -all -exact $order $name]]
        if {$placed != [dict get $device fingers]} {
            error "$family: parameter order: $name has $placed fingers placed and [dict get $device fingers] asked"
        }
    }
    return $order
}

# Net of every diffusion, left to right, so that shared diffusions agree
proc kemrak::row::orient {devices order} {
    set result [orient_from $devices $order 0 {}]
    if {$result eq {}} {
        error "row: parameter order: neighbouring fingers '$order' can't share their diffusions"
    }
    return $result
}

proc kemrak::row::orient_from {devices order index nets} {
    if {$index == [llength $order]} {
        return $nets
    }
    set device [dict get $devices [lindex $order $index]]
    set drain [dict get $device drain]
    set source [dict get $device source]

    # Try source on the left first, so the row ends on sources where it can
    foreach {left right} [list $source $drain $drain $source] {
        if {$index > 0 && [lindex $nets end] ne $left} {
            continue
        }
        set trial $nets
        if {$index == 0} {
            lappend trial $left
        }
        lappend trial $right
        set result [orient_from $devices $order [expr {$index + 1}] $trial]
        if {$result ne {}} {
            return $result
        }
    }
    return {}
}

# Draw the row and write its views
proc kemrak::row::build {params outdir} {
    make [plan $params] kemrak::row::draw kemrak::row::schematic_devices $outdir
}

# Draw a planned cell with a drawing procedure and write its views
proc kemrak::row::make {plan drawing listing outdir} {
    set cell [dict get $plan name]
    set entry [kemrak::tech::device [dict get $plan device]]
    kemrak::draw::start $cell
    $drawing $plan $entry
    kemrak::write_views $cell $outdir [dict get $plan ports] [$listing $plan]
}

# Schematic devices, one for each finger in strip order, dummies last
# Each finger is its own instance of nf = 1, as Magic extracts it, because the
# kit's continuous models scale the corner shift of an instance by its total
# width, and one wide instance would simulate unlike its fingers.
proc kemrak::row::schematic_devices {plan} {
    set model [dict get $plan device]
    set w [expr {[dict get $plan w] / 1000.0}]
    set l [expr {[dict get $plan l] / 1000.0}]
    set body [dict get $plan body]
    set devices [dict get $plan devices]
    set result {}
    set counts [dict create]
    foreach name [dict get $plan order] {
        dict incr counts $name
        set device [dict get $devices $name]
        lappend result [dict create name M${name}_[dict get $counts $name] model $model \
            d [dict get $device drain] g [dict get $device gate] s [dict get $device source] b $body \
            w $w l $l nf 1]
    }
    set diffusion [dict get $plan diffusion]
    set index 0
    foreach net [list [lindex $diffusion 0] [lindex $diffusion end]] {
        lappend result [dict create name D[incr index] model $model d $net g $net s $net b $body \
            w $w l $l nf 1]
    }
    return $result
}

# Strip, its ring and its ports
proc kemrak::row::draw {plan entry} {
    set strip [draw_strip $plan $entry]

    # Ring around everything
    set clearance [kemrak::tech::rule diff_tap_space]
    lassign [dict get $strip box] x1 y1 x2 y2
    set kind [expr {[dict get $entry tap] eq "psd" ? "p" : "n"}]
    set ring [kemrak::ring::draw $kind [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
        [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]

    # Ports
    foreach net [dict get $plan ports] {
        if {$net eq [dict get $plan body]} {
            kemrak::draw::port $net metal1 {*}[dict get $ring label]
        } else {
            kemrak::draw::port $net metal2 {*}[dict get $strip labels $net]
        }
    }
}

# Geometry of the strip, its contacts and tracks
# Returns the box that a ring must enclose, the metal2 track of each net
# (labels: the top one where a net has two) and each track's centre line.
proc kemrak::row::draw_strip {plan entry} {
    set strip [strip_frame $plan]
    dict set strip low_poly [draw_channels $strip $entry]
    draw_diffusion_contacts $strip $entry
    dict set strip pads [draw_gate_contacts $strip]
    tie_dummies $strip
    set strip [dict merge $strip [plan_tracks $strip]]
    set labels [draw_tracks $strip]
    draw_columns $strip
    return [enclosure $strip $labels]
}

# Pitches, contact and gate centres, and the net of each
# Every later step of the strip reads its figures from this dictionary.
proc kemrak::row::strip_frame {plan} {
    set rule kemrak::tech::rule
    set w [dict get $plan w]
    set l [dict get $plan l]
    set devices [dict get $plan devices]
    set order [dict get $plan order]
    set diffusion [dict get $plan diffusion]
    set active [llength $order]
    set total [expr {$active + 2}]

    set licon [$rule licon]
    set half [expr {$licon / 2}]
    set gap [expr {2 * [$rule licon_gate_space] + $licon}]
    set pitch [expr {$l + $gap}]
    set end [expr {[$rule diff_licon_end] + $licon + [$rule licon_gate_space]}]
    set side [$rule diff_licon_side]
    set via [$rule via1]
    set via_half [expr {$via / 2}]
    set track [expr {$via + 2 * [$rule m2_via1_end]}]
    set track_pitch [expr {$track + [$rule m2_space]}]
    set column_half $via_half
    set m1_bottom [expr {$side - [$rule m1_mcon_end]}]

    # Contact and gate centres
    set contacts {}
    for {set k 0} {$k <= $total} {incr k} {
        lappend contacts [expr {$end - $gap / 2 + $k * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $total} {incr i} {
        lappend gates [expr {$end + $i * $pitch + $l / 2}]
    }
    set length [expr {2 * $end + $total * $l + ($total - 1) * $gap}]

    # Nets of contacts and gates
    set contact_nets [list [lindex $diffusion 0]]
    foreach net $diffusion {
        lappend contact_nets $net
    }
    lappend contact_nets [lindex $diffusion end]
    set gate_nets [list [lindex $diffusion 0]]
    foreach name $order {
        lappend gate_nets [dict get $devices $name gate]
    }
    lappend gate_nets [lindex $diffusion end]

    # Gate contact levels, staggered where pads would crowd
    set pad_width [expr {max($l, $licon + 2 * [$rule poly_licon_side])}]
    set stagger [expr {$pitch - $pad_width < [$rule poly_space]}]
    set levels {}
    for {set i 0} {$i < $total} {incr i} {
        lappend levels [expr {$stagger ? $i % 2 : 0}]
    }
    if {$stagger} {
        lset levels end [expr {1 - [lindex $levels end-1]}]
    }
    set pad_reach [expr {$half + [$rule poly_licon_end]}]
    set level_pitch [expr {2 * $pad_reach + [$rule poly_space] + [$rule gate_level_extra]}]
    set first_pad [expr {-([$rule polycont_diff_space] + $half + [$rule gate_contact_drop])}]
    set pad_centres [lmap level $levels {expr {$first_pad - $level * $level_pitch}}]

    return [dict create w $w l $l total $total half $half side $side \
        via_half $via_half track $track track_pitch $track_pitch column_half $column_half \
        m1_bottom $m1_bottom contacts $contacts gates $gates length $length \
        contact_nets $contact_nets gate_nets $gate_nets pad_width $pad_width \
        pad_reach $pad_reach pad_centres $pad_centres]
}

# Diffusion and gates
# Returns the lowest edge of poly.
proc kemrak::row::draw_channels {strip entry} {
    set rule kemrak::tech::rule
    dict with strip {}
    kemrak::draw::rect [dict get $entry diff] 0 0 $length $w
    set low_poly 0
    for {set i 0} {$i < $total} {incr i} {
        set centre [lindex $gates $i]
        set y [lindex $pad_centres $i]
        set left [expr {$centre - $l / 2}]
        kemrak::draw::rect poly $left [expr {$y - $pad_reach}] [expr {$left + $l}] [expr {$w + [$rule poly_endcap]}]
        kemrak::draw::rect poly [expr {$centre - $pad_width / 2}] [expr {$y - $pad_reach}] \
            [expr {$centre + $pad_width / 2}] [expr {$y + $pad_reach}]
        kemrak::draw::rect [dict get $entry gate] $left 0 [expr {$left + $l}] $w
        set low_poly [expr {min($low_poly, $y - $pad_reach)}]
    }
    return $low_poly
}

# Diffusion contacts with li1 and metal1 columns
proc kemrak::row::draw_diffusion_contacts {strip entry} {
    set rule kemrak::tech::rule
    dict with strip {}
    foreach centre $contacts {
        set x1 [expr {$centre - $half}]
        set x2 [expr {$centre + $half}]
        kemrak::draw::rect locali $x1 [expr {$side - [$rule li_licon_end]}] $x2 [expr {$w - $side + [$rule li_licon_end]}]
        kemrak::draw::rect [dict get $entry contact] $x1 $side $x2 [expr {$w - $side}]
        kemrak::draw::rect mcon $x1 $side $x2 [expr {$w - $side}]
    }
}

# Gate contacts with li1 and metal1 pads
# Returns the bottom and top of each gate's metal1 pad.
proc kemrak::row::draw_gate_contacts {strip} {
    set rule kemrak::tech::rule
    dict with strip {}
    set pads {}
    for {set i 0} {$i < $total} {incr i} {
        set centre [lindex $gates $i]
        set y [lindex $pad_centres $i]
        set x1 [expr {$centre - $half}]
        set x2 [expr {$centre + $half}]
        kemrak::draw::rect locali $x1 [expr {$y - $pad_reach}] $x2 [expr {$y + $pad_reach}]
        kemrak::draw::rect pc $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        kemrak::draw::rect mcon $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        set pad_top [expr {$y + $half + [$rule m1_mcon_end]}]
        set pad_bottom [expr {$y - $half - [$rule m1_mcon_end]}]
        kemrak::draw::rect metal1 [expr {$centre - $column_half}] $pad_bottom [expr {$centre + $column_half}] $pad_top
        lappend pads [list $pad_bottom $pad_top]
    }
    return $pads
}

# Dummy gates tied to the end diffusions
proc kemrak::row::tie_dummies {strip} {
    dict with strip {}
    foreach {gate contact} [list 0 0 [expr {$total - 1}] $total] {
        lassign [lindex $pads $gate] pad_bottom pad_top
        set xg [lindex $gates $gate]
        set xc [lindex $contacts $contact]
        kemrak::draw::rect metal1 [expr {min($xg, $xc) - $column_half}] $pad_bottom \
            [expr {max($xg, $xc) + $column_half}] $pad_top
        kemrak::draw::rect metal1 [expr {$xc - $column_half}] $pad_bottom [expr {$xc + $column_half}] $m1_bottom
    }
}

# Track nets, their heights and the connectors of joined nets
# Diffusion nets run on top tracks and gate nets on bottom tracks.
proc kemrak::row::plan_tracks {strip} {
    set rule kemrak::tech::rule
    dict with strip {}
    set top_nets {}
    foreach net [lrange $contact_nets 1 end-1] {
        if {$net ni $top_nets} {
            lappend top_nets $net
        }
    }
    set bottom_nets {}
    foreach net [lrange $gate_nets 1 end-1] {
        if {$net ni $bottom_nets} {
            lappend bottom_nets $net
        }
    }
    set lowest_pad [expr {min(0, [tcl::mathfunc::min {*}[lmap pad $pads {lindex $pad 0}]])}]
    set top_first [expr {$w + [$rule poly_endcap] + [$rule track_clearance] + $track / 2}]
    set bottom_first [expr {min($lowest_pad, $low_poly) - [$rule track_clearance] - $track / 2}]
    set strip_left [expr {[lindex $contacts 0] - $column_half}]
    set strip_right [expr {[lindex $contacts end] + $column_half}]

    # Joined nets need a connector beside the strip
    set joined {}
    foreach net $bottom_nets {
        if {$net in $top_nets} {
            lappend joined $net
        }
    }
    if {[llength $joined] > 2} {
        error "row: more than two nets ($joined) are both gate and diffusion nets"
    }
    set connectors {}
    set sides {right left}
    foreach net $joined side [lrange $sides 0 [expr {[llength $joined] - 1}]] {
        if {$side eq "right"} {
            set x1 [expr {$strip_right + [$rule m2_space]}]
        } else {
            set x1 [expr {$strip_left - [$rule m2_space] - $track}]
        }
        dict set connectors $net [list $x1 [expr {$x1 + $track}]]
    }

    # Track heights
    set track_y [dict create]
    set index 0
    foreach net $top_nets {
        set y [expr {$top_first + $index * $track_pitch}]
        dict set track_y top $net $y
        incr index
    }
    set index 0
    foreach net $bottom_nets {
        set y [expr {$bottom_first - $index * $track_pitch}]
        dict set track_y bottom $net $y
        incr index
    }
    return [dict create top_nets $top_nets bottom_nets $bottom_nets lowest_pad $lowest_pad \
        top_first $top_first bottom_first $bottom_first strip_left $strip_left \
        strip_right $strip_right connectors $connectors track_y $track_y]
}

# Metal2 tracks and the connectors that join them
# Returns each net's label box: its top track where it has two.
proc kemrak::row::draw_tracks {strip} {
    dict with strip {}
    set labels {}
    dict for {place nets} $track_y {
        dict for {net y} $nets {
            set x1 $strip_left
            set x2 $strip_right
            if {[dict exists $connectors $net]} {
                lassign [dict get $connectors $net] cx1 cx2
                set x1 [expr {min($x1, $cx1)}]
                set x2 [expr {max($x2, $cx2)}]
            }
            set y1 [expr {$y - $track / 2}]
            set y2 [expr {$y + $track / 2}]
            kemrak::draw::rect metal2 $x1 $y1 $x2 $y2
            if {$place eq "top" || ![dict exists $labels $net]} {
                dict set labels $net [list $x1 $y1 $x2 $y2]
            }
        }
    }
    dict for {net span} $connectors {
        lassign $span x1 x2
        set y1 [expr {[dict get $track_y bottom $net] - $track / 2}]
        set y2 [expr {[dict get $track_y top $net] + $track / 2}]
        kemrak::draw::rect metal2 $x1 $y1 $x2 $y2
    }
    return $labels
}

# Metal1 columns and vias from contacts up and gates down to their tracks
proc kemrak::row::draw_columns {strip} {
    dict with strip {}
    foreach centre $contacts net $contact_nets {
        set y [dict get $track_y top $net]
        kemrak::draw::rect metal1 [expr {$centre - $column_half}] $m1_bottom [expr {$centre + $column_half}] [expr {$y + $track / 2}]
        kemrak::draw::rect via1 [expr {$centre - $via_half}] [expr {$y - $via_half}] [expr {$centre + $via_half}] [expr {$y + $via_half}]
    }
    for {set i 1} {$i < $total - 1} {incr i} {
        set centre [lindex $gates $i]
        set y [dict get $track_y bottom [lindex $gate_nets $i]]
        lassign [lindex $pads $i] pad_bottom pad_top
        kemrak::draw::rect metal1 [expr {$centre - $column_half}] [expr {$y - $track / 2}] [expr {$centre + $column_half}] $pad_top
        kemrak::draw::rect via1 [expr {$centre - $via_half}] [expr {$y - $via_half}] [expr {$centre + $via_half}] [expr {$y + $via_half}]
    }
}

# Box that a ring must enclose, with the labels and tracks
proc kemrak::row::enclosure {strip labels} {
    dict with strip {}
    set left $strip_left
    set right $strip_right
    dict for {net span} $connectors {
        lassign $span x1 x2
        set left [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
    }
    set bottom [expr {$bottom_first - ([llength $bottom_nets] - 1) * $track_pitch - $track / 2}]
    if {[llength $bottom_nets] == 0} {
        set bottom [expr {min($lowest_pad, $low_poly)}]
    }
    set top [expr {$top_first + ([llength $top_nets] - 1) * $track_pitch + $track / 2}]
    return [dict create box [list [expr {min($left, 0)}] $bottom [expr {max($right, $length)}] $top] \
        labels $labels tracks $track_y strip [list $strip_left $strip_right] track $track]
}
