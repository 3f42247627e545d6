# Amplifier slew, supply rejection and noise benches

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source design/irnmc/predict.tcl

set work [test::scratch irnmc_benches]
set out build/tests/irnmc_benches
set sizes [irnmc::read_sizes build/irnmc/sizes.tcl]
set k [dict get $sizes k]
set corners {tt ss_1v62_125}

# Readers ---------------------------------------------------------------

# Columns time, inp, out and n1 of the slew bench's wrdata file
proc read_wave {path} {
    if {![file isfile $path]} {
        error "no waveform $path"
    }
    set rows {}
    set number 0
    foreach line [split [test::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "$path line $number: [llength $fields] columns, 6 expected"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: can't read '$field'"
            }
        }
        lappend rows [list [lindex $fields 0] [lindex $fields 1] [lindex $fields 3] [lindex $fields 5]]
    }
    if {[llength $rows] < 2} {
        error "$path holds no waveform"
    }
    return $rows
}

# Time at which column crosses level in one sense after start, interpolated
proc crossing {rows column level sense start} {
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne {} && $time > $start} {
            lassign $previous time0 value0
            if {($sense eq "up" && $value0 < $level && $value >= $level)
                    || ($sense eq "down" && $value0 > $level && $value <= $level)} {
                return [expr {$time0 + ($level - $value0) / ($value - $value0) * ($time - $time0)}]
            }
        }
        set previous [list $time $value]
    }
    error "no $sense crossing of $level after $start s"
}

# Value of a column at the last point before a time
proc value_before {rows column time} {
    set result {}
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            break
        }
        set result [lindex $row $column]
    }
    if {$result eq {}} {
        error "no point before $time s"
    }
    return $result
}

# Rise and fall slopes (V/us) of the output, each timed from the input's
# own edge, with the levels that the output settles to before each edge
proc wave_slopes {rows} {
    set inputs [lmap row $rows {lindex $row 1}]
    set middle [expr {([tcl::mathfunc::min {*}$inputs] + [tcl::mathfunc::max {*}$inputs]) / 2.0}]
    set up [crossing $rows 1 $middle up 0]
    set down [crossing $rows 1 $middle down $up]
    set low [value_before $rows 2 $up]
    set high [value_before $rows 2 $down]
    set swing [expr {$high - $low}]
    set rise [expr {0.8 * $swing / ([crossing $rows 2 [expr {$low + 0.9 * $swing}] up $up] \
        - [crossing $rows 2 [expr {$low + 0.1 * $swing}] up $up]) / 1e6}]
    set fall [expr {0.8 * $swing / ([crossing $rows 2 [expr {$high - 0.9 * $swing}] down $down] \
        - [crossing $rows 2 [expr {$high - 0.1 * $swing}] down $down]) / 1e6}]
    return [dict create rise $rise fall $fall up $up down $down]
}

# Problems of the printed slew figures against the waveform: each slope
# within 1% of the waveform's, and sr_vus the slower edge
proc slew_problems {figures rows} {
    set slopes [wave_slopes $rows]
    set problems {}
    foreach {name edge} {rise_vus rise fall_vus fall} {
        set printed [dict get $figures $name]
        set read [dict get $slopes $edge]
        if {abs($printed / $read - 1) > 0.01} {
            lappend problems [format "%s %.4g, the output's %s edge reads %.4g" $name $printed $edge $read]
        }
    }
    set slower [expr {min([dict get $slopes rise], [dict get $slopes fall])}]
    if {abs([dict get $figures sr_vus] / $slower - 1) > 0.01} {
        lappend problems [format "sr_vus %.4g, the slower edge reads %.4g" [dict get $figures sr_vus] $slower]
    }
    return $problems
}

# Readers on planted outputs --------------------------------------------

