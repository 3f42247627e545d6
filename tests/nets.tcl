# Layout test helpers: repeat runs and device terminals of each net

# Lines of a saved cell without its timestamps
proc cell_lines {path} {
    lmap line [split [test::slurp $path] \n] {
        if {[string match "timestamp *" $line]} continue
        set line
    }
}

# Every placed cell of a floorplan file, the cell beside the rows included
proc floorplan_cells {path} {
    set reader [interp create]
    $reader eval [list source $path]
    set floorplan [$reader eval {set floorplan}]
    interp delete $reader
    set entries [concat {*}[dict get $floorplan rows]]
    if {[dict exists $floorplan beside]} {
        lappend entries [dict get $floorplan beside]
    }
    return [lmap entry $entries {expr {$entry eq "|" ? [continue] : [lindex $entry 1]}}]
}

# Run the layout script twice in a scratch folder, with copies of the built
# cells that the floorplans place, and check the two saved cells
# Returns the second run's lines, or nothing when a run failed.
proc layout_twice {work target netlist floorplans routes} {
    file delete -force $work
    file mkdir [file join $work mag] [file join $work irnmc]
    set cells {}
    foreach path $floorplans {
        lappend cells {*}[floorplan_cells $path]
    }
    foreach cell [lsort -unique $cells] {
        foreach suffix {mag block} {
            if {[file isfile build/mag/$cell.$suffix]} {
                file copy -force build/mag/$cell.$suffix [file join $work mag]
            }
        }
    }
    set saved {}
    foreach pass {1 2} {
        lassign [test::run lib/magic.sh design/irnmc/layout.tcl $work build/irnmc/sizes.tcl $netlist \
            [lindex $floorplans end] $routes] status output
        test::check "layout run $pass" [expr {$status == 0}] $output
        set path [file join $work mag $target.mag]
        lappend saved [expr {[file isfile $path] ? [cell_lines $path] : {}}]
    }
    lassign $saved first second
    test::check "second run gives the same cell" [expr {$first ne {} && $first eq $second}]
    set uses [llength [lsearch -all $second "use *"]]
    set placed [llength [floorplan_cells [lindex $floorplans end]]]
    test::check "second run places each instance once" [expr {$uses == $placed}] "$uses instances, $placed placed"
    return $second
}

# Union of nodes through wire resistors
proc find {parents node} {
    upvar $parents parent
    if {![info exists parent($node)]} {
        set parent($node) $node
    }
    while {$parent($node) ne $node} {
        set node $parent($node)
    }
    return $node
}

# Kit devices of each net: model, terminal and size
# A MOS device gives sd for either diffusion, g and b; a MiM unit its top
# and bottom plate. Resistors join their two nodes into one net.
proc net_devices {lines ports} {
    array set parent {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "r"} {
            set a [find parent [lindex $words 1]]
            set b [find parent [lindex $words 2]]
            set parent($a) $b
            continue
        }
        if {$kind ne "x"} {
            continue
        }
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        if {$model eq {}} {
            error "device '[lindex $words 0]' has no kit model"
        }
        set at [lsearch -exact $words $model]
        set size {}
        foreach word [lrange $words $at+1 end] {
            if {[regexp -nocase {^([wl])=([0-9.e+-]+)$} $word -> key value]} {
                lappend size [string tolower $key] [expr {double($value)}]
            }
        }
        set terminals [expr {$at == 3 ? {top bottom} : {sd g sd b}}]
        if {[llength $terminals] != $at - 1} {
            error "device '[lindex $words 0]' has [expr {$at - 1}] terminals"
        }
        lappend devices [list [lrange $words 1 $at-1] $terminals $model [dict get $size w] [dict get $size l]]
    }
    set result {}
    foreach device $devices {
        lassign $device nodes terminals model w l
        foreach node $nodes terminal $terminals {
            dict lappend result [find parent $node] [list $model $terminal $w $l]
        }
    }
    set named {}
    foreach port $ports {
        set root [find parent $port]
        dict set named $port [lsort [expr {[dict exists $result $root] ? [dict get $result $root] : {}}]]
    }
    return $named
}

# The schematic's kit devices below one cell, through every level
# An inner net takes its instance path, so it never meets one of the cell's.
proc flatten {blocks cell {map {}} {path {}}} {
    lassign [compose::block $blocks $cell schematic] pins lines
    set result {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]]} continue
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        set name [string tolower [lindex $words 0]]
        set nets [lmap net [lrange $words 1 end-1] {
            expr {[dict exists $map $net] ? [dict get $map $net] : "$path$net"}
        }]
        if {$model ne {}} {
            set at [lsearch -exact $words $model]
            lappend result "X [lrange $nets 0 $at-2] [lrange $words $at end]"
            continue
        }
        set child [lindex $words end]
        lassign [compose::block $blocks $child schematic] child_pins
        set child_map {}
        foreach pin $child_pins net $nets {
            dict set child_map $pin $net
        }
        lappend result {*}[flatten $blocks $child $child_map "$path$name/"]
    }
    return $result
}
