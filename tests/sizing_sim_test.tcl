# Sizing predictions against ngspice

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source design/irnmc/tables.tcl
source design/irnmc/size.tcl
source design/irnmc/predict.tcl

set work [test::scratch sizing_sim]
set tables design/irnmc/tables
set choices [irnmc::load_choices design/irnmc/choices.tcl]
set sizes [irnmc::sizes $choices $tables]
dict set sizes tables $tables
set limits [irnmc::read_limits signoff/irnmc.limits.toml]
set mismatch [irnmc::read_mismatch [file join $tables mismatch.txt]]
set mim [irnmc::read_mim [file join $tables mim.txt]]
set devices [dict get $sizes devices]

# Corner of the specification by name
proc corner_named {limits name} {
    foreach corner [dict get $limits corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# Run one deck in its own folder; returns the log, or {} after a failed case
proc simulate {work name text} {
    set folder [file join $work $name]
    file mkdir $folder
    irnmc::write_file [file join $folder run.sp] $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} log]
    cd $here
    if {$status && ![regexp {= } $log]} {
        test::check "$name runs" 0 [string range $log end-400 end]
        return {}
    }
    return $log
}

# One printed value, or a failed case
proc value {log name label} {
    if {![regexp -line "^$name\\s*=\\s*(\[-+0-9.eE\]+)" $log -> value]} {
        test::check $label 0 "no value $name"
        return {}
    }
    return $value
}

# Tables: the committed tt, 27 C table, MiM table and mismatch table come back
puts "sizing sim: regenerating the tt, 27 C tables"
set fresh [file join $work tables]
file mkdir $fresh
set combos [irnmc::tables::combos $choices]
irnmc::tables::corner $choices $combos [file join $work runs] $fresh tt 27
irnmc::tables::mim $choices [file join $work runs] $fresh
irnmc::tables::mismatch $choices $combos [file join $work runs] $fresh
foreach file {tt_27.txt mim.txt mismatch.txt} {
    test::check "committed $file is current" \
        [expr {[test::slurp [file join $fresh $file]] eq [test::slurp [file join $tables $file]]}] \
        "run make tables"
}

# Mismatch table against the kit's threshold mismatch of the low-threshold
# devices, sigma = A / sqrt(W L); beta mismatch and 30 samples allow 35%
puts "sizing sim: mismatch against the kit's threshold coefficient"
set globals [test::slurp [file join $irnmc::kit continuous models_global.spice]]
dict for {key entry} $mismatch {
    lassign $key device l w
    if {![string match *_lvt $device]} {
        continue
    }
    if {![regexp "sw_mm_vth0_sky130_fd_pr__$device = (\\S+)" $globals -> coefficient]} {
        test::check "kit coefficient of $device read" 0 "not found in models_global.spice"
        continue
    }
    set hand [expr {$coefficient * 1e3 / sqrt($l * $w)}]
    set sigma [lindex $entry 1]
    test::check "mismatch of $key within 35% of the kit's [format %.2f $hand] mV" \
        [expr {abs($sigma / $hand - 1) < 0.35}] "table $sigma mV"
}

# Operating point of one device at its predicted gate voltage
puts "sizing sim: operating points"
foreach name {m1 m21} {
    foreach {label corner_name} {tt tt ss_1v62_125 ss_1v62_125} {
        set corner [corner_named $limits $corner_name]
        set process [dict get $corner process]
        set temp [expr {int([dict get $corner temp])}]
        set table [irnmc::read_table [irnmc::table_path $tables $process $temp]]
        set op [irnmc::operating $devices $table]
        set device [dict get $devices $name]
        set vgs [dict get $op $name point vgs]
        set lines [list "* $name at $corner_name" [irnmc::header $process] ".temp $temp" \
            "Vg g 0 $vgs" "Vd d 0 $irnmc::vds"]
        lappend lines {*}[irnmc::finger_lines $devices $name d g 0 0]
        set step 0.001
        lappend lines .control "set num_threads=1" \
            "dc Vg [expr {$vgs - $step}] [expr {$vgs + $step}] $step" \
            "let current = -i(Vd)" \
            "let id_mid = current\[1\]" \
            "let gm_mid = (current\[2\] - current\[0\]) / [expr {2 * $step}]" \
            "print id_mid" "print gm_mid" .endc .end
        set log [simulate $work op_${name}_$label [join $lines \n]\n]
        set current [value $log id_mid "$name at $label current read"]
        set gm [value $log gm_mid "$name at $label gm read"]
        if {$current eq {} || $gm eq {}} {
            continue
        }
        set predicted_current [dict get $device current]
        set predicted_gm [dict get $op $name gm]
        puts [format "sizing sim: %s at %s: %.4g A (predicted %.4g), gm %.4g S (predicted %.4g)" \
            $name $label $current $predicted_current $gm $predicted_gm]
        test::check "$name current at $label within 15%" [expr {abs($current / $predicted_current - 1) < 0.15}] \
            "ngspice $current, predicted $predicted_current"
        test::check "$name gm at $label within 15%" [expr {abs($gm / $predicted_gm - 1) < 0.15}] \
            "ngspice $gm, predicted $predicted_gm"
    }
}