puts "irnmc benches: readers on planted outputs"
foreach {label text} {
    "garbled figure" "psrr tt: psrr_10k_db=8x.1"
    "missing figure" "psrr tt: gain_db=3.0"
    "missing line" "psrr ss_1v62_125: psrr_10k_db=80"
    "two lines" "psrr tt: psrr_10k_db=80\npsrr tt: psrr_10k_db=81"
} {
    test::check "psrr reader fails on a $label" [catch {test::read_figures [subst -nocommands $text] psrr tt psrr_10k_db}]
}
foreach {bench names} {slew {rise_vus fall_vus sr_vus} noise {vn_1k_nv noise_input_a_nv noise_input_b_nv}} {
    set good "$bench tt: [join [lmap name $names {string cat $name =1.5}] {, }]"
    test::check "$bench reader takes every figure" [expr {![catch {test::read_figures $good $bench tt $names}]}]
    set missing "$bench tt: [join [lmap name [lrange $names 1 end] {string cat $name =1.5}] {, }]"
    test::check "$bench reader fails on a missing [lindex $names 0]" [catch {test::read_figures $missing $bench tt $names}]
    set garbled [string map {=1.5 =1..5} $good]
    test::check "$bench reader fails on a garbled line" [catch {test::read_figures $garbled $bench tt $names}]
}
foreach {file label} {garbled "a garbled line" short "a short line" absent "no file"} {
    test::check "waveform reader fails on $label" [catch {read_wave tests/cases/slew/$file.txt}]
}

# Printed slopes against the planted waveform (rise 2.5, fall 2.0 V/us)
set rows [read_wave tests/cases/slew/wave.txt]
set slopes [wave_slopes $rows]
test::check "planted waveform reads rise 2.5 and fall 2.0 V/us" \
    [expr {abs([dict get $slopes rise] - 2.5) < 1e-6 && abs([dict get $slopes fall] - 2.0) < 1e-6}] $slopes
foreach {case fails} {clean 0 swapped 1 wrong_edge 1} {
    set figures [test::read_figures [test::slurp tests/cases/slew/$case.txt] slew tt {rise_vus fall_vus sr_vus}]
    set problems [slew_problems $figures $rows]
    test::check "planted slew output $case [expr {$fails ? {fails} : {passes}}]" \
        [expr {([llength $problems] > 0) == $fails}] $problems
}

# Slew bench on stand-ins with known slopes, the slower edge in each order
foreach {order rise fall} {rise 1.0 2.0 fall 2.0 1.0} {
    set config tests/cases/slew_${order}_slower.toml
    puts "irnmc benches: signoff sim $config slew"
    lassign [test::run signoff sim $config slew --corner tt --schematic --out [file join $out stand_in_$order]] \
        status output
    if {[catch {test::read_figures $output slew tt {rise_vus fall_vus sr_vus}} figures]} {
        test::check "slew on the $order-slower stand-in printed" 0 "$figures: [string range $output 0 400]"
        continue
    }
    set slower [expr {min($rise, $fall)}]
    foreach {name value} [list rise_vus $rise fall_vus $fall sr_vus $slower] {
        set got [dict get $figures $name]
        test::check "$order-slower stand-in: $name $value V/us" [expr {abs($got / $value - 1) < 0.01}] "printed $got"
    }
}

# Noise groups on planted outputs ---------------------------------------

# Run the noise groups' post step on one run folder
proc noise_groups {folder {script benches/irnmc/noise_groups.tcl}} {
    return [test::run env SIGNOFF_DIR=$folder tclsh $script]
}

# Check the printed groups of one folder against hand values: each group's
# density in nV/rtHz and its device count
proc check_groups {label folder expected} {
    lassign [noise_groups $folder] status output
    test::check "noise groups of the $label run" [expr {$status == 0}] $output
    if {$status != 0} {
        return
    }
    foreach {group value count} $expected {
        set found [regexp -line "^noise_${group}_nv = (\\S+)$" $output -> got]
        test::check "$label noise of $group is $value nV" [expr {$found && abs($got - $value) < 1e-6}] $output
        set found [regexp -line "^devices_${group} = (\\S+)$" $output -> got]
        test::check "$label $group holds $count devices" [expr {$found && $got == $count}] $output
    }
}

