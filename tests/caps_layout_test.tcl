# MiM arrays on the drawn layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source cells/table.tcl
source lib/kemrak.tcl
source tests/cases/caps_sides.tcl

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

# Paint by layer and labels of a saved cell, in nm
proc layout {path} {
    if {![file isfile $path]} {
        error "no layout $path"
    }
    set scale {}
    set layer {}
    set paint [dict create]
    set labels {}
    foreach line [split [test::slurp $path] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            set scale [expr {10.0 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend paint $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {5 * $value}}]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> on x1 y1 x2 y2 name]} {
            dict set labels $name [list $on [lmap value [list $x1 $y1 $x2 $y2] {expr {5 * $value}}]]
        }
    }
    if {$scale ne 5.0} {
        error "$path: magscale gives no 5 nm unit"
    }
    dict unset paint checkpaint
    if {![dict exists $paint mimcap]} {
        error "$path holds no MiM layer"
    }
    return [dict create paint $paint labels $labels]
}

# Boxes of the layers that carry one metal, or of one layer alone
proc region {cell name} {
    set layers [dict create metal2 {metal2 via1 via2} metal3 {metal3 via2 via3} \
        metal4 {metal4 via3 mimcapcontact} mim {mimcap mimcapcontact}]
    set boxes {}
    foreach layer [expr {[dict exists $layers $name] ? [dict get $layers $name] : [list $name]}] {
        if {[dict exists $cell paint $layer]} {
            lappend boxes {*}[dict get $cell paint $layer]
        }
    }
    return $boxes
}

# Area of the union of boxes, nm2
proc area {boxes} {
    set xs [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 0] [lindex $box 2]}]]]
    set total 0
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        set spans {}
        foreach box $boxes {
            lassign $box a b c d
            if {$a <= $x1 && $c >= $x2} {
                lappend spans [list $b $d]
            }
        }
        set covered 0
        set reached {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span low high
            if {$reached eq {} || $low >= $reached} {
                incr covered [expr {$high - $low}]
                set reached $high
            } elseif {$high > $reached} {
                incr covered [expr {$high - $reached}]
                set reached $high
            }
        }
        incr total [expr {$covered * ($x2 - $x1)}]
    }
    return $total
}

# Part of each box inside a window
proc clip {boxes window} {
    lassign $window wx1 wy1 wx2 wy2
    set result {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set x1 [expr {max($x1, $wx1)}]
        set y1 [expr {max($y1, $wy1)}]
        set x2 [expr {min($x2, $wx2)}]
        set y2 [expr {min($y2, $wy2)}]
        if {$x2 > $x1 && $y2 > $y1} {
            lappend result [list $x1 $y1 $x2 $y2]
        }
    }
    return $result
}

# A box lies wholly on the union of others
proc covered {box boxes} {
    return [expr {[area [clip $boxes $box]] == [area [list $box]]}]
}

# Connected groups of boxes on one plane, as lists of boxes
proc groups {boxes} {
    set pieces [lmap box $boxes {list piece {0} $box}]
    set found [dict create]
    foreach box $boxes root [kemrak::place::connect $pieces] {
        dict lappend found $root $box
    }
    return [dict values $found]
}

# MiM units, each as its box
proc mims {cell} {
    return [lmap group [groups [region $cell mim]] {kemrak::place::bounds $group}]
}

# Problems of a drawing against the saved one of the same parameters: every
# layer as before, except one metal2 tab and its via2 on the dummy net, and
# the dummy label moved to it
proc default_problems {before after} {
    set found {}
    foreach name {metal3 metal4 mim via3 mimcapcontact} {
        set old [region $before $name]
        set new [region $after $name]
        set both [area [concat $old $new]]
        if {[area $old] != $both || [area $new] != $both} {
            lappend found "$name differs"
        }
    }
    set old [region $before metal2]
    set new [region $after metal2]
    if {[area [concat $old $new]] != [area $new]} {
        lappend found "metal2 lost"
    }
    set tab {}
    if {![dict exists $after labels dummy]} {
        lappend found "no dummy label"
    } else {
        lassign [dict get $after labels dummy] layer box
        if {$layer ne "metal2"} {
            lappend found "dummy labelled on $layer"
        }
        foreach group [groups $new] {
            if {[llength [clip $group $box]]} {
                lappend tab {*}$group
            }
        }
    }
    if {[area [concat $old $tab]] != [area $old] + [area $tab] || [area [concat $old $tab]] != [area $new]} {
        lappend found "metal2 changed beyond the dummy tab"
    }
    set old [region $before via2]
    set new [region $after via2]
    set via [expr {[kemrak::tech::mim via2] ** 2}]
    set added [lmap box $new {
        if {[covered $box $old]} continue
        set box
    }]
    if {[area [concat $old $new]] != [area $new] || [area $added] != $via
            || [llength $tab] == 0 || ![covered [lindex $added 0] $tab]} {
        lappend found "via2 changed beyond one via on the dummy tab"
    }
    foreach port {c1top c1bot c2top c2bot} {
        set old [expr {[dict exists $before labels $port] ? [dict get $before labels $port] : {}}]
        set new [expr {[dict exists $after labels $port] ? [dict get $after labels $port] : {}}]
        if {$old eq {} || $old ne $new} {
            lappend found "$port labelled '$new', not '$old'"
        }
    }
    return $found
}

