# First stage layout figures for the design notes

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source design/irnmc/allowances.tcl
source benches/studies/rst_table.tcl

# Nodes whose capacitance the notes give, with the allowance that holds each
set nodes {
    n1   {first}
    x1   {}
    x2   {}
    d1   {diode}
    d2   {diode}
    y1   {sink}
    tail {}
}

proc fail {message} {
    puts stderr "irnmc_core_layout: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc um {nm} {
    return [format %.2f [expr {$nm / 1000.0}]]
}

# Capacitance of each net of a flat extracted cell: ground and couplings
# Capacitors to the supplies count as ground, as they do in the allowances.
proc capacitance {text cell} {
    lassign [compose::block [compose::blocks $text] $cell "the extracted netlist"] ports lines
    set result {}
    foreach line [lrange $lines 1 end] {
        set parts [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} [lindex $parts 0]]} {
            continue
        }
        if {[llength $parts] < 4} {
            error "capacitor line '$line' can't be read"
        }
        set value [allowances::farads [lindex $parts 3]]
        set a [allowances::base [lindex $parts 1]]
        set b [allowances::base [lindex $parts 2]]
        if {$a eq $b} {
            continue
        }
        foreach {here there} [list $a $b $b $a] {
            if {$there in {vss vdd 0}} {
                dict set result $here ground [expr {[allowances::total $result $here ground] + $value}]
            } else {
                set old [expr {[dict exists $result $here couple $there] ? [dict get $result $here couple $there] : 0.0}]
                dict set result $here couple $there [expr {$old + $value}]
            }
        }
    }
    return $result
}

# All capacitance of a net, and its largest coupling
proc node_total {result net} {
    if {![dict exists $result $net]} {
        error "no capacitance was read on $net"
    }
    set total [allowances::total $result $net ground]
    set largest {}
    if {[dict exists $result $net couple]} {
        dict for {other farads} [dict get $result $net couple] {
            set total [expr {$total + $farads}]
            if {$largest eq {} || $farads > [lindex $largest 1]} {
                set largest [list $other $farads]
            }
        }
    }
    return [list $total $largest]
}

# Plan-view distance between two boxes, 0 where they overlap
proc distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

if {[llength $argv] != 6} {
    puts stderr "usage: tclsh benches/studies/irnmc_core_layout.tcl LAYOUT EXTRACTED_CORE CORE_NETLIST CELLS_FOLDER RUN_NAME OUT_RST"
    exit 1
}
lassign $argv layout_path extracted_path core_path cells_folder run_name out

if {[catch {
    # Layout summary from the layout script
    set summary [slurp $layout_path]
    foreach key {outline cells lanes nets} {
        if {![dict exists $summary $key]} {
            error "$layout_path has no $key"
        }
    }
    lassign [dict get $summary outline] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set area [expr {$width * $height / 1e6}]
    set cells_area 0.0
    dict for {instance box} [dict get $summary cells] {
        if {$instance eq "frame"} {
            continue
        }
        lassign $box a b c d
        set cells_area [expr {$cells_area + ($c - $a) * ($d - $b) / 1e6}]
    }
    puts "irnmc_core_layout: outline [um $width] x [um $height] um"

    # Input lanes
    set lengths {}
    foreach net {inp inn} {
        set total 0
        dict for {name box} [dict get $summary lanes $net] {
            lassign $box a b c d
            incr total [expr {$d - $b}]
        }
        dict set lengths $net $total
    }

    # Nearest approach of n1 to the input nets, in plan view
    set nearest {}
    foreach shape [dict get $summary nets n1] {
        lassign $shape layer box
        foreach net {inp inn} {
            foreach other [dict get $summary nets $net] {
                lassign $other other_layer other_box
                set gap [distance $box $other_box]
                if {$nearest eq {} || $gap < [lindex $nearest 0]} {
                    set nearest [list $gap $layer $net $other_layer]
                }
            }
        }
    }
    set pair [dict get $summary cells xinput]
    set pair_gap {}
    foreach shape [dict get $summary nets n1] {
        set gap [distance [lindex $shape 1] $pair]
        if {$pair_gap eq {} || $gap < $pair_gap} {
            set pair_gap $gap
        }
    }

    # Node capacitance: the core extracted, and its cells extracted alone
    set core [capacitance [slurp $extracted_path] irnmc_core]
    set cells {irnmc_m7m8 irnmc_m10m9 irnmc_m11 irnmc_m12 irnmc_input irnmc_m13 irnmc_m14 irnmc_m15m16}
    set alone [allowances::read [slurp $core_path] irnmc_core $cells $cells_folder]
    namespace eval choices {source design/irnmc/choices.tcl}
    set wiring $choices::wiring
} message]} {
    fail $message
}

# Report
set lines [list ".. Generated by benches/studies/irnmc_core_layout.tcl; do not edit." ".. $run_name" ""]
lappend lines "Outline [um $width] x [um $height] um ([format %.0f $area] um2). The eight role cells\
cover [format %.0f $cells_area] um2 of it ([format %.0f [expr {100 * $cells_area / $area}]]%)." ""
lappend lines "Input lanes: inp [um [dict get $lengths inp]] um, inn [um [dict get $lengths inn]] um of metal3." ""
lappend lines "n1 comes no closer than [um [lindex $nearest 0]] um to inp or inn in plan view\
([lindex $nearest 1] of n1 to [lindex $nearest 3] of [lindex $nearest 2]),\
and no closer than [um $pair_gap] um to the input pair's outline." ""
set rows [list {Node "Cells alone (fF)" "Core extracted (fF)" "Added by the core (fF)" "Largest coupling in the core" "Allowance (fF)"}]
dict for {net keys} $nodes {
    if {[catch {
        lassign [node_total $alone $net] cells_farads
        lassign [node_total $core $net] core_farads largest
    } message]} {
        fail $message
    }
    set allowance "none in the loop model"
    if {$keys ne {}} {
        set allowance "``$keys`` [format %.0f [expr {[dict get $wiring $keys] * 1e15}]]"
    }
    set coupling -
    if {$largest ne {}} {
        set coupling "[lindex $largest 0] [format %.2f [expr {[lindex $largest 1] * 1e15}]] fF"
    }
    lappend rows [list $net [format %.1f [expr {$cells_farads * 1e15}]] [format %.1f [expr {$core_farads * 1e15}]] \
        [format %.1f [expr {($core_farads - $cells_farads) * 1e15}]] $coupling $allowance]
}
lappend lines {*}[rst_table $rows]
set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts "irnmc_core_layout: wrote $out"
