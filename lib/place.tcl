# Block placement

namespace eval kemrak::place {
    # Layers read from a saved cell
    variable device_layers {ndiff pdiff ndiffc pdiffc nmos pmos nmoslvt pmoslvt}
    variable orientations {N 0 FN h FS v S 180}
}

# Geometry of a saved cell: outline, kind, device extent, tracks and ring
# Every box is in nm in the cell's own coordinates. Tracks are the metal2
# pieces wider than tall, each with the port whose label its metal reaches.
proc kemrak::place::read_cell {path} {
    variable device_layers
    if {![file isfile $path]} {
        error "place: no cell $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Paint and labels by layer
    set scale {}
    set section {}
    set paint [dict create]
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            set scale [expr {10.0 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$section eq {}} {
                error "place: $path: a rect before any layer"
            }
            dict lappend paint $section [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^([rf])label (\S+) (s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> kind layer sticky x1 y1 x2 y2 name]} {
            lappend labels [list $layer [list $x1 $y1 $x2 $y2] $name]
        } elseif {[regexp {^use } $line]} {
            error "place: $path holds subcells, and a placed cell must be flat"
        }
    }
    if {$scale ne 5.0} {
        error "place: $path: magscale gives [expr {$scale eq {} ? "no scale" : "$scale nm a unit"}], not 5 nm"
    }
    dict unset paint checkpaint
    dict for {layer boxes} $paint {
        dict set paint $layer [lmap box $boxes {lmap value $box {expr {int($value * 5)}}}]
    }
    set labels [lmap label $labels {
        lassign $label layer box name
        list $layer [lmap value $box {expr {int($value * 5)}}] $name
    }]
    if {[dict size $paint] == 0} {
        error "place: $path holds no paint"
    }

    # Outline, kind and device extent
    set outline [bounds [concat {*}[dict values $paint]]]
    set kind [expr {[dict exists $paint nwell] ? "p" : "n"}]
    set devices {}
    foreach layer $device_layers {
        if {[dict exists $paint $layer]} {
            lappend devices {*}[dict get $paint $layer]
        }
    }
    set extent [expr {[llength $devices] ? [bounds $devices] : $outline}]

    # Nets of the metal1, via1 and metal2 pieces
    set pieces {}
    set contacts {ndiffc pdiffc psubdiffcont nsubdiffcont polycont}
    foreach {layer planes} [list {*}[concat {*}[lmap layer $contacts {list $layer {0}}]] \
            locali {0} viali {0 1} metal1 {1} via1 {1 2} metal2 {2}] {
        if {[dict exists $paint $layer]} {
            foreach box [dict get $paint $layer] {
                lappend pieces [list $layer $planes $box]
            }
        }
    }
    set groups [connect $pieces]
    set net_of [dict create]
    set ring_nets {}
    foreach label $labels {
        lassign $label layer box name
        if {$layer ni {metal1 metal2}} {
            continue
        }
        set plane [expr {$layer eq "metal1" ? 1 : 2}]
        if {$plane == 1} {
            lappend ring_nets $name
        }
        set found 0
        foreach piece $pieces group $groups {
            if {$plane in [lindex $piece 1] && [touches [lindex $piece 2] $box]} {
                if {[dict exists $net_of $group] && [dict get $net_of $group] ne $name} {
                    error "place: $path: labels [dict get $net_of $group] and $name lie on one piece of metal"
                }
                dict set net_of $group $name
                set found 1
            }
        }
        if {!$found} {
            error "place: $path: label $name lies on no metal"
        }
    }

    # Tracks and ring strips, as the wide bands of each net's metal
    set tracks {}
    set metal2 {}
    set lower {}
    set ring {}
    set by_net [dict create]
    foreach piece $pieces group $groups {
        lassign $piece layer planes box
        set net [expr {[dict exists $net_of $group] ? [dict get $net_of $group] : {}}]
        if {2 in $planes} {
            lappend metal2 [list $net $box]
            dict lappend by_net $net,2 $box
        }
        if {$layer in {metal1 viali}} {
            dict lappend by_net $net,1 $box
        }

        # Local interconnect and metal1 of each net, contacts included
        if {$net ne {}} {
            if {0 in $planes} {
                lappend lower [list $net li $box]
            }
            if {1 in $planes} {
                lappend lower [list $net metal1 $box]
            }
        }
    }
    foreach net [lsort -unique [dict values $net_of]] {
        if {[dict exists $by_net $net,2]} {
            foreach band [bands [dict get $by_net $net,2]] {
                lappend tracks [list $net $band]
            }
        }
        if {$net in $ring_nets && [dict exists $by_net $net,1]} {
            foreach band [bands [dict get $by_net $net,1]] {
                lassign $band x1 y1 x2 y2
                if {$x2 - $x1 >= ([lindex $outline 2] - [lindex $outline 0]) / 2} {
                    lappend ring [list $net $band]
                }
            }
        }
    }
    set ports [lsort -unique [dict values $net_of]]
    return [dict create outline $outline kind $kind extent $extent tracks $tracks \
        metal2 $metal2 lower $lower ring $ring ports $ports]
}

# Horizontal bands of a set of boxes on one layer
# Magic saves paint as horizontal tiles, cut wherever a contact sits, so a
# track comes back in pieces. The cross-section width at each height joins
# them again, and a band is a run of heights at least 1 um wide, which leaves
# out the narrow vertical connectors between two tracks of one net.
proc kemrak::place::bands {boxes} {
    set levels [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 1] [lindex $box 3]}]]]
    set result {}
    set open {}
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        set width 0
        set left {}
        set right {}
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$y1 <= $low && $y2 >= $high} {
                incr width [expr {$x2 - $x1}]
                set left [expr {$left eq {} ? $x1 : min($left, $x1)}]
                set right [expr {$right eq {} ? $x2 : max($right, $x2)}]
            }
        }
        if {$width >= 1000} {
            if {$open eq {}} {
                set open [list $left $low $right $high]
            } else {
                lassign $open a b c d
                set open [list [expr {min($a, $left)}] $b [expr {max($c, $right)}] $high]
            }
        } elseif {$open ne {}} {
            lappend result $open
            set open {}
        }
    }
    if {$open ne {}} {
        lappend result $open
    }
    return $result
}