# Copy the planted extraction with texts replaced in either file
# Each text must be found, so a variant can't pass by changing nothing.
proc variant {work name netlist_map noise_map} {
    set folder [file join $work $name]
    foreach {file map} [list cells.spice $netlist_map noise_1k.txt $noise_map] {
        set text [test::slurp [file join tests/cases/noise_groups/extracted $file]]
        foreach {from to} $map {
            if {[string first $from $text] < 0} {
                error "variant $name: no '$from' in $file"
            }
        }
        irnmc::write_file [file join $folder $file] [string map $map $text]
    }
    return $folder
}

# Planted schematic outputs with a gain of 2 from the input to the output,
# the first stage's devices in xcore and the rest at the top. Each group
# holds 20 nV at the output but input_a (30 and 40 nV), cascode (12 and
# 16 nV), second (12 and 16 nV) and bias (24 and 32 nV); the sources listed
# under a device must not count. The netlist is a real run's, of which the
# noise file lists 15 devices.
puts "irnmc benches: noise groups of the planted outputs"
check_groups "planted clean" tests/cases/noise_groups/clean {
    input_a 25 2  input_b 10 1  mirror_diode 10 1  mirror_out 10 1  cascode 10 2
    sink 10 1  second 10 2  output 10 1  bias 20 2  dummy 0 2  wiring 0 0
}

# Planted flat extraction with a gain of 2: renumbered devices on rc
# pieces, the recycling mirror diode x4 with drain and source swapped, a
# MiM capacitor and three wire resistors. Output totals in nV: input_a 30
# and 40, input_b 60 and 80, mirror_diode 48 and 14, mirror_out 20, cascode
# 12 and 16, sink 36, second 5 and 12, output 8 and 6, bias 9 and 12, dummy
# 0 and 2, wiring 3, 4 and 12, so 17763 nV^2 in all.
check_groups "planted extracted" tests/cases/noise_groups/extracted {
    input_a 25 2  input_b 50 2  mirror_diode 25 2  mirror_out 10 1  cascode 10 2
    sink 18 1  second 6.5 2  output 5 2  bias 7.5 2  dummy 1 2  wiring 6.5 3
}

# A real run of the schematic at tt must print the figures that the step
# printed when it grouped by instance path, with an empty wiring group
set today {
    input_a 14.6677 8  input_b 41.4994 8  mirror_diode 35.3321 8  mirror_out 20.3518 24
    cascode 2.3839 6  sink 38.5927 8  second 0.130348 14  output 0.000269941 26
    bias 0.0877559 43  dummy 9.19767e-07 34  wiring 0 0
}
lassign [noise_groups tests/cases/noise_groups/schematic] status output
test::check "noise groups of the real schematic run" [expr {$status == 0}] $output
foreach {group value count} $today {
    test::check "real schematic run prints noise_${group}_nv = $value and $count devices" \
        [expr {[regexp -line "^noise_${group}_nv = $value$" $output]
            && [regexp -line "^devices_${group} = $count$" $output]}] $output
}

# Groups against the output total, just inside and just past 0.1% in power
# either way
foreach {ratio fails} {1.0009 0 0.9991 0 1.0011 1 0.9989 1} {
    set spectrum [format %.10e [expr {sqrt(17763e-18 / $ratio)}]]
    set folder [variant $work sum_$ratio {} [list "onoise_spectrum = 1.3327790515e-07" "onoise_spectrum = $spectrum"]]
    lassign [noise_groups $folder] status output
    set label [format "noise groups %s with the groups at %+.2f%% of the squared output total" \
        [expr {$fails ? "fail" : "pass"}] [expr {100 * ($ratio - 1)}]]
    test::check $label [expr {$fails ? $status != 0 && [string match "*from the squared output total*" $output]
        : $status == 0}] $output
}