# A box lies wholly beyond an edge on one side
proc beyond {box side edge} {
    lassign $box x1 y1 x2 y2
    return [expr {$side eq "left" ? $x2 <= $edge : $x1 >= $edge}]
}

# Edge of the MiM units, or of everything but metal2, on one side
proc edge_of {boxes side} {
    lassign [kemrak::place::bounds $boxes] x1 y1 x2 y2
    return [expr {$side eq "left" ? $x1 : $x2}]
}

# Metal3 closer than the unrelated-metal3 distance to a MiM unit whose
# bottom plate it is not part of, with the boxes' larger axis gap
proc metal3_problems {cell} {
    set least [kemrak::tech::mim unrelated_m3]
    set found {}
    set plates [groups [region $cell metal3]]
    foreach mim [mims $cell] {
        foreach plate $plates {
            if {[llength [clip $plate $mim]]} {
                continue
            }
            foreach box $plate {
                lassign $box x1 y1 x2 y2
                lassign $mim mx1 my1 mx2 my2
                set gap [expr {max($mx1 - $x2, $x1 - $mx2, $my1 - $y2, $y1 - $my2)}]
                if {$gap < $least} {
                    lappend found "metal3 $box is $gap nm from the MiM unit $mim"
                }
            }
        }
    }
    return $found
}

# Problems of the sides: the dummy tab past the outline on the c1top side,
# both top-plate ports beyond every MiM unit on their own sides, and with
# stubs every other port past the outline on the c1top side
proc side_problems {cell buses stubs} {
    lassign $buses side1 side2
    set found {}
    set others {}
    dict for {layer boxes} [dict get $cell paint] {
        if {$layer ni {metal2 via2}} {
            lappend others {*}$boxes
        }
    }
    set mims [mims $cell]
    foreach {port side} [list c1top $side1 c2top $side2 c1bot $side1 c2bot $side1 dummy $side1] {
        if {![dict exists $cell labels $port]} {
            lappend found "no $port label"
            continue
        }
        lassign [dict get $cell labels $port] layer box
        if {$port in {c1top c2top} && ![beyond $box $side [edge_of $mims $side]]} {
            lappend found "$port at $box is not $side of every MiM unit"
        }
        if {($port eq "dummy" || $stubs) && !([beyond $box $side [edge_of $others $side]] && $layer eq "metal2")} {
            lappend found "$port on $layer at $box is not past the outline on the $side"
        }
    }
    return $found
}

# Problems of a block's geometry against the cell it was written for
proc block_problems {block cell path buses stubs} {
    lassign $buses side1 side2
    set found {}
    set read [kemrak::place::read_cell $path]
    set ports {c1bot c1top c2bot c2top dummy}
    foreach {key want} [list kind n edges {left n right n bottom n top n} ring {} ports $ports \
            extent [dict get $block outline] bbox [dict get $read outline]] {
        if {[dict get $block $key] ne $want} {
            lappend found "$key is '[dict get $block $key]', not '$want'"
        }
    }

    # Outline: the array without its stubs
    set outline [dict get $block outline]
    set tracks [lmap track [dict get $block tracks] {lindex $track 1}]
    set paint [concat {*}[dict values [dict get $cell paint]]]
    if {[kemrak::place::bounds [clip $paint $outline]] ne $outline} {
        lappend found "outline $outline is not the array's"
    }
    lassign $outline ox1 oy1 ox2 oy2
    foreach box $paint {
        foreach part [clip [list $box] [list -1000000000 -1000000000 $ox1 1000000000]] {
            if {![covered $part $tracks]} {
                lappend found "paint $part lies past the outline off every track"
            }
        }
        foreach part [clip [list $box] [list $ox2 -1000000000 1000000000 1000000000]] {
            if {![covered $part $tracks]} {
                lappend found "paint $part lies past the outline off every track"
            }
        }
    }

    # One track per port, on its side, past the outline on its metal2
    set seen {}
    foreach track [dict get $block tracks] {
        lassign $track port box
        lappend seen $port
        lassign $box x1 y1 x2 y2
        set side [expr {$port eq "c2top" ? $side2 : $side1}]
        if {![beyond $box $side [expr {$side eq "left" ? $ox1 : $ox2}]] || $y1 < $oy1 || $y2 > $oy2} {
            lappend found "$port track $box is not past the outline on the $side"
        }
        if {$x2 - $x1 != $stubs} {
            lappend found "$port track $box is [expr {$x2 - $x1}] nm long, not $stubs"
        }
        if {$y2 - $y1 < [kemrak::tech::wiring stub_width]} {
            lappend found "$port track $box is narrower than a stub"
        }
        set own [lmap piece [dict get $read metal2] {
            if {[lindex $piece 0] ne $port} continue
            lindex $piece 1
        }]
        if {![covered $box $own]} {
            lappend found "$port track $box is not on its own metal2"
        }
    }
    if {[lsort $seen] ne $ports} {
        lappend found "tracks of '[lsort $seen]'"
    }
    foreach piece [dict get $block metal2] {
        lassign $piece port box
        set track [lindex [dict get $block tracks] [lsearch -index 0 [dict get $block tracks] $port] 1]
        if {![covered $track [list $box]] || ![covered $box [region $cell metal2]]} {
            lappend found "$port stub $box does not hold its track on drawn metal2"
        }
    }
    lappend found {*}[apart [dict get $block tracks]]
    return $found
}

