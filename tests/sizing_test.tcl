# Amplifier sizing script

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source design/irnmc/size.tcl
source design/irnmc/predict.tcl

set work [test::scratch sizing]
set limits_path signoff/irnmc.limits.toml

# Copy of the design folder, the library and the limits, for planted changes
proc copy_design {work name} {
    set copy [file join $work $name]
    file mkdir [file join $copy design] [file join $copy signoff]
    file copy design/irnmc [file join $copy design irnmc]
    file copy lib tech $copy
    file copy signoff/irnmc.limits.toml [file join $copy signoff]
    return $copy
}

# Replace one line of a file that must match exactly once
proc plant {path old new} {
    set text [test::slurp $path]
    set count [regsub -all -line -- $old $text $new text]
    if {$count != 1} {
        error "plant: '$old' matched $count times in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run size.tcl and predict.tcl in a copy
proc size_copy {copy} {
    return [test::run tclsh [file join $copy design irnmc size.tcl] [file join $copy design irnmc choices.tcl] \
        [file join $copy design irnmc tables] [file join $copy build sizes.tcl]]
}
proc predict_copy {copy} {
    return [test::run tclsh [file join $copy design irnmc predict.tcl] [file join $copy build sizes.tcl] \
        [file join $copy signoff irnmc.limits.toml]]
}

# Hand case, every factor at 1
puts "sizing: hand case"
set hand [irnmc::formulas 25e-6 3 50e-6 1e-3 20e-12 1 1]
foreach {name value label} {cm1 8e-12 "Cm1 8 pF" cm2 2e-12 "Cm2 2 pF" gbw 1.98944e6 "GBW 1.99 MHz" gm1 100e-6 "gm1 100 uS"} {
    set got [dict get $hand $name]
    test::check "hand case $label" [expr {abs($got / $value - 1) < 1e-4}] "got $got"
}

# Factors at and just past each bound
foreach {factor_cm1 factor_cm2 refused} {
    0.5 1 0   2 1 0   1 0.5 0   1 2 0
    0.499 1 1   2.001 1 1   1 0.499 1   1 2.001 1
} {
    set failed [catch {irnmc::formulas 25e-6 3 50e-6 1e-3 20e-12 $factor_cm1 $factor_cm2} message]
    test::check "factors $factor_cm1 and $factor_cm2 [expr {$refused ? {refused} : {taken}}]" \
        [expr {$failed == $refused && (!$refused || [string match "*outside 0.5 to 2*" $message])}] $message
}
set copy [copy_design $work factor]
plant [file join $copy design irnmc choices.tcl] {^set factor_cm2 .*$} {set factor_cm2 2.001}
lassign [size_copy $copy] status output
test::check "size.tcl refuses a factor of 2.001" \
    [expr {$status == 1 && [string match "*factor_cm2 = 2.001 lies outside 0.5 to 2*" $output]}] $output
test::check "size.tcl writes no sizes when refused" [expr {![file exists [file join $copy build sizes.tcl]]}]

# Clean choices: sizes written, every row predicted met
puts "sizing: clean choices"
set copy [copy_design $work clean]
lassign [size_copy $copy] status output
test::check "size.tcl on the clean choices" [expr {$status == 0}] $output
test::check "size.tcl prints formula, factor and chosen value of Cm1" \
    [regexp -line {^size: cm1 +[0-9.]+ pF +[0-9.]+ +[0-9.]+ pF +\d+ +[0-9.]+ pF$} $output] $output
lassign [predict_copy $copy] status output
puts $output
test::check "make sizes predicts every binding row met" [expr {$status == 0}] [string range $output end-600 end]
test::check "the table holds 21 corners" [expr {[regexp -all -line {^(tt|ss|ff|sf|fs)\S* +[0-9.]} $output] == 21}]
set sizes [irnmc::read_sizes [file join $copy build sizes.tcl]]

# Offset against a hand calculation at tt
puts "sizing: offset hand calculation"
set table [irnmc::read_table [irnmc::table_path design/irnmc/tables tt 27]]
set mismatch [irnmc::read_mismatch design/irnmc/tables/mismatch.txt]
set devices [dict get $sizes devices]
set op [irnmc::operating $devices $table]
set k [dict get $sizes k]
proc sigma_of {devices mismatch name} {
    set device [dict get $devices $name]
    set key [list [dict get $device device] [format %g [dict get $device l]] [format %g [dict get $device w]]]
    return [expr {[lindex [dict get $mismatch $key] 1] * 1e-3 / sqrt([dict get $device fingers])}]
}
set gm_input [dict get $op m1 gm]
set gm1 [expr {(1 + $k) * $gm_input}]
set gm_out [dict get $op m7 gm]
set gm_sink [dict get $op m15 gm]
set variance [expr {2 * ([sigma_of $devices $mismatch m1] / (1 + $k)) ** 2 \
    + 2 * ([sigma_of $devices $mismatch m3] * $k / (1 + $k)) ** 2 \
    + 2 * ([sigma_of $devices $mismatch m8] * $gm_out / $gm1) ** 2 \
    + 2 * ([sigma_of $devices $mismatch m7] * $gm_out / $gm1) ** 2 \
    + 2 * ([sigma_of $devices $mismatch m15] * $gm_sink / $gm1) ** 2}]
set hand_offset [expr {3 * sqrt($variance)}]
set offset [irnmc::offset $devices $op $mismatch $k]
puts [format "sizing: offset %.3f mV, hand %.3f mV" [expr {$offset * 1e3}] [expr {$hand_offset * 1e3}]]
test::check "offset against the hand calculation" [expr {abs($offset / $hand_offset - 1) < 1e-3}] \
    "script $offset V, hand $hand_offset V"
set sum [irnmc::offset_sum {{a 1e-3 100e-6} {b 2e-3 25e-6}} 200e-6]
test::check "offset sum of two terms" [expr {abs($sum - 3 * sqrt(0.5e-3 ** 2 + 0.25e-3 ** 2)) < 1e-12}] $sum

# Offset shares: largest first, and their root sum of squares is the offset
set shares [irnmc::offset_shares $devices $op $mismatch $k]
set sum 0.0
foreach share $shares {
    set sum [expr {$sum + [lindex $share 1] ** 2}]
}
test::check "offset shares add up to the offset" [expr {abs(sqrt($sum) / $offset - 1) < 1e-9}] "[expr {sqrt($sum)}] against $offset"
set values [lmap share $shares {lindex $share 1}]
test::check "offset shares run from the largest" [expr {$values eq [lsort -real -decreasing $values]}] $shares
test::check "offset shares name every device once" [expr {[llength [lsort -unique [lmap share $shares {lindex $share 0}]]] == 10}] $shares

# Systematic offset of unequal recycling ratios: K1 2, K2 3 and 2.5 uA
# halves at 55.6 uS give -2 x 2.5 / (7 x 55.6) V = -12.847 mV, out below inp
puts "sizing: systematic offset"
proc ratio_devices {k1 k2} {
    return [dict create m1 {current 2.5e-6} m8 {fingers 4} m7 [list fingers [expr {4 * $k1}]] \
        m9 {fingers 4} m10 [list fingers [expr {4 * $k2}]]]
}
foreach {k1 k2 expected} {2 3 -12.847e-3 3 2 12.847e-3 3 3 0.0} {
    set got [irnmc::systematic [ratio_devices $k1 $k2] {m1 {gm 55.6e-6}}]
    test::check "systematic offset with ratios $k1 and $k2" [expr {abs($got - $expected) < 1e-6}] "got $got V"
}

# A recycling mirror whose output is no whole number of diode units is refused
set uneven [dict replace $devices m7 [dict replace [dict get $devices m7] fingers 10]]
test::check "a mirror of 10 fingers over 4 is refused" \
    [expr {[catch {irnmc::cells $uneven} message] && [string match "*not a whole number*" $message]}] $message

# The output current source flanks the pbias diode in two equal halves, so
# an odd finger count is refused, and an even one puts the diode and mb5 in
# the middle of the strip
set odd [dict replace $devices m22 [dict replace [dict get $devices m22] fingers 19]]
test::check "an output current source of 19 fingers is refused" \
    [expr {[catch {irnmc::cells $odd} message] && [string match "*irnmc_bias_p*even*" $message]}] $message
set order [dict get [lindex [dict get [irnmc::cells $devices] irnmc_bias_p] 1] order]
set half [expr {[dict get $devices m22 fingers] / 2}]
set middle [lrange $order $half [expr {$half + [dict get $devices mb2 fingers] + [dict get $devices mb5 fingers] - 1}]]
test::check "the pbias diode and mb5 stand in the middle of their strip" \
    [expr {[lsort -unique $middle] eq {mb2 mb5} && [lsort -unique [concat [lrange $order 0 [expr {$half - 1}]] [lrange $order end-[expr {$half - 1}] end]]] eq {m22}}] $order

# Judging: just past and just inside every limit
puts "sizing: judging"
set binding [irnmc::binding [irnmc::read_limits $limits_path]]
# The slew step here has no height and sits at the benches' common mode,
# so a window edge past the common mode also passes the step
set good {gain 120 crossing_mhz 3 margin 60 supply_ua 240 offset_mv 5 cm_low 0.6 cm_high 1.3 cm 0.81
    step_low 0.81 step_high 0.81 headroom 0.2 headroom_device m15}
test::check "good figures pass" [expr {[irnmc::judge $good $binding 0.05] eq {}}] [irnmc::judge $good $binding 0.05]
proc judged_rows {figures binding} {
    lsort [lmap miss [irnmc::judge $figures $binding 0.05] {lindex $miss 0}]
}
foreach {figure past inside rows} {
    gain 94.99 95.01 dc_gain
    crossing_mhz 1.999 2.001 unity_gain_frequency
    margin 49.99 50.01 phase_margin
    supply_ua 350.01 349.99 supply_current
    offset_mv 8.001 7.999 input_offset
    cm_low 0.761 0.759 {step_low window_low}
    cm_high 0.859 0.861 {step_high window_high}
    headroom 0.049 0.051 headroom_m15
} {
    set figures $good
    dict set figures $figure $past
    set misses [judged_rows $figures $binding]
    test::check "$figure $past misses [join $rows { and }]" [expr {$misses eq $rows}] $misses
    dict set figures $figure $inside
    set misses [judged_rows $figures $binding]
    test::check "$figure $inside passes" [expr {$misses eq {}}] $misses
}

# Slew step: each level at least 50 mV inside the window (review R8)
set good_step [dict merge $good {step_low 0.7 step_high 1.2}]
test::check "a step inside the window passes" [expr {[judged_rows $good_step $binding] eq {}}]
foreach {figure past inside row} {step_low 0.649 0.651 step_low step_high 1.251 1.249 step_high} {
    set figures $good_step
    dict set figures $figure $past
    set misses [judged_rows $figures $binding]
    test::check "$figure $past, within 50 mV of the edge, misses $row" [expr {$misses eq $row}] $misses
    dict set figures $figure $inside
    set misses [judged_rows $figures $binding]
    test::check "$figure $inside passes" [expr {$misses eq {}}] $misses
}

# Slew hand cases: K 3, tail 10 uA and Cm1 10 pF give a limit of 3 V/us
# and a 500 mV step.
# At fu 100 MHz the linear phase starts 4.8 mV short of the end, above the
# 90% level, so the slope is the limit.
# At fu 1 MHz (tau 159.155 ns) it starts at 477.465 mV, after 22.535 mV of
# slewing (7.512 ns): the 10% level comes at 7.512 + 159.155 ln(477.465 / 450)
# = 16.941 ns, the 90% level at 7.512 + 159.155 ln(477.465 / 50) = 366.64 ns,
# so the slope is 400 mV / 349.70 ns = 1.1438 V/us.
# At fu 0.5 MHz (tau 318.31 ns) nothing slews: 400 mV / (tau ln 9) = 0.57192 V/us.
puts "sizing: slew hand cases"
foreach {crossing slope label} {100e6 3.0 "slews all the way" 1e6 1.1438 "barely slews" 0.5e6 0.57192 "never slews"} {
    set slew [irnmc::slew 3 10e-6 10e-12 $crossing 0.5]
    set limit [expr {[dict get $slew limit] / 1e6}]
    set got [expr {[dict get $slew slope] / 1e6}]
    puts [format "sizing: fu %g Hz, limit %.4f V/us, slope %.5f V/us, hand %.5f" $crossing $limit $got $slope]
    test::check "slew limit 3 V/us when it $label" [expr {abs($limit - 3.0) < 1e-9}] $limit
    test::check "slope $slope V/us when it $label" [expr {abs($got / $slope - 1) < 2e-4}] $got
}
# At fu 3.6 MHz (tau 44.210 ns) the linear phase starts at 132.63 mV, after
# 122.46 ns of slewing: the 10% level comes at 16.667 ns, the 90% level at
# 122.46 + 44.210 ln(132.63 / 50) = 165.59 ns, so the slope is 2.6860 V/us
# and 43.13 ns of the 148.92 ns (0.28961) is linear settling.
set slew [irnmc::slew 3 10e-6 10e-12 3.6e6 0.5]
test::check "slope 2.6860 V/us at fu 3.6 MHz" [expr {abs([dict get $slew slope] / 2.6860e6 - 1) < 2e-4}] $slew
test::check "settling share 0.28961 at fu 3.6 MHz" [expr {abs([dict get $slew settling] / 0.28961 - 1) < 2e-4}] $slew
foreach {crossing share label} {100e6 0.0 "slews all the way" 0.5e6 1.0 "never slews"} {
    set slew [irnmc::slew 3 10e-6 10e-12 $crossing 0.5]
    test::check "settling share $share when it $label" [expr {abs([dict get $slew settling] - $share) < 1e-9}] $slew
}
test::check "slew refuses a crossing of 0 Hz" [catch {irnmc::slew 3 10e-6 10e-12 0 0.5}]

# A slope under the stretch row is printed and doesn't fail make sizes
set stretch [irnmc::stretch [irnmc::read_limits $limits_path]]
foreach {slope count} {1.999 1 2.001 0} {
    set figures [dict merge $good_step [list sr_vus $slope]]
    set misses [irnmc::judge_rows $figures $stretch]
    test::check "slope $slope V/us gives $count stretch misses" [expr {[llength $misses] == $count}] $misses
}
lassign [irnmc::verdict {} {{ss_1v62_125 slew_rate 1.999 2}} 21] status lines
set printed [join $lines \n]
test::check "a stretch miss alone doesn't fail make sizes" [expr {$status == 0}] $printed
test::check "a stretch miss is printed" [string match "*MISS (stretch) ss_1v62_125 slew_rate*" $printed] $printed
lassign [irnmc::verdict {{ss_1v62_125 step_low 0.7 0.718}} {} 21] status lines
test::check "a step miss fails make sizes" [expr {$status == 1}] $lines

# A step centred at 0.55 of the supply comes within 50 mV of the bottom
puts "sizing: slew step centred at 0.55 of the supply"
set copy [copy_design $work low_step]
plant [file join $copy design irnmc choices.tcl] {^set slew_cm .*$} {set slew_cm 0.55}
lassign [size_copy $copy] status output
test::check "low step copy builds its sizes" [expr {$status == 0}] $output
lassign [predict_copy $copy] status output
test::check "make sizes names the step's bottom edge" \
    [expr {$status == 1 && [regexp -line {^MISS \S+_1v62_\S+ step_low: } $output]}] [string range $output end-800 end]

# Worst corner in both orders
set first {a {margin 55 offset_mv 4} b {margin 52 offset_mv 6}}
set second {b {margin 52 offset_mv 6} a {margin 55 offset_mv 4}}
foreach results [list $first $second] order {first second} {
    test::check "least margin, $order order" [expr {[irnmc::worst $results margin min] eq {b 52}}] [irnmc::worst $results margin min]
    test::check "greatest offset, $order order" [expr {[irnmc::worst $results offset_mv max] eq {b 6}}] [irnmc::worst $results offset_mv max]
}

# Supply current against the hand sum of the branches drawn from vdd:
# reference, (1 + K) tail / 2, two second-stage branches, pbias, pcas, ncas, output
set hand_supply [expr {(5 + 4 * 10 / 2 + 2 * 5 + 20 + 5 + 20 + 200) * 1e-6}]
test::check "supply current against the hand sum" [expr {abs([dict get $sizes supply] - $hand_supply) < 1e-9}] \
    "script [dict get $sizes supply], hand $hand_supply"

# Instance count against a hand count: every finger, two end dummies a
# strip, and two strips in the input quad; the MiM array has none
set fingers 0
dict for {name device} [dict get $sizes devices] {
    incr fingers [dict get $device fingers]
}
set strips [dict size [dict remove [dict get $sizes cells] irnmc_caps]]
set hand_count [expr {$fingers + 2 * ($strips - 1) + 4}]
test::check "MOS instances against the hand count" [expr {[dict get $sizes instances] == $hand_count}] \
    "script [dict get $sizes instances], hand $hand_count"
set failed [catch {irnmc::mos_instances {irnmc_bad {mirror {name irnmc_bad device pfet_01v8 w 2 l 1 fingers 2 ratios 3}}}} message]
test::check "a cell the mirror can't place stops the count" \
    [expr {$failed && [string match "cell irnmc_bad: mirror: parameter fingers*" $message]}] $message

# Instance ceiling: at the count it builds, one below it stops
puts "sizing: instance ceiling"
set count [dict get $sizes instances]
foreach {ceiling stops} [list $count 0 [expr {$count - 1}] 1] {
    set copy [copy_design $work ceiling_$ceiling]
    plant [file join $copy design irnmc choices.tcl] {^set ceiling .*$} "set ceiling $ceiling"
    lassign [size_copy $copy] status output
    if {$stops} {
        test::check "$count instances past a ceiling of $ceiling stop" \
            [expr {$status == 1 && [string match "*$count MOS instances exceed the ceiling of $ceiling*" $output]}] $output
    } else {
        test::check "$count instances at a ceiling of $ceiling build" [expr {$status == 0}] $output
    }
}

# Broken choices stop size.tcl with a message
puts "sizing: broken choices"
foreach {label old new message} {
    "garbled gm/Id" {(input +\{device nfet_01v8_lvt l 2 +w 5 gm_id) 22} {\1 2x2} "*role input gm_id = '2x2' is not a number*"
    "unknown current" {^(    reference 5e-6)$} "\\1\n    spare 1e-6" "*choices: currents: unknown spare*"
    "missing ceiling" {^set ceiling .*$} {} "*sets no ceiling*"
    "fractional K" {^set k .*$} {set k 2.5} "*k = 2.5 is not a whole number*"
    "stale MiM table" {^set mim .*$} {set mim {w 8 l 7}} "*the unit is 7 x 7 um, the choices ask for 8 x 7 um; run make tables*"
    "garbled MiM stubs" {^set mim .*$} {set mim {w 7 l 7 stubs 4x}} "*mim stubs = '4x' is not a number*"
    "unknown MiM key" {^set mim .*$} {set mim {w 7 l 7 colour red}} "*choices: mim: unknown colour*"
    "MiM bus side" {^set mim .*$} {set mim {w 7 l 7 buses {left up}}} "*cell irnmc_caps: caps: parameter buses*"
    "negative MiM stubs" {^set mim .*$} {set mim {w 7 l 7 stubs -1}} "*cell irnmc_caps: caps: parameter stubs*"
} {
    set copy [copy_design $work [string map {" " _ / _} $label]]
    plant [file join $copy design irnmc choices.tcl] $old $new
    lassign [size_copy $copy] status output
    test::check "$label stops size.tcl" [expr {$status == 1 && [string match $message $output]}] $output
}

# Broken tables stop the scripts with a message
puts "sizing: broken tables"
foreach {label file edit message script} {
    "missing table" ss_125.txt delete "*no file *ss_125.txt*" predict
    "truncated table" tt_27.txt truncate "*is truncated, with no end line*" size
    "short section" tt_27.txt drop_row "*holds * rows of *" size
    "garbled number" ff_m40.txt garble "*'0.4x' is not a number*" predict
    "missing mismatch table" mismatch.txt delete "*no file *mismatch.txt*" predict
    "truncated mismatch table" mismatch.txt drop_end "*mismatch table: * is truncated*" predict
    "missing MiM table" mim.txt delete "*no file *mim.txt*" size
} {
    set copy [copy_design $work [string map {" " _} $label]]
    if {$script eq "predict"} {
        lassign [size_copy $copy] status output
    }
    set path [file join $copy design irnmc tables $file]
    switch $edit {
        delete { file delete $path }
        truncate {
            set lines [split [test::slurp $path] \n]
            set channel [open $path w]
            puts $channel [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]
            close $channel
        }
        drop_row { plant $path {^(device nfet_01v8_lvt l 2 w 5 rows \d+\n)[^\n]*$} {\1} }
        garble { plant $path {^(device nfet_01v8_lvt l 2 w 5 rows \d+\n\S+ \S+ \S+ \S+ )[0-9.]+} {\10.4x} }
        drop_end { plant $path {^end$} {} }
    }
    lassign [${script}_copy $copy] status output
    test::check "$label stops $script.tcl" [expr {$status == 1 && [string match $message $output]}] $output
}
foreach {label text} {
    "limits without a spec" "\[\[corner\]\]\nname = \"tt\"\n"
    "garbled limits line" "\[\[spec\]\]\nname = dc_gain\n"
} {
    set path [file join $work limits.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    test::check "$label refused" [catch {irnmc::binding [irnmc::read_limits $path]}]
}

# A row is read as binding or stretch only when the limits mark it so
set plain {specs {{name slew_rate figure slew.sr_vus min 2.0}}}
set marked {specs {{name slew_rate figure slew.sr_vus min 2.0 stretch 1}}}
test::check "a stretch slew row is read" [expr {![catch {irnmc::rules $marked {slew_rate sr_vus min} 1}]}]
test::check "an unmarked slew row is refused as stretch" [catch {irnmc::rules $plain {slew_rate sr_vus min} 1}]
test::check "a marked slew row is refused as binding" [catch {irnmc::rules $marked {slew_rate sr_vus min} 0}]
test::check "a slew row without min is refused" \
    [catch {irnmc::rules {specs {{name slew_rate max 2.0 stretch 1}}} {slew_rate sr_vus min} 1}]

# Planted faults: each copy builds its sizes, and make sizes on it prints
# the prediction recorded beside the patch
foreach fault {cm2_quarter mirror_ratio output_halved} {
    puts "sizing: fault $fault"
    set fresh [file join $work $fault.prediction]
    lassign [test::run tclsh tests/faults/prediction.tcl $fault [file join $work $fault] $fresh] status output
    test::check "$fault copy builds its sizes" [expr {$status == 0}] $output
    if {$status != 0} {
        continue
    }
    set planted($fault) [irnmc::read_sizes [file join $work $fault copy build sizes.tcl]]
    set prediction($fault) [test::slurp $fresh]
    test::check "$fault: the recorded prediction is current" \
        [expr {$prediction($fault) eq [test::slurp tests/faults/$fault.prediction]}] $prediction($fault)
}

# Cm2 at a quarter of its units
if {[info exists planted(cm2_quarter)]} {
    set expected [expr {max(1, int(round([dict get $sizes caps units2] / 4.0)))}]
    set units [dict get $planted(cm2_quarter) caps units2]
    test::check "cm2_quarter draws a quarter of the Cm2 units" [expr {$units == $expected}] "$units units, $expected expected"
}

# K one unit short on m7: the cell draws ratio K - 1, the other mirror K,
# and make sizes names the offset at every corner
if {[info exists planted(mirror_ratio)]} {
    set cells [dict get $planted(mirror_ratio) cells]
    set ratios [list [dict get [lindex [dict get $cells irnmc_m7m8] 1] ratios] [dict get [lindex [dict get $cells irnmc_m10m9] 1] ratios]]
    test::check "mirror_ratio draws ratios K - 1 and K" [expr {$ratios eq [list [expr {$k - 1}] $k]}] $ratios
    test::check "mirror_ratio: make sizes names the offset at 21 corners" \
        [expr {[regexp -all -line {^MISS \S+ input_offset: } $prediction(mirror_ratio)] == 21}] $prediction(mirror_ratio)
}

# Output device at half its fingers, the capacitors unchanged
if {[info exists planted(output_halved)]} {
    set half [dict get $planted(output_halved) devices m21 fingers]
    set whole [dict get $sizes devices m21 fingers]
    test::check "output_halved draws half the output fingers" [expr {2 * $half == $whole}] "$half of $whole"
    test::check "output_halved keeps the capacitors" \
        [expr {[dict get $planted(output_halved) caps] eq [dict get $sizes caps]}] [dict get $planted(output_halved) caps]
}

file delete -force $work
test::summary
