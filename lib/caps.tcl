# MiM unit-capacitor array

namespace eval kemrak::caps {}

# Active grid for a unit count, as columns and rows
# A common centroid needs an odd by odd grid when one count is odd, and an
# even number of places when both are even, so that the places left over pair
# up about the centre.
proc kemrak::caps::grid {count odd} {
    set columns [expr {int(ceil(sqrt($count)))}]
    set rows [expr {($count + $columns - 1) / $columns}]
    if {$odd} {
        if {$columns % 2 == 0} {
            incr columns
        }
        set rows [expr {($count + $columns - 1) / $columns}]
        if {$rows % 2 == 0} {
            incr rows
        }
    } elseif {($rows * $columns) % 2} {
        incr columns
        set rows [expr {($count + $columns - 1) / $columns}]
    }
    return [list $columns $rows]
}

# Roles of the active places, bottom row first
# Places pair up by a half turn about the centre. Places left over go to the
# start of the bottom row and the end of the top row, beside the dummy ring.
# Each pair of the second capacitor goes where it lies farthest from those
# placed before, so its units spread over the array.
proc kemrak::caps::place {columns rows units1 units2} {
    set size [expr {$columns * $rows}]
    set spare [expr {$size - $units1 - $units2}]
    if {$spare < 0 || $spare % 2} {
        error "caps: $units1 and $units2 units don't fit a $columns by $rows grid"
    }
    set roles [lrepeat $size {}]
    set centre [expr {$size % 2 ? ($size - 1) / 2 : -1}]
    set middle_x [expr {($columns - 1) / 2.0}]
    set middle_y [expr {($rows - 1) / 2.0}]

    # Give the centre place to the odd count
    if {$centre >= 0} {
        lset roles $centre [expr {$units2 % 2 ? "c2" : "c1"}]
    }

    # Fill the spare places with dummies
    for {set index 0} {$index < $spare / 2} {incr index} {
        lset roles $index dummy
        lset roles [expr {$size - 1 - $index}] dummy
    }

    # Spread the second capacitor
    set chosen {}
    if {$centre >= 0 && $units2 % 2} {
        lappend chosen [list $middle_x $middle_y]
    }
    for {set pair 0} {$pair < $units2 / 2} {incr pair} {
        set best -1
        set best_score 0
        for {set index 0} {$index < $size / 2} {incr index} {
            if {[lindex $roles $index] ne {}} {
                continue
            }
            set x [expr {$index % $columns}]
            set y [expr {$index / $columns}]
            if {$chosen eq {}} {
                set score [expr {-(($x - $middle_x) ** 2 + ($y - $middle_y) ** 2)}]
            } else {
                set score Inf
                foreach point $chosen {
                    lassign $point px py
                    set score [expr {min($score, ($x - $px) ** 2 + ($y - $py) ** 2)}]
                }
            }
            if {$best < 0 || $score > $best_score} {
                set best $index
                set best_score $score
            }
        }
        set twin [expr {$size - 1 - $best}]
        lset roles $best c2
        lset roles $twin c2
        lappend chosen [list [expr {$best % $columns}] [expr {$best / $columns}]] \
            [list [expr {$twin % $columns}] [expr {$twin / $columns}]]
    }

    # Give the rest to the first capacitor
    set roles [lmap role $roles {expr {$role eq {} ? "c1" : $role}}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [lrange $roles [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $result
}

# Check the parameters and plan the array
proc kemrak::caps::plan {params} {
    set family caps
    kemrak::check::keys $family $params {name w l units1 units2} {buses stubs}
    set name [kemrak::check::cell $family name [dict get $params name]]
    set smallest [kemrak::tech::mim plate_min]
    set largest [kemrak::tech::mim plate_max]
    set size {}
    foreach key {w l} {
        set nm [kemrak::check::length $family $key [dict get $params $key] $smallest]
        if {$nm > $largest} {
            error "$family: parameter $key: [dict get $params $key] um is above the kit's largest MiM plate [expr {$largest / 1000.0}] um"
        }
        lappend size $nm
    }
    lassign $size w l
    set units1 [kemrak::check::count $family units1 [dict get $params units1] 1]
    set units2 [kemrak::check::count $family units2 [dict get $params units2] 1]
    if {$units1 % 2 && $units2 % 2} {
        error "$family: parameter units2: $units1 and $units2 units are both odd, so only one can hold the centre and the two can't share a centroid"
    }
    set buses {left right}
    if {[dict exists $params buses]} {
        set buses [sides $family [dict get $params buses]]
    }
    set stubs 0
    if {[dict exists $params stubs]} {
        set stubs [kemrak::check::length $family stubs [dict get $params stubs] 0]
    }
    set odd [expr {($units1 + $units2) % 2}]
    lassign [grid [expr {$units1 + $units2}] $odd] columns rows

    # Wrap the active places in a ring of dummies
    set ring [lrepeat [expr {$columns + 2}] dummy]
    set roles [list $ring]
    foreach row [place $columns $rows $units1 $units2] {
        lappend roles [concat dummy $row dummy]
    }
    lappend roles $ring
    return [dict create name $name w $w l $l units1 $units1 units2 $units2 \
        columns $columns rows $rows roles $roles buses $buses stubs $stubs \
        ports {c1top c1bot c2top c2bot dummy}]
}

# Sides of the c1top and c2top buses
proc kemrak::caps::sides {family value} {
    if {[catch {llength $value} count] || $count != 2} {
        error "$family: parameter buses: '$value' is not two sides, one for c1top and one for c2top"
    }
    foreach side $value {
        if {$side ni {left right}} {
            error "$family: parameter buses: '$side' is neither left nor right"
        }
    }
    return [list {*}$value]
}

# Spacing between unit plates, nm
# A via tab on the bottom plate must keep the unrelated-metal3 distance from
# the next unit's MiM layer.
proc kemrak::caps::gap {} {
    return [expr {[tab] + [kemrak::tech::mim unrelated_m3]}]
}

# Length of a via tab beyond the MiM layer, nm
proc kemrak::caps::tab {} {
    set mim kemrak::tech::mim
    return [expr {[$mim via_space] + max([$mim via2] + [$mim m3_via2], [$mim via3] + [$mim m3_via3])}]
}

# Unit at a place: lower left corner of its MiM layer, and the grid points
# nearest its middle across and up, nm
proc kemrak::caps::unit {plan row column} {
    set w [dict get $plan w]
    set l [dict get $plan l]
    set grid $kemrak::tech::grid
    set x [expr {$column * ($w + [gap])}]
    set y [expr {$row * ($l + [gap])}]
    return [list $x $y [expr {$x + $grid * (($w / 2) / $grid)}] [expr {$y + $grid * (($l / 2) / $grid)}]]
}

# Draw the array and its ports
proc kemrak::caps::draw {plan} {
    set mim kemrak::tech::mim
    set rect kemrak::draw::rect
    set w [dict get $plan w]
    set l [dict get $plan l]
    set roles [dict get $plan roles]
    set columns [expr {[dict get $plan columns] + 2}]
    set rows [expr {[dict get $plan rows] + 2}]
    set gap [gap]
    set tab [tab]
    set pitch_x [expr {$w + $gap}]
    set pitch_y [expr {$l + $gap}]
    set surround [$mim bottom_surround]
    set inset [$mim contact_inset]
    set pad_inset [expr {$inset - [$mim top_over_contact]}]
    set lane [$mim lane]
    set half_stub [expr {[$mim stub] / 2}]
    set half_via3 [expr {[$mim via3] / 2 + [$mim top_over_contact]}]
    set grid $kemrak::tech::grid

    # Place lanes in the gaps, metal4 along the rows and metal2 along the columns
    set lane_near [expr {-$pad_inset + [$mim m4_wide_space]}]
    set via_near [$mim via_space]

    # Draw the units
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lassign [unit $plan $row $column] x y centre middle
            $rect metal3 [expr {$x - $surround}] [expr {$y - $surround}] [expr {$x + $w + $surround}] [expr {$y + $l + $surround}]
            $rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
            $rect metal4 [expr {$x + $pad_inset}] [expr {$y + $pad_inset}] [expr {$x + $w - $pad_inset}] [expr {$y + $l - $pad_inset}]
            switch [lindex $roles $row $column] {
                c1 {
                    # Run the top plate up and the bottom plate left
                    $rect metal4 [expr {$centre - $half_stub}] [expr {$y + $l - $pad_inset}] [expr {$centre + $half_stub}] [expr {$y + $l + $lane_near + $lane}]
                    $rect metal3 [expr {$x - $tab}] [expr {$middle - $tab / 2}] $x [expr {$middle + $tab / 2}]
                }
                c2 {
                    # Run the top plate down and the bottom plate right
                    $rect metal4 [expr {$centre - $half_stub}] [expr {$y - $lane_near - $lane}] [expr {$centre + $half_stub}] [expr {$y + $pad_inset}]
                    $rect metal3 [expr {$x + $w}] [expr {$middle - $tab / 2}] [expr {$x + $w + $tab}] [expr {$middle + $tab / 2}]
                }
                dummy {
                    # Tie the top plate to its own bottom plate on the right
                    $rect metal3 [expr {$x + $w}] [expr {$middle - $tab / 2}] [expr {$x + $w + $tab}] [expr {$middle + $tab / 2}]
                    $rect metal4 [expr {$x + $w - $pad_inset}] [expr {$middle - $half_via3}] \
                        [expr {$x + $w + $via_near + [$mim via3] + [$mim top_over_contact]}] [expr {$middle + $half_via3}]
                }
            }
        }
    }

    # Join the dummy bottom plates into one piece
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $roles $row $column] ne "dummy"} {
                continue
            }
            lassign [unit $plan $row $column] x y
            if {$column + 1 < $columns && [lindex $roles $row [expr {$column + 1}]] eq "dummy"} {
                $rect metal3 [expr {$x + $w}] [expr {$y - $surround}] [expr {$x + $pitch_x}] [expr {$y + $l + $surround}]
            }
            if {$row + 1 < $rows && [lindex $roles [expr {$row + 1}] $column] eq "dummy"} {
                $rect metal3 [expr {$x - $surround}] [expr {$y + $l}] [expr {$x + $w + $surround}] [expr {$y + $pitch_y}]
            }
        }
    }

    # Draw the bottom-plate buses outside the ring
    set clearance [$mim bus_clearance]
    set bus [$mim bus]
    set right [expr {($columns - 1) * $pitch_x + $w}]
    set top [expr {($rows - 1) * $pitch_y + $l}]
    set low [expr {-$clearance - $bus}]
    set high [expr {$top + $clearance + $bus}]
    set bottom_bus [list [expr {-$clearance}] $low [expr {$right + $clearance}] [expr {-$clearance}]]
    set top_bus [list [expr {-$clearance}] [expr {$top + $clearance}] [expr {$right + $clearance}] $high]
    $rect metal2 {*}$bottom_bus
    $rect metal2 {*}$top_bus

    # Draw the top-plate buses, each on its own side or both on one
    # Of two buses on one side the inner one is metal3, kept the
    # unrelated-metal3 distance from the MiM layer (capm.11), so the lanes of
    # the outer metal4 bus pass over it.
    lassign [dict get $plan buses] side1 side2
    set inner [$mim unrelated_m3]
    set via3_at [expr {$inner + $bus / 4}]
    set via2_at [expr {$inner + 3 * $bus / 4}]
    if {$side1 ne $side2} {
        set tops [dict create c1top [list $side1 metal4 $clearance] c2top [list $side2 metal4 $clearance]]
    } else {
        set outer [expr {$inner + $bus + [$mim m4_wide_space]}]
        set tops [dict create c1top [list $side1 metal3 $inner] c2top [list $side2 metal4 $outer]]
    }
    set buses [dict create c1bot [list metal2 $bottom_bus] c2bot [list metal2 $top_bus]]
    set reach [dict create left $clearance right $clearance]
    dict for {port entry} $tops {
        lassign $entry side layer near
        lassign [across $side $right $near [expr {$near + $bus}]] x1 x2
        set box [list $x1 $low $x2 $high]
        dict set buses $port [list $layer $box]
        $rect $layer {*}$box
        dict set reach $side [expr {max([dict get $reach $side], $near + $bus)}]
    }

    # Draw the top-plate lanes of every active row, each to its own bus
    set lane_ends [dict create]
    dict for {port entry} $tops {
        lassign $entry side layer near
        set far [expr {$layer eq "metal3" ? $via3_at + $half_via3 : $near + $bus}]
        if {$side eq "left"} {
            dict set lane_ends $port [list [expr {-$far}] [expr {($columns - 1) * $pitch_x}]]
        } else {
            dict set lane_ends $port [list $w [expr {$right + $far}]]
        }
    }
    set inner_vias {}
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [expr {$row * $pitch_y}]
        set lanes [dict create \
            c1top [list [expr {$y + $l + $lane_near}] [expr {$y + $l + $lane_near + $lane}]] \
            c2top [list [expr {$y - $lane_near - $lane}] [expr {$y - $lane_near}]]]
        dict for {port span} $lanes {
            lassign $span y1 y2
            lassign [dict get $lane_ends $port] x1 x2
            $rect metal4 $x1 $y1 $x2 $y2
            lassign [dict get $tops $port] side layer
            if {$layer eq "metal3"} {
                set x [lindex [across $side $right $via3_at $via3_at] 0]
                set middle [expr {($y1 + $y2) / 2}]
                $rect metal4 [expr {$x - $half_via3}] [expr {$middle - $half_via3}] [expr {$x + $half_via3}] [expr {$middle + $half_via3}]
                lappend inner_vias [list $x $middle]
            }
        }
    }

    # Draw the bottom-plate lanes of every active column
    for {set column 1} {$column < $columns - 1} {incr column} {
        set x [expr {$column * $pitch_x}]
        $rect metal2 [expr {$x - $via_near - $lane}] [lindex $bottom_bus 1] [expr {$x - $via_near}] [expr {($rows - 1) * $pitch_y}]
        $rect metal2 [expr {$x + $w + $via_near}] $l [expr {$x + $w + $via_near + $lane}] [lindex $top_bus 3]
    }

    # Outline of the array, which the stubs cross
    set outline [list [expr {-[dict get $reach left]}] $low [expr {$right + [dict get $reach right]}] $high]

    # Draw the metal2 stubs, each at a height of its own
    # The dummy tab leaves through a via2 on the joined bottom plates of the
    # first two ring units of the outer column on the c1top side.
    set stub_half [expr {[kemrak::tech::wiring stub_width] / 2}]
    set track_end [kemrak::tech::wiring via2_track_end]
    set stubs [dict get $plan stubs]
    set inward [dict create left 1 right -1]
    lassign [unit $plan 0 [expr {$side1 eq "left" ? 0 : $columns - 1}]] - - centre
    set dummy_y [expr {$l + $gap / 2}]
    set drops [list [list $centre $dummy_y]]
    set pads {}
    set exits [list dummy $side1 $dummy_y [expr {$centre + [dict get $inward $side1] * $track_end}]]
    if {$stubs > 0} {
        set bus_end [expr {$side1 eq "left" ? -$clearance : $right + $clearance}]
        lappend exits \
            c1bot $side1 [expr {$low + $stub_half}] $bus_end \
            c2bot $side1 [expr {$high - $stub_half}] $bus_end
        set heights [dict create \
            c1top [expr {$pitch_y + $l + $lane_near + $lane / 2}] \
            c2top [expr {$pitch_y - $lane_near - $lane / 2}]]
        dict for {port entry} $tops {
            lassign $entry side layer near
            set y [dict get $heights $port]
            if {$layer eq "metal3"} {
                set x [lindex [across $side $right $via2_at $via2_at] 0]
            } else {
                lassign [across $side $right [expr {max($near, $inner)}] [expr {$near + $bus}]] x1 x2
                set x [expr {$grid * (($x1 + $x2) / (2 * $grid))}]
                lappend pads [list $x1 $x2 $x $y]
            }
            lappend drops [list $x $y]
            lappend exits $port $side $y [expr {$x + [dict get $inward $side] * $track_end}]
        }
    }
    set drawn {}
    foreach {port side y start} $exits {
        set length [expr {$stubs > 0 ? $stubs : [kemrak::tech::wiring stub_out]}]
        set y1 [expr {$y - $stub_half}]
        set y2 [expr {$y + $stub_half}]
        if {$side eq "left"} {
            set edge [lindex $outline 0]
            set tip [expr {$edge - $length}]
            set piece [list $tip $y1 $start $y2]
            set track [list $tip $y1 $edge $y2]
        } else {
            set edge [lindex $outline 2]
            set tip [expr {$edge + $length}]
            set piece [list $start $y1 $tip $y2]
            set track [list $edge $y1 $tip $y2]
        }
        $rect metal2 {*}$piece
        lappend drawn [list $port $piece $track]
    }

    # Draw the metal3 pads under the metal4 buses, via2 below and via3 above
    set via3_rise [expr {[$mim via2] / 2 + $via_near + [$mim via3] / 2}]
    foreach pad $pads {
        lassign $pad x1 x2 - y
        $rect metal3 $x1 [expr {$y - [$mim via2] / 2 - [$mim m3_via2]}] $x2 [expr {$y + $via3_rise + [$mim via3] / 2 + [$mim m3_via3]}]
    }

    # Place the contacts last, over the metal they join
    set via2 [$mim via2]
    set via3 [$mim via3]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lassign [unit $plan $row $column] x y - middle
            $rect mimcc [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $w - $inset}] [expr {$y + $l - $inset}]
            switch [lindex $roles $row $column] {
                c1 {
                    $rect via2 [expr {$x - $via_near - $via2}] [expr {$middle - $via2 / 2}] [expr {$x - $via_near}] [expr {$middle + $via2 / 2}]
                }
                c2 {
                    $rect via2 [expr {$x + $w + $via_near}] [expr {$middle - $via2 / 2}] [expr {$x + $w + $via_near + $via2}] [expr {$middle + $via2 / 2}]
                }
                dummy {
                    $rect via3 [expr {$x + $w + $via_near}] [expr {$middle - $via3 / 2}] [expr {$x + $w + $via_near + $via3}] [expr {$middle + $via3 / 2}]
                }
            }
        }
    }
    foreach point $inner_vias {
        lassign $point x y
        $rect via3 [expr {$x - $via3 / 2}] [expr {$y - $via3 / 2}] [expr {$x + $via3 / 2}] [expr {$y + $via3 / 2}]
    }
    foreach point $drops {
        lassign $point x y
        $rect via2 [expr {$x - $via2 / 2}] [expr {$y - $via2 / 2}] [expr {$x + $via2 / 2}] [expr {$y + $via2 / 2}]
    }
    foreach pad $pads {
        lassign $pad - - x y
        set y [expr {$y + $via3_rise}]
        $rect via3 [expr {$x - $via3 / 2}] [expr {$y - $via3 / 2}] [expr {$x + $via3 / 2}] [expr {$y + $via3 / 2}]
    }

    # Label the ports, on the stubs when there are any
    set tracks [dict create]
    foreach stub $drawn {
        lassign $stub port piece track
        dict set tracks $port $track
    }
    foreach port [dict get $plan ports] {
        if {[dict exists $tracks $port]} {
            kemrak::draw::port $port metal2 {*}[dict get $tracks $port]
        } else {
            lassign [dict get $buses $port] layer box
            kemrak::draw::port $port $layer {*}$box
        }
    }
    set bbox [kemrak::place::bounds [concat [list $outline] [lmap stub $drawn {lindex $stub 1}]]]
    return [dict create outline $outline bbox $bbox stubs $drawn]
}