# Loop model against an ngspice AC run of the same elements
proc loop_deck {elements title} {
    set lines [list "* $title" "Vx x 0 dc 0 ac 1"]
    set count 0
    foreach element $elements {
        incr count
        set kind [lindex $element 0]
        switch $kind {
            G { lappend lines "G$count [join [lrange $element 1 5]]" }
            Y { lappend lines "R$count [join [lrange $element 1 2]] [expr {1.0 / [lindex $element 3]}]" }
            C { lappend lines "C$count [join [lrange $element 1 3]]" }
        }
    }
    lappend lines .control "set num_threads=1" "ac dec 100 1e-4 1e9" \
        "let magnitude = db(v(out))" "let phase = 180 / pi * cph(v(out))" \
        "meas ac gain_dc find magnitude at=1e-4"
    for {set crossing 1} {$crossing <= 4} {incr crossing} {
        lappend lines "meas ac f$crossing when magnitude=0 cross=$crossing" \
            "meas ac p$crossing find phase when magnitude=0 cross=$crossing"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

puts "sizing sim: loop model"
set quarter $sizes
dict set quarter caps units2 [expr {max(1, int(round([dict get $sizes caps units2] / 4.0)))}]
foreach {label case} [list sized $sizes quarter $quarter] {
    foreach corner_name {tt ff_1v80_m40 ss_1v62_125} {
        set corner [corner_named $limits $corner_name]
        set figures [irnmc::predict_corner $case $corner [irnmc::corner_table $case $corner] $mismatch $mim]
        set log [simulate $work loop_${label}_$corner_name [loop_deck [dict get $figures elements] "$label $corner_name"]]
        set gain [value $log gain_dc "loop $label $corner_name gain read"]
        if {$gain eq {}} {
            continue
        }
        test::check "loop $label $corner_name DC gain within 0.1 dB" \
            [expr {abs($gain - [dict get $figures gain]) < 0.1}] "ngspice $gain, model [dict get $figures gain]"
        set crossings {}
        for {set index 1} {$index <= 4} {incr index} {
            if {[regexp -line "^f$index\\s*=\\s*(\[-+0-9.eE\]+)" $log -> frequency] &&
                [regexp -line "^p$index\\s*=\\s*(\[-+0-9.eE\]+)" $log -> phase]} {
                lappend crossings [list $frequency [expr {180 + $phase}]]
            }
        }
        set model [dict get $figures crossings]
        puts "sizing sim: $label $corner_name: ngspice $crossings, model $model"
        test::check "loop $label $corner_name crossing count" [expr {[llength $crossings] == [llength $model]}] \
            "ngspice [llength $crossings], model [llength $model]"
        foreach spice $crossings mine $model {
            if {$spice eq {} || $mine eq {}} {
                continue
            }
            lassign $spice f_spice m_spice
            lassign $mine f_model m_model
            test::check "loop $label $corner_name crossing at [format %.3g $f_model] Hz within 5%" \
                [expr {abs($f_model / $f_spice - 1) < 0.05}] "ngspice $f_spice, model $f_model"
            test::check "loop $label $corner_name margin within 3 deg" \
                [expr {abs($m_model - $m_spice) < 3}] "ngspice $m_spice, model $m_model"
        }
        if {$label eq "quarter" && $corner_name eq "ss_1v62_125" && $crossings ne {}} {
            test::check "loop quarter $corner_name last crossing negative" [expr {[lindex $crossings end 1] < 0}] \
                "last margin [lindex $crossings end 1] deg at [lindex $crossings end 0] Hz"
        }
    }
}

# Three crossings: the crossing study's model with Cm2 at 0.25 pF, whose loop
# gain rises above unity again; the least margin must be the last one's
puts "sizing sim: three unity crossings"
set study {gm1 100e-6 gm2 37.5e-6 gm3 1.5e-3 cl 20e-12 c2 0.6e-12 cm1 5.3e-12 cm2 0.25e-12}
dict with study {}
set elements [list [list G n1 0 x 0 $gm1] [list Y n1 0 [expr {$gm1 / 100}]] \
    [list G 0 n2 n1 0 $gm2] [list Y n2 0 [expr {$gm2 / 100}]] [list C n2 0 $c2] \
    [list G out 0 n2 0 $gm3] [list Y out 0 [expr {$gm3 / 100}]] [list C out 0 $cl] \
    [list C n1 out $cm1] [list C n2 out $cm2]]
set model [irnmc::loop_figures $elements]
set log [simulate $work loop_study [loop_deck $elements "crossing study"]]
set crossings {}
for {set index 1} {$index <= 4} {incr index} {
    if {[regexp -line "^f$index\\s*=\\s*(\[-+0-9.eE\]+)" $log -> frequency] &&
        [regexp -line "^p$index\\s*=\\s*(\[-+0-9.eE\]+)" $log -> phase]} {
        lappend crossings [list $frequency [expr {180 + $phase}]]
    }
}
puts "sizing sim: study model: ngspice $crossings, model [dict get $model crossings]"
test::check "study model: three crossings" [expr {[llength $crossings] == 3 && [llength [dict get $model crossings]] == 3}] \
    "ngspice [llength $crossings], model [llength [dict get $model crossings]]"
foreach spice $crossings mine [dict get $model crossings] {
    if {$spice eq {} || $mine eq {}} {
        continue
    }
    test::check "study model crossing at [format %.3g [lindex $mine 0]] Hz within 5% and 3 deg" \
        [expr {abs([lindex $mine 0] / [lindex $spice 0] - 1) < 0.05 && abs([lindex $mine 1] - [lindex $spice 1]) < 3}] \
        "ngspice $spice, model $mine"
}
test::check "study model: least margin is the last crossing's" \
    [expr {[dict get $model margin] == [lindex [dict get $model crossings] end 1] && [dict get $model margin] < 0}] \
    "least [dict get $model margin], crossings [dict get $model crossings]"
test::check "study model: first crossing reported" \
    [expr {[dict get $model crossing] == [lindex [dict get $model crossings] 0 0]}] [dict get $model crossing]

# Input window: one input half, a quarter of the tail and one mirror diode
# The sweep runs past the supply, because the top edge can lie above it.
puts "sizing sim: input window"
set tail [dict get $devices m0]
set input [dict get $devices m3]
foreach corner_name {ss_1v62_m40 fs_1v62_m40} {
    set corner [corner_named $limits $corner_name]
    set process [dict get $corner process]
    set temp [expr {int([dict get $corner temp])}]
    set vdd [dict get $corner vdd]
    set table [irnmc::read_table [irnmc::table_path $tables $process $temp]]
    set op [irnmc::operating $devices $table]
    lassign [irnmc::window $op $vdd] low high
    set half [dict get $input current]
    set tail_fingers [expr {[dict get $tail fingers] / 4}]
    set bias_fingers [expr {round($half / [dict get $tail current] * [dict get $tail fingers])}]
    set lines [list "* window at $corner_name" [irnmc::header $process] ".temp $temp" \
        "Vdd vdd 0 $vdd" "Vcm cm 0 0.8" "Ib vdd nb $half"]
    lappend lines {*}[irnmc::finger_lines $devices mb0 nb nb 0 0 $bias_fingers] \
        {*}[irnmc::finger_lines $devices m0 s nb 0 0 $tail_fingers] \
        {*}[irnmc::finger_lines $devices m3 d cm s 0] {*}[irnmc::finger_lines $devices m8 d d vdd vdd]
    set tail_vdsat "@m.xm0_1.msky130_fd_pr__[dict get $tail device]\[vdsat\]"
    set input_vdsat "@m.xm3_1.msky130_fd_pr__[dict get $input device]\[vdsat\]"
    lappend lines .control "set num_threads=1" "save v(s) v(d) $tail_vdsat $input_vdsat" \
        "dc Vcm 0.2 [expr {$vdd + 0.6}] 0.001" \
        "let bottom = v(s) - $tail_vdsat" "let top = v(d) - v(s) - $input_vdsat" \
        "meas dc low when bottom=0 rise=1" "meas dc high when top=0 fall=1" .endc .end
    set log [simulate $work window_$corner_name [join $lines \n]\n]
    set spice_low [value $log low "window $corner_name bottom read"]
    set spice_high [value $log high "window $corner_name top read"]
    if {$spice_low eq {} || $spice_high eq {}} {
        continue
    }
    puts [format "sizing sim: window at %s: ngspice %.3f to %.3f V, predicted %.3f to %.3f V" \
        $corner_name $spice_low $spice_high $low $high]
    test::check "window bottom at $corner_name within 30 mV" [expr {abs($low - $spice_low) < 0.03}] \
        "ngspice $spice_low, predicted $low"
    test::check "window top at $corner_name within 30 mV" [expr {abs($high - $spice_high) < 0.03}] \
        "ngspice $spice_high, predicted $high"
}

# Stack levels behind the headroom figure against an ngspice operating point:
# the PMOS cascode bias over a folded cascode, the mirror diode, and the NMOS
# cascode bias over a sink
puts "sizing sim: stack levels"
foreach corner_name {ff_1v62_m40 fs_1v62_125} {
    set corner [corner_named $limits $corner_name]
    set process [dict get $corner process]
    set temp [expr {int([dict get $corner temp])}]
    set vdd [dict get $corner vdd]
    set op [irnmc::operating $devices [irnmc::corner_table $sizes $corner]]
    set levels [irnmc::levels $op [expr {$vdd / 2}]]
    set currents [dict get $sizes currents]
    set lines [list "* stack levels at $corner_name" [irnmc::header $process] ".temp $temp" "Vdd vdd 0 $vdd" \
        {*}[irnmc::finger_lines $devices mb4 pcas pcas vdd vdd] "Ip pcas 0 [dict get $currents pcas]" \
        {*}[irnmc::finger_lines $devices m11 low pcas x vdd] "Vlow low 0 0.5" "If vdd x [dict get $devices m11 current]" \
        {*}[irnmc::finger_lines $devices m8 d1 d1 vdd vdd] "Id d1 0 [dict get $devices m8 current]" \
        {*}[irnmc::finger_lines $devices mb6 ncas ncas 0 0] "In vdd ncas [dict get $currents ncas]" \
        {*}[irnmc::finger_lines $devices m13 high ncas z 0] "Vhigh high 0 1.0" "Is z 0 [dict get $devices m13 current]" \
        {*}[irnmc::finger_lines $devices m15 y y 0 0] "Iy vdd y [dict get $devices m15 current]" \
        .control "set num_threads=1" op \
        "let pcas_level = $vdd - v(pcas)" "let fold_level = $vdd - v(x)" "let diode_level = $vdd - v(d1)" \
        "let ncas_level = v(ncas)" "let sink_drain_level = v(z)" "let sink_gate_level = v(y)" \
        "print pcas_level" "print fold_level" "print diode_level" "print ncas_level" \
        "print sink_drain_level" "print sink_gate_level" .endc .end]
    set log [simulate $work levels_$corner_name [join $lines \n]\n]
    foreach name {pcas fold diode ncas sink_drain sink_gate} {
        set spice [value $log ${name}_level "levels $corner_name $name read"]
        if {$spice eq {}} {
            continue
        }
        set predicted [dict get $levels $name]
        test::check "level $name at $corner_name within 20 mV" [expr {abs($spice - $predicted) < 0.02}] \
            "ngspice $spice V, predicted $predicted V"
    }
}

# Regular-threshold devices close the window at 1.62 V, -40 C: pfet_01v8
# mirrors from above at sf, nfet_01v8 inputs from below at fs
puts "sizing sim: window with regular-threshold devices"
foreach {label role device corner_name edge} {
    "pfet_01v8 mirrors" recycle pfet_01v8 sf_1v62_m40 high
    "nfet_01v8 inputs" input nfet_01v8 fs_1v62_m40 low
} {
    set changed $choices
    dict set changed roles $role device $device
    set folder [file join $work regular_$role]
    file mkdir $folder
    set combos [irnmc::tables::combos $changed]
    set corner [corner_named $limits $corner_name]
    set temp [expr {int([dict get $corner temp])}]
    foreach {process at} [list tt 27 [dict get $corner process] $temp] {
        irnmc::tables::corner $changed $combos [file join $folder runs] $folder $process $at
    }
    set regular [irnmc::size $changed [irnmc::read_table [irnmc::table_path $folder tt 27]]]
    set table [irnmc::read_table [irnmc::table_path $folder [dict get $corner process] $temp]]
    set vdd [dict get $corner vdd]
    lassign [irnmc::window [irnmc::operating $regular $table] $vdd] low high
    set cm [expr {[dict get $choices bench_cm] * $vdd}]
    puts [format "sizing sim: %s at %s: window %.3f to %.3f V, common mode %.3f V" $label $corner_name $low $high $cm]
    if {$edge eq "high"} {
        test::check "$label close the window from above at $corner_name" [expr {$high < $cm + 0.05}] "top $high V"
    } else {
        test::check "$label close the window from below at $corner_name" [expr {$low > $cm - 0.05}] "bottom $low V"
    }
}

file delete -force $work
test::summary
