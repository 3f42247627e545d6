# DC gain sense on stand-ins

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root

# Run the dc and yield benches on one stand-in; signoff exits 1 on any row
# it doesn't meet, so its status only tells a run that failed as a whole
proc benches {case} {
    puts "dc sense: signoff sim tests/cases/dc_sense.toml dc yield -D case=$case"
    return [test::run signoff sim tests/cases/dc_sense.toml dc yield --corner tt --schematic --samples 0 \
        -D case=$case --out build/tests/dc_sense_$case]
}

# Each stand-in's flat gain, and the gain row's verdict on it
foreach {case gain verdict} {
    dc_sense_inverting -56500 missed
    dc_sense_under 56000 missed
    dc_sense_over 56500 met
} {
    set hand [expr {($gain < 0 ? -1 : 1) * 20 * log10(abs($gain))}]
    puts [format "dc sense: %s, %.3f dB by hand" $case $hand]
    lassign [benches $case] status output
    foreach bench {dc yield} {
        if {[catch {test::read_figures $output $bench tt gain_db} figures]} {
            test::check "$case: $bench gain read" 0 $figures
            continue
        }
        set read [dict get $figures gain_db]
        test::check "$case: $bench gain within 0.01 dB of [format %.3f $hand] dB" \
            [expr {abs($read - $hand) < 0.01}] "bench $read"
    }
    test::check "$case: gain row $verdict" \
        [regexp -line "^row dc_gain, $verdict on the schematic: " $output] [string range $output 0 400]
}

# An output 40 mV from its input is taken for an operating point;
# 60 mV is taken for a failed search, which prints nothing
lassign [benches dc_sense_near] status output
test::check "near stand-in: dc gain printed" \
    [expr {![catch {test::read_figures $output dc tt gain_db} figures] && abs([dict get $figures gain_db] - 95.041) < 0.01}] \
    [string range $output 0 400]
lassign [benches dc_sense_far] status output
test::check "far stand-in: dc prints no figure" [expr {[test::figures $output dc] eq {}}] [string range $output 0 400]
test::check "far stand-in leaves the gain row unmeasured" \
    [regexp -line {^row dc_gain, not measured} $output] [string range $output 0 400]

# A garbled netlist gives no gain and leaves the row unmeasured
lassign [benches loop_garbled] status output
test::check "garbled stand-in: dc prints no figure" [expr {[test::figures $output dc] eq {}}] \
    [string range $output 0 400]
test::check "garbled stand-in fails its run" [expr {$status != 0}] "status $status"
test::check "garbled stand-in leaves the gain row unmeasured" \
    [regexp -line {^row dc_gain, not measured} $output] [string range $output 0 400]

test::summary