# Tracks that share heights or come closer than the metal2 spacing
proc apart {tracks} {
    set space [kemrak::tech::wiring m2_space]
    set found {}
    foreach a $tracks {
        foreach b $tracks {
            lassign $a port_a box_a
            lassign $b port_b box_b
            if {$port_a eq $port_b} {
                continue
            }
            set gap [expr {max([lindex $box_b 1] - [lindex $box_a 3], [lindex $box_a 1] - [lindex $box_b 3])}]
            if {$gap < $space} {
                lappend found "tracks of $port_a and $port_b are $gap nm apart in height"
            }
        }
    }
    return [lsort -unique $found]
}

# Build the arrays with their buses on other sides
set work [test::scratch caps_sides]
lassign [test::run lib/magic.sh tests/cases/caps_sides.tcl $work] status output
test::check "arrays with buses on other sides build" [expr {$status == 0}] "status $status: [string range $output end-300 end]"

# Sides, metal3 and block of every array
set cells {}
dict for {name entry} $table {
    if {[lindex $entry 0] eq "caps"} {
        lappend cells $name [lindex $entry 1] build/mag
    }
}
dict for {name entry} $caps_sides {
    lappend cells $name [lindex $entry 1] [file join $work mag]
}
foreach {name params folder} $cells {
    puts "caps_layout: sides of $name"
    set path [file join $folder $name.mag]
    if {[catch {layout $path} cell]} {
        test::check "$name read" 0 $cell
        continue
    }
    set buses [expr {[dict exists $params buses] ? [dict get $params buses] : {left right}}]
    set stubs [expr {[dict exists $params stubs] ? round([dict get $params stubs] * 1000) : 0}]
    set found [side_problems $cell $buses $stubs]
    test::check "$name ports on their sides" [expr {[llength $found] == 0}] [join $found "; "]
    set found [metal3_problems $cell]
    test::check "$name metal3 clear of every other MiM unit" [expr {[llength $found] == 0}] [join [lrange $found 0 2] "; "]
    set block [file join $folder $name.block]
    if {$stubs == 0} {
        test::check "$name writes no block" [expr {![file exists $block]}] "found $block"
        continue
    }
    if {[catch {kemrak::place::read_block $block} geometry]} {
        test::check "$name block read" 0 $geometry
        continue
    }
    set found [block_problems $geometry $cell $path $buses $stubs]
    test::check "$name block reads back" [expr {[llength $found] == 0}] [join [lrange $found 0 2] "; "]
}

# Default drawings against those saved before the dummy tab
foreach name {extreme_caps_min caps_small} {
    puts "caps_layout: $name against its saved drawing"
    if {[catch {default_problems [layout tests/cases/caps_saved/$name.mag] [layout build/mag/$name.mag]} found]} {
        test::check "$name read against its saved drawing" 0 $found
        continue
    }
    test::check "$name draws as before but for the dummy tab" [expr {[llength $found] == 0}] [join $found "; "]
}

