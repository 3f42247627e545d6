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

# Instances of subcircuits under a top cell, at every level
# Returns a dict: instances, a list of {path cell nets}, and levels, path ->
# {cell map}. A path names an instance from the top (xcore.xinput) and the
# top itself is {}. Nets are named from the top: a port of a level takes the
# net that it joins above, and any other net of a level is named by its path
# (xcore.d1). A map takes a level's own net names to those names.
proc compose::hierarchy {blocks top} {
    set result [dict create instances {} levels [dict create {} [list $top {}]]]
    walk $blocks $top {} {} [list $top] result
    return $result
}

proc compose::walk {blocks cell path map stack resultName} {
    upvar 1 $resultName result
    foreach line [lrange [lindex [dict get $blocks $cell] 1] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]]} {
            continue
        }
        set child [lindex $words end]
        if {![dict exists $blocks $child]} {
            continue
        }
        set name [expr {$path eq {} ? [lindex $words 0] : "$path.[lindex $words 0]"}]
        set nets {}
        foreach net [lrange $words 1 end-1] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : [join [concat $path $net] .]}]
        }
        set ports [lindex [dict get $blocks $child] 0]
        if {[llength $ports] != [llength $nets]} {
            error "compose: instance $name of $child has [llength $nets] nets for [llength $ports] ports"
        }
        if {$child in $stack} {
            error "compose: $child holds itself through $name"
        }
        dict lappend result instances [list $name $child $nets]
        set inner {}
        foreach port $ports net $nets {
            dict set inner $port $net
        }
        dict set result levels $name [list $child $inner]
        walk $blocks $child $name $inner [concat $stack $child] result
    }
}

# Instances of the named cells, each cell placed at least once and none
# inside another of them
proc compose::placed {hierarchy top cells} {
    set result {}
    set seen {}
    foreach instance [dict get $hierarchy instances] {
        lassign $instance path cell
        if {$cell ni $cells} {
            continue
        }
        foreach {above other} [above $hierarchy $path] {
            if {$other in $cells} {
                error "compose: $path of $cell lies inside $above, which is replaced too"
            }
        }
        lappend result $instance
        dict set seen $cell 1
    }
    foreach cell $cells {
        if {![dict exists $seen $cell]} {
            error "compose: $top has no instance of $cell"
        }
    }
    return $result
}

# Levels above an instance path, as path and cell pairs
proc compose::above {hierarchy path} {
    set result {}
    set parts [split $path .]
    for {set index 1} {$index < [llength $parts]} {incr index} {
        set level [join [lrange $parts 0 $index-1] .]
        lappend result $level [lindex [dict get $hierarchy levels $level] 0]
    }
    return $result
}

# Compose a top netlist with the named cells replaced by their extractions
# extra is a list of node and capacitance pairs, each from its node to the
# reference net. A node is named from the top (n1, or xcore.d1 inside the
# instance xcore), and its capacitor goes into the subcircuit of its level.
proc compose::netlist {top_text top cells folder reference {extra {}}} {
    set blocks [blocks $top_text]
    lassign [block $blocks $top "the netlist"] top_ports top_lines
    if {$reference ni $top_ports} {
        error "compose: $reference is not a port of $top"
    }
    set hierarchy [hierarchy $blocks $top]

    # Read every replaced cell first
    set replaced {}
    foreach cell $cells {
        set ports [lindex [block $blocks $cell "the netlist"] 0]
        dict set replaced $cell [extracted_cell [file join $folder $cell.spice] $cell $ports]
    }
    placed $hierarchy $top $cells

    # Place each extra capacitor in the subcircuit of its node's level
    set nets [dict create]
    foreach net $top_ports {
        dict set nets $net 1
    }
    set uses [dict create]
    foreach instance [dict get $hierarchy instances] {
        lassign $instance path cell instance_nets
        dict incr uses $cell
        foreach net $instance_nets {
            dict set nets $net 1
        }
    }
    set added [dict create]
    set index 0
    foreach {node farads} $extra {
        if {![dict exists $nets $node]} {
            error "compose: $node is no net of $top"
        }
        if {![string is double -strict $farads] || $farads < 0} {
            error "compose: capacitance '$farads' on $node is not a non-negative number"
        }
        set level [join [lrange [split $node .] 0 end-1] .]
        lassign [dict get $hierarchy levels $level] cell map
        set local [lindex [split $node .] end]
        set ground $reference
        if {$level ne {}} {
            if {[dict get $uses $cell] > 1} {
                error "compose: $cell is placed [dict get $uses $cell] times, so $node can't be loaded alone"
            }
            if {$cell in $cells} {
                error "compose: $node lies inside $cell, which is replaced"
            }
            set ground {}
            dict for {port net} $map {
                if {$net eq $reference} {
                    set ground $port
                    break
                }
            }
            if {$ground eq {}} {
                error "compose: $level ($cell) has no port on $reference for the capacitor on $node"
            }
        }
        dict lappend added $cell "Cextra[incr index] $local $ground $farads"
    }

    # Write the top, then every cell
    set out [list "* $top with extracted cells: [join $cells]"]
    dict for {name block} [dict merge [dict create $top {}] $blocks] {
        if {[dict exists $replaced $name]} {
            lappend out {*}[dict get $replaced $name] ""
            continue
        }
        set lines [lindex $block 1]
        if {[dict exists $added $name]} {
            set lines [linsert $lines end-1 {*}[dict get $added $name]]
        }
        lappend out {*}$lines ""
    }
    return [join $out \n]
}
