# gm/Id, mismatch and MiM tables

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval irnmc::tables {
    variable step 0.005
    variable top 3.0
    variable ceiling 1.8
    variable per_decade 10
    variable floor 1e-3
}

# Device kinds of the choices, one finger each
proc irnmc::tables::combos {choices} {
    set result {}
    dict for {role entry} [dict get $choices roles] {
        set key [list [dict get $entry device] [format %g [dict get $entry l]] [format %g [dict get $entry w]]]
        if {$key ni $result} {
            lappend result $key
        }
    }
    return $result
}

# Instance prefix inside the kit's subcircuit
proc irnmc::tables::inner {instance device} {
    return "@m.$instance.msky130_fd_pr__$device"
}

# Sweep deck of one process and temperature
proc irnmc::tables::sweep_deck {combos process temp} {
    variable step
    variable top
    set vds $irnmc::vds
    set lines [list "* gm/Id sweep, $process, $temp C" [irnmc::header $process] ".temp $temp" \
        "Vg g 0 0" "Egp gp 0 g 0 -1" "Vdn dn 0 $vds" "Vdp dp 0 -$vds"]
    foreach vsb $irnmc::vsbs index [lsearch -all $irnmc::vsbs *] {
        lappend lines "Vbn$index bn$index 0 -$vsb" "Vbp$index bp$index 0 $vsb"
    }
    set saves {}
    set vectors {}
    foreach combo $combos number [lsearch -all $combos *] {
        lassign $combo device l w
        set channel [string index $device 0]
        set gate [expr {$channel eq "n" ? "g" : "gp"}]
        foreach vsb $irnmc::vsbs index [lsearch -all $irnmc::vsbs *] {
            set instance x${number}_$index
            lappend lines "X$instance d$channel $gate 0 b$channel$index sky130_fd_pr__$device w=$w l=$l nf=1"
            set names [expr {$index == 0 ? {id gm gds cgg vdsat} : {id}}]
            foreach name $names {
                set vector "[inner x[string tolower $instance] $device]\[$name\]"
                lappend saves $vector
                lappend vectors $vector
            }

            # A diode-connected copy after the body-free instance
            if {$index == 0} {
                set instance x${number}_diode
                lappend lines "X$instance $gate $gate 0 b${channel}0 sky130_fd_pr__$device w=$w l=$l nf=1"
                set vector "[inner x[string tolower $instance] $device]\[id\]"
                lappend saves $vector
                lappend vectors $vector
            }
        }
    }
    lappend lines .control "set num_threads=1" "save [join $saves]" "dc Vg 0 $top $step" \
        "wrdata sweep.txt [join $vectors]" .endc .end
    return [join $lines \n]\n
}

# Read wrdata output: gate voltages and one list per vector
proc irnmc::tables::read_sweep {path count} {
    set gates {}
    set values [lrepeat $count {}]
    foreach line [split [irnmc::read_file $path] \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {[llength $line] != 2 * $count} {
            error "tables: $path: a line of [llength $line] fields, [expr {2 * $count}] expected"
        }
        lappend gates [lindex $line 0]
        for {set index 0} {$index < $count} {incr index} {
            lset values $index end+1 [expr {abs([lindex $line [expr {2 * $index + 1}]])}]
        }
    }
    return [list $gates $values]
}

# Gate voltage where a current first reaches target, interpolated in log current
proc irnmc::tables::gate_at {gates currents target} {
    set previous_gate {}
    foreach gate $gates current $currents {
        if {$previous_gate ne {} && $current >= $target && $previous_current > 0 && $previous_current < $target} {
            set fraction [expr {(log($target) - log($previous_current)) / (log($current) - log($previous_current))}]
            return [list [expr {$previous_gate + $fraction * ($gate - $previous_gate)}] $fraction]
        }
        set previous_gate $gate
        set previous_current $current
    }
    return {}
}

# Linear value between two sweep points
proc irnmc::tables::between {values gates gate} {
    set index [lsearch -sorted -real -bisect $gates $gate]
    set index [expr {max(0, min($index, [llength $gates] - 2))}]
    set g0 [lindex $gates $index]
    set g1 [lindex $gates $index+1]
    set fraction [expr {($gate - $g0) / ($g1 - $g0)}]
    set a [lindex $values $index]
    set b [lindex $values $index+1]
    return [expr {$a + $fraction * ($b - $a)}]
}

