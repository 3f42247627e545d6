# Loop bench on hand-checkable stand-ins

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root

source design/irnmc/predict.tcl
set pi $irnmc::pi

# Loop gain of a stand-in in the sizing script's nodal model, broken at inn
# (x): gm1 into R1 || C1, gm2 into R2 || CL, and an optional direct path
# gmc into the tank Rc || Lc || Cc, then gm3 into the output. The 1 fF at
# inn loads the output by 1/20000 of CL and is left out.
proc elements {values} {
    dict with values {}
    set result [list [list G 0 a x 0 $gm1] [list Y a 0 [expr {1.0 / $r1}]] [list C a 0 $c1] \
        [list G 0 out a 0 $gm2] [list Y out 0 [expr {1.0 / $r2}]] [list C out 0 20e-12]]
    if {[info exists gm3]} {
        lappend result [list G 0 c x 0 $gmc] [list Y c 0 [expr {1.0 / $rc}]] [list L c 0 $lc] \
            [list C c 0 $cc] [list G 0 out c 0 $gm3]
    }
    return $result
}

# Every unity crossing of a stand-in's loop from 1 mHz to 1 GHz, {f margin}
# each, the phase unwrapped from the first point as the bench does
proc crossings {values} {
    set elements [elements $values]
    irnmc::crossings $elements [irnmc::sweep $elements 1e-3 1e9 100]
}

# The model's inductor by hand: a tank of 1 kOhm, 8.8419 uH and 79.577 pF
# driven by 1 mS reads 1 V, in phase, at its resonance, and stops at 0 Hz
set tank {{G 0 out x 0 1e-3} {Y out 0 1e-3} {L out 0 8.8419e-6} {C out 0 79.577e-12}}
set resonance [expr {1 / (2 * $pi * sqrt(8.8419e-6 * 79.577e-12))}]
lassign [irnmc::solve $tank [irnmc::nodes $tank] $resonance] re im
test::check "tank at [format %.4g $resonance] Hz reads 1 V in phase" \
    [expr {abs($re - 1) < 1e-4 && abs($im) < 1e-3}] "$re $im"
lassign [irnmc::solve $tank [irnmc::nodes $tank] [expr {$resonance / 2}]] re im
test::check "tank at half its resonance leads by [format %.1f [expr {atan(3 * 1.5) * 180 / $pi}]] deg" \
    [expr {abs(atan2($im, $re) - atan(3 * 1.5)) < 1e-3}] "$re $im"
test::check "inductor at 0 Hz stops the model" \
    [expr {[catch {irnmc::solve $tank [irnmc::nodes $tank] 0.0} message] && [string match "*at 0 Hz*" $message]}] \
    "no error"

# The bench's figures on one stand-in; signoff exits 1 on any row it
# doesn't meet, so its status only tells a run that failed as a whole
proc bench {case {config {}}} {
    if {$config eq {}} {
        set config tests/cases/loop_$case.toml
    }
    set out build/tests/[file rootname [file tail $config]]
    puts "loop bench: signoff sim $config loop"
    lassign [test::run signoff sim $config loop --corner tt --schematic --out $out] status output
    return [list $status $output [test::figures $output loop]]
}

# A configuration for one stand-in with a patched copy of the bench
proc planted {patch case} {
    set folder build/tests/planted_$patch
    file delete -force $folder
    file mkdir $folder/benches/irnmc
    file copy benches/irnmc/loop.sp $folder/benches/irnmc/loop.sp
    lassign [test::run patch -s -d $folder -p1 -i [file join $test::root tests faults $patch.patch]] status output
    if {$status != 0} {
        error "patch $patch: $output"
    }
    set text [string map [list benches/irnmc/loop.sp $folder/benches/irnmc/loop.sp] \
        [test::slurp tests/cases/loop_$case.toml]]
    set config $folder/loop_${case}_$patch.toml
    set channel [open $config w]
    puts -nonewline $channel $text
    close $channel
    return $config
}

# Relative difference
proc off {value hand} {
    expr {abs($value / $hand - 1)}
}

# Element values, as written in tests/cases/loop_*.spice
set two_pole {gm1 10e-6 r1 1e9 c1 20e-12 gm2 1e-3 r2 1e4}
set first_least {gm1 40e-6 r1 1e9 c1 20e-12 gm2 1e-3 r2 1e4
    gmc 1e-3 rc 1e3 lc 8.8419e-6 cc 79.577e-12 gm3 1e-3}
set last_least {gm1 10e-6 r1 1e9 c1 20e-12 gm2 1e-3 r2 1e4
    gmc 1e-3 rc 1e3 lc 13.263e-6 cc 119.37e-12 gm3 1.5e-3}