# Geometry of a placed and routed block, for placing it at the next level
# Its tracks are its ports' stubs past the outline, its edges those of its
# frame, and its device extent is centred on its own axis, so the level
# above puts that axis on its own.
proc kemrak::place::block_geometry {placed routed} {
    if {![dict exists $placed frame]} {
        error "place: a block needs a frame to be placed like a cell"
    }
    set outline [dict get $placed frame outline]
    set extents {}
    dict for {instance entry} $placed {
        if {$instance ne "frame"} {
            lappend extents [dict get $entry extent]
        }
    }
    lassign [bounds $extents] ex1 ey1 ex2 ey2
    set half [expr {max(-$ex1, $ex2)}]
    set tracks {}
    foreach label [dict get $routed labels] {
        lappend tracks [lrange $label 0 1]
    }
    set metal2 {}
    foreach shape [dict get $routed shapes] {
        lassign $shape layer net box
        if {$layer eq "metal2" && [string match "* port stub" [lindex $shape 3]]} {
            lappend metal2 [list $net $box]
        }
    }
    set bbox [bounds [concat [list $outline] [lmap piece $metal2 {lindex $piece 1}]]]

    # Metal3 and metal4 of the block, which must lie inside its outline
    set wiring {}
    lassign $outline ox1 oy1 ox2 oy2
    foreach shape [dict get $routed shapes] {
        lassign $shape layer net box what
        if {$layer ni {metal3 metal4 via2 via3} || [string match "* port stub" $what]} {
            continue
        }
        lassign $box x1 y1 x2 y2
        if {$x1 < $ox1 || $y1 < $oy1 || $x2 > $ox2 || $y2 > $oy2} {
            error "place: $what leaves the block's outline"
        }
        lappend wiring [list $layer $net $box]
    }
    return [dict create outline $outline bbox $bbox kind m edges {left m right m bottom n top p} \
        extent [list [expr {-$half}] $ey1 $half $ey2] tracks $tracks metal2 $metal2 ring {} \
        ports [lsort -unique [lmap track $tracks {lindex $track 0}]] wiring $wiring]
}

