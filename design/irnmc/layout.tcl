# Amplifier layout

source [file join $kemrak::root design irnmc predict.tcl]
lassign $::argv outdir sizes_path netlist_path floorplan_path routes_path
if {$outdir eq {} || $sizes_path eq {} || $netlist_path eq {} || $floorplan_path eq {} || $routes_path eq {}} {
    error "layout: usage: layout.tcl OUTDIR SIZES NETLIST FLOORPLAN ROUTES"
}
source $floorplan_path
source $routes_path

# Every placed cell must be one that the sizes plan, or a block built here
if {[catch {dict get [irnmc::read_sizes $sizes_path] cells} planned]} {
    error "layout: $planned"
}
set folder [file join $outdir mag]
foreach entry [kemrak::place::entries $floorplan] {
    lassign $entry instance cell
    if {![dict exists $planned $cell] && ![file isfile [file join $folder $cell.block]]} {
        error "layout: $sizes_path plans no cell $cell for $instance, and no block $cell is built"
    }
}

# Place the cells, then keep the router off every block's outline
set cell [dict get $floorplan cell]
puts "layout: placing $cell"
set placed [kemrak::place::run $floorplan $folder]
set keepouts [kemrak::route::block_keepouts $placed]

# Route, draw and save
lassign [kemrak::route::connections $netlist_path $cell] ports connections
puts "layout: routing $cell ([dict size $routes] nets)"
set routed [kemrak::route::plan $placed $routes $connections $ports $keepouts]
kemrak::route::draw $routed $ports
kemrak::draw::save_to $cell [file join $folder $cell.mag]
if {$kemrak::draw::ports ne $ports} {
    error "layout: labelled ports '$kemrak::draw::ports' differ from the schematic's '$ports'"
}
if {[dict exists $placed frame]} {
    kemrak::place::write_block [file join $folder $cell.block] [kemrak::place::block_geometry $placed $routed]
}
puts "layout: wrote $cell"

# Outlines and every net's wiring, for the design notes and the tests
set nets [dict create]
foreach shape [dict get $routed shapes] {
    lassign $shape layer net box
    if {$layer in {metal2 metal3 metal4}} {
        dict lappend nets $net [list $layer $box]
    }
}
foreach {instance pins} $connections {
    foreach track [dict get $placed $instance tracks] {
        lassign $track pin box
        dict lappend nets [dict get $pins $pin] [list metal2 $box]
    }
    foreach piece [dict get $placed $instance lower] {
        lassign $piece pin layer box
        if {[dict exists $pins $pin]} {
            dict lappend nets [dict get $pins $pin] [list $layer $box]
        }
    }
}
set cells [dict create]
dict for {instance entry} $placed {
    dict set cells $instance [dict get $entry outline]
}
set summary [file join $outdir irnmc $cell.layout]
set channel [open $summary w]
puts $channel "# Written by design/irnmc/layout.tcl"
puts $channel [list outline [kemrak::route::block_outline $placed]]
puts $channel [list cells $cells]
puts $channel [list lanes [dict get $routed lanes]]
puts $channel [list nets $nets]
close $channel
puts "layout: wrote $summary"