# Rows of one device, on a grid of current densities
proc irnmc::tables::rows {gates values w} {
    variable ceiling
    variable per_decade
    variable floor
    lassign $values id gm gds cgg vdsat diode
    set others [lrange $values 6 end]
    set high [between $id $gates $ceiling]
    set low [lindex $id 0]
    set rows {}
    set exponent [expr {int(ceil(log10(max($floor, $low / $w * 1e6)) * $per_decade))}]
    while 1 {
        set density [expr {pow(10, double($exponent) / $per_decade)}]
        if {$density * $w * 1e-6 > $high} {
            break
        }
        set current [expr {$density * $w * 1e-6}]
        set found [gate_at $gates $id $current]
        incr exponent
        if {$found eq {}} {
            continue
        }
        set gate [lindex $found 0]
        set diode_gate [gate_at $gates $diode $current]
        if {$diode_gate eq {}} {
            break
        }
        set row [list [expr {[between $gm $gates $gate] / $current}] $density \
            [expr {[between $gds $gates $gate] / $current}] \
            [expr {[between $cgg $gates $gate] / $w * 1e15}] $gate [between $vdsat $gates $gate] \
            [lindex $diode_gate 0]]

        # The grid ends where the sweep can't reach a density with the body biased
        set reached 1
        foreach other $others {
            set shifted [gate_at $gates $other $current]
            if {$shifted eq {}} {
                set reached 0
                break
            }
            lappend row [lindex $shifted 0]
        }
        if {!$reached} {
            break
        }
        lappend rows [lmap value $row {format %.6g $value}]
    }
    return $rows
}

# Write one deck into its own folder and run it there; returns the log
proc irnmc::tables::run {folder name text} {
    file mkdir $folder
    irnmc::write_file [file join $folder $name.sp] $text
    set here [pwd]
    cd $folder
    set failed [catch {irnmc::ngspice $name.sp $name.log} log]
    cd $here
    if {$failed} {
        error $log
    }
    return $log
}

# One process and temperature: run, read, write its table
proc irnmc::tables::corner {choices combos work out process temp} {
    set name ${process}_[irnmc::temp_name $temp]
    set folder [file join $work $name]
    run $folder sweep [sweep_deck $combos $process $temp]
    set per_combo [expr {6 + [llength $irnmc::vsbs] - 1}]
    lassign [read_sweep [file join $folder sweep.txt] [expr {$per_combo * [llength $combos]}]] gates values
    set lines [list "# Generated by design/irnmc/tables.tcl from design/irnmc/choices.tcl; do not edit" \
        "# gm/Id table: $process, $temp C, |VDS| $irnmc::vds V, source-body 0 V, one finger (nf = 1)," \
        "# kit's combined continuous models as signoff includes them. PMOS values are magnitudes." \
        "# Columns: gm/Id (1/V), Id/W (uA/um), gds/Id (1/V), Cgg/W (fF/um), VGS (V), vdsat (V)," \
        "# VGS of the same device diode-connected (VDS = VGS)," \
        "# then VGS at the same Id/W with source-body [join [lrange $irnmc::vsbs 1 end] {, }] V"]
    foreach combo $combos index [lsearch -all $combos *] {
        lassign $combo device l w
        set rows [rows $gates [lrange $values [expr {$index * $per_combo}] [expr {($index + 1) * $per_combo - 1}]] $w]
        lappend lines "device $device l $l w $w rows [llength $rows]" {*}[lmap row $rows {join $row " "}] end
    }
    irnmc::write_file [irnmc::table_path $out $process $temp] [join $lines \n]\n
    puts "tables: $name, [llength $combos] devices"
}