# Write and read a block's geometry beside its layout
proc kemrak::place::write_block {path geometry} {
    set channel [open $path w]
    puts $channel "# Written by kemrak::place::write_block"
    dict for {key value} $geometry {
        puts $channel [list $key $value]
    }
    close $channel
}

proc kemrak::place::read_block {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq {} || [string index $line 0] eq "#"} continue
        set line
    }]
    if {[catch {dict create {*}[concat {*}$lines]} geometry]} {
        error "place: $path is no block geometry"
    }
    foreach key {outline bbox kind edges extent tracks metal2 ring ports} {
        if {![dict exists $geometry $key]} {
            error "place: $path has no $key"
        }
    }
    return $geometry
}

# Smallest box around boxes
proc kemrak::place::bounds {boxes} {
    lassign [lindex $boxes 0] a b c d
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set a [expr {min($a, $x1)}]
        set b [expr {min($b, $y1)}]
        set c [expr {max($c, $x2)}]
        set d [expr {max($d, $y2)}]
    }
    return [list $a $b $c $d]
}

# Two boxes overlap or share an edge
proc kemrak::place::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

# Group of each piece, joining pieces on a common plane that touch
proc kemrak::place::connect {pieces} {
    set count [llength $pieces]
    set parent [lsearch -all $pieces *]

    # Sort by left edge, so only pieces that reach each other are compared
    set order [lsort -integer -index 1 [lmap piece $pieces index [lsearch -all $pieces *] {
        list $index [lindex $piece 2 0]
    }]]
    set order [lmap entry $order {lindex $entry 0}]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $order $i]
        lassign [lindex $pieces $a] -> planes_a box_a
        set right [lindex $box_a 2]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $order $j]
            lassign [lindex $pieces $b] -> planes_b box_b
            if {[lindex $box_b 0] > $right} {
                break
            }
            set common 0
            foreach plane $planes_a {
                if {$plane in $planes_b} {
                    set common 1
                }
            }
            if {$common && [touches $box_a $box_b]} {
                set ra [root $parent $a]
                set rb [root $parent $b]
                if {$ra != $rb} {
                    lset parent $ra $rb
                }
            }
        }
    }
    return [lmap index [lsearch -all $pieces *] {root $parent $index}]
}

proc kemrak::place::root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# Box under an orientation, then moved so its outline's lower left is at x y
proc kemrak::place::transform {box outline orientation x y} {
    lassign $outline ox1 oy1 ox2 oy2
    lassign $box x1 y1 x2 y2
    switch -- $orientation {
        N  {set sx 1;  set sy 1;  set dx [expr {$x - $ox1}]; set dy [expr {$y - $oy1}]}
        FN {set sx -1; set sy 1;  set dx [expr {$x + $ox2}]; set dy [expr {$y - $oy1}]}
        FS {set sx 1;  set sy -1; set dx [expr {$x - $ox1}]; set dy [expr {$y + $oy2}]}
        S  {set sx -1; set sy -1; set dx [expr {$x + $ox2}]; set dy [expr {$y + $oy2}]}
        default {error "place: orientation '$orientation' is none of N FN FS S"}
    }
    set a [expr {$sx * $x1 + $dx}]
    set b [expr {$sx * $x2 + $dx}]
    set c [expr {$sy * $y1 + $dy}]
    set d [expr {$sy * $y2 + $dy}]
    return [list [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]]
}

