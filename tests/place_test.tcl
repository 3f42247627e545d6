# Block placement

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
namespace eval kemrak {}
foreach part {tech/sky130.tcl lib/check.tcl lib/place.tcl} {
    source [file join $test::root $part]
}
set cases tests/cases/place
source $cases/arrange.tcl

# Whether a message holds every word
proc names {message words} {
    foreach word $words {
        if {[string first $word $message] < 0} {
            return 0
        }
    }
    return 1
}

# Compare every planned instance with its hand outline
puts "place: [expr {[llength $arrangements] / 3}] arrangements"
foreach {name floorplan expected} $arrangements {
    if {[catch {kemrak::place::arrange $floorplan $geometry} placed]} {
        test::check "place $name" 0 $placed
        continue
    }
    set problems {}
    if {[lsort [dict keys $placed]] ne [lsort [dict keys $expected]]} {
        lappend problems "placed [dict keys $placed], not [dict keys $expected]"
    }
    dict for {instance values} $expected {
        dict for {key value} $values {
            if {![dict exists $placed $instance $key]} {
                lappend problems "$instance has no $key"
            } elseif {[dict get $placed $instance $key] ne $value} {
                lappend problems "$instance $key is [dict get $placed $instance $key], not $value"
            }
        }
    }
    test::check "place $name" [expr {[llength $problems] == 0}] [join $problems {; }]
}

# Refuse broken floorplans
puts "place: [expr {[llength $refusals] / 3}] refused floorplans"
foreach {name floorplan words} $refusals {
    if {![catch {kemrak::place::arrange $floorplan $geometry} message]} {
        set shown [expr {[dict exists $message frame] ? "frame [dict get $message frame]" : $message}]
        test::check "place $name" 0 "arranged without a stop: $shown"
        continue
    }
    test::check "place $name" [expr {[string match "place: *" $message] && [names $message $words]}] $message
}

# Read a small cell, then copies of it with one fault each
puts "place: reading saved cells"
if {[catch {kemrak::place::read_cell $cases/tiny.mag} cell]} {
    test::check "place read tiny" 0 $cell
} else {
    set expected {
        outline {-100 -300 1100 1070} kind n extent {0 0 1000 500}
        tracks {{d {0 750 1000 1070}}} ring {{body {-100 -300 1100 -10}}} ports {body d}
    }
    set problems {}
    dict for {key value} $expected {
        if {[dict get $cell $key] ne $value} {
            lappend problems "$key is [dict get $cell $key], not $value"
        }
    }
    test::check "place read tiny" [expr {[llength $problems] == 0}] [join $problems {; }]
}
foreach {file words} {label_off_metal.mag {{label d} {no metal}} no_paint.mag {{no paint}}
        subcell.mag {subcells} absent.mag {{no cell}}} {
    set failed [catch {kemrak::place::read_cell $cases/$file} message]
    test::check "place read $file refused" [expr {$failed && [names $message $words]}] $message
}

# Place two cascodes at the tech spacing and 5 nm under it, then run DRC
# Recorded run: 5 x "Diffusion spacing < 54 (diff/tap.3)" at 265 nm, and no
# error at 270 nm.
puts "place: cascodes in Magic at the NMOS spacing and 5 nm under it"
set cells {irnmc_m13 irnmc_m14}
set missing [lmap cell $cells {expr {[file exists build/mag/$cell.mag] ? [continue] : $cell}}]
if {[llength $missing]} {
    test::check "place near_drc at the tech spacing" 0 "no build/mag/[join $missing {, }] (run make first)"
    test::check "place near_drc 5 nm under" 0 "no build/mag/[join $missing {, }] (run make first)"
} else {
    foreach {label lower} {"at the tech spacing" 0 "5 nm under" 5} {
        set folder [test::scratch near_drc_$lower]
        foreach cell $cells {
            file copy build/mag/$cell.mag $folder
        }
        lassign [test::run lib/magic.sh $cases/near_drc.tcl $folder $lower] status output
        file delete -force $folder
        set spacing [expr {[kemrak::tech::spacing n_n] - $lower}]
        if {$status != 0 || ![regexp -line {^near_drc: spacing (\d+) nm, gap (-?\d+) nm, (\d+) errors$} $output -> used gap errors]} {
            test::check "place near_drc $label" 0 "status $status: [string range $output end-300 end]"
            continue
        }
        puts "  magic: spacing $used nm, gap $gap nm, $errors errors"
        set clean [expr {$lower == 0}]
        set ok [expr {$used == $spacing && $gap == $spacing && ($clean ? $errors == 0 : $errors > 0)}]
        test::check "place near_drc $label" $ok "spacing $used nm, gap $gap nm, $errors errors"
    }
}
test::summary