# Failures with their messages, on planted cases and on variants of the
# planted extraction
file mkdir [file join $work empty]
set cases [list \
    tests/cases/noise_groups/garbled "a garbled line" "*line 14: can't read*" \
    tests/cases/noise_groups/unplaced "a device in no group" \
        "*device xm99.xmm99_1 is in no group: gate ncas, diffusions out and n2*" \
    tests/cases/noise_groups/old_level "a first-stage device outside xcore" \
        "*device xinput.xmap_1 is in no group: gate inp, diffusions x2 and tail*" \
    tests/cases/noise_groups/unknown_source "an unknown source under a device" "*flicker is no noise source*" \
    tests/cases/noise_groups/no_model "a name without its model" "*can't place 'onoise.m.xamp.xcore.xm7m8.xmin_1'*" \
    tests/cases/noise_groups/no_spectrum "no output spectrum" "*no positive onoise_spectrum*" \
    tests/cases/noise_groups/extracted_unplaced "an extracted device in no group" \
        "*device x6 is in no group: gate xcore_d1, diffusions xcore_x2 and vdd*" \
    [file join $work empty] "no netlist" "*no *cells.spice*"]
set resistors {
    "onoise_r.xamp.rw0 = 3.0000000000e-09\n" ""
    "onoise_r.xamp.rw0_1overf = 0.0000000000e+00\n" ""
    "onoise_r.xamp.rw0_thermal = 3.0000000000e-09\n" ""
    "onoise_r.xamp.rw1 = 4.0000000000e-09\n" ""
    "onoise_r.xamp.rw2 = 1.2000000000e-08\n" ""
    "onoise_r.xamp.rw2_thermal = 1.2000000000e-08\n" ""
}
foreach {name label netlist_map noise_map pattern} [list \
    no_device "a total that names no device" {} {x9.msky130 x99.msky130} \
        "*'onoise.m.xamp.x99.msky130_fd_pr__nfet_01v8_lvt' names no MOS device*" \
    no_resistor "a total that names no resistor" {} {"rw1 =" "rw7 ="} "*'onoise_r.xamp.rw7' names no resistor*" \
    other_model "a total under another model" {} {"x14.msky130_fd_pr__nfet_01v8 =" "x14.msky130_fd_pr__nfet_01v8_lvt ="} \
        "*names model sky130_fd_pr__nfet_01v8_lvt, where the netlist has sky130_fd_pr__nfet_01v8*" \
    no_total "a device without its total" {} {"onoise.m.xamp.x5.msky130_fd_pr__pfet_01v8_lvt = 1.4000000000e-08\n" ""} \
        "*no noise total for 1 devices*x5*" \
    twice "a total listed twice" {} {"onoise_spectrum =" "onoise.m.xamp.x5.msky130_fd_pr__pfet_01v8_lvt = 0\nonoise_spectrum ="} \
        "*x5.msky130_fd_pr__pfet_01v8_lvt is listed twice*" \
    empty_group "a group without a device" {"\nX6 " "\n*X6 "} \
        {"onoise.m.xamp.x6.msky130_fd_pr__pfet_01v8_lvt = 2.0000000000e-08\n" ""} "*no device in group mirror_out*" \
    no_wiring "a flat extraction without wiring" {"\nRw" "\n*Rw"} $resistors "*no device in group wiring*" \
    garbled_netlist "a garbled netlist line" {"\nX9 " "\nM9 "} {} "*cells.spice line 13: can't read 'M9 *" \
    unknown_cell "an instance of an unknown cell" {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__res_xhigh_po} {} \
        "*x18 is an instance of sky130_fd_pr__res_xhigh_po, which is no subcircuit*" \
    no_ends "a subcircuit without its end" {".ends irnmc\n" ""} {} "*subcircuit irnmc has no .ends*" \
    no_noise "no noise file" {} {} "*no *noise_1k.txt*"] {
    if {[catch {variant $work $name $netlist_map $noise_map} folder]} {
        test::check "noise groups variant $name built" 0 $folder
        continue
    }
    lappend cases $folder $label $pattern
}
file delete [file join $work no_noise noise_1k.txt]
foreach {folder label pattern} $cases {
    lassign [noise_groups $folder] status output
    test::check "noise groups fail on $label" [expr {$status != 0 && [string match $pattern $output]}] $output
}

