# Schematic netlist with extracted role cells

namespace eval compose {}

# Subcircuit blocks of a netlist: name -> {ports lines}
proc compose::blocks {text} {
    set result {}
    set name {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> found ports]} {
            if {$name ne {}} {
                error "compose: subcircuit $found begins inside $name"
            }
            set name $found
            set body [list $line]
            set port_list [regexp -all -inline {\S+} $ports]
            continue
        }
        if {$name eq {}} {
            continue
        }
        lappend body $line
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            dict set result $name [list $port_list $body]
            set name {}
        }
    }
    if {$name ne {}} {
        error "compose: subcircuit $name has no .ends"
    }
    return $result
}

# Ports and lines of one subcircuit of a netlist
proc compose::block {blocks name where} {
    if {![dict exists $blocks $name]} {
        error "compose: $where holds no subcircuit $name"
    }
    return [dict get $blocks $name]
}

# Lines of one extracted cell, its ports checked against the schematic's
# signoff's extraction ties a cell's untied substrate to node 0 itself, which
# is the amplifier's vss in every bench, so the cell is taken as it is.
proc compose::extracted_cell {path cell ports} {
    if {![file isfile $path]} {
        error "compose: no extracted netlist $path for $cell"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    lassign [block [blocks $text] $cell $path] found lines
    if {$found ne $ports} {
        error "compose: $cell ports differ, schematic '$ports', extracted '$found' in $path"
    }
    return $lines
}

# Compose a top netlist with the named cells replaced by their extractions
# extra is a list of node and capacitance pairs added inside the top cell,
# each from its node to the reference net.
proc compose::netlist {top_text top cells folder reference {extra {}}} {
    set blocks [blocks $top_text]
    lassign [block $blocks $top "the netlist"] top_ports top_lines
    if {$reference ni $top_ports} {
        error "compose: $reference is not a port of $top"
    }

    # Check that every extra node is a net of the top cell
    set nets {}
    foreach line [lrange $top_lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]]} {
            foreach net [lrange $words 1 end-1] {
                dict set nets $net 1
            }
        }
    }
    foreach {node farads} $extra {
        if {![dict exists $nets $node]} {
            error "compose: $node is no net of $top"
        }
    }

    # Read every replaced cell first
    set replaced {}
    foreach cell $cells {
        set ports [lindex [block $blocks $cell "the netlist"] 0]
        dict set replaced $cell [extracted_cell [file join $folder $cell.spice] $cell $ports]
    }

    # Find each cell's instance and add the extra capacitors
    set used {}
    set new_top {}
    foreach line $top_lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]] && [dict exists $replaced [lindex $words end]]} {
            dict set used [lindex $words end] 1
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            set index 0
            foreach {node farads} $extra {
                if {![string is double -strict $farads] || $farads < 0} {
                    error "compose: capacitance '$farads' on $node is not a non-negative number"
                }
                lappend new_top "Cextra[incr index] $node $reference $farads"
            }
        }
        lappend new_top $line
    }
    foreach cell $cells {
        if {![dict exists $used $cell]} {
            error "compose: $top has no instance of $cell"
        }
    }

    # Write the top, then every cell
    set out [list "* $top with extracted cells: [join $cells]" {*}$new_top ""]
    dict for {name block} $blocks {
        if {$name eq $top} {
            continue
        }
        if {[dict exists $replaced $name]} {
            lappend out {*}[dict get $replaced $name] ""
        } else {
            lappend out {*}[lindex $block 1] ""
        }
    }
    return [join $out \n]
}
