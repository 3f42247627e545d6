# Block routing

namespace eval kemrak::route {}

# Wiring value, nm
proc kemrak::route::value {name} {
    return [kemrak::tech::wiring $name]
}

# Plan every shape of a routing table over placed cells, and check them
# placed: kemrak::place::run's result. table: for each net, its lanes, runs
# and port. connections: instance, then each port with its net, as in the
# schematic. ports: the block's ports in order. keepouts: name and box pairs.
# Returns the shapes ({layer net box what}), the labels and the lanes.
proc kemrak::route::plan {placed table connections ports {keepouts {}}} {
    set pitch [value lane_pitch]
    set half [expr {[value lane_width] / 2}]

    # Net of every instance's port
    set net_of [dict create]
    foreach {instance pins} $connections {
        if {![dict exists $placed $instance]} {
            error "route: instance $instance of the schematic is not placed"
        }
        dict for {pin net} $pins {
            if {$pin ni [dict get $placed $instance ports]} {
                error "route: $instance has no port $pin in its layout"
            }
            dict set net_of $instance $pin $net
        }
    }
    if {[catch {dict size $table}]} {
        error "route: the routing table is not a list of nets and their routes"
    }

    # Nets of the frame's ring, from the lanes that join it
    dict for {net routes} $table {
        dict for {name lane} [lanes_of $placed $net $routes] {
            foreach {instance pin} [dict get $lane joins] {
                if {$instance eq "frame"} {
                    dict set net_of frame body $net
                }
            }
        }
    }

    if {[dict exists $placed frame] && ![dict exists $net_of frame body]} {
        error "route: no lane joins the frame's ring (frame body), so it has no net and no tie"
    }

    # Lanes, their vias and stacks, net by net
    set shapes {}
    set labels {}
    set lane_boxes [dict create]
    set joined [dict create]
    dict for {net routes} $table {
        kemrak::check::keys "route: net $net" $routes {lanes} {runs port}
        set lanes [lanes_of $placed $net $routes]

        # Heights that the port and runs fix on each lane
        set fixed [dict create]
        set port {}
        if {[dict exists $routes port]} {
            set port [dict get $routes port]
            kemrak::check::keys "route: net $net port" $port {side lane} {at layer}
            if {![dict exists $port layer]} {
                dict set port layer metal2
            }
            if {[dict get $port layer] ni {metal2 metal4}} {
                error "route: net $net: port layer '[dict get $port layer]' is neither metal2 nor metal4"
            }
            if {$net ni $ports} {
                error "route: net $net has a port in the table but is no port of the block"
            }
            if {![dict exists $lanes [dict get $port lane]]} {
                error "route: net $net: its port names lane [dict get $port lane], which the net does not have"
            }
            set port [dict merge $port [port_place $placed $net_of $net $port]]
            dict lappend fixed [dict get $port lane] [dict get $port y]
        }

        # A run at the port's height meets a metal4 port stub with no via
        # between them, where two branches of a supply must join
        set runs {}
        if {[dict exists $routes runs]} {
            foreach run [dict get $routes runs] {
                kemrak::check::keys "route: net $net run" $run {from to at} {}
                foreach end {from to} {
                    if {![dict exists $lanes [dict get $run $end]]} {
                        error "route: net $net: a run names lane [dict get $run $end], which the net does not have"
                    }
                }
                if {[dict get $run at] eq "port"} {
                    if {$port eq {}} {
                        error "route: net $net: a run at the port's height, but the net has no port"
                    }
                    set y [dict get $port y]
                } else {
                    set y [track_height $placed $net_of $net [dict get $run at]]
                }
                dict lappend fixed [dict get $run from] $y
                dict lappend fixed [dict get $run to] $y
                lappend runs [list [dict get $run from] [dict get $run to] $y]
            }
        }

        # Each lane over the joins that it must reach
        dict for {name lane} $lanes {
            set x [expr {[dict get $lane slot] * $pitch}]
            set anchors [expr {[dict exists $fixed $name] ? [dict get $fixed $name] : {}}]
            set choices {}
            foreach {instance pin} [dict get $lane joins] {
                lappend choices [join_heights $placed $net_of $net $name $instance $pin]
                dict set joined $instance $pin 1
            }
            foreach {instance pin} [dict get $lane reach] {
                lappend choices [reach_heights $placed $net $name $instance $pin]
            }
            set span [span_of $anchors $choices]
            if {$span eq {}} {
                error "route: lane $name of $net joins nothing and carries no run or port"
            }
            lassign $span low high
            set low [expr {$low - [value via_end]}]
            set high [expr {$high + [value via_end]}]

            # A lone stub still meets the minimum area
            set least [expr {([value m3_area] + [value lane_width] - 1) / [value lane_width]}]
            if {$high - $low < $least} {
                set grow [expr {($least - ($high - $low) + 1) / 2}]
                set grow [expr {(($grow + 4) / 5) * 5}]
                set low [expr {$low - $grow}]
                set high [expr {$high + $grow}]
            }
            set box [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
            lappend shapes [list metal3 $net $box "lane $name of $net"]
            dict set lane_boxes $net $name $box

            # Via2 on every track of its joins that the lane crosses
            foreach {instance pin} [dict get $lane joins] {
                if {$pin eq "body"} {
                    continue
                }
                set hit 0
                foreach track [tracks_of $placed $instance $pin] {
                    lassign $track tx1 ty1 tx2 ty2
                    set y [via_height $placed $instance $track]
                    if {$y < $low || $y > $high} {
                        continue
                    }
                    set end [value via2_track_end]
                    if {$ty2 - $ty1 > $tx2 - $tx1} {
                        # A block's port stub runs along the lane, so the via
                        # only has to lie inside its width
                        set end [expr {[value via2] / 2}]
                    }
                    if {$x - $end < $tx1 || $x + $end > $tx2} {
                        error "route: lane $name of $net at x = [um $x] misses the $pin track of $instance, which runs from [um $tx1] to [um $tx2] (a via2 keeps [um $end] from its ends)"
                    }
                    lappend shapes [list via2 $net [square $x $y [value via2]] "via2 of lane $name of $net on $instance $pin"]
                    set hit 1
                }
                if {!$hit} {
                    error "route: lane $name of $net misses every $pin track of $instance"
                }
            }
        }

        # Metal4 runs with a via3 at each end
        foreach run $runs {
            lassign $run from to y
            set xa [expr {[dict get $lanes $from slot] * $pitch}]
            set xb [expr {[dict get $lanes $to slot] * $pitch}]
            if {$xa == $xb} {
                error "route: net $net: a run joins lanes $from and $to, which lie in the same slot"
            }
            set reach [expr {[value via3] / 2 + 5}]
            set run_half [expr {[value run_width] / 2}]
            lappend shapes [list metal4 $net [list [expr {min($xa, $xb) - $reach}] [expr {$y - $run_half}] \
                [expr {max($xa, $xb) + $reach}] [expr {$y + $run_half}]] "run of $net from lane $from to lane $to"]
            foreach x [list $xa $xb] {
                lappend shapes [list via3 $net [square $x $y [value via3]] "via3 of the run of $net"]
            }
        }

        # Port stub past the block's outline, on metal2 below the lane or
        # on metal4 above it
        if {$port ne {}} {
            set x [expr {[dict get $lanes [dict get $port lane] slot] * $pitch}]
            lassign [port_stub $port $x] stub label
            set layer [dict get $port layer]
            set via [expr {$layer eq "metal2" ? "via2" : "via3"}]
            lappend shapes [list $via $net [square $x [dict get $port y] [value $via]] "$via of the $net port"]
            lappend shapes [list $layer $net $stub "$net port stub"]
            lappend labels [list $net $label $layer]
        }
    }

    # Block ports without a route
    foreach port $ports {
        if {![dict exists $table $port] || ![dict exists $table $port port]} {
            error "route: port $port of the block has no route to its edge"
        }
    }

    # Supply stacks on every ring whose lane crosses it clear of other nets
    set metal2 [cell_metal2 $placed $net_of]
    set tied [dict create]
    dict for {net lanes} $lane_boxes {
        dict for {name box} $lanes {
            lassign $box lx1 ly1 lx2 ly2
            set x [expr {($lx1 + $lx2) / 2}]
            dict for {instance entry} $placed {
                if {![dict exists $net_of $instance body] || [dict get $net_of $instance body] ne $net} {
                    continue
                }
                foreach strip [ring_of $placed $instance] {
                    lassign $strip sx1 sy1 sx2 sy2
                    set y [expr {($sy1 + $sy2) / 2}]
                    set pad [square $x $y [value m2_pad]]
                    set margin [expr {[value via2] / 2 + 25}]
                    if {$y - $margin < $ly1 || $y + $margin > $ly2 || [lindex $pad 0] < $sx1 || [lindex $pad 2] > $sx2} {
                        continue
                    }
                    if {[crowded $pad $net $metal2 $shapes]} {
                        continue
                    }
                    lappend shapes [list via1 $net [square $x $y [value via1]] "stack of lane $name of $net on the ring of $instance"]
                    lappend shapes [list metal2 $net $pad "stack of lane $name of $net on the ring of $instance"]
                    lappend shapes [list via2 $net [square $x $y [value via2]] "stack of lane $name of $net on the ring of $instance"]
                    dict set tied $instance 1
                }
            }
        }
    }

    # Every port of the schematic reached, every ring tied
    dict for {instance pins} $net_of {
        dict for {pin net} $pins {
            if {$pin eq "body"} {
                if {![dict exists $tied $instance]} {
                    error "route: the ring of $instance (net $net) has no stack from a lane of $net"
                }
            } elseif {![dict exists $joined $instance $pin]} {
                error "route: port $pin of $instance (net $net) has no route"
            }
        }
    }

    # Spacing and keep-outs
    check_spacing $shapes $metal2 [block_wiring $placed]
    foreach {name box} $keepouts {
        foreach shape $shapes {
            lassign $shape layer net shape_box what
            if {[overlap $shape_box $box]} {
                error "route: $what enters the keep-out $name at [um_box $shape_box]"
            }
        }
    }
    return [dict create shapes $shapes labels $labels lanes $lane_boxes]
}

# Lanes of a net, checked, keyed by name
# A slot is a whole number of pitches from the axis, or from the slot
# nearest one edge of a placed cell ({instance left|right count}), so a lane
# over a cell or beside a block follows it when the cell is resized.
proc kemrak::route::lanes_of {placed net routes} {
    if {![dict exists $routes lanes]} {
        error "route: net $net has no lanes"
    }
    set lanes [dict get $routes lanes]
    if {[catch {dict size $lanes}] || [dict size $lanes] == 0} {
        error "route: net $net: its lanes are not a list of names and lanes"
    }
    dict for {name lane} $lanes {
        kemrak::check::keys "route: net $net lane $name" $lane {slot} {joins reach}
        set slot [dict get $lane slot]
        if {[llength $slot] == 3} {
            lassign $slot instance edge count
            if {![dict exists $placed $instance]} {
                error "route: net $net lane $name: slot '$slot' names $instance, which is not placed"
            }
            if {$edge ni {left right} || ![regexp {^-?(0|[1-9][0-9]{0,3})$} $count]} {
                error "route: net $net lane $name: slot '$slot' is not an instance, left or right, and a whole number"
            }
            lassign [dict get $placed $instance outline] x1 y1 x2 y2
            set x [expr {$edge eq "left" ? $x1 : $x2}]
            set pitch [value lane_pitch]
            set slot [expr {int(round(double($x) / $pitch)) + $count}]
            dict set lanes $name slot $slot
        } elseif {![regexp {^-?(0|[1-9][0-9]{0,3})$} $slot]} {
            error "route: net $net lane $name: slot '$slot' is not a whole number in plain decimal"
        }
        foreach key {joins reach} {
            if {![dict exists $lane $key]} {
                dict set lanes $name $key {}
            } elseif {[llength [dict get $lane $key]] % 2} {
                error "route: net $net lane $name: its $key are not instance and port pairs"
            }
        }
    }
    return $lanes
}

# Heights at which a lane may join one port: its tracks, or its ring strips
proc kemrak::route::join_heights {placed net_of net lane instance pin} {
    if {![dict exists $placed $instance]} {
        error "route: lane $lane of $net joins $instance, which is not placed"
    }
    if {![dict exists $net_of $instance $pin]} {
        error "route: lane $lane of $net joins $instance $pin, which the schematic does not connect"
    }
    if {[dict get $net_of $instance $pin] ne $net} {
        error "route: lane $lane of $net joins $instance $pin, which is on net [dict get $net_of $instance $pin]"
    }
    set boxes [expr {$pin eq "body" ? [ring_of $placed $instance] : [tracks_of $placed $instance $pin]}]
    if {[llength $boxes] == 0} {
        error "route: $instance has no $pin [expr {$pin eq "body" ? "ring" : "track"}]"
    }
    return [lmap box $boxes {via_height $placed $instance $box}]
}

# Height of a via2 on a track: its centre line, or for a block's vertical
# port stub the end away from the block, so the lane keeps clear of the
# block's own lanes
proc kemrak::route::via_height {placed instance box} {
    lassign $box x1 y1 x2 y2
    if {$y2 - $y1 <= $x2 - $x1} {
        set grid $kemrak::tech::grid
        return [expr {(($y1 + $y2) / (2 * $grid)) * $grid}]
    }
    set reach [expr {[value via2] / 2 + 45}]
    lassign [dict get $placed $instance outline] ox1 oy1 ox2 oy2
    if {$y2 <= $oy1} {
        return [expr {$y1 + $reach}]
    }
    if {$y1 >= $oy2} {
        return [expr {$y2 - $reach}]
    }
    return [expr {($y1 + $y2) / 2}]
}

# Heights of another port's tracks, which a lane reaches without joining
# The input lanes use it to keep equal lengths from tracks at two heights.
proc kemrak::route::reach_heights {placed net lane instance pin} {
    if {![dict exists $placed $instance]} {
        error "route: lane $lane of $net reaches $instance, which is not placed"
    }
    set boxes [expr {$pin eq "body" ? [ring_of $placed $instance] : [tracks_of $placed $instance $pin]}]
    if {[llength $boxes] == 0} {
        error "route: lane $lane of $net reaches $instance $pin, which has no track"
    }
    return [lmap box $boxes {expr {([lindex $box 1] + [lindex $box 3]) / 2}}]
}

# Height of a named track, of any net, for a run or a side port, or a
# whole number of lane pitches above an instance's top or below its bottom
proc kemrak::route::track_height {placed net_of net at} {
    if {[llength $at] == 3} {
        lassign $at instance edge count
        if {![dict exists $placed $instance]} {
            error "route: net $net: '$at' names $instance, which is not placed"
        }
        if {$edge ni {top bottom} || ![regexp {^[1-9][0-9]{0,2}$} $count]} {
            error "route: net $net: '$at' is not an instance, top or bottom, and a count of lane pitches"
        }
        lassign [dict get $placed $instance outline] x1 y1 x2 y2
        set pitch [value lane_pitch]
        return [expr {$edge eq "top" ? $y2 + $count * $pitch : $y1 - $count * $pitch}]
    }
    if {[llength $at] != 2} {
        error "route: net $net: '$at' is not an instance and a port"
    }
    lassign $at instance pin
    set heights [reach_heights $placed $net "at" $instance $pin]
    return [lindex $heights 0]
}

# Smallest span holding the anchors and one height of each join
proc kemrak::route::span_of {anchors choices} {
    set best {}
    set combos [list $anchors]
    foreach options $choices {
        set next {}
        foreach combo $combos {
            foreach y $options {
                lappend next [concat $combo $y]
            }
        }
        set combos $next
    }
    foreach combo $combos {
        if {[llength $combo] == 0} {
            continue
        }
        set low [tcl::mathfunc::min {*}$combo]
        set high [tcl::mathfunc::max {*}$combo]
        if {$best eq {} || $high - $low < [lindex $best 1] - [lindex $best 0]} {
            set best [list $low $high]
        }
    }
    return $best
}

# Tracks and ring strips of a placed instance
proc kemrak::route::tracks_of {placed instance pin} {
    set result {}
    foreach track [dict get $placed $instance tracks] {
        if {[lindex $track 0] eq $pin} {
            lappend result [lindex $track 1]
        }
    }
    return $result
}

proc kemrak::route::ring_of {placed instance} {
    set entry [dict get $placed $instance]
    set key [expr {$instance eq "frame" ? "strips" : "ring"}]
    if {![dict exists $entry $key]} {
        return {}
    }
    return [lmap strip [dict get $entry $key] {lindex $strip 1}]
}

# Where a port leaves the block: the via's height and the side
proc kemrak::route::port_place {placed net_of net port} {
    set side [dict get $port side]
    set outline [block_outline $placed]
    lassign $outline x1 y1 x2 y2
    set inside [value port_inset]
    switch -- $side {
        bottom {set y [expr {$y1 + $inside}]}
        top    {set y [expr {$y2 - $inside}]}
        left - right {
            if {![dict exists $port at]} {
                error "route: net $net: a port on the $side side needs the track at whose height it leaves"
            }
            set y [track_height $placed $net_of $net [dict get $port at]]
        }
        default {error "route: net $net: port side '$side' is none of bottom top left right"}
    }
    return [dict create y $y outline $outline]
}

# Metal2 stub of a port and its label box, past the outline
proc kemrak::route::port_stub {port x} {
    lassign [dict get $port outline] x1 y1 x2 y2
    set y [dict get $port y]
    set half [expr {[value stub_width] / 2}]
    set out [value stub_out]
    set reach [expr {[value via2] / 2 + 45}]
    switch -- [dict get $port side] {
        bottom {
            return [list [list [expr {$x - $half}] [expr {$y1 - $out}] [expr {$x + $half}] [expr {$y + $reach}]] \
                [list [expr {$x - $half}] [expr {$y1 - $out}] [expr {$x + $half}] $y1]]
        }
        top {
            return [list [list [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y2 + $out}]] \
                [list [expr {$x - $half}] $y2 [expr {$x + $half}] [expr {$y2 + $out}]]]
        }
        left {
            return [list [list [expr {$x1 - $out}] [expr {$y - $half}] [expr {$x + $reach}] [expr {$y + $half}]] \
                [list [expr {$x1 - $out}] [expr {$y - $half}] $x1 [expr {$y + $half}]]]
        }
        right {
            return [list [list [expr {$x - $reach}] [expr {$y - $half}] [expr {$x2 + $out}] [expr {$y + $half}]] \
                [list $x2 [expr {$y - $half}] [expr {$x2 + $out}] [expr {$y + $half}]]]
        }
    }
}