# Gate-voltage sigma of one finger at each device's density, tt, 27 C
proc irnmc::tables::mismatch {choices combos work out} {
    set table [irnmc::read_table [irnmc::table_path $out tt 27]]
    set devices [irnmc::size $choices $table]
    set count $irnmc::samples

    # One density for each device kind, from the sized devices
    set densities {}
    dict for {name device} $devices {
        set key [list [dict get $device device] [format %g [dict get $device l]] [format %g [dict get $device w]]]
        if {![dict exists $densities $key]} {
            dict set densities $key [dict get $device density]
        }
    }

    # The first seed line of a deck wins, so this one comes first and alone
    set lines [list "* gate-voltage mismatch, tt, 27 C" ".option seed=1" [irnmc::header tt 1] ".temp 27" "Vdd vdd 0 1.8"]
    set prints {}
    set keys [dict keys $densities]
    foreach key $keys number [lsearch -all $keys *] {
        lassign $key device l w
        set current [expr {[dict get $densities $key] * $w * 1e-6}]
        for {set sample 0} {$sample < $count} {incr sample} {
            set node g${number}_$sample
            if {[string index $device 0] eq "n"} {
                lappend lines "I$node vdd $node $current" "X$node $node $node 0 0 sky130_fd_pr__$device w=$w l=$l nf=1"
                lappend prints "v($node)"
            } else {
                lappend lines "I$node $node 0 $current" "X$node $node $node vdd vdd sky130_fd_pr__$device w=$w l=$l nf=1"
                lappend prints "v(vdd)-v($node)"
            }
        }
    }
    lappend lines .control "set num_threads=1" op
    foreach item $prints {
        lappend lines "print $item"
    }
    lappend lines .endc .end
    set log [run [file join $work mismatch] mismatch [join $lines \n]\n]
    set readings [regexp -all -inline -line {^\S+ = ([-+0-9.eE]+)$} $log]
    if {[llength $readings] != 2 * [llength $prints]} {
        error "tables: mismatch run printed [expr {[llength $readings] / 2}] values of [llength $prints]"
    }
    set values [lmap {line value} $readings {set value}]
    set out_lines [list "# Generated by design/irnmc/tables.tcl from design/irnmc/choices.tcl; do not edit" \
        "# Gate-voltage mismatch of one finger (nf = 1), diode-connected at the sized current density," \
        "# tt, 27 C, MC_MM_SWITCH=1, $count instances of each device in one deck with .option seed=1." \
        "# Columns: device, L (um), W (um), Id/W (uA/um), sigma of |VGS| (mV), mean |VGS| (V), samples"]
    foreach key $keys number [lsearch -all $keys *] {
        set sample_values [lrange $values [expr {$number * $count}] [expr {($number + 1) * $count - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$sample_values] / $count}]
        set sum 0
        foreach value $sample_values {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($sum / ($count - 1)) * 1e3}]
        lappend out_lines [format "%s %g %g %.6g %.4f %.5f %d" {*}$key [dict get $densities $key] $sigma $mean $count]
    }
    lappend out_lines end
    irnmc::write_file [file join $out mismatch.txt] [join $out_lines \n]\n
    puts "tables: mismatch of [llength $keys] devices, $count samples each"
}

# Capacitance of one MiM unit at each cap corner, from an AC run
proc irnmc::tables::mim {choices work out} {
    set w [dict get $choices mim w]
    set l [dict get $choices mim l]
    set lines [list "# Generated by design/irnmc/tables.tcl from design/irnmc/choices.tcl; do not edit" \
        "# One cap_mim_m3_1 unit, AC at 1 MHz, with the tt, ss and ff headers (nominal, high and low caps)" \
        "# Columns: cap corner, W (um), L (um), capacitance (F)"]
    foreach {level process} {nom tt high ss low ff} {
        set log [run [file join $work mim_$level] mim [join [list "* MiM unit, $level" [irnmc::header $process] \
            ".temp 27" "Vtop top 0 dc 0.9 ac 1" "Xc top 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l" \
            .control "set num_threads=1" "ac lin 1 1meg 1meg" "print abs(i(Vtop))/(2*pi*1e6)" .endc .end] \n]\n]
        if {![regexp -line {^\S+ = ([-+0-9.eE]+)$} $log -> farads]} {
            error "tables: the MiM run at $level printed no capacitance"
        }
        lappend lines [format "%s %g %g %.6g" $level $w $l $farads]
    }
    irnmc::write_file [file join $out mim.txt] [join $lines \n]\n
    puts "tables: MiM unit $w x $l um"
}

# Every table
proc irnmc::tables::main {argv} {
    set choices_path [lindex $argv 0]
    set out [lindex $argv 1]
    set work [lindex $argv 2]
    if {[llength $argv] != 3} {
        error "usage: tclsh design/irnmc/tables.tcl CHOICES TABLES_FOLDER WORK_FOLDER"
    }
    set choices [irnmc::load_choices $choices_path]
    set combos [combos $choices]
    file mkdir $out $work
    mim $choices $work $out
    foreach process $irnmc::processes {
        foreach temp $irnmc::temperatures {
            corner $choices $combos $work $out $process $temp
        }
    }
    mismatch $choices $combos $work $out
}

if {[info script] eq $::argv0} {
    if {[catch {irnmc::tables::main $argv} message]} {
        puts stderr "tables: $message"
        exit 1
    }
}