# A rule that puts a device in a second group, in a copy of the step
set text [test::slurp benches/irnmc/noise_groups.tcl]
set twice [string map [list "bias         \{" "bias         \{pcas {xcore_x1 xcore_y1}  "] $text]
irnmc::write_file [file join $work noise_groups_twice.tcl] $twice
lassign [noise_groups tests/cases/noise_groups/extracted [file join $work noise_groups_twice.tcl]] status output
test::check "noise groups fail on a device in two groups" \
    [expr {$twice ne $text && $status != 0 && [string match "*device x7 is in bias and cascode*" $output]}] $output

# Benches on the schematic ----------------------------------------------

puts "irnmc benches: signoff sim signoff/irnmc.toml slew psrr noise at [join $corners {, }]"
lassign [test::run signoff sim signoff/irnmc.toml slew psrr noise --schematic -j 2 \
    --corner [join $corners ,] --out [file join $out schematic]] status output
set measured {}
foreach corner $corners {
    foreach {bench names} {
        slew {rise_vus fall_vus sr_vus}
        psrr {psrr_10k_db}
        noise {vn_1k_nv noise_input_a_nv noise_input_b_nv noise_mirror_diode_nv noise_mirror_out_nv
            noise_cascode_nv noise_sink_nv noise_second_nv noise_output_nv noise_bias_nv noise_dummy_nv
            noise_wiring_nv devices_wiring}
    } {
        if {[catch {test::read_figures $output $bench $corner $names} figures]} {
            test::check "$bench at $corner printed" 0 "$figures: [string range $output 0 600]"
            set figures {}
        }
        dict set measured $corner $bench $figures
    }
}

# Slew: printed slopes against the waveform, then against the prediction
set limits [irnmc::read_limits signoff/irnmc.limits.toml]
set predicted [irnmc::predict $sizes $limits]
foreach corner $corners {
    set figures [dict get $measured $corner slew]
    set path [file join $out schematic spec slew $corner slew_wave.txt]
    if {$figures eq {} || [catch {read_wave $path} rows]} {
        test::check "slew waveform at $corner read" 0 "no figures or no waveform $path"
        continue
    }
    set problems [slew_problems $figures $rows]
    test::check "slew figures at $corner agree with the waveform" [expr {$problems eq {}}] $problems
    set slope [dict get $figures sr_vus]
    set expected [dict get $predicted $corner sr_vus]
    puts [format "irnmc benches: slope at %s %.3f V/us, two-phase prediction %.3f V/us, %+.1f%%" \
        $corner $slope $expected [expr {100 * ($slope / $expected - 1)}]]
    test::check "slope at $corner within 15% of the two-phase prediction" \
        [expr {abs($slope / $expected - 1) < 0.15}] "measured $slope, predicted $expected"
    dict set measured $corner rows $rows
}

# Peak current through Cm1 at tt from its voltage, against K Itail. The
# band is 0.75 to 1.25: the cut-off side's folding node takes part of the
# edge to collapse, n1's own capacitance takes a share, and the tail is a
# mirror copy, so the peak reads some 15% under K Itail; a factor of 2
# either way falls outside.
if {[dict exists $measured tt rows]} {
    set rows [dict get $measured tt rows]
    set mim [irnmc::read_mim [file join [dict get $sizes tables] mim.txt]]
    set cm1 [expr {[dict get $sizes caps units1] * [lindex [dict get $mim nom] 2]}]
    set slopes [wave_slopes $rows]
    set expected [expr {$k * [dict get $sizes currents tail]}]
    foreach {edge start} [list rise [dict get $slopes up] fall [dict get $slopes down]] {
        set peak 0.0
        set previous {}
        foreach row $rows {
            lassign $row time input output n1
            if {$previous ne {} && $time > $start && $time < $start + 0.5e-6 && $time > [lindex $previous 0]} {
                set current [expr {$cm1 * (($n1 - $output) - ([lindex $previous 1] - [lindex $previous 2])) \
                    / ($time - [lindex $previous 0])}]
                set peak [expr {max($peak, abs($current))}]
            }
            set previous [list $time $n1 $output]
        }
        set ratio [expr {$peak / $expected}]
        puts [format "irnmc benches: Cm1 peak on the %s edge %.2f uA, K Itail %.2f uA, ratio %.3f" \
            $edge [expr {$peak * 1e6}] [expr {$expected * 1e6}] $ratio]
        test::check "Cm1 peak current on the $edge edge within 0.75 to 1.25 of K Itail" \
            [expr {$ratio > 0.75 && $ratio < 1.25}] "ratio $ratio"
    }
}

