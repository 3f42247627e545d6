# Amplifier layout

source [file join $kemrak::root design irnmc predict.tcl]
lassign $::argv outdir sizes_path netlist_path
if {$outdir eq {} || $sizes_path eq {} || $netlist_path eq {}} {
    error "layout: usage: layout.tcl OUTDIR SIZES NETLIST"
}
source [file join $kemrak::root design irnmc floorplan_core.tcl]
source [file join $kemrak::root design irnmc routes_core.tcl]

# Every placed cell must be one that the sizes plan
if {[catch {dict get [irnmc::read_sizes $sizes_path] cells} planned]} {
    error "layout: $planned"
}
foreach row [dict get $floorplan rows] {
    foreach entry $row {
        lassign $entry instance cell
        if {![dict exists $planned $cell]} {
            error "layout: $sizes_path plans no cell $cell for $instance"
        }
    }
}

# Place, route and save the first stage
set cell [dict get $floorplan cell]
set folder [file join $outdir mag]
puts "layout: placing $cell"
set placed [kemrak::place::run $floorplan $folder]
lassign [kemrak::route::connections $netlist_path $cell] ports connections
puts "layout: routing $cell ([dict size $routes] nets)"
set routed [kemrak::route::plan $placed $routes $connections $ports]
kemrak::route::draw $routed $ports
kemrak::draw::save_to $cell [file join $folder $cell.mag]
if {$kemrak::draw::ports ne $ports} {
    error "layout: labelled ports '$kemrak::draw::ports' differ from the schematic's '$ports'"
}
puts "layout: wrote $cell"
