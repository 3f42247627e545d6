# Xschem symbol and schematic views

namespace eval kemrak::views {
    namespace export symbol schematic write

    variable version {xschem version=3.4.7 file_version=1.2}

    # Map kit pin offsets per model
    # The p-channel symbols put the drain at the bottom and the source at the
    # top, the reverse of the n-channel ones, so each model keeps its own table.
    variable pins {
        nfet_01v8     {d {20 -30} g {-20 0} s {20 30} b {20 0}}
        nfet_01v8_lvt {d {20 -30} g {-20 0} s {20 30} b {20 0}}
        pfet_01v8     {d {20 30} g {-20 0} s {20 -30} b {20 0}}
        pfet_01v8_lvt {d {20 30} g {-20 0} s {20 -30} b {20 0}}
        cap_mim_m3_1  {c0 {0 -30} c1 {0 30}}
    }

    # Size keys per model; a MiM unit has no finger count
    variable sizes {
        nfet_01v8     {w l nf}
        nfet_01v8_lvt {w l nf}
        pfet_01v8     {w l nf}
        pfet_01v8_lvt {w l nf}
        cap_mim_m3_1  {w l}
    }

    variable columns 4
}

# Check names

proc kemrak::views::check_name {what value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        error "$what \"$value\" is not a plain name (letters, digits, underscore)"
    }
}

proc kemrak::views::check_net {what value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $value]} {
        error "$what net \"$value\" is not a plain net name"
    }
}

# Check numbers

# Reduce a value to one spelling so equal sizes always write the same text.
# Round to a picometre first: callers multiply finger widths in floating point,
# and 0.30000000000000004 should still write as 0.3.
proc kemrak::views::length {what value} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [scan $value %f number] != 1 || $number >= 1e6} {
        error "$what \"$value\" is not a positive number"
    }
    set text [string trimright [string trimright [format %.6f $number] 0] .]
    if {$text == 0} {
        error "$what \"$value\" is not a positive number"
    }
    return $text
}

proc kemrak::views::count {what value} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d number] != 1
            || $number < 1 || $number > 10000} {
        error "$what \"$value\" is not a positive integer"
    }
    return $number
}

# Check inputs

proc kemrak::views::check_cell {cell ports} {
    check_name cell $cell
    if {[llength $ports] == 0} {
        error "cell $cell: empty port list"
    }
    set seen {}
    foreach port $ports {
        check_net "cell $cell: port" $port
        if {[string tolower $port] in $seen} {
            error "cell $cell: duplicate port \"$port\""
        }
        lappend seen [string tolower $port]
    }
}

# Return each device as a checked dict with sizes in one spelling.
proc kemrak::views::check_devices {cell devices} {
    variable pins
    variable sizes
    set result {}
    set seen {}
    set index 0
    foreach device $devices {
        incr index
        if {[catch {dict size $device}]} {
            error "cell $cell: device $index is not a dict"
        }
        set label "device $index"
        if {[dict exists $device name]} {
            set label "device [dict get $device name]"
        }
        set keys {name model d g s b w l nf}
        if {[dict exists $device model] && [dict exists $pins [dict get $device model]]} {
            set model [dict get $device model]
            set keys [concat name model [dict keys [dict get $pins $model]] [dict get $sizes $model]]
        }
        foreach key $keys {
            if {![dict exists $device $key]} {
                error "cell $cell: $label: missing key $key"
            }
        }

        # Check names and model
        set name [dict get $device name]
        check_name "cell $cell: device name" $name
        if {[regexp {^[lp][0-9]+$} $name]} {
            error "cell $cell: device name \"$name\" is kept for net labels"
        }
        if {[string tolower $name] in $seen} {
            error "cell $cell: duplicate device name \"$name\""
        }
        lappend seen [string tolower $name]
        set model [dict get $device model]
        if {![dict exists $pins $model]} {
            error "cell $cell: $label: unknown model \"$model\"\
                (known: [join [dict keys $pins] {, }])"
        }

        # Check nets and sizes
        set checked [dict create name $name model $model]
        foreach terminal [dict keys [dict get $pins $model]] {
            set net [dict get $device $terminal]
            check_net "cell $cell: $label: $terminal" $net
            dict set checked $terminal $net
        }
        dict set checked w [length "cell $cell: $label: w" [dict get $device w]]
        dict set checked l [length "cell $cell: $label: l" [dict get $device l]]
        if {"nf" in [dict get $sizes $model]} {
            dict set checked nf [count "cell $cell: $label: nf" [dict get $device nf]]
        }
        lappend result $checked
    }
    return $result
}

# Measure the layout

proc kemrak::views::snap {value} {
    return [expr {10 * int(ceil($value / 10.0))}]
}

proc kemrak::views::longest {names} {
    set result 0
    foreach name $names {
        set result [expr {max($result, [string length $name])}]
    }
    return $result
}