# Check a floorplan: a cell name and rows of {instance cell orientation}
proc kemrak::place::check_floorplan {floorplan} {
    variable orientations
    kemrak::check::keys place $floorplan {cell rows} {frame axis beside}
    kemrak::check::cell place cell [dict get $floorplan cell]
    set rows [dict get $floorplan rows]
    if {[llength $rows] == 0} {
        error "place: the floorplan has no row"
    }
    set seen {}
    set index 0
    foreach row $rows {
        incr index
        if {[llength $row] == 0} {
            error "place: row $index is empty"
        }
        set bars [lsearch -all -exact $row |]
        if {[llength $bars] > 1 || ([llength $bars] == 1 && [lindex $bars 0] in [list 0 [expr {[llength $row] - 1}]])} {
            error "place: row $index: a bar must stand once, between two cells"
        }
        foreach entry $row {
            if {$entry eq "|"} {
                continue
            }
            if {[llength $entry] != 3} {
                error "place: row $index: '$entry' is not an instance, a cell and an orientation"
            }
            check_entry "row $index" $entry
            lassign $entry instance
            if {$instance in $seen} {
                error "place: instance $instance is placed twice"
            }
            lappend seen $instance
        }
    }
    if {[dict exists $floorplan frame] && [dict get $floorplan frame] ni {0 1}} {
        error "place: frame '[dict get $floorplan frame]' is neither 0 nor 1"
    }
    set frame [expr {[dict exists $floorplan frame] && [dict get $floorplan frame]}]

    # Axis instance and the cell beside the rows
    if {[dict exists $floorplan axis] && [dict get $floorplan axis] ni $seen} {
        error "place: the axis instance '[dict get $floorplan axis]' is placed in no row"
    }
    if {[dict exists $floorplan beside]} {
        set beside [dict get $floorplan beside]
        if {$frame} {
            error "place: a framed block takes no cell beside its rows"
        }
        if {[llength $beside] != 4} {
            error "place: beside '$beside' is not an instance, a cell, an orientation and a side"
        }
        check_entry beside [lrange $beside 0 2]
        lassign $beside instance - - side
        if {$instance in $seen} {
            error "place: instance $instance is placed twice"
        }
        if {$side ni {left right}} {
            error "place: beside: side '$side' is neither left nor right"
        }
    }
}

# Every placed entry of a floorplan, rows first, then the cell beside them
proc kemrak::place::entries {floorplan} {
    set result {}
    foreach row [dict get $floorplan rows] {
        foreach entry $row {
            if {$entry ne "|"} {
                lappend result $entry
            }
        }
    }
    if {[dict exists $floorplan beside]} {
        lappend result [lrange [dict get $floorplan beside] 0 2]
    }
    return $result
}

# Check one placed entry: instance, cell and orientation
proc kemrak::place::check_entry {where entry} {
    variable orientations
    lassign $entry instance cell orientation
    kemrak::check::name place instance $instance
    kemrak::check::cell place "cell of $instance" $cell
    if {![dict exists $orientations $orientation]} {
        error "place: $where: $instance has orientation '$orientation', none of [dict keys $orientations]"
    }
}

