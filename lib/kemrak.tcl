# kemrak library

namespace eval kemrak {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Load kit data and the library
source [file join $kemrak::root tech sky130.tcl]
foreach part {check views draw ring row mirror pair caps place route} {
    source [file join $kemrak::root lib $part.tcl]
}
package provide kemrak 0.1

# Write the three views under temporary names, then rename them together
# A cell placed like a block also gets its geometry beside the layout, and a
# stale one goes first, so the placer never reads it for a cell without.
proc kemrak::write_views {cell outdir ports devices {block {}}} {
    set parts [file join $outdir parts $cell]
    file delete -force $parts [file join $outdir mag $cell.block]
    file mkdir $parts
    set symbol [kemrak::views::symbol $cell $ports]
    set schematic [kemrak::views::schematic $cell $ports $devices]
    kemrak::draw::save_to $cell [file join $parts $cell.mag]
    foreach {name text} [list $cell.sym $symbol $cell.sch $schematic] {
        set channel [open [file join $parts $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    if {$block ne {}} {
        kemrak::place::write_block [file join $parts $cell.block] $block
    }

    # Port order of the layout must be the symbol's
    if {$kemrak::draw::ports ne $ports} {
        error "views: layout ports '$kemrak::draw::ports' differ from '$ports'"
    }
    file mkdir [file join $outdir mag] [file join $outdir xschem]
    file rename -force [file join $parts $cell.mag] [file join $outdir mag $cell.mag]
    file rename -force [file join $parts $cell.sym] [file join $outdir xschem $cell.sym]
    file rename -force [file join $parts $cell.sch] [file join $outdir xschem $cell.sch]
    if {$block ne {}} {
        file rename -force [file join $parts $cell.block] [file join $outdir mag $cell.block]
    }
    file delete -force $parts
    puts "kemrak: wrote $cell"
}

# Build one cell from its family and parameters
proc kemrak::build {family params outdir} {
    if {$family ni {row mirror pair ring caps}} {
        error "kemrak: no primitive family $family"
    }
    kemrak::${family}::build $params $outdir
}