# Outline of the placed block
proc kemrak::route::block_outline {placed} {
    if {[dict exists $placed frame]} {
        return [dict get $placed frame outline]
    }
    return [kemrak::place::bounds [lmap instance [dict keys $placed] {dict get $placed $instance outline}]]
}

# Metal2 of the placed cells with the block's net of each piece
proc kemrak::route::cell_metal2 {placed net_of} {
    set result {}
    dict for {instance entry} $placed {
        if {![dict exists $entry metal2]} {
            continue
        }
        foreach piece [dict get $entry metal2] {
            lassign $piece pin box
            set net "$instance/$pin"
            if {[dict exists $net_of $instance $pin]} {
                set net [dict get $net_of $instance $pin]
            }
            lappend result [list metal2 $net $box "metal2 of $instance $pin"]
        }
    }
    return $result
}

# A pad comes within the metal2 spacing of another net's metal2
proc kemrak::route::crowded {pad net metal2 shapes} {
    set space [value m2_space]
    foreach shape [concat $metal2 $shapes] {
        lassign $shape layer other box
        if {$layer eq "metal2" && $other ne $net && [gap $pad $box] < $space} {
            return 1
        }
    }
    return 0
}

# Outline of every placed block, as keep-outs for the level above
proc kemrak::route::block_keepouts {placed} {
    set result {}
    dict for {instance entry} $placed {
        if {[dict exists $entry block]} {
            lappend result "the outline of $instance" [dict get $entry outline]
        }
    }
    return $result
}