# Positions of every instance, from the cells' geometry and the floorplan
# Rows go from bottom to top and cells from left to right, at the spacing
# that their rings need. Each row is centred on the block's axis, x = 0, by
# the devices of its outermost cells, so a row of one centred cell puts its
# diffusion strips on the axis whatever its straps add to one side.
proc kemrak::place::arrange {floorplan geometry} {
    check_floorplan $floorplan
    set frame [expr {[dict exists $floorplan frame] && [dict get $floorplan frame]}]
    set placed [dict create]
    set below {}
    set band_top {}
    set row_index 0
    set rows [dict get $floorplan rows]
    foreach row $rows {
        incr row_index

        # Pack the row from x = 0
        set x 0
        set previous {}
        set entries {}
        set split {}
        foreach entry $row {
            if {$entry eq "|"} {
                set split [llength $entries]
                continue
            }
            lassign $entry instance cell orientation
            if {![dict exists $geometry $cell]} {
                error "place: no geometry for cell $cell of $instance"
            }
            set cell_geometry [dict get $geometry $cell]
            set kind [dict get $cell_geometry kind]
            set edges [edges $cell_geometry $orientation]
            if {$previous ne {}} {
                incr x [between $previous [dict get $edges left] "$previous_instance and $instance"]
            }
            set outline [dict get $cell_geometry outline]
            lassign $outline ox1 oy1 ox2 oy2
            set extent [transform [dict get $cell_geometry extent] $outline $orientation $x 0]
            lappend entries [list $instance $cell $orientation $x $kind $extent [expr {$ox2 - $ox1}] [expr {$oy2 - $oy1}] $edges]
            incr x [expr {$ox2 - $ox1}]
            set previous [dict get $edges right]
            set previous_instance $instance
        }

        # Centre the devices on the axis, on the drawing grid, or those of
        # the axis instance where the row holds it
        set left [lindex $entries 0 5 0]
        set right [lindex $entries end 5 2]
        foreach entry $entries {
            if {[dict exists $floorplan axis] && [lindex $entry 0] eq [dict get $floorplan axis]} {
                set left [lindex $entry 5 0]
                set right [lindex $entry 5 2]
            }
        }

        # A bar between two cells puts the middle of their gap on the axis,
        # so mirror images stay in place when one of them is resized
        if {$split ne {}} {
            set before [lindex $entries $split-1]
            set left [expr {[lindex $before 3] + [lindex $before 6]}]
            set right [lindex $entries $split 3]
        }
        set shift [expr {-($left + $right) / 2}]
        set grid $kemrak::tech::grid
        set shift [expr {int(floor(double($shift) / $grid)) * $grid}]

        # Lift the row clear of every row below at the spacing of the kinds
        set kinds [lsort -unique [lmap entry $entries {lindex $entry 4}]]
        set y 0
        foreach cell_below $below {
            lassign $cell_below kind_below top instance_below
            foreach entry $entries {
                set kind [dict get [lindex $entry 8] bottom]
                set y [expr {max($y, $top + [between $kind_below $kind "$instance_below and [lindex $entry 0]"])}]
            }
        }

        # Room for the frame ring between the NMOS band and the PMOS band
        if {$frame && $row_index > 1 && $kinds eq {p} && [lsearch [lmap cell $below {lindex $cell 0}] p] < 0} {
            set y [expr {$y - [kemrak::tech::spacing n_p] + [frame_width] + [kemrak::tech::spacing n_p]}]
            set band_top [expr {$y - [kemrak::tech::spacing n_p]}]
        }
        if {$frame && "p" in $kinds && "n" in $kinds} {
            error "place: row $row_index mixes NMOS and PMOS cells, and a framed block needs them in bands"
        }
        if {$frame && $row_index == 1 && $kinds ne {n}} {
            error "place: row 1 of a framed block holds PMOS cells, and its NMOS band must come first"
        }
        if {$frame && $kinds eq {n} && [lsearch [lmap cell $below {lindex $cell 0}] p] >= 0} {
            error "place: row $row_index holds NMOS cells above the PMOS band of a framed block"
        }
        if {$frame && "m" in $kinds} {
            error "place: a framed block can't hold another framed block"
        }
        set row_below {}
        foreach entry $entries {
            lassign $entry instance cell orientation x kind extent width height edges
            set outline [list [expr {$x + $shift}] $y [expr {$x + $shift + $width}] [expr {$y + $height}]]
            set moved [list [expr {[lindex $extent 0] + $shift}] [expr {[lindex $extent 1] + $y}] \
                [expr {[lindex $extent 2] + $shift}] [expr {[lindex $extent 3] + $y}]]
            dict set placed $instance [dict create cell $cell orientation $orientation kind $kind \
                outline $outline extent $moved row $row_index]
            lappend row_below [list [dict get $edges top] [expr {$y + $height}] $instance]
        }
        set below [concat $below $row_below]
    }
    if {$frame} {
        set placed [frame_band $placed $band_top]
    }
    if {[dict exists $floorplan beside]} {
        set placed [place_beside $placed [dict get $floorplan beside] $geometry]
    }
    return $placed
}

