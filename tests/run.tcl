# Project test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set total_passed 0
set total_failed 0
set total_missed 0

foreach test [lsort [glob -directory tests *_test.tcl]] {
    puts "== $test"
    set status 0
    if {[catch {exec -ignorestderr tclsh $test 2>@1} output options]} {
        set status 1
    }
    puts $output

    # A test without its closing line counts as one failure
    set found [regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]
    if {!$found} {
        puts "== $test: no closing line"
        incr total_failed
        continue
    }
    if {[regexp -line {^(\d+) listed misses$} $output -> missed]} {
        incr total_missed $missed
    }
    incr total_passed $passed
    incr total_failed $failed
    if {$status != 0 && $failed == 0} {
        puts "== $test: exit status non-zero with no failed case"
        incr total_failed
    }
}

if {$total_missed} {
    puts "$total_missed listed misses (tests/misses.txt)"
}
puts "$total_passed passed, $total_failed failed"
exit [expr {$total_failed > 0}]