# Two poles by hand: gm1 / (2 pi C1) times gm2 R2 against the output pole
# 1 / (2 pi R2 CL); with k their ratio, x^2 = (sqrt(1 + 4 k^2) - 1) / 2 at
# unity, ugf = x p2 and pm = 90 - atan(x) (the pole at 8 Hz costs 7e-4 deg)
dict with two_pole {
    set p2 [expr {1 / (2 * $pi * $r2 * 20e-12)}]
    set gbw [expr {$gm1 / (2 * $pi * $c1) * $gm2 * $r2}]
    set k [expr {$gbw / $p2}]
    set x [expr {sqrt((sqrt(1 + 4 * $k * $k) - 1) / 2)}]
    set hand_ugf [expr {$x * $p2 / 1e6}]
    set hand_pm [expr {90 - atan($x) * 180 / $pi}]
    set hand_gain [expr {20 * log10($gm1 * $r1 * $gm2 * $r2)}]
}
puts [format "loop bench: two poles by hand: %.4f MHz, %.2f deg, %.2f dB" $hand_ugf $hand_pm $hand_gain]
lassign [bench two_pole] status output figures
test::check "two-pole stand-in runs" [expr {$figures ne {}}] [string range $output 0 400]
if {$figures ne {}} {
    set ugf [test::figure $figures ugf_mhz "two-pole ugf printed"]
    set pm [test::figure $figures pm_deg "two-pole pm printed"]
    set gain [test::figure $figures gain_db "two-pole gain printed"]
    if {$ugf ne {} && $pm ne {} && $gain ne {}} {
        test::check "two-pole ugf within 3% of [format %.4f $hand_ugf] MHz" [expr {[off $ugf $hand_ugf] < 0.03}] "bench $ugf"
        test::check "two-pole pm within 3% of [format %.2f $hand_pm] deg" [expr {[off $pm $hand_pm] < 0.03}] "bench $pm"
        test::check "two-pole gain within 0.1 dB of [format %.2f $hand_gain] dB" [expr {abs($gain - $hand_gain) < 0.1}] "bench $gain"
        test::check "two-pole crossings 1" [expr {[dict get $figures crossings] == 1}] $figures
    }
}

# Three crossings, the least margin first and then last: the second
# calculation solves the same stand-in in the sizing script's nodal model.
# The bench's margin may differ by up to 10%: at 10 points a decade the
# tank's steep phase near its falling crossing lies between two points (the
# same loop gain sampled as the bench samples reads 36.6 deg against 34.9).
foreach {case values} [list first_least $first_least last_least $last_least] {
    set found [crossings $values]
    set margins [lmap crossing $found {lindex $crossing 1}]
    set least [tcl::mathfunc::min {*}$margins]
    set first [lindex $found 0 0]
    puts [format "loop bench: %s by the formula: %s" $case \
        [join [lmap crossing $found {format "%.3f MHz %.1f deg" [expr {[lindex $crossing 0] / 1e6}] [lindex $crossing 1]}] ", "]]
    test::check "$case formula has three crossings" [expr {[llength $found] == 3}] $found
    set where [lsearch -exact $margins $least]
    test::check "$case formula's least margin at the [expr {$case eq {first_least} ? {first} : {last}}] crossing" \
        [expr {$where == ($case eq "first_least" ? 0 : 2)}] $margins
    lassign [bench $case] status output figures
    test::check "$case stand-in runs" [expr {$figures ne {}}] [string range $output 0 400]
    if {$figures eq {}} {
        continue
    }
    set ugf [test::figure $figures ugf_mhz "$case ugf printed"]
    set pm [test::figure $figures pm_deg "$case pm printed"]
    if {$ugf eq {} || $pm eq {}} {
        continue
    }
    test::check "$case crossings 3" [expr {[dict get $figures crossings] == 3}] $figures
    test::check "$case ugf within 3% of the first crossing [format %.4f [expr {$first / 1e6}]] MHz" \
        [expr {[off $ugf [expr {$first / 1e6}]] < 0.03}] "bench $ugf"
    test::check "$case pm within 10% of the least margin [format %.2f $least] deg" \
        [expr {[off $pm $least] < 0.10}] "bench $pm"
}

# Planted benches: the margin of the first crossing, or of the last, in
# place of the least; each must miss the stand-in that tells them apart
foreach {patch case} {loop_first_margin last_least loop_last_margin first_least} {
    set found [crossings [set $case]]
    set least [tcl::mathfunc::min {*}[lmap crossing $found {lindex $crossing 1}]]
    if {[catch {planted $patch $case} config]} {
        test::check "planted $patch applies" 0 $config
        continue
    }
    lassign [bench $case $config] status output figures
    set pm [test::figure $figures pm_deg "planted $patch pm printed"]
    if {$pm eq {}} {
        continue
    }
    test::check "planted $patch misses the least margin of $case" [expr {[off $pm $least] >= 0.10}] \
        "bench $pm against [format %.2f $least]"
}

# No crossing: the bench prints the gain and no crossing or margin, and
# signoff holds both rows unmeasured
lassign [bench no_crossing] status output figures
test::check "no-crossing stand-in prints its gain" \
    [expr {[dict exists $figures gain_db] && abs([dict get $figures gain_db] + 6.02) < 0.1}] $figures
test::check "no-crossing stand-in prints no ugf or pm" \
    [expr {$figures ne {} && ![dict exists $figures ugf_mhz] && ![dict exists $figures pm_deg]}] $figures
test::check "no-crossing stand-in fails its run" [expr {$status != 0}] "status $status"
foreach row {unity_gain_frequency phase_margin} {
    test::check "no-crossing stand-in leaves $row unmeasured" \
        [regexp -line "^row $row, not measured" $output] [string range $output 0 400]
}

# A garbled netlist gives no figure and a failed run
lassign [bench garbled] status output figures
test::check "garbled stand-in prints no figure" [expr {$figures eq {}}] $figures
test::check "garbled stand-in fails its run" [expr {$status != 0}] "status $status"
test::check "garbled stand-in leaves the phase margin unmeasured" \
    [regexp -line {^row phase_margin, not measured} $output] [string range $output 0 400]

test::summary
