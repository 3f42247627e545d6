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
    kemrak::check::keys $family $params {name w l units1 units2} {}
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
        columns $columns rows $rows roles $roles ports {c1top c1bot c2top c2bot dummy}]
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

    # Draw the buses outside the ring
    set clearance [$mim bus_clearance]
    set bus [$mim bus]
    set right [expr {($columns - 1) * $pitch_x + $w}]
    set top [expr {($rows - 1) * $pitch_y + $l}]
    set left_bus [list [expr {-$clearance - $bus}] [expr {-$clearance - $bus}] [expr {-$clearance}] [expr {$top + $clearance + $bus}]]
    set right_bus [list [expr {$right + $clearance}] [expr {-$clearance - $bus}] [expr {$right + $clearance + $bus}] [expr {$top + $clearance + $bus}]]
    set bottom_bus [list [expr {-$clearance}] [expr {-$clearance - $bus}] [expr {$right + $clearance}] [expr {-$clearance}]]
    set top_bus [list [expr {-$clearance}] [expr {$top + $clearance}] [expr {$right + $clearance}] [expr {$top + $clearance + $bus}]]
    $rect metal4 {*}$left_bus
    $rect metal4 {*}$right_bus
    $rect metal2 {*}$bottom_bus
    $rect metal2 {*}$top_bus

    # Draw the top-plate lanes of every active row
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [expr {$row * $pitch_y}]
        $rect metal4 [lindex $left_bus 0] [expr {$y + $l + $lane_near}] [expr {($columns - 1) * $pitch_x}] [expr {$y + $l + $lane_near + $lane}]
        $rect metal4 $w [expr {$y - $lane_near - $lane}] [lindex $right_bus 2] [expr {$y - $lane_near}]
    }

    # Draw the bottom-plate lanes of every active column
    for {set column 1} {$column < $columns - 1} {incr column} {
        set x [expr {$column * $pitch_x}]
        $rect metal2 [expr {$x - $via_near - $lane}] [lindex $bottom_bus 1] [expr {$x - $via_near}] [expr {($rows - 1) * $pitch_y}]
        $rect metal2 [expr {$x + $w + $via_near}] $l [expr {$x + $w + $via_near + $lane}] [lindex $top_bus 3]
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

    # Label the ports
    kemrak::draw::port c1top metal4 {*}$left_bus
    kemrak::draw::port c1bot metal2 {*}$bottom_bus
    kemrak::draw::port c2top metal4 {*}$right_bus
    kemrak::draw::port c2bot metal2 {*}$top_bus
    kemrak::draw::port dummy metal3 [expr {-$surround}] [expr {-$surround}] [expr {$w + $surround}] [expr {$l + $surround}]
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
    draw $plan
    kemrak::write_views $cell $outdir [dict get $plan ports] [schematic_devices $plan]
}