# A cell beside every row, its bottom level with the lowest row's
# It keeps the spacing of its kind from each row's outer cell, counted from
# its stubs' box, so its stubs run in the gap and reach no row cell.
proc kemrak::place::place_beside {placed beside geometry} {
    lassign $beside instance cell orientation side
    if {![dict exists $geometry $cell]} {
        error "place: no geometry for cell $cell of $instance"
    }
    set cell_geometry [dict get $geometry $cell]
    set edges [edges $cell_geometry $orientation]
    set outline [dict get $cell_geometry outline]
    set bbox [expr {[dict exists $cell_geometry bbox] ? [dict get $cell_geometry bbox] : $outline}]
    lassign $outline ox1 oy1 ox2 oy2
    set width [expr {$ox2 - $ox1}]
    set height [expr {$oy2 - $oy1}]

    # Stubs' reach past the outline on each side, as oriented
    set placed_box [transform $bbox $outline $orientation 0 0]
    set reach_left [expr {-[lindex $placed_box 0]}]
    set reach_right [expr {[lindex $placed_box 2] - $width}]

    # Outer edge of every row on that side, with its kind
    set facing [expr {$side eq "right" ? "left" : "right"}]
    set edge {}
    set bottom {}
    dict for {name entry} $placed {
        lassign [dict get $entry outline] x1 y1 x2 y2
        set bottom [expr {$bottom eq {} ? $y1 : min($bottom, $y1)}]
    }
    foreach row [lsort -unique [lmap name [dict keys $placed] {dict get $placed $name row}]] {
        set outer {}
        dict for {name entry} $placed {
            if {[dict get $entry row] != $row} continue
            lassign [dict get $entry outline] x1 y1 x2 y2
            if {$outer eq {} || ($side eq "right" ? $x2 > [lindex $outer 1] : $x1 < [lindex $outer 1])} {
                set outer [list $name [expr {$side eq "right" ? $x2 : $x1}]]
            }
        }
        lassign $outer name x
        set entry [dict get $placed $name]
        set kinds [edges [dict get $geometry [dict get $entry cell]] [dict get $entry orientation]]
        set space [between [dict get $kinds $side] [dict get $edges $facing] "$name and $instance"]
        set limit [expr {$side eq "right" ? $x + $space : $x - $space}]
        if {$edge eq {} || ($side eq "right" ? $limit > $edge : $limit < $edge)} {
            set edge $limit
        }
    }
    set grid $kemrak::tech::grid
    if {$side eq "right"} {
        set x [expr {$edge + $reach_left}]
        set x [expr {int(ceil(double($x) / $grid)) * $grid}]
    } else {
        set x [expr {$edge - $reach_right - $width}]
        set x [expr {int(floor(double($x) / $grid)) * $grid}]
    }
    set extent [transform [dict get $cell_geometry extent] $outline $orientation $x $bottom]
    dict set placed $instance [dict create cell $cell orientation $orientation \
        kind [dict get $cell_geometry kind] outline [list $x $bottom [expr {$x + $width}] [expr {$bottom + $height}]] \
        extent $extent row 0]
    return $placed
}

