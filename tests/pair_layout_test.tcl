# Split pair centroids on the drawn layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
set drains {dap dan dbp dbn}

# Fingers of an extraction: the lower left corner of each gate, in Magic's
# internal units, with its gate net and drain net. Every gate has the same
# size, so the corners of the turned row shift every half alike and equal
# centroids still give equal sums. A finger whose three terminals are all on
# tail is a dummy, drain "dummy".
proc fingers {text} {
    set result {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "device"} {
            continue
        }
        lassign $line - kind model x y - - - - body gate - - first - - second
        set nets [list $gate $first $second]
        if {$nets eq {tail tail tail}} {
            set drain dummy
        } elseif {$first in $::drains && $second eq "tail"} {
            set drain $first
        } elseif {$second in $::drains && $first eq "tail"} {
            set drain $second
        } else {
            error "device line with nets '$nets': $line"
        }
        if {![string is integer -strict $x] || ![string is integer -strict $y]} {
            error "device line without a position: $line"
        }
        lappend result [list $x $y $gate $drain]
    }
    if {[llength $result] == 0} {
        error "no device in the extraction"
    }
    return $result
}

# Problems of one pair's fingers: four halves of equal count on one
# centroid, each on its own input, and a dummy at both ends of each row
proc problems {list fingers} {
    set found {}
    set sums [dict create]
    set rows [dict create]
    foreach finger $list {
        lassign $finger x y gate drain
        dict lappend rows $y [list $x $drain]
        dict incr sums $drain,count
        dict incr sums $drain,x $x
        dict incr sums $drain,y $y
        if {$drain ne "dummy"} {
            set want [expr {[string index $drain end] eq "p" ? "inp" : "inn"}]
            if {$gate ne $want} {
                lappend found "finger of $drain at $x $y has its gate on $gate"
            }
        }
    }

    # Sums over equal counts compare exactly
    set reference {}
    foreach drain $::drains {
        set count [expr {[dict exists $sums $drain,count] ? [dict get $sums $drain,count] : 0}]
        if {$count != $fingers} {
            lappend found "$drain has $count fingers, not $fingers"
            continue
        }
        set point [list [dict get $sums $drain,x] [dict get $sums $drain,y]]
        if {$reference eq {}} {
            set reference $point
        } elseif {$point ne $reference} {
            lappend found "$drain centroid sums $point, not $reference"
        }
    }

    # Ends of each row
    if {[dict size $rows] != 2} {
        lappend found "[dict size $rows] rows"
    }
    dict for {y row} $rows {
        set row [lsort -integer -index 0 $row]
        if {[lindex $row 0 1] ne "dummy" || [lindex $row end 1] ne "dummy"} {
            lappend found "row at $y ends on [lindex $row 0 1] and [lindex $row end 1]"
        }
    }
    set dummies [expr {[dict exists $sums dummy,count] ? [dict get $sums dummy,count] : 0}]
    if {$dummies != 4} {
        lappend found "$dummies dummies"
    }
    return $found
}

# Extract each showcase and extreme pair and check it
set work [test::scratch pair_layout]
set texts [dict create]
foreach {cell fingers} {pair_small 4 pair_medium 4 pair_large 8 extreme_pair_min 4 extreme_pair_p 12} {
    set read [test::extract $work $cell fingers]
    if {$read eq {}} {
        continue
    }
    lassign $read text list
    dict set texts $cell $text
    set found [problems $list $fingers]
    test::check "$cell halves on one centroid, dummies at the row ends" [expr {[llength $found] == 0}] [join $found "; "]
}

# A planted case must be refused or show a problem
proc planted {label text fingers} {
    if {[catch {fingers $text} list]} {
        puts "pair_layout: planted $label refused: $list"
        test::check "planted $label fails" 1
        return
    }
    set found [problems $list $fingers]
    puts "pair_layout: planted $label: [join $found {; }]"
    test::check "planted $label fails" [expr {[llength $found] > 0}] "no problem found"
}

# Planted cases on a copy of the small pair's extraction
if {[dict exists $texts pair_small]} {
    set lines [split [dict get $texts pair_small] \n]

    # The outermost ap and an fingers of the first row trade halves, which
    # keeps every count and moves two centroids
    set swapped {}
    set done {}
    foreach line $lines {
        if {[lindex $line 0] eq "device" && [lindex $line 4] == 0} {
            set nets [list [lindex $line 10] [lindex $line 13] [lindex $line 16]]
            if {"ap" ni $done && [lindex $nets 0] eq "inp" && "dap" in $nets} {
                set line [string map {{"inp"} {"inn"} {"dap"} {"dan"}} $line]
                lappend done ap
            } elseif {"an" ni $done && [lindex $nets 0] eq "inn" && "dan" in $nets} {
                set line [string map {{"inn"} {"inp"} {"dan"} {"dap"}} $line]
                lappend done an
            }
        }
        lappend swapped $line
    }
    test::check "planted swap written" [expr {[llength $done] == 2}] "swapped '$done'"
    planted "swapped fingers" [join $swapped \n] 4

    # One end dummy deleted
    set index 0
    foreach line $lines {
        if {[lindex $line 0] eq "device" && [lindex $line 10] eq "tail"} {
            break
        }
        incr index
    }
    planted "missing dummy" [join [lreplace $lines $index $index] \n] 4

    # No device at all, and a line that can't be read
    planted "no device" "tech sky130A\nscale 1000 1 500000" 4
    planted "unread line" "[join $lines \n]\ndevice msubckt x 1 2 3 4 l=1 w=1 \"body\" \"inp\" 0 0 \"q\" 0 0 \"r\" 0 0" 4
}
file delete -force $work
test::summary
