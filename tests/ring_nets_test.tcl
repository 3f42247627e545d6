# Guard ring net check

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
set rings {ring_p_small ring_p_medium ring_p_large ring_n_small ring_n_medium ring_n_large}

# Run the check, returning status and output
proc ring_nets {library args} {
    set work [test::scratch ring_nets_work]
    set result [test::run lib/magic.sh check/ring_nets.tcl $library $work {*}$args]
    file delete -force $work
    return $result
}

puts "ring_nets: clean rings from build/"
lassign [ring_nets build/mag {*}$rings] status output
test::check "clean rings pass" [expr {$status == 0 && [string match "*6 cells pass*" $output]}] "status $status"

puts "ring_nets: a mirror holds devices and other ports"
lassign [ring_nets build/mag mirror_small] status output
test::check "mirror fails" [expr {$status != 0 && [string match "*devices extracted*" $output]}] "status $status"

puts "ring_nets: one bad cell among good ones"
lassign [ring_nets build/mag ring_p_small mirror_small] status output
test::check "mixed list fails" [expr {$status != 0 && [string match "*1 of 2 cells failed*" $output]}] "status $status"
lassign [ring_nets build/mag mirror_small ring_p_small] status output
test::check "mixed list fails in either order" [expr {$status != 0 && [string match "*1 of 2 cells failed*" $output]}] "status $status"

puts "ring_nets: missing and garbled input"
lassign [ring_nets build/mag no_such_ring] status output
test::check "missing cell fails" [expr {$status != 0}] "status $status"
set garbled [test::scratch ring_nets_garbled]
set channel [open [file join $garbled ring_bad.mag] w]
puts $channel "this is not a layout"
close $channel
lassign [ring_nets $garbled ring_bad] status output
test::check "garbled layout fails" [expr {$status != 0}] "status $status"
file delete -force $garbled
lassign [test::run lib/magic.sh check/ring_nets.tcl] status output
test::check "no arguments fails" [expr {$status != 0}] "status $status"

puts "ring_nets: planted wrong port label"
set copy [test::scratch ring_nets_copy]
foreach folder {lib tech cells} {
    file copy $folder [file join $copy $folder]
}
lassign [test::run patch -d $copy -p1 -i [file join $test::root tests faults ring_label.patch]] status output
test::check "patch applies" [expr {$status == 0}] $output
lassign [test::run [file join $copy lib magic.sh] [file join $copy cells build.tcl] [file join $copy build] ring_p_small] status output
test::check "planted ring builds" [expr {$status == 0}] "status $status"
lassign [ring_nets [file join $copy build mag] ring_p_small] status output
test::check "planted label fails" [expr {$status != 0 && [string match "*ports 'tab'*" $output]}] "status $status"
file delete -force $copy
test::summary
