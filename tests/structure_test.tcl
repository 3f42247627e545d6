# Structure check on clean and planted layouts

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source cells/table.tcl
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set work [test::scratch structure]

# Run the check on some files
proc structure {args} {
    return [test::run $::python check/structure.py {*}$args]
}

# A failed run that prints the expected line
proc expect_fail {name status output pattern} {
    set line [lindex [regexp -inline -line "^FAIL .*\$" $output] 0]
    set found [regexp -line -- $pattern $output]
    test::check $name [expr {$status != 0 && $found}] "status $status, first failure '$line'"
}

# Decisions on made-up nets
puts "structure: rule cases"
lassign [test::run $python tests/cases/structure_rules.py] status output
foreach {- verdict name} [regexp -all -inline -line {^(pass|FAIL) (.*)$} $output] {
    test::check "rule: $name" [expr {$verdict eq "pass"}] "wrong decision"
}
test::check "rule cases ran" [expr {$status == 0 && [regexp -line {^structure_rules: 0 failed$} $output]}] \
    "status $status: [string range $output end-200 end]"

# Nets of a placed cell against the top level's, with the check as it is
# and with the planted level-by-level extraction, which must mistake them
puts "structure: nets across levels"
lassign [test::run $python tests/cases/structure_levels.py [file join $work levels.gds]] status output
foreach {- verdict name} [regexp -all -inline -line {^(pass|FAIL) (.*)$} $output] {
    test::check "levels: $name" [expr {$verdict eq "pass"}] "wrong decision"
}
test::check "levels cases ran" [expr {$status == 0 && [regexp -all -line {^pass } $output] == 3}] \
    "status $status: [string range $output end-200 end]"
file mkdir [file join $work planted check]
file copy -force check/structure.py [file join $work planted check structure.py]
lassign [test::run patch -s -d [file join $work planted] -p1 -i [file join $test::root tests faults structure_levels.patch]] status output
if {$status != 0} {
    test::check "structure_levels.patch applies" 0 $output
} else {
    lassign [test::run $python tests/cases/structure_levels.py [file join $work planted levels.gds] \
        [file join $work planted check]] status output
    test::check "levels: planted level-by-level extraction fails" \
        [expr {$status != 0 && [regexp -line {^FAIL } $output]}] "status $status: [string range $output end-200 end]"
}

# Every built cell passes, with the rules of its family
puts "structure: every built cell"
set streams {}
foreach cell [dict keys $table] {
    lappend streams build/gds/$cell.gds
}
lassign [structure {*}$streams] status output
test::check "every cell passes" [expr {$status == 0}] "status $status: [join [regexp -all -inline -line {^FAIL .*$} $output] {; }]"
set rules {mirror {ring mos-dummies} pair {ring mos-dummies} row {ring mos-dummies} ring {ring} caps {mim-dummies}}
dict for {cell entry} $table {
    set family [lindex $entry 0]
    foreach rule [dict get $rules $family] {
        test::check "$cell $rule passes" [regexp -line -- "^PASS $cell $rule: " $output] "no PASS line"
    }
    test::check "$cell is no block" [regexp -line -- "^N/A $cell ring-ties: " $output] "no N/A line for ring-ties"
}
test::check "a row with a vdd net and no vss is no block" \
    [regexp -line -- {^N/A extreme_row_cascode ring-ties: a vdd label but no vss label, in a cell that places no other cell$} $output] \
    "no such N/A line"

# Counts against the cells' own parameters
# mirror_small: 4 input and 12 output fingers; pair_large: four halves of 8;
# row_large: 2 + 4 + 2 fingers; each strip adds two dummies
set gates {mirror_small 18 pair_large 36 row_large 10 extreme_row_min 7}
dict for {cell expected} $gates {
    set found [regexp -line -- "^PASS $cell ring: 1 closed ring around (\\d+) gates\$" $output -> count]
    test::check "$cell holds $expected gates" [expr {$found && $count == $expected}] "read '[expr {$found ? $count : {no line}}]'"
}
foreach cell {caps_small caps_medium caps_large extreme_caps_spare} {
    set params [lindex [dict get $table $cell] 1]
    set expected [expr {[dict get $params units1] + [dict get $params units2]}]
    set found [regexp -line -- "^PASS $cell mim-dummies: \\d+ dummy units ring (\\d+) active units" $output -> count]
    test::check "$cell holds $expected active units" [expr {$found && $count == $expected}] "read '[expr {$found ? $count : {no line}}]'"
}