# Planted cases for the checks above
proc plant {cell layer box} {
    set boxes [expr {[dict exists $cell paint $layer] ? [dict get $cell paint $layer] : {}}]
    dict set cell paint $layer [linsert $boxes end $box]
    return $cell
}
proc planted_check {label found} {
    puts "caps_layout: planted $label: [join [lrange $found 0 1] {; }]"
    test::check "planted $label fails" [expr {[llength $found] > 0}] "no problem found"
}
set saved [layout tests/cases/caps_saved/caps_small.mag]
set small [layout build/mag/caps_small.mag]
planted_check "saved drawing against itself, no tab" [default_problems $saved $saved]
set moved [plant $small metal4 {-3000 0 -2500 500}]
planted_check "extra metal4" [default_problems $saved $moved]
set moved $small
dict set moved labels c1top {metal4 {0 0 5 5}}
planted_check "c1top label moved" [default_problems $saved $moved]
set failed [catch {layout tests/cases/caps_saved/no_such_cell.mag} message]
test::check "planted missing saved drawing refused" $failed $message
set garbled [file join $work garbled.mag]
set channel [open $garbled w]
puts $channel "magic\ntech sky130A\nmagscale 1 1\n<< mimcap >>\nrect 0 0 10 10"
close $channel
set failed [catch {layout $garbled} message]
test::check "planted drawing at 10 nm refused" $failed $message

# Metal3 at the unrelated-metal3 distance, and 5 nm nearer
lassign [lindex [lsort -integer -index 0 [mims $small]] 0] mx1 my1 mx2 my2
foreach {label offset fails} {"at 1.34 um" 0 0 "at 1.335 um" 5 1} {
    set x2 [expr {$mx1 - [kemrak::tech::mim unrelated_m3] + $offset}]
    set moved [plant $small metal3 [list [expr {$x2 - 500}] $my1 $x2 $my2]]
    set found [metal3_problems $moved]
    puts "caps_layout: planted metal3 $label: [join $found {; }]"
    test::check "planted metal3 $label [expr {$fails ? "fails" : "passes"}]" [expr {([llength $found] > 0) == $fails}] "found '$found'"
}

# A top-plate label on the wrong side of one MiM unit, listed first or last
foreach order {increasing decreasing} {
    set moved $small
    set units [lsort -integer -index 0 -$order [mims $small]]
    dict set moved paint mimcap $units
    dict unset moved paint mimcapcontact
    lassign [lindex [lsort -integer -index 0 $units] 0] ux1 uy1
    dict set moved labels c1top [list metal4 [list [expr {$ux1 - 100}] $uy1 [expr {$ux1 + 5}] [expr {$uy1 + 100}]]]
    planted_check "c1top over the first unit, units $order" [side_problems $moved {left right} 0]
}
set moved $small
dict set moved labels dummy {metal3 {0 0 100 100}}
planted_check "dummy on metal3 over a unit" [side_problems $moved {left right} 0]
planted_check "caps_small read with its buses swapped" [side_problems $small {right left} 0]

# Blocks with one track moved, two tracks at one height, or a key lost
set name extreme_caps_facing
set path build/mag/$name.mag
if {[catch {list [kemrak::place::read_block build/mag/$name.block] [layout $path]} read]} {
    test::check "$name block read for planted cases" 0 $read
} else {
    lassign $read block cell
    set stubs [expr {round([dict get [lindex [dict get $table $name] 1] stubs] * 1000)}]
    set tracks [dict get $block tracks]
    lassign [lindex $tracks 0] port box
    lassign $box x1 y1 x2 y2
    set moved $block
    dict set moved tracks [lreplace $tracks 0 0 [list $port [list [expr {$x1 + 5}] $y1 [expr {$x2 + 5}] $y2]]]
    planted_check "track 5 nm into the outline" [block_problems $moved $cell $path {left left} $stubs]
    set moved $block
    dict set moved outline [lreplace [dict get $block outline] 0 0 [expr {[lindex [dict get $block outline] 0] - 5}]]
    planted_check "outline 5 nm wider" [block_problems $moved $cell $path {left left} $stubs]
    planted_check "block read as if its c2top faced right" [block_problems $block $cell $path {left right} $stubs]
    set moved $block
    dict set moved ports {c1top c1bot c2top c2bot dummy}
    planted_check "ports unsorted" [block_problems $moved $cell $path {left left} $stubs]

    # Two tracks at the metal2 spacing, then 5 nm nearer, in both orders
    set space [kemrak::tech::wiring m2_space]
    foreach {label gap fails} [list "at the metal2 spacing" $space 0 "5 nm nearer" [expr {$space - 5}] 1] {
        set low [list a [list 0 0 100 330]]
        set high [list b [list 0 [expr {330 + $gap}] 100 [expr {660 + $gap}]]]
        foreach pair [list [list $low $high] [list $high $low]] {
            set found [apart $pair]
            test::check "planted tracks $label, [lindex $pair 0 0] first, [expr {$fails ? "fail" : "pass"}]" \
                [expr {([llength $found] > 0) == $fails}] "found '$found'"
        }
    }
    set garbled [file join $work garbled.block]
    set channel [open $garbled w]
    puts $channel [list outline [dict get $block outline]]
    puts $channel [list tracks [dict get $block tracks]]
    close $channel
    set failed [catch {kemrak::place::read_block $garbled} message]
    test::check "planted block without its other keys refused" $failed $message
}
file delete -force $work
test::summary
