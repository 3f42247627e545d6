# MiM arrays on the drawn layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source cells/table.tcl

# Units of an extraction: the lower left corner of each MiM layer, in Magic's
# internal units, its size and its role from the nets of its two plates
proc units {text} {
    set roles {{c1top c1bot} c1 {c2top c2bot} c2 {dummy dummy} dummy}
    set result {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "device"} {
            continue
        }
        lassign $line - kind model x y - - w l - top - - bottom
        if {$model ne "sky130_fd_pr__cap_mim_m3_1" || ![string is integer -strict $x] || ![string is integer -strict $y]
                || ![regexp {^w=[0-9]+$} $w] || ![regexp {^l=[0-9]+$} $l]} {
            error "unread device line: $line"
        }
        set role [expr {[dict exists $roles [list $top $bottom]] ? [dict get $roles [list $top $bottom]] : "$top/$bottom"}]
        lappend result [list $x $y $w $l $role]
    }
    if {[llength $result] == 0} {
        error "no device in the extraction"
    }
    return $result
}

# Problems of one array: one unit size, a full grid ringed by dummies,
# the counts, and both capacitors on the centroid of the grid
proc problems {list units1 units2} {
    set found {}
    set xs [lsort -integer -unique [lmap unit $list {lindex $unit 0}]]
    set ys [lsort -integer -unique [lmap unit $list {lindex $unit 1}]]
    set sizes [lsort -unique [lmap unit $list {lrange $unit 2 3}]]
    if {[llength $sizes] != 1} {
        lappend found "[llength $sizes] unit sizes"
    }
    if {[llength $list] != [llength $xs] * [llength $ys]} {
        lappend found "[llength $list] units on a [llength $xs] by [llength $ys] grid"
    }
    set low_x [lindex $xs 0]
    set high_x [lindex $xs end]
    set low_y [lindex $ys 0]
    set high_y [lindex $ys end]
    set counts [dict create c1 0 c2 0 dummy 0]
    set sums [dict create c1 {0 0} c2 {0 0}]
    foreach unit $list {
        lassign $unit x y - - role
        if {$role ni {c1 c2 dummy}} {
            lappend found "unit at $x $y has plates on $role"
            continue
        }
        dict incr counts $role
        if {$role eq "dummy"} {
            continue
        }
        if {$x in [list $low_x $high_x] || $y in [list $low_y $high_y]} {
            lappend found "$role unit at $x $y on the ring"
        }
        lassign [dict get $sums $role] sum_x sum_y
        dict set sums $role [list [expr {$sum_x + 2 * $x - $low_x - $high_x}] [expr {$sum_y + 2 * $y - $low_y - $high_y}]]
    }
    foreach {role want} [list c1 $units1 c2 $units2] {
        if {[dict get $counts $role] != $want} {
            lappend found "[dict get $counts $role] units of $role, not $want"
        }
        if {[dict get $sums $role] ne {0 0}} {
            lappend found "$role centroid off the grid's centre by [dict get $sums $role] half units"
        }
    }
    return $found
}

# Extract every array cell and check it
set work [test::scratch caps_layout]
set texts [dict create]
dict for {cell entry} $table {
    lassign $entry family params
    if {$family ne "caps"} {
        continue
    }
    set read [test::extract $work $cell units]
    if {$read eq {}} {
        continue
    }
    lassign $read text list
    dict set texts $cell $text
    set found [problems $list [dict get $params units1] [dict get $params units2]]
    test::check "$cell units on one centroid inside a ring of dummies" [expr {[llength $found] == 0}] [join $found "; "]
}

# A planted case must be refused or show a problem
proc planted {label text} {
    if {[catch {units $text} list]} {
        puts "caps_layout: planted $label refused: $list"
        test::check "planted $label fails" 1
        return
    }
    set found [problems $list 12 4]
    puts "caps_layout: planted $label: [join $found {; }]"
    test::check "planted $label fails" [expr {[llength $found] > 0}] "no problem found"
}

# Planted cases on a copy of the medium array's extraction
if {[dict exists $texts caps_medium]} {
    set lines [split [dict get $texts caps_medium] \n]
    set first_c1 [lsearch -regexp $lines {^device .*"c1top" .*"c1bot"}]
    set first_dummy [lsearch -regexp $lines {^device .*"dummy" .*"dummy"}]
    test::check "planted cases found their lines" [expr {$first_c1 >= 0 && $first_dummy >= 0}] "c1 line $first_c1, dummy line $first_dummy"

    # A unit of the first capacitor moved to the second
    set line [string map {{"c1top"} {"c2top"} {"c1bot"} {"c2bot"}} [lindex $lines $first_c1]]
    planted "unit moved to the second capacitor" [join [lreplace $lines $first_c1 $first_c1 $line] \n]

    # A dummy deleted, and a dummy with its top plate on the first capacitor
    planted "dummy deleted" [join [lreplace $lines $first_dummy $first_dummy] \n]
    set line [lindex $lines $first_dummy]
    set index [string first {"dummy"} $line]
    set line [string replace $line $index [expr {$index + 6}] {"c1top"}]
    planted "dummy top on c1top" [join [lreplace $lines $first_dummy $first_dummy $line] \n]

    # No device at all, and a line that can't be read
    planted "no device" "tech sky130A\nscale 1000 1 500000"
    planted "unread line" "[join $lines \n]\ndevice csubckt sky130_fd_pr__cap_mim_m3_1 a b 1 1 w=1 l=1 \"None\" \"c1top\" 0 0 \"c1bot\" 0"
}
file delete -force $work
test::summary