# The first stage: a p-tap ring for each NMOS cell and the frame, an n-tap ring for each PMOS cell
puts "structure: irnmc_core ring ties"
set reader [interp create]
$reader eval {source build/irnmc/sizes.tcl; source design/irnmc/floorplan_core.tcl}
set sizes [$reader eval {set sizes}]
set floorplan [$reader eval {set floorplan}]
interp delete $reader
set expected [dict create p-tap [expr {[dict get $floorplan frame] ? 1 : 0}] n-tap 0]
foreach row [dict get $floorplan rows] {
    foreach entry [lsearch -all -inline -not -exact $row |] {
        set device [dict get [lindex [dict get $sizes cells [lindex $entry 1]] 1] device]
        dict incr expected [expr {[string match nfet* $device] ? "p-tap" : "n-tap"}]
    }
}
lassign [structure build/gds/irnmc_core.gds] status output
test::check "irnmc_core passes" [expr {$status == 0}] "status $status: [join [regexp -all -inline -line {^FAIL .*$} $output] {; }]"
set found [regexp -line -- {^PASS irnmc_core ring-ties: (\d+) p-tap rings? on vss and (\d+) n-tap rings? on vdd$} $output -> ptap ntap]
test::check "irnmc_core ties [dict get $expected p-tap] p-tap and [dict get $expected n-tap] n-tap rings" \
    [expr {$found && $ptap == [dict get $expected p-tap] && $ntap == [dict get $expected n-tap]}] \
    "read '[expr {$found ? "$ptap and $ntap" : {no line}}]'"

# The first stage with the vias over one ring lifted
set copy [file join $work irnmc_core-ring-untied.gds]
lassign [test::run $python tests/cases/plant_structure.py build/gds/irnmc_core.gds $copy ring-untied] status output
if {$status != 0 || ![regexp -line {^plant: vias lifted from the ring at (.*)$} $output -> box]} {
    test::check "ring-untied in irnmc_core planted" 0 $output
} else {
    lassign [structure $copy] status output
    set lines [regexp -all -inline -line {^FAIL irnmc_core ring-ties: .*$} $output]
    test::check "ring-untied in irnmc_core fails on that ring alone" \
        [expr {$status != 0 && [llength $lines] == 1 && [string first "ring at $box is not tied by metal to" [lindex $lines 0]] >= 0}] \
        "status $status, ring $box, lines '[join $lines {; }]'"
}

# Drawn blocks of rings: case, expected ring-ties line
set blocks {
    both-tied    {^PASS tie_block ring-ties: 2 p-tap rings on vss and 0 n-tap rings on vdd$}
    ntap-tied    {^PASS tie_block ring-ties: 1 p-tap ring on vss and 1 n-tap ring on vdd$}
    well-beside  {^PASS tie_block ring-ties: 2 p-tap rings on vss and 0 n-tap rings on vdd$}
    across-well  {^FAIL tie_block ring-ties: the tap ring at \(6.000, 0.000\) to \(13.000, 5.000\) um lies across an n-well edge$}
    no-ring      {^FAIL tie_block ring-ties: no guard ring in a cell with vdd and vss labels$}
    no-vdd       {^FAIL tie_block ring-ties: a vss label but no vdd label at the top level$}
    no-vss       {^FAIL tie_block ring-ties: a vdd label but no vss label at the top level$}
    two-vss      {^FAIL tie_block ring-ties: 2 vss labels at the top level, where one is expected$}
    label-off    {^FAIL tie_block ring-ties: the vss label at .* lies on no met3 shape$}
    one-net      {^FAIL tie_block ring-ties: the vdd and vss labels lie on one net$}
}
foreach {case pattern} $blocks {
    puts "structure: $case in tie_block"
    set copy [file join $work tie_block-$case.gds]
    lassign [test::run $python tests/cases/ring_ties.py $copy $case] status output
    if {$status != 0} {
        test::check "$case in tie_block drawn" 0 $output
        continue
    }
    lassign [structure $copy] status output
    if {[string match {^PASS*} $pattern]} {
        set line [lindex [regexp -inline -line {^\S+ tie_block ring-ties: .*$} $output] 0]
        test::check "$case in tie_block passes" [expr {$status == 0 && [regexp -line -- $pattern $output]}] \
            "status $status, ring-ties line '$line'"
    } else {
        expect_fail "$case in tie_block fails" $status $output $pattern
    }
}

# Blocks with untied rings, each named and no other
foreach case {untied-first tied-first both-untied ntap-on-vss well-only} {
    puts "structure: $case in tie_block"
    set copy [file join $work tie_block-$case.gds]
    lassign [test::run $python tests/cases/ring_ties.py $copy $case] status drawn
    set untied [regexp -all -inline -line {^plant: (?:p-tap ring at .* untied|n-tap ring at .* untied|n-tap ring at .* tied to vss)$} $drawn]
    if {$status != 0 || [llength $untied] == 0} {
        test::check "$case in tie_block drawn" 0 $drawn
        continue
    }
    lassign [structure $copy] status output
    set lines [regexp -all -inline -line {^FAIL tie_block ring-ties: .*$} $output]
    set named 0
    set boxes {}
    foreach ring $untied {
        regexp {^plant: ((?:p|n)-tap) ring at (.*) um } $ring -> kind box
        set supply [expr {$kind eq "p-tap" ? "vss" : "vdd"}]
        lappend boxes $box
        foreach line $lines {
            if {[string first "the $kind ring at $box um is not tied by metal to $supply," $line] >= 0} {
                incr named
            }
        }
    }
    test::check "$case in tie_block fails on [join $boxes { and }] alone" \
        [expr {$status != 0 && [llength $lines] == [llength $untied] && $named == [llength $untied]}] \
        "status $status, lines '[join $lines {; }]'"
}