# Band from near to far beyond the array's side, as x1 x2, nm
proc kemrak::caps::across {side right near far} {
    if {$side eq "left"} {
        return [list [expr {-$far}] [expr {-$near}]]
    }
    return [list [expr {$right + $near}] [expr {$right + $far}]]
}

# Geometry for placing the array like a block
# The outline leaves out the stubs, so the router keeps out of the array
# and reaches every port on its stub's part past the outline.
proc kemrak::caps::block {plan drawn} {
    set tracks {}
    set metal2 {}
    foreach stub [dict get $drawn stubs] {
        lassign $stub port piece track
        lappend tracks [list $port $track]
        lappend metal2 [list $port $piece]
    }
    set outline [dict get $drawn outline]
    return [dict create outline $outline bbox [dict get $drawn bbox] kind n \
        edges {left n right n bottom n top n} extent $outline tracks $tracks \
        metal2 $metal2 ring {} ports [lsort [dict get $plan ports]]]
}

# Schematic units, in rows from the bottom, dummies included
proc kemrak::caps::schematic_devices {plan} {
    set w [expr {[dict get $plan w] / 1000.0}]
    set l [expr {[dict get $plan l] / 1000.0}]
    set nets {c1 {c1top c1bot} c2 {c2top c2bot} dummy {dummy dummy}}
    set prefixes {c1 C1 c2 C2 dummy CD}
    set counts [dict create]
    set result {}
    foreach row [dict get $plan roles] {
        foreach role $row {
            dict incr counts $role
            lassign [dict get $nets $role] top bottom
            lappend result [dict create name [dict get $prefixes $role]_[dict get $counts $role] \
                model cap_mim_m3_1 c0 $top c1 $bottom w $w l $l]
        }
    }
    return $result
}

# Draw the array and write its views
proc kemrak::caps::build {params outdir} {
    set plan [plan $params]
    set cell [dict get $plan name]
    kemrak::draw::start $cell
    set drawn [draw $plan]
    set block {}
    if {[dict get $plan stubs] > 0} {
        set block [block $plan $drawn]
    }
    kemrak::write_views $cell $outdir [dict get $plan ports] [schematic_devices $plan] $block
}