# Estimate the drawn length of a label so neighbors keep clear of it.
proc kemrak::views::text_span {names} {
    return [snap [expr {9 * [longest $names] + 20}]]
}

proc kemrak::views::header {} {
    variable version
    return "v {$version}\nG {}\n"
}

# Build the symbol view

proc kemrak::views::symbol {cell ports} {
    check_cell $cell $ports

    set right [expr {max(40, [snap [expr {7 * [longest $ports] - 35}]])}]
    set bottom [expr {20 * [llength $ports]}]
    set text [header]
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"

    # Draw the body
    append text "L 4 -60 -20 $right -20 {}\n"
    append text "L 4 $right -20 $right $bottom {}\n"
    append text "L 4 $right $bottom -60 $bottom {}\n"
    append text "L 4 -60 $bottom -60 -20 {}\n"

    # Place pins top to bottom
    # Xschem takes the .subckt port order from the order of these pin boxes.
    set y 0
    foreach port $ports {
        append text "L 7 -80 $y -60 $y {}\n"
        append text "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$port dir=inout}\n"
        append text "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        incr y 20
    }

    # Name the instance
    append text "T {@symname} -60 -45 0 0 0.3 0.3 {}\n"
    append text "T {@name} -60 [expr {$bottom + 5}] 0 0 0.2 0.2 {}\n"
    return $text
}

# Build the schematic view

proc kemrak::views::schematic {cell ports devices} {
    variable pins
    variable columns
    check_cell $cell $ports
    set devices [check_devices $cell $devices]

    set nets {}
    foreach device $devices {
        foreach terminal [dict keys [dict get $pins [dict get $device model]]] {
            lappend nets [dict get $device $terminal]
        }
    }
    set port_span [text_span $ports]
    set net_span [text_span $nets]
    set origin_x [expr {$port_span + $net_span + 100}]
    set pitch_x [expr {2 * $net_span + 240}]
    set pitch_y [expr {2 * $net_span + 180}]

    set text [header]
    append text "K {}\nV {}\nS {}\nE {}\n"

    # Place ports in list order
    # Without the symbol beside it xschem falls back to this order, so both agree.
    set label 0
    set y 0
    foreach port $ports {
        incr label
        append text "C {iopin.sym} 0 $y 0 0 {name=p$label lab=$port}\n"
        incr y 40
    }

    # Place devices on a grid
    # Each terminal gets a short wire and a label at its far end; the wires
    # point away from the body so no two pins share a coordinate.
    set index 0
    set label 0
    foreach device $devices {
        set x [expr {$origin_x + $pitch_x * ($index % $columns)}]
        set y [expr {$pitch_y * ($index / $columns)}]
        incr index
        set model [dict get $device model]
        set sizes "W=[dict get $device w]\nL=[dict get $device l]\n"
        if {[dict exists $device nf]} {
            append sizes "nf=[dict get $device nf]\nmult=1\n"
        } else {
            append sizes "MF=1\n"
        }
        append text "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=[dict get $device name]\n"
        append text "${sizes}model=$model\nspiceprefix=X\n}\n"

        foreach terminal [dict keys [dict get $pins $model]] {
            lassign [dict get $pins $model $terminal] offset_x offset_y
            set net [dict get $device $terminal]
            set pin_x [expr {$x + $offset_x}]
            set pin_y [expr {$y + $offset_y}]

            # Pick wire direction and label rotation
            if {$terminal eq "g"} {
                set end_x $pin_x
                set end_y $pin_y
                set orientation {0 0}
            } elseif {$terminal eq "b"} {
                set end_x [expr {$pin_x + 140}]
                set end_y $pin_y
                set orientation {0 1}
            } elseif {$offset_y < 0} {
                set end_x $pin_x
                set end_y [expr {$pin_y - 40}]
                set orientation {1 0}
            } else {
                set end_x $pin_x
                set end_y [expr {$pin_y + 40}]
                set orientation {3 0}
            }

            if {$end_x != $pin_x || $end_y != $pin_y} {
                append text "N $pin_x $pin_y $end_x $end_y {lab=$net}\n"
            }
            incr label
            append text "C {lab_pin.sym} $end_x $end_y $orientation {name=l$label lab=$net}\n"
        }
    }
    return $text
}

# Write both views

# Write CELL.sym and CELL.sch into a folder and return both paths.
proc kemrak::views::write {folder cell ports devices} {
    set symbol_text [symbol $cell $ports]
    set schematic_text [schematic $cell $ports $devices]
    file mkdir $folder
    set paths {}
    foreach {extension content} [list sym $symbol_text sch $schematic_text] {
        set path [file join $folder $cell.$extension]
        set channel [open $path w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $content
        close $channel
        lappend paths $path
    }
    return $paths
}
