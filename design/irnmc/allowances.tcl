# Wiring allowances from extracted role cells

source [file join [file dirname [file normalize [info script]]] .. .. benches studies compose.tcl]

namespace eval allowances {
    # Model node of each allowance, and the net across a coupling allowance
    variable nodes {
        diode  {xcore.d1}
        sink   {xcore.y1}
        first  {n1}
        mirror {m}
        second {n2}
        out    {out}
        cm1    {n1 out}
        cm2    {n2 out}
    }

    # Inner nodes that the top-level wiring loads, and by how much (F)
    # The first stage's own nodes are named inside its instance, xcore.
    variable top_nodes {xcore.d1 xcore.d2 xcore.x1 xcore.x2 xcore.y1 m n1 n2 tail}
    variable top_farads 30e-15
}

# Node and capacitance pairs of the top-level wiring, for compose::netlist
proc allowances::top_wiring {} {
    variable top_nodes
    variable top_farads
    set result {}
    foreach node $top_nodes {
        lappend result $node $top_farads
    }
    return $result
}

# Allowances with the top-level wiring added on every inner model node
proc allowances::with_top {model} {
    variable nodes
    variable top_nodes
    variable top_farads
    set result {}
    dict for {key value} $model {
        set nets [dict get $nodes $key]
        if {[llength $nets] == 1 && [lindex $nets 0] in $top_nodes} {
            set value [expr {$value + $top_farads}]
        }
        dict set result $key $value
    }
    return $result
}

# Net of a piece of an extracted net: NET__anything is NET
proc allowances::base {piece} {
    regsub {__.*$} $piece {} net
    return $net
}

# Numeric value of a SPICE capacitance, with its scale suffix
proc allowances::farads {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum])f?$} $text -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "allowances: capacitance '$text' can't be read"
}

# Capacitance of every net from the capacitors of the extracted cells
# Returns net -> {ground F couple {net F ...}}, nets named from the top as
# compose::hierarchy names them. A capacitor to a net of the cell that is no
# port (its substrate) counts as ground.
proc allowances::read {top_text top cells folder} {
    set blocks [compose::blocks $top_text]
    compose::block $blocks $top "the netlist"
    set result {}
    foreach instance [compose::placed [compose::hierarchy $blocks $top] $top $cells] {
        lassign $instance path cell nets
        set schematic_ports [lindex [compose::block $blocks $cell "the netlist"] 0]
        set lines [compose::extracted_cell [file join $folder $cell.spice] $cell $schematic_ports]
        set map {}
        foreach port $schematic_ports net $nets {
            dict set map $port $net
        }

        # Sum the capacitors of this instance
        foreach element [lrange $lines 1 end] {
            set parts [regexp -all -inline {\S+} $element]
            if {![regexp -nocase {^c} [lindex $parts 0]]} {
                continue
            }
            if {[llength $parts] < 4} {
                error "allowances: capacitor line '$element' of $cell can't be read"
            }
            set value [farads [lindex $parts 3]]
            set ends {}
            foreach piece [lrange $parts 1 2] {
                set net [base $piece]
                lappend ends [expr {[dict exists $map $net] ? [dict get $map $net] : {}}]
            }
            lassign $ends a b
            if {$a eq $b} {
                continue
            }
            foreach {here there} [list $a $b $b $a] {
                if {$here eq {}} {
                    continue
                }
                if {$there eq {}} {
                    dict set result $here ground [expr {[total $result $here ground] + $value}]
                } else {
                    set old [expr {[dict exists $result $here couple $there] ? [dict get $result $here couple $there] : 0.0}]
                    dict set result $here couple $there [expr {$old + $value}]
                }
            }
        }
    }
    return $result
}

# Ground part of a net, zero when none was read
proc allowances::total {result net key} {
    if {[dict exists $result $net $key]} {
        return [dict get $result $net $key]
    }
    return 0.0
}

# Allowances of the loop model from the capacitance of every net
# A node allowance is all capacitance of its net but the coupling that a
# coupling allowance holds; the supply nets count as ground.
proc allowances::model {result} {
    variable nodes
    set couplings {}
    dict for {name nets} $nodes {
        if {[llength $nets] == 2} {
            lappend couplings $nets [lreverse $nets]
        }
    }
    set allowances {}
    dict for {name nets} $nodes {
        set net [lindex $nets 0]
        if {![dict exists $result $net]} {
            error "allowances: no capacitance was read on $net"
        }
        if {[llength $nets] == 2} {
            set other [lindex $nets 1]
            set value [expr {[dict exists $result $net couple $other] ? [dict get $result $net couple $other] : 0.0}]
        } else {
            set value [total $result $net ground]
            if {[dict exists $result $net couple]} {
                dict for {other farads} [dict get $result $net couple] {
                    if {[list $net $other] ni $couplings} {
                        set value [expr {$value + $farads}]
                    }
                }
            }
        }
        dict set allowances $name $value
    }
    return $allowances
}