# Metal3 and metal4 inside placed blocks, each net named by its block
# A block that lists no wiring of its own, such as the MiM array, may hold
# metal3 and metal4 right up to its outline, so its outline stands for both.
proc kemrak::route::block_wiring {placed} {
    set result {}
    dict for {instance entry} $placed {
        if {![dict exists $entry block]} {
            continue
        }
        if {![dict exists $entry wiring]} {
            foreach layer {metal3 metal4} {
                lappend result [list $layer $instance/inside [dict get $entry outline] "the outline of $instance"]
            }
            continue
        }
        foreach item [dict get $entry wiring] {
            lassign $item layer net box
            lappend result [list $layer $instance/$net $box "$layer of $net inside $instance"]
        }
    }
    return $result
}

# Stop on shapes of two nets that overlap or come closer than the spacing
# Wiring inside placed blocks counts as other nets on metal3 and metal4.
proc kemrak::route::check_spacing {shapes metal2 {inner {}}} {
    set rules [list metal2 [value m2_space] metal3 [value m3_space] metal4 [value m4_space]]
    set layers {metal2 {metal2 via1 via2} metal3 {metal3 via2 via3} metal4 {metal4 via3}}
    set count [llength $shapes]
    foreach {layer members} $layers {
        set space [dict get $rules $layer]
        set own [lmap shape $shapes {expr {[lindex $shape 0] in $members ? $shape : [continue]}}]
        set others $own
        if {$layer eq "metal2"} {
            set others [concat $own $metal2]
        } else {
            set others [concat $own [lmap shape $inner {expr {[lindex $shape 0] in $members ? $shape : [continue]}}]]
        }
        # Pieces of one net that touch, directly or through others
        set count [llength $own]
        set group [lsearch -all $own *]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $own $i] -> net_i box_i
                lassign [lindex $own $j] -> net_j box_j
                if {$net_i eq $net_j && [gap $box_i $box_j] <= 0} {
                    set gi [lindex $group $i]
                    set gj [lindex $group $j]
                    set group [lmap g $group {expr {$g == $gj ? $gi : $g}}]
                }
            }
        }
        foreach a $own group_a $group {
            lassign $a -> net_a box_a what_a
            foreach b $others index [lsearch -all $others *] {
                lassign $b -> net_b box_b what_b
                set distance [gap $box_a $box_b]
                if {$distance >= $space} {
                    continue
                }
                if {$net_a eq $net_b && ($distance <= 0 || $index >= $count || [lindex $group $index] == $group_a)} {
                    continue
                }

                # Two drawn pieces of one net that don't touch still need the
                # spacing. A cell's own metal of the same net is left out, as
                # its tracks come in tiles that only join when merged.
                set how [expr {$distance < 0 ? "overlaps" : "comes [um $distance] from"}]
                error "route: $what_a ($net_a) $how $what_b ($net_b) on $layer at [um_box $box_a]"
            }
        }
    }
}

