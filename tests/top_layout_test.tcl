# Amplifier layout: repeat, extraction and port nets

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source benches/studies/compose.tcl

foreach path {build/mag/irnmc.mag build/mag/irnmc_core.block build/irnmc/irnmc.layout build/spice/irnmc.spice build/irnmc/sizes.tcl} {
    if {![file isfile $path]} {
        test::check "built $path" 0 "run make first"
        test::summary
        exit 1
    }
}

# Lines of a saved cell without its timestamps
proc cell_lines {path} {
    lmap line [split [test::slurp $path] \n] {
        if {[string match "timestamp *" $line]} continue
        set line
    }
}

# Run the layout twice in a scratch folder
puts "top layout: two runs in a row"
set work build/tests/top_repeat
file delete -force $work
file mkdir [file join $work mag] [file join $work irnmc]
source design/irnmc/floorplan.tcl
set entries [lsearch -all -inline -not -exact [concat {*}[dict get $floorplan rows] [list [lrange [dict get $floorplan beside] 0 2]]] |]
foreach entry $entries {
    set cell [lindex $entry 1]
    foreach suffix {mag block} {
        if {[file isfile build/mag/$cell.$suffix]} {
            file copy -force build/mag/$cell.$suffix [file join $work mag]
        }
    }
}
foreach cell {irnmc_input irnmc_m7m8 irnmc_m10m9 irnmc_m11 irnmc_m12 irnmc_m13 irnmc_m14 irnmc_m15m16} {
    file copy -force build/mag/$cell.mag [file join $work mag]
}
set saved {}
foreach pass {1 2} {
    lassign [test::run lib/magic.sh design/irnmc/layout.tcl $work build/irnmc/sizes.tcl build/spice/irnmc.spice \
        design/irnmc/floorplan.tcl design/irnmc/routes.tcl] status output
    test::check "layout run $pass" [expr {$status == 0}] $output
    set path [file join $work mag irnmc.mag]
    lappend saved [expr {[file isfile $path] ? [cell_lines $path] : {}}]
}
lassign $saved first second
test::check "second run gives the same cell" [expr {$first ne {} && $first eq $second}]
set uses [llength [lsearch -all $second "use *"]]
test::check "second run places each instance once" [expr {$uses == [llength $entries]}] "$uses instances, [llength $entries] placed"
test::check "the built cell is the same" [expr {$second eq [cell_lines build/mag/irnmc.mag]}]

# Extract the amplifier
puts "top layout: signoff extract signoff/irnmc.toml irnmc"
lassign [test::run signoff extract signoff/irnmc.toml irnmc] status output
test::check "amplifier extracts" [expr {$status == 0 && [file isfile build/extracted/irnmc.spice]}] $output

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
# and bottom plate.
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

# The schematic's kit devices, through every level, on the top's nets
# An inner net takes its instance path, so it never meets a top net.
proc flatten {blocks cell map path} {
    lassign [compose::block $blocks $cell schematic] pins lines
    set result {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]]} continue
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        set name [string tolower [lindex $words 0]]
        if {$model ne {}} {
            set at [lsearch -exact $words $model]
            set nets [lmap net [lrange $words 1 $at-1] {
                expr {[dict exists $map $net] ? [dict get $map $net] : "$path$net"}
            }]
            lappend result "X $nets [lrange $words $at end]"
            continue
        }
        set child [lindex $words end]
        lassign [compose::block $blocks $child schematic] child_pins
        set child_map {}
        foreach pin $child_pins net [lrange $words 1 end-1] {
            dict set child_map $pin [expr {[dict exists $map $net] ? [dict get $map $net] : "$path$net"}]
        }
        lappend result {*}[flatten $blocks $child $child_map "$path$name/"]
    }
    return $result
}

set nets {out n1 n2 vdd vss ibias inp inn}
if {[catch {
    set extracted_text [test::slurp build/extracted/irnmc.spice]
    lassign [compose::block [compose::blocks $extracted_text] irnmc "the extraction"] -> extracted_lines
    set extracted [net_devices $extracted_lines $nets]
    set blocks [compose::blocks [test::slurp build/spice/irnmc.spice]]
    lassign [compose::block $blocks irnmc schematic] top_pins
    set map {}
    foreach pin $top_pins {
        dict set map $pin $pin
    }
    foreach net {n1 n2} {
        dict set map $net $net
    }
    set expected [net_devices [flatten $blocks irnmc $map ""] $nets]
} message]} {
    test::check "extracted and schematic nets read" 0 $message
    set extracted {}
    set expected {}
}
foreach net $nets {
    set got [expr {[dict exists $extracted $net] ? [dict get $extracted $net] : {}}]
    set want [expr {[dict exists $expected $net] ? [dict get $expected $net] : {}}]
    test::check "extracted $net joins its ports and nothing else" [expr {$want ne {} && $got eq $want}] \
        "[llength $got] terminals extracted, [llength $want] in the schematic"
}
test::summary
