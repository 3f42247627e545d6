# Shared drawing

namespace eval kemrak::draw {
    variable ports {}

    # Placement of what is drawn: x and y signs, then the offset, nm
    variable place {1 1 0 0}
}

# Microns from nm
proc kemrak::draw::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

# Box in the cell from a box as drawn, under the current placement
proc kemrak::draw::placed {x1 y1 x2 y2} {
    variable place
    lassign $place sx sy dx dy
    set a [expr {$sx * $x1 + $dx}]
    set b [expr {$sx * $x2 + $dx}]
    set c [expr {$sy * $y1 + $dy}]
    set d [expr {$sy * $y2 + $dy}]
    return [list [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]]
}

# Draw what follows turned by 180 degrees about a point, or as drawn
proc kemrak::draw::turn {x y} {
    variable place
    set place [list -1 -1 [expr {2 * $x}] [expr {2 * $y}]]
}

proc kemrak::draw::unturn {} {
    variable place
    set place {1 1 0 0}
}

# Start an empty cell
proc kemrak::draw::start {cell} {
    variable ports
    set ports {}
    unturn
    if {[lsearch [cellname list allcells] $cell] >= 0} {
        error "draw: cell $cell is already loaded"
    }
    load $cell -silent
    snap internal
    box values 0 0 0 0
}

# Paint one rectangle
proc kemrak::draw::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "draw: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    lassign [placed $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Label a port on metal
proc kemrak::draw::port {name layer x1 y1 x2 y2} {
    variable ports
    if {$name in $ports} {
        error "draw: port $name labelled twice"
    }
    lappend ports $name
    lassign [placed $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer

    # Magic's port command fails when called from inside a namespace
    uplevel #0 [list port make [llength $ports]]
}

# Write the cell to a file
proc kemrak::draw::save_to {cell path} {
    select top cell
    save $path
    if {![file exists $path]} {
        error "draw: Magic wrote no $path"
    }
}