# Kind of each edge of a cell as oriented: n (p-tap), p (n-well) or m (both)
# A role cell has one kind all round. A framed block gives its own edges.
proc kemrak::place::edges {geometry orientation} {
    set kind [dict get $geometry kind]
    set edges [dict create left $kind right $kind bottom $kind top $kind]
    if {[dict exists $geometry edges]} {
        set edges [dict merge $edges [dict get $geometry edges]]
    }
    if {$orientation in {FN S}} {
        set edges [dict merge $edges [dict create left [dict get $edges right] right [dict get $edges left]]]
    }
    if {$orientation in {FS S}} {
        set edges [dict merge $edges [dict create bottom [dict get $edges top] top [dict get $edges bottom]]]
    }
    return $edges
}

# Spacing between two facing edges, by their kinds
proc kemrak::place::between {first second where} {
    if {[catch {kemrak::tech::spacing ${first}_$second} value]} {
        error "place: no spacing is known between an edge of kind $first and one of kind $second ($where)"
    }
    return $value
}

# Width of the frame's ring and its clearance inside, nm
proc kemrak::place::frame_width {} {
    set tap [expr {[kemrak::tech::rule licon] + 2 * [kemrak::tech::rule tap_licon_end]}]
    return [expr {$tap + [kemrak::tech::rule diff_tap_space]}]
}

# Frame: a p-tap ring around the NMOS band and n-well over the PMOS band
# Both reach the same straight left and right edges, so a cell beside the
# block keeps the spacing of its own kind. The frame is returned as an
# entry with the outline of the whole block.
proc kemrak::place::frame_band {placed band_top} {
    set outlines [lmap instance [dict keys $placed] {dict get $placed $instance outline}]
    lassign [bounds $outlines] x1 y1 x2 y2
    set nmos [lmap instance [dict keys $placed] {
        if {[dict get $placed $instance kind] ne "n"} continue
        dict get $placed $instance outline
    }]
    set pmos [lmap instance [dict keys $placed] {
        if {[dict get $placed $instance kind] ne "p"} continue
        dict get $placed $instance outline
    }]
    if {[llength $nmos] == 0} {
        error "place: a framed block needs an NMOS band"
    }
    set tap [expr {[kemrak::tech::rule licon] + 2 * [kemrak::tech::rule tap_licon_end]}]
    set clearance [kemrak::tech::rule diff_tap_space]
    lassign [bounds $nmos] nx1 ny1 nx2 ny2
    if {$band_top eq {}} {
        set band_top [expr {$ny2 + $clearance + $tap}]
    }

    # Ring inside the block's edges, clear of every NMOS cell
    set left [expr {min($x1, $nx1 - $clearance - $tap)}]
    set right [expr {max($x2, $nx2 + $clearance + $tap)}]
    set bottom [expr {$ny1 - $clearance - $tap}]
    set inner [list [expr {$left + $tap}] [expr {$bottom + $tap}] [expr {$right - $tap}] [expr {$band_top - $tap}]]
    set well {}
    set top $band_top
    if {[llength $pmos]} {
        lassign [bounds $pmos] px1 py1 px2 py2
        set well [list $left $py1 $right $py2]
        set top $py2
    }
    return [dict merge $placed [dict create frame [dict create cell {} orientation N kind n \
        outline [list $left $bottom $right $top] ring $inner well $well]]]
}

