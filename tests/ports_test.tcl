# Port order of the three views and the netlist

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root

# Ports of a .mag by their index
proc mag_ports {path} {
    set labels {}
    set order {}
    set last {}
    foreach line [split [test::slurp $path] \n] {
        if {[lindex $line 0] in {rlabel flabel}} {
            set last [lindex $line end]
        } elseif {[lindex $line 0] eq "port" && $last ne {}} {
            lappend order [list [lindex $line 1] $last]
        }
    }
    return [lmap entry [lsort -integer -index 0 $order] {lindex $entry 1}]
}

# Pins of a .sym in file order
proc sym_ports {path} {
    set pins {}
    foreach line [split [test::slurp $path] \n] {
        if {[regexp {^B 5 .*\{name=(\S+) } $line -> name]} {
            lappend pins $name
        }
    }
    return $pins
}

# Ports of the netlisted .subckt
proc spice_ports {path cell} {
    foreach line [split [test::slurp $path] \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    return {}
}

set cells [exec tclsh cells/table.tcl]
puts "ports: [llength $cells] cells from build/"
foreach cell $cells {
    set paths [list build/mag/$cell.mag build/xschem/$cell.sym build/spice/$cell.spice]
    set missing [lmap path $paths {expr {[file exists $path] ? [continue] : $path}}]
    if {[llength $missing]} {
        test::check "$cell views" 0 "missing $missing (run make first)"
        continue
    }
    set layout [mag_ports build/mag/$cell.mag]
    set symbol [sym_ports build/xschem/$cell.sym]
    set netlist [spice_ports build/spice/$cell.spice $cell]
    test::check "$cell has ports" [expr {[llength $layout] > 0}] "no port in the layout"
    test::check "$cell symbol order" [expr {$symbol eq $layout}] "symbol '$symbol', layout '$layout'"
    test::check "$cell netlist order" [expr {$netlist eq $layout}] "netlist '$netlist', layout '$layout'"
}
test::summary