# Planted copies of built cells: case, source cell, expected line
set planted {
    ring-left    mirror_small  {^FAIL mirror_small ring: the tap at .* is open}
    ring-right   mirror_small  {^FAIL mirror_small ring: the tap at .* is open}
    ring-bottom  mirror_small  {^FAIL mirror_small ring: the tap at .* is open}
    ring-top     mirror_small  {^FAIL mirror_small ring: the tap at .* is open}
    ring-corner  mirror_medium {^FAIL mirror_medium ring: the tap at .* is open}
    ring-pieces  ring_p_small  {^FAIL ring_p_small ring: the tap at .* is open}
    gate-outside row_small     {^FAIL row_small ring: the gate at .* lies outside every ring's hole}
    dummy-left   row_large     {^FAIL row_large mos-dummies: the left end gate .* is an active finger}
    dummy-right  row_large     {^FAIL row_large mos-dummies: the right end gate .* is an active finger}
    dummy-left   pair_small    {^FAIL pair_small mos-dummies: the left end gate .* is an active finger}
    mim-unit     caps_medium   {^FAIL caps_medium mim-dummies: no MiM unit at row 1, column 2, a gap in the dummy ring}
    mim-tie      caps_small    {^FAIL caps_small mim-dummies: the MiM unit at row 1, column 2 .* plates on two nets}
    empty        caps_small    {^FAIL caps_small: the cell is empty}
    metal-only   mirror_small  {^FAIL mirror_small: no rule applies}
}
foreach {case cell pattern} $planted {
    puts "structure: $case in $cell"
    set copy [file join $work $cell-$case.gds]
    lassign [test::run $python tests/cases/plant_structure.py build/gds/$cell.gds $copy $case] status output
    if {$status != 0} {
        test::check "$case in $cell planted" 0 $output
        continue
    }
    lassign [structure $copy] status output
    expect_fail "$case in $cell fails" $status $output $pattern
}

# A 1:1 mirror row whose diode-connected input is left at the strip's end
puts "structure: diode-connected input at the end"
set cell structure_diode_row
lassign [test::run lib/magic.sh tests/cases/structure_cells.tcl $work] status output
lassign [test::run lib/magic.sh lib/write_gds.tcl [file join $work mag $cell.mag] [file join $work $cell.gds]] gds_status gds_output
if {$status != 0 || $gds_status != 0} {
    test::check "$cell built" 0 "[string range $output end-300 end] [string range $gds_output end-300 end]"
} else {
    lassign [structure [file join $work $cell.gds]] status output
    test::check "$cell passes clean" [expr {$status == 0}] [join [regexp -all -inline -line {^FAIL .*$} $output] {; }]
    set copy [file join $work $cell-dummy-left.gds]
    lassign [test::run $python tests/cases/plant_structure.py [file join $work $cell.gds] $copy dummy-left] status output
    test::check "$cell input-side dummy deleted" [expr {$status == 0}] $output
    lassign [structure $copy] status output
    expect_fail "$cell without its input-side dummy fails" $status $output \
        "^FAIL $cell mos-dummies: the left end gate .* \\(gate in, diffusion in and s\\)"
}

# Files that hold no cell to check
puts "structure: broken files"
lassign [structure [file join $work missing.gds]] status output
expect_fail "missing file fails" $status $output {^FAIL .*missing.gds: no such file$}
set bytes [file size build/gds/mirror_small.gds]
set source [open build/gds/mirror_small.gds rb]
set truncated [open [file join $work truncated.gds] wb]
puts -nonewline $truncated [read $source [expr {$bytes / 2}]]
close $source
close $truncated
lassign [structure [file join $work truncated.gds]] status output
expect_fail "truncated GDS fails" $status $output {^FAIL .*truncated.gds: unreadable GDS}
set garbled [open [file join $work garbled.gds] w]
puts $garbled "this is not a stream file"
close $garbled
lassign [structure [file join $work garbled.gds]] status output
expect_fail "text file fails" $status $output {^FAIL .*garbled.gds: unreadable GDS}
lassign [structure] status output
test::check "no file given fails" [expr {$status != 0}] "status $status"

# One failing cell among passing ones, in both orders
set bad [file join $work mirror_small-ring-left.gds]
foreach order [list [list $bad build/gds/row_large.gds] [list build/gds/row_large.gds $bad]] {
    lassign [structure {*}$order] status output
    expect_fail "failure kept with [file tail [lindex $order 0]] first" $status $output {^structure: 1 of 2 cells pass$}
}

file delete -force $work
test::summary