# Place the floorplan's cells from a folder into a new cell in Magic
# The target's saved cell goes first: Magic loads a saved cell of the same
# name from its path, and a second pass would then place every instance twice.
# Returns each instance's outline, tracks and ring strips in block
# coordinates, keyed by instance, with the frame's ring and well as drawn.
proc kemrak::place::run {floorplan folder} {
    check_floorplan $floorplan
    set target [dict get $floorplan cell]
    set saved [file join $folder $target.mag]
    file delete $saved
    if {[lsearch [cellname list allcells] $target] >= 0} {
        error "place: cell $target is already loaded"
    }

    # Read each cell once
    set geometry [dict create]
    foreach entry [entries $floorplan] {
        set cell [lindex $entry 1]
        if {![dict exists $geometry $cell]} {
            set block [file join $folder $cell.block]
            if {[file isfile $block]} {
                dict set geometry $cell [read_block $block]
            } else {
                dict set geometry $cell [read_cell [file join $folder $cell.mag]]
            }
        }
    }
    set placed [arrange $floorplan $geometry]

    # Instances in the new cell
    addpath $folder
    kemrak::draw::start $target
    if {[llength [cellname list children $target]] > 0} {
        error "place: Magic loaded a saved $target from [cellname filepath $target]; delete it first"
    }
    variable orientations
    dict for {instance entry} $placed {
        if {$instance eq "frame"} {
            continue
        }
        set cell [dict get $entry cell]
        set cell_geometry [dict get $geometry $cell]
        set outline [dict get $cell_geometry outline]
        set bbox $outline
        if {[dict exists $cell_geometry bbox]} {
            set bbox [dict get $cell_geometry bbox]
        }
        lassign [dict get $entry outline] x y
        set target [transform $bbox $outline [dict get $entry orientation] $x $y]
        lassign $target x1 y1
        box values [kemrak::draw::um $x1] [kemrak::draw::um $y1] [kemrak::draw::um $x1] [kemrak::draw::um $y1]
        getcell $cell [dict get $orientations [dict get $entry orientation]]
        identify $instance
        set drawn [lmap value [box values] {expr {$value * 5}}]
        if {$drawn ne $target} {
            error "place: Magic placed $instance at $drawn, not at $target"
        }
    }

    # Frame
    if {[dict exists $placed frame]} {
        set frame [dict get $placed frame]
        set ring [kemrak::ring::draw p {*}[dict get $frame ring]]
        dict set frame strips [ring_strips $ring]
        if {[dict get $frame well] ne {}} {
            kemrak::draw::rect nwell {*}[dict get $frame well]
        }
        dict set placed frame $frame
    }

    # Tracks and ring strips in block coordinates
    dict for {instance entry} $placed {
        if {$instance eq "frame"} {
            continue
        }
        set cell_geometry [dict get $geometry [dict get $entry cell]]
        set outline [dict get $cell_geometry outline]
        set orientation [dict get $entry orientation]
        lassign [dict get $entry outline] x y
        foreach key {tracks metal2 ring} {
            set moved {}
            foreach item [dict get $cell_geometry $key] {
                lassign $item net box
                lappend moved [list $net [transform $box $outline $orientation $x $y]]
            }
            dict set entry $key $moved
        }
        set moved {}
        if {[dict exists $cell_geometry lower]} {
            foreach item [dict get $cell_geometry lower] {
                lassign $item net layer box
                lappend moved [list $net $layer [transform $box $outline $orientation $x $y]]
            }
        }
        dict set entry lower $moved
        dict set entry ports [dict get $cell_geometry ports]
        if {[dict exists $cell_geometry bbox]} {
            dict set entry block 1
        }
        if {[dict exists $cell_geometry wiring]} {
            set moved {}
            foreach item [dict get $cell_geometry wiring] {
                lassign $item layer net box
                lappend moved [list $layer $net [transform $box $outline $orientation $x $y]]
            }
            dict set entry wiring $moved
        }
        dict set placed $instance $entry
    }
    return $placed
}

# Horizontal metal1 strips of a ring drawn by kemrak::ring::draw
proc kemrak::place::ring_strips {ring} {
    lassign [dict get $ring outer] x1 y1 x2 y2
    lassign [dict get $ring label] lx1 ly1 lx2 ly2
    set height [expr {$ly2 - $ly1}]
    set offset [expr {$ly1 - $y1}]
    return [list [list body [list $lx1 $ly1 $lx2 $ly2]] \
        [list body [list $lx1 [expr {$y2 - $offset - $height}] $lx2 [expr {$y2 - $offset}]]]]
}
