# Refused parameters

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source tests/cases/refusals.tcl

# Views anywhere under a folder
proc views_in {folder} {
    set found {}
    foreach pattern {*.mag *.sym *.sch *.block} {
        foreach sub {{} mag xschem parts} {
            lappend found {*}[glob -nocomplain -directory [file join $folder $sub] $pattern]
        }
        foreach part [glob -nocomplain -type d -directory [file join $folder parts] *] {
            lappend found {*}[glob -nocomplain -directory $part $pattern]
        }
    }
    return $found
}

puts "refusal: [expr {[llength $refusals] / 4}] refused cases"
foreach {name family params words} $refusals {
    set folder [test::scratch $name]
    lassign [test::run lib/magic.sh tests/cases/refuse.tcl $folder $name] status output
    set message [lindex [regexp -inline -line {^error: .*$} $output] 0]
    test::check "$name status" [expr {$status != 0}] "exit status $status"
    test::check "$name message" [expr {[string first $words $message] >= 0}] "'$message' does not name '$words'"
    test::check "$name no view" [expr {[llength [views_in $folder]] == 0}] "left [views_in $folder]"
    file delete -force $folder
}

puts "refusal: [expr {[llength $controls] / 3}] cases that must build"
foreach {name family params} $controls {
    set folder [test::scratch $name]
    lassign [test::run lib/magic.sh tests/cases/refuse.tcl $folder $name] status output
    test::check "$name status" [expr {$status == 0}] "exit status $status: [lindex [regexp -inline -line {^error: .*$} $output] 0]"
    set count [expr {[dict exists $params stubs] && [dict get $params stubs] > 0 ? 4 : 3}]
    test::check "$name views" [expr {[llength [views_in $folder]] == $count}] "found [views_in $folder]"
    file delete -force $folder
}
test::summary
