# Guard ring net check

# Stands in for signoff's lvs on a lone guard ring, which holds no device.
# Each ring must extract as exactly one net, the port tap, with no device.
lassign $::argv library work
set cells [lrange $::argv 2 end]
if {$library eq {} || $work eq {} || [llength $cells] == 0} {
    error "ring_nets: usage: ring_nets.tcl LIBRARY WORK CELL ..."
}
file mkdir $work
addpath $library

# Read the nets, ports and devices of one extracted cell
proc read_ext {path} {
    if {![file exists $path]} {
        error "no extraction $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create nets {} ports {} devices 0 lines 0]
    foreach line [split $text \n] {
        if {[llength $line] == 0} {
            continue
        }
        dict incr result lines
        switch -- [lindex $line 0] {
            node - substrate {
                # The empty substrate of a well-only cell is drawn on no layer
                if {[lindex $line 6] ne "space"} {
                    dict lappend result nets [lindex $line 1]
                }
            }
            port {
                dict lappend result ports [lindex $line 1]
            }
            device - fet {
                dict incr result devices
            }
        }
    }
    if {![regexp -line {^tech } $text]} {
        error "$path is not a Magic extraction"
    }
    return $result
}

set failed {}
set failed_cells {}
foreach cell $cells {
    puts "ring_nets: $cell"
    if {[file exists [file join $library $cell.mag]] == 0} {
        lappend failed "$cell: no layout in $library"
        continue
    }
    load $cell
    select top cell
    extract path $work
    extract all
    if {[catch {read_ext [file join $work $cell.ext]} found]} {
        lappend failed "$cell: $found"
        continue
    }
    if {[dict get $found devices] != 0} {
        lappend failed "$cell: [dict get $found devices] devices extracted"
    }
    if {[dict get $found ports] ne {tap}} {
        lappend failed "$cell: ports '[dict get $found ports]' and not 'tap'"
    }
    if {[dict get $found nets] ne {tap}} {
        lappend failed "$cell: nets '[dict get $found nets]' and not one net 'tap'"
    }
}
foreach line $failed {
    puts "ring_nets: fail $line"
    set cell [lindex [split $line :] 0]
    if {$cell ni $failed_cells} {
        lappend failed_cells $cell
    }
}
if {[llength $failed]} {
    error "ring_nets: [llength $failed_cells] of [llength $cells] cells failed"
}
puts "ring_nets: [llength $cells] cells pass"
