# Repeated builds give the same views

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root

# Drop Magic's timestamp lines
proc without_timestamps {path} {
    set lines {}
    foreach line [split [test::slurp $path] \n] {
        if {![string match "timestamp *" $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

set cells {mirror_small mirror_medium ring_n_small}
set first [test::scratch repeat_first]
set second [test::scratch repeat_second]
foreach folder [list $first $second] {
    puts "repeat: building $cells in $folder"
    lassign [test::run lib/magic.sh cells/build.tcl $folder {*}$cells] status output
    test::check "build in [file tail $folder]" [expr {$status == 0}] "exit status $status"
}
foreach cell $cells {
    foreach view [list mag/$cell.mag xschem/$cell.sym xschem/$cell.sch] {
        set a [file join $first $view]
        set b [file join $second $view]
        if {![file exists $a] || ![file exists $b]} {
            test::check "$view same" 0 "missing"
            continue
        }
        test::check "$view same" [expr {[without_timestamps $a] eq [without_timestamps $b]}] "the two builds differ"
    }
}
file delete -force $first $second
test::summary
