# MiM array plans

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source lib/kemrak.tcl

# Problems of a planned role grid: counts, a common centroid at the centre,
# a full dummy ring, and spare places joined to the ring
proc problems {roles units1 units2} {
    set found {}
    set rows [llength $roles]
    set columns [llength [lindex $roles 0]]
    set counts [dict create c1 0 c2 0 dummy 0]
    set sums [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        if {[llength [lindex $roles $row]] != $columns} {
            lappend found "row $row is [llength [lindex $roles $row]] places long"
            continue
        }
        for {set column 0} {$column < $columns} {incr column} {
            set role [lindex $roles $row $column]
            if {$role ni {c1 c2 dummy}} {
                lappend found "role '$role' at $column $row"
                continue
            }
            dict incr counts $role
            dict incr sums $role,x [expr {2 * $column - ($columns - 1)}]
            dict incr sums $role,y [expr {2 * $row - ($rows - 1)}]
            set edge [expr {$row == 0 || $column == 0 || $row == $rows - 1 || $column == $columns - 1}]
            if {$edge && $role ne "dummy"} {
                lappend found "$role on the ring at $column $row"
            }
        }
    }
    foreach {role want} [list c1 $units1 c2 $units2] {
        if {[dict get $counts $role] != $want} {
            lappend found "[dict get $counts $role] units of $role, not $want"
        }
        foreach axis {x y} {
            if {[dict exists $sums $role,$axis] && [dict get $sums $role,$axis] != 0} {
                lappend found "$role centroid off centre in $axis"
            }
        }
    }

    # Every dummy reaches the ring through dummies
    set reached [dict create]
    set queue {}
    if {[lindex $roles 0 0] eq "dummy"} {
        dict set reached 0,0 1
        set queue {{0 0}}
    }
    while {[llength $queue]} {
        set queue [lassign $queue point]
        lassign $point column row
        foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
            set x [expr {$column + $dx}]
            set y [expr {$row + $dy}]
            if {$x < 0 || $y < 0 || $x >= $columns || $y >= $rows || [dict exists $reached $x,$y]} {
                continue
            }
            if {[lindex $roles $y $x] eq "dummy"} {
                dict set reached $x,$y 1
                lappend queue [list $x $y]
            }
        }
    }
    if {[dict size $reached] != [dict get $counts dummy]} {
        lappend found "[expr {[dict get $counts dummy] - [dict size $reached]}] dummies cut off from the ring"
    }
    return $found
}

# Plan one array, or return the error
proc plan_of {units1 units2 {w 2} {l 2}} {
    return [kemrak::caps::plan [list name case_caps w $w l $l units1 $units1 units2 $units2]]
}

# Every pair of counts that can share a centroid, up to 24 each
puts "caps_plan: counts 1 to 24"
set bad {}
set refused {}
set widest 0
for {set units1 1} {$units1 <= 24} {incr units1} {
    for {set units2 1} {$units2 <= 24} {incr units2} {
        if {[catch {plan_of $units1 $units2} plan]} {
            lappend refused "$units1 $units2"
            if {$units1 % 2 == 0 || $units2 % 2 == 0} {
                lappend bad "$units1 $units2 refused: $plan"
            }
            continue
        }
        if {$units1 % 2 && $units2 % 2} {
            lappend bad "$units1 $units2 both odd and planned"
        }
        set found [problems [dict get $plan roles] $units1 $units2]
        if {[llength $found]} {
            lappend bad "$units1 $units2: [join $found {, }]"
        }
        set widest [expr {max($widest, [dict get $plan columns] - [dict get $plan rows])}]
    }
}
test::check "every plan has its counts on one centroid inside a joined ring" [expr {[llength $bad] == 0}] [join [lrange $bad 0 4] "; "]
test::check "exactly the both-odd counts are refused" [expr {[llength $refused] == 144}] "[llength $refused] refused"
test::check "grids are near square" [expr {$widest <= 2}] "columns exceed rows by $widest"

# Expected placement of a 4 by 4 array, from the placement rule
puts "caps_plan: 12 and 4 units"
set roles [dict get [plan_of 12 4] roles]
set inner [lmap row [lrange $roles 1 end-1] {lrange $row 1 end-1}]
set want {{c1 c1 c1 c2} {c1 c2 c1 c1} {c1 c1 c2 c1} {c2 c1 c1 c1}}
test::check "12 and 4 units place the second capacitor on a spread diagonal" [expr {$inner eq $want}] "got $inner"

# The amplifier's array spreads its ten units
puts "caps_plan: 53 and 10 units"
set plan [plan_of 53 10]
set roles [dict get $plan roles]
test::check "53 and 10 units fill a 9 by 7 grid" \
    [expr {[dict get $plan columns] == 9 && [dict get $plan rows] == 7}] "[dict get $plan columns] by [dict get $plan rows]"