# Distance between two boxes, negative when they overlap
proc kemrak::route::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$dx < 0 && $dy < 0} {
        return [expr {max($dx, $dy)}]
    }
    return [expr {hypot(max($dx, 0), max($dy, 0))}]
}

proc kemrak::route::overlap {a b} {
    return [expr {[gap $a $b] < 0}]
}

# Square of a side centred on a point
proc kemrak::route::square {x y side} {
    set half [expr {$side / 2}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc kemrak::route::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc kemrak::route::um_box {box} {
    return "([join [lmap value $box {um $value}] {, }]) um"
}

# Instances of a subcircuit in a SPICE netlist, each pin with its net
# Pins come from the subcircuit definitions in the same file.
proc kemrak::route::connections {path cell} {
    if {![file isfile $path]} {
        error "route: no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Join continuation lines, then read each subcircuit
    set text [string map [list "\n+" " "] $text]
    set definitions [dict create]
    set bodies [dict create]
    set current {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set current [lindex $words 1]
            dict set definitions $current [lrange $words 2 end]
            dict set bodies $current {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set current {}
        } elseif {$current ne {} && [string match x* [lindex $words 0]]} {
            dict lappend bodies $current $words
        }
    }
    if {![dict exists $bodies $cell]} {
        error "route: $path defines no subcircuit $cell"
    }
    set result {}
    foreach words [dict get $bodies $cell] {
        set instance [lindex $words 0]
        set nets [lrange $words 1 end-1]
        set child [lindex $words end]
        if {![dict exists $definitions $child]} {
            error "route: $path: $instance is a $child, which the file does not define"
        }
        set pins [dict get $definitions $child]
        if {[llength $pins] != [llength $nets]} {
            error "route: $path: $instance has [llength $nets] nets for the [llength $pins] pins of $child"
        }
        set map {}
        foreach pin $pins net $nets {
            dict set map $pin $net
        }
        lappend result $instance $map
    }
    return [list [dict get $definitions $cell] $result]
}

# Paint the planned shapes and label the block's ports in order
proc kemrak::route::draw {routed ports} {
    foreach shape [dict get $routed shapes] {
        lassign $shape layer net box
        kemrak::draw::rect $layer {*}$box
    }
    foreach port $ports {
        set found 0
        foreach label [dict get $routed labels] {
            lassign $label net box layer
            if {$net eq $port} {
                kemrak::draw::port $net $layer {*}$box
                set found 1
                break
            }
        }
        if {!$found} {
            error "route: port $port has no stub to label"
        }
    }
}