# Noise: the total against the groups, and the groups' device counts
set figures [dict get $measured tt noise]
if {$figures ne {}} {
    set sum 0.0
    dict for {name value} $figures {
        if {[string match noise_*_nv $name]} {
            set sum [expr {$sum + $value ** 2}]
        }
    }
    set total [dict get $figures vn_1k_nv]
    puts [format "irnmc benches: noise at tt %.3f nV/rtHz, root sum of the groups %.3f" $total [expr {sqrt($sum)}]]
    test::check "noise total within 2% of the root sum of the groups" [expr {abs(sqrt($sum) / $total - 1) < 0.02}] \
        "total $total, groups [expr {sqrt($sum)}]"
}
set devices [dict get $sizes devices]
set noise_figures $figures
proc fingers_of {devices names} {
    set count 0
    foreach name $names {
        incr count [dict get $devices $name fingers]
    }
    return $count
}
foreach {group names} {
    input_a {m1 m2} input_b {m3 m4} mirror_diode {m8 m9} mirror_out {m7 m10} cascode {m11 m12 m13 m14}
    sink {m15 m16} second {m17 m18 m19 m20} output {m21 m22} bias {m0 mb0 mb1 mb2 mb3 mb4 mb5 mb6}
} {
    if {$noise_figures eq {}} {
        break
    }
    set expected [fingers_of $devices $names]
    set found [dict exists $noise_figures devices_$group]
    set count [expr {$found ? [dict get $noise_figures devices_$group] : 0}]
    test::check "noise group $group holds the $expected fingers of [join $names {, }]" \
        [expr {$found && $count == $expected}] [expr {$found ? "$count devices" : "no count printed"}]
}
if {$noise_figures ne {}} {
    test::check "noise group wiring is empty on the schematic" \
        [expr {[dict get $noise_figures devices_wiring] == 0 && [dict get $noise_figures noise_wiring_nv] == 0}] \
        "[dict get $noise_figures devices_wiring] resistors"
}

# Second simulation: one finger of the input, recycling mirror and sink at
# its own current, gate-referred noise and gm read through a 1 V/A sense
set fingers {
    input m1 nfet_01v8_lvt
    recycle m8 pfet_01v8_lvt
    sink m15 nfet_01v8_lvt
}
set deck [list "* IRNMC single fingers at their currents, for the noise test" [irnmc::header tt] ".temp 27" ""]
set control {}
set index 0
foreach {role name device} $fingers {
    incr index
    set entry [dict get $devices $name]
    set current [expr {[dict get $entry current] / [dict get $entry fingers]}]
    set sign [expr {[string match nfet* $device] ? 1 : -1}]
    lappend deck "Vd$index d$index 0 [expr {$sign * 0.5}]" "Vg$index g$index 0 0 ac 1" \
        "X$index d$index g$index 0 0 sky130_fd_pr__$device L=[dict get $entry l] W=[dict get $entry w] nf=1" \
        "H$index o$index 0 Vd$index 1"
    lappend control "* Gate voltage of finger $index, by bisection to [format %g $current] A" \
        "let low = 0" "let high = 1.5" "let step = 0" "while step < 40" "  let middle = (low + high) / 2" \
        "  let gate = $sign * middle" "  alter vg$index dc = \$&gate" "  op" \
        "  if abs(i(vd$index)) > $current" "    let high = middle" "  else" "    let low = middle" "  end" \
        "  let step = step + 1" "end" \
        "noise v(o$index) vg$index lin 1 1k 1k" \
        "let ${role}_vn = inoise_spectrum" "let ${role}_in = onoise_spectrum" "print ${role}_vn ${role}_in" ""
}
set deck_path [file join $work fingers.sp]
irnmc::write_file $deck_path [join [concat $deck {{} .control "set num_threads=1"} $control {.endc .end}] \n]\n
puts "irnmc benches: ngspice $deck_path"
set finger {}
if {[catch {irnmc::ngspice $deck_path [file join $work fingers.log]} log]} {
    test::check "single fingers run" 0 $log
} else {
    foreach {role name device} $fingers {
        foreach quantity {vn in} {
            if {[regexp -line "^${role}_$quantity = (\\S+)\$" $log -> value] && [string is double -strict $value]} {
                dict set finger ${role}_$quantity $value
            } else {
                test::check "single finger $role printed ${role}_$quantity" 0 [string range $log end-400 end]
                set finger {}
                break
            }
        }
    }
}