set points {}
for {set row 0} {$row < [llength $roles]} {incr row} {
    for {set column 0} {$column < [llength [lindex $roles $row]]} {incr column} {
        if {[lindex $roles $row $column] eq "c2"} {
            lappend points [list $column $row]
        }
    }
}
set nearest Inf
foreach a $points {
    foreach b $points {
        if {$a ne $b} {
            set nearest [expr {min($nearest, hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1]))}]
        }
    }
}
test::check "no two units of the second capacitor touch" [expr {$nearest >= 2}] "nearest pair $nearest places apart"

# Spare places go beside the ring
puts "caps_plan: 4 and 1 units"
set roles [dict get [plan_of 4 1] roles]
set inner [lmap row [lrange $roles 1 end-1] {lrange $row 1 end-1}]
set want {{dummy dummy c1} {c1 c2 c1} {c1 dummy dummy}}
test::check "4 and 1 units leave two spare pairs at the ring" [expr {$inner eq $want}] "got $inner"

# Refusals, one just past each limit
puts "caps_plan: refusals"
foreach {label units1 units2 w l words} {
    "both odd, 3 and 1"   3 1 2 2 {parameter units2}
    "both odd, 1 and 3"   1 3 2 2 {parameter units2}
    "no first units"      0 2 2 2 {parameter units1}
    "no second units"     2 0 2 2 {parameter units2}
    "narrow plate"        2 1 1.995 2 {parameter w}
    "short plate"         2 1 2 1.995 {parameter l}
    "wide plate"          2 1 30.005 2 {parameter w}
    "long plate"          2 1 2 30.005 {parameter l}
} {
    set refused [catch {plan_of $units1 $units2 $w $l} message]
    test::check "refuses $label" [expr {$refused && [string first $words $message] >= 0}] $message
}
foreach {label w l} {"smallest plate" 2 2 "largest plate" 30 30} {
    test::check "plans the $label" [expr {![catch {plan_of 2 1 $w $l} message]}] $message
}

# Bus sides and stubs, refused by name before anything is drawn
puts "caps_plan: bus sides and stubs"
set good {name case_caps w 2 l 2 units1 2 units2 1}
foreach {label key value} {
    "a side that is neither"   buses {left up}
    "a side in capitals"       buses {Left right}
    "one side"                 buses left
    "three sides"              buses {left right left}
    "no side"                  buses {}
    "a garbled side list"      buses "\{left right"
    "negative stubs"           stubs -2
    "stubs just below zero"    stubs -0.005
    "stubs as text"            stubs long
    "stubs in hex"             stubs 0x10
    "stubs off the grid"       stubs 0.002
    "stubs of Inf"             stubs Inf
} {
    set refused [catch {kemrak::caps::plan [dict replace $good $key $value]} message]
    test::check "refuses $label" [expr {$refused && [string first "caps: parameter $key" $message] >= 0}] $message
}
set plan [kemrak::caps::plan $good]
test::check "buses default to c1top left and c2top right, with no stubs" \
    [expr {[dict get $plan buses] eq {left right} && [dict get $plan stubs] == 0}] "buses [dict get $plan buses], stubs [dict get $plan stubs]"
foreach {buses stubs nm} {{left left} 4 4000 {right right} 0.005 5 {right left} 0 0 {left right} 0.5 500} {
    set failed [catch {kemrak::caps::plan [dict replace $good buses $buses stubs $stubs]} plan]
    test::check "plans buses $buses with stubs of $stubs um" \
        [expr {!$failed && [dict get $plan buses] eq $buses && [dict get $plan stubs] == $nm}] $plan
}

# The check itself must see planted faults
puts "caps_plan: planted grids"
set good [dict get [plan_of 12 4] roles]
set planted {}
foreach {label row column role} {
    "unit on the ring" 0 0 c1
    "units traded" 1 1 c2
    "unknown role" 2 2 c3
} {
    set roles $good
    lset roles $row $column $role
    lappend planted $label $roles 12 4
}
set roles $good
lset roles 2 2 c1
lset roles 2 3 c2
lappend planted "second capacitor moved off centre" $roles 12 4
set ring {dummy dummy dummy dummy dummy}
lappend planted "spare place cut off" [list $ring {dummy c1 c2 c1 dummy} {dummy c1 dummy c1 dummy} {dummy c1 c2 c1 dummy} $ring] 6 2
foreach {label roles units1 units2} $planted {
    set found [problems $roles $units1 $units2]
    puts "caps_plan: planted $label: [join $found {; }]"
    test::check "planted $label fails" [expr {[llength $found] > 0}] "no problem found"
}
test::summary
