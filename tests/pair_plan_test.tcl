# Split pair arrangement

source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval kemrak {}
foreach part {tech/sky130.tcl lib/check.tcl lib/row.tcl lib/pair.tcl} {
    source [file join $test::root $part]
}

# Each half's centroid, in finger pitches and rows, doubled to stay whole
# The first row's finger k lies at x = k, y = 0. The second row is the first
# turned by 180 degrees, so its twin lies at x = n - 1 - k, y = 1.
proc centroids {order} {
    set n [llength $order]
    set sums [dict create]
    foreach half $order k [lsearch -all $order *] {
        foreach {x y} [list $k 0 [expr {$n - 1 - $k}] 1] {
            dict incr sums $half,x $x
            dict incr sums $half,y $y
            dict incr sums $half,count
        }
    }
    set result [dict create]
    foreach half {ap an bp bn} {
        set count [dict get $sums $half,count]
        dict set result $half [list [expr {2.0 * [dict get $sums $half,x] / $count}] \
            [expr {2.0 * [dict get $sums $half,y] / $count}] $count]
    }
    return $result
}

puts "pair: centroids and partners from 4 to 40 fingers per half"
foreach fingers {4 8 12 16 20 40} {
    set plan [kemrak::pair::plan [dict create name p device nfet_01v8_lvt w 4 l 0.5 fingers $fingers]]
    set order [dict get $plan order]
    set n [llength $order]
    set centre [list [expr {$n - 1.0}] 1.0]
    dict for {half place} [centroids $order] {
        lassign $place x y count
        test::check "$fingers: $half centroid" [expr {[list $x $y] eq $centre}] \
            "doubled centroid $x $y, array centre $centre"
        test::check "$fingers: $half fingers" [expr {$count == $fingers}] "$count fingers"
    }

    # The first row is its own mirror image with inp and inn swapped, so
    # partners see the same neighbours and the same row ends
    set mirrored [lmap half [lreverse $order] {string map {p n n p} $half}]
    test::check "$fingers: partners mirrored" [expr {$mirrored eq $order}] "row '$order'"
    test::check "$fingers: diffusion ends on tail" \
        [expr {[lindex [dict get $plan diffusion] 0] eq "tail" && [lindex [dict get $plan diffusion] end] eq "tail"}] \
        "diffusion '[dict get $plan diffusion]'"
}

# Refusals in order of the checks, each naming fingers
puts "pair: refused finger counts"
foreach {label fingers} {odd 5 six 6 zero 0 unequal {4 8} unequal_reversed {8 4} three {4 4 4} empty {}} {
    set status [catch {kemrak::pair::plan [dict create name p device nfet_01v8 w 1 l 0.5 fingers $fingers]} result]
    test::check "refused $label" [expr {$status != 0 && [string first "parameter fingers" $result] >= 0}] \
        "status $status, '$result'"
}
set status [catch {kemrak::pair::plan [dict create name p device nfet_01v8 w 1 l 0.5 fingers {8 8}]} result]
test::check "two equal counts" [expr {$status == 0}] "'$result'"
test::summary