puts "irnmc benches: signoff sim tests/cases/irnmc_second.toml psrr_tran at tt"
lassign [test::run signoff sim tests/cases/irnmc_second.toml psrr_tran --schematic --corner tt \
    --out [file join $out second]] status second
if {$finger ne {} && $figures ne {}} {
    # Noise current of each finger (A/rtHz) and gm1 from the input finger
    foreach {role name device} $fingers {
        set noise_current($role) [dict get $finger ${role}_in]
        set gm($role) [expr {[dict get $finger ${role}_in] / [dict get $finger ${role}_vn]}]
    }
    set inputs [dict get $devices m1 fingers]
    set diodes [dict get $devices m8 fingers]
    set sinks [dict get $devices m15 fingers]
    set gm1 [expr {(1 + $k) * $inputs * $gm(input)}]

    # Each group's noise current at the folding nodes over gm1; a diode's
    # noise drives the shared gate, so it reaches the output side K times
    set second_groups [dict create \
        input_a [expr {sqrt(2 * $inputs) * $noise_current(input) / $gm1}] \
        input_b [expr {$k * sqrt(2 * $inputs) * $noise_current(input) / $gm1}] \
        mirror_diode [expr {$k * sqrt(2 * $diodes) * $noise_current(recycle) / $gm1}] \
        mirror_out [expr {sqrt(2 * $k * $diodes) * $noise_current(recycle) / $gm1}] \
        sink [expr {sqrt(2 * $sinks) * $noise_current(sink) / $gm1}]]
    dict for {group value} $second_groups {
        set bench [dict get $figures noise_${group}_nv]
        set value [expr {$value * 1e9}]
        puts [format "irnmc benches: noise of %-12s at tt %.2f nV/rtHz, single-finger run %.2f, %+.1f%%" \
            $group $bench $value [expr {100 * ($bench / $value - 1)}]]
        test::check "noise of $group within 20% of the single-finger run" [expr {abs($bench / $value - 1) < 0.2}] \
            "bench $bench, single finger $value"
    }
}

# Supply rejection: the AC figure against the transient's 10 kHz part
set psrr [dict get $measured tt psrr]
if {[catch {test::read_figures $second psrr_tran tt psrr_tran_db} tran]} {
    test::check "transient supply rejection printed" 0 "$tran: [string range $second 0 600]"
} elseif {$psrr ne {}} {
    set ac [dict get $psrr psrr_10k_db]
    set transient [dict get $tran psrr_tran_db]
    puts [format "irnmc benches: supply rejection at tt, ac %.2f dB, transient %.2f dB" $ac $transient]
    test::check "psrr_10k_db within 1 dB of the transient" [expr {abs($ac - $transient) < 1}] \
        "ac $ac, transient $transient"
}

file delete -force $work
test::summary
