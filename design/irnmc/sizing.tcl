# IRNMC sizing model

namespace eval irnmc {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 125}
    variable vds 0.5
    variable vsbs {0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8}
    variable columns {gm_id id_w gds_id cgg_w vgs vdsat vgs_diode vgs_b1 vgs_b2 vgs_b3 vgs_b4 vgs_b5 vgs_b6 vgs_b7 vgs_b8 vgs_b9}
    variable roles {input recycle cascode_p sink cascode_n bias_n bias_p pcas ncas
        second_in second_mirror output}
    variable currents {reference tail second pbias pcas ncas output}
    variable wiring_nodes {diode sink first mirror second out cm1 cm2}
    variable samples 30
    variable pi 3.14159265358979
}
source [file join $irnmc::root lib kemrak.tcl]

# Read the design choices into a dict
proc irnmc::load_choices {path} {
    variable roles
    variable currents
    variable wiring_nodes
    if {![file isfile $path]} {
        error "choices: no file $path"
    }
    set reader [interp create]
    if {[catch {$reader eval [list source $path]} message]} {
        interp delete $reader
        error "choices: $path: $message"
    }
    set choices {}
    foreach name {load crossing k factor_cm1 factor_cm2 currents roles mim wiring bench_cm slew_cm slew_step ceiling} {
        if {![$reader eval [list info exists $name]]} {
            interp delete $reader
            error "choices: $path sets no $name"
        }
        dict set choices $name [$reader eval [list set $name]]
    }
    interp delete $reader

    # Numbers
    foreach name {load crossing k factor_cm1 factor_cm2 bench_cm slew_cm slew_step ceiling} {
        number choices $name [dict get $choices $name]
    }
    foreach name $currents {
        number choices "current $name" [get choices [dict get $choices currents] $name]
    }
    foreach name $wiring_nodes {
        number choices "wiring $name" [get choices [dict get $choices wiring] $name]
    }
    foreach name {w l} {
        number choices "mim $name" [get choices [dict get $choices mim] $name]
    }
    if {[dict exists $choices mim stubs]} {
        number choices "mim stubs" [dict get $choices mim stubs]
    }
    foreach role $roles {
        set entry [get choices [dict get $choices roles] $role]
        get "choices: role $role" $entry device
        foreach key [expr {$role eq "output" ? {l w} : {l w gm_id}}] {
            number choices "role $role $key" [get "choices: role $role" $entry $key]
        }
    }
    foreach {name known} [list currents $currents wiring $wiring_nodes roles $roles mim {w l buses stubs}] {
        unknown "choices: $name" [dict get $choices $name] $known
    }
    if {[dict get $choices k] != int([dict get $choices k]) || [dict get $choices k] < 2} {
        error "choices: k = [dict get $choices k] is not a whole number of 2 or more"
    }
    foreach name {factor_cm1 factor_cm2} {
        check_factor $name [dict get $choices $name]
    }
    return $choices
}

# A factor on a formula value lies between 0.5 and 2
proc irnmc::check_factor {name value} {
    if {$value < 0.5 || $value > 2} {
        error "choices: $name = $value lies outside 0.5 to 2; a factor may correct the formula, not replace it"
    }
}

# One numeric value, or an error naming it
proc irnmc::number {where name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$where: $name = '$value' is not a number"
    }
    return $value
}

# One key of a dict, or an error naming it
proc irnmc::get {where values key} {
    if {[catch {dict exists $values $key} found] || !$found} {
        error "$where: no $key"
    }
    return [dict get $values $key]
}

# Keys of a dict that a list does not name
proc irnmc::unknown {where values known} {
    foreach key [dict keys $values] {
        if {$key ni $known} {
            error "$where: unknown $key"
        }
    }
}

# Corner names of the tables
proc irnmc::temp_name {temp} {
    return [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
}

proc irnmc::table_path {directory process temp} {
    return [file join $directory ${process}_[temp_name $temp].txt]
}

# Model header of one corner, as signoff's runs include it
proc irnmc::header {process {mismatch 0}} {
    variable kit
    set level [dict get {tt nom ss high ff low sf nom fs nom} $process]
    set rescap [dict get {nom typical high high low low} $level]
    set lines [list ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$level.spice \
            continuous/parameters_cap_$level.spice continuous/models_global.spice \
            continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${rescap}__cap_${rescap}.spice rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        lappend lines ".include [file join $kit $file]"
    }
    return [join $lines \n]
}

# Run one ngspice deck in batch mode
proc irnmc::ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        error "ngspice: $deck failed: $message (log $log)"
    }
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [regexp {simulation\(s\) aborted} $line]} {
            error "ngspice: $deck: $line (log $log)"
        }
    }
    return $text
}

proc irnmc::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc irnmc::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# Tables ---------------------------------------------------------------

# Numbered lines of a generated table, blank and comment lines left out
proc irnmc::generated {path what} {
    if {![file isfile $path]} {
        error "$what: no file $path; run make tables"
    }
    set lines [split [read_file $path] \n]
    if {![string match "# Generated by *" [lindex $lines 0]]} {
        error "$what: $path does not begin with its generator line"
    }
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line ne {} && [string index $line 0] ne "#"} {
            lappend result $number $line
        }
    }
    return $result
}

# Read one gm/Id table file into a dict keyed by "device l w"
proc irnmc::read_table {path} {
    variable columns
    set lines [generated $path table]
    set sections {}
    set current {}
    foreach {number line} $lines {
        if {[regexp {^device (\S+) l (\S+) w (\S+) rows (\d+)$} $line -> device l w count]} {
            if {$current ne {}} {
                error "table: $path line $number: section [dict get $current key] has no end line"
            }
            set current [dict create key [list $device [format %g $l] [format %g $w]] count $count rows {}]
            continue
        }
        if {$line eq "end"} {
            if {$current eq {}} {
                error "table: $path line $number: end line outside a section"
            }
            set rows [dict get $current rows]
            if {[llength $rows] != [dict get $current count]} {
                error "table: $path: section [dict get $current key] holds [llength $rows] rows of [dict get $current count]"
            }
            dict set sections [dict get $current key] $rows
            set current {}
            continue
        }
        if {$current eq {}} {
            error "table: $path line $number: row outside a section: $line"
        }
        if {[llength $line] != [llength $columns]} {
            error "table: $path line $number: [llength $line] fields, [llength $columns] expected"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "table: $path line $number: '$field' is not a number"
            }
        }
        dict lappend current rows $line
    }
    if {$current ne {}} {
        error "table: $path: section [dict get $current key] is truncated, with no end line"
    }
    if {[dict size $sections] == 0} {
        error "table: $path holds no section"
    }
    return $sections
}

# Rows of one device from a table
proc irnmc::rows {table device l w} {
    set key [list $device [format %g $l] [format %g $w]]
    if {![dict exists $table $key]} {
        error "table: no section for $device l $l w $w; run make tables"
    }
    return [dict get $table $key]
}

# Every column at one current density (uA/um), interpolated in log density
proc irnmc::at_density {rows density} {
    variable columns
    if {$density <= 0} {
        error "table: current density $density is not positive"
    }
    set target [expr {log($density)}]
    set previous {}
    foreach row $rows {
        if {$previous ne {}} {
            set low [expr {log([lindex $previous 1])}]
            set high [expr {log([lindex $row 1])}]
            if {$target >= $low && $target <= $high} {
                set fraction [expr {$high > $low ? ($target - $low) / ($high - $low) : 0}]
                set result {}
                foreach name $columns a $previous b $row {
                    dict set result $name [expr {$a + $fraction * ($b - $a)}]
                }
                return $result
            }
        }
        set previous $row
    }
    error "table: current density [format %.4g $density] uA/um lies outside the table ([lindex $rows 0 1] to [lindex $rows end 1])"
}

# Current density (uA/um) at one gm/Id, searched from the strong-inversion end
proc irnmc::density_at {rows gm_id} {
    set count [llength $rows]
    for {set index [expr {$count - 1}]} {$index > 0} {incr index -1} {
        set upper [lindex $rows $index]
        set lower [lindex $rows $index-1]
        set high [lindex $lower 0]
        set low [lindex $upper 0]
        if {$gm_id >= $low && $gm_id <= $high} {
            set fraction [expr {$high > $low ? ($gm_id - $low) / ($high - $low) : 0}]
            set log_density [expr {log([lindex $upper 1]) + $fraction * (log([lindex $lower 1]) - log([lindex $upper 1]))}]
            return [expr {exp($log_density)}]
        }
    }
    error "table: gm/Id $gm_id lies outside the table ([lindex $rows end 0] to [lindex $rows 0 0])"
}

# Gate voltage at one source-body voltage, linear between the table's columns
proc irnmc::vgs_at {point vsb} {
    variable vsbs
    set values [list [dict get $point vgs]]
    for {set index 1} {$index < [llength $vsbs]} {incr index} {
        lappend values [dict get $point vgs_b$index]
    }
    if {$vsb < 0} {
        set vsb 0
    }
    if {$vsb > [lindex $vsbs end]} {
        error "table: source-body voltage $vsb V beyond the table's [lindex $vsbs end] V"
    }
    for {set index 1} {$index < [llength $vsbs]} {incr index} {
        set low [lindex $vsbs $index-1]
        set high [lindex $vsbs $index]
        if {$vsb <= $high} {
            set fraction [expr {($vsb - $low) / ($high - $low)}]
            set a [lindex $values $index-1]
            set b [lindex $values $index]
            return [expr {$a + $fraction * ($b - $a)}]
        }
    }
}

# Mismatch table: "device l w" -> {density sigma_mv}
proc irnmc::read_mismatch {path} {
    set lines [generated $path "mismatch table"]
    set result {}
    set ended 0
    foreach {number line} $lines {
        if {$line eq "end"} {
            set ended 1
            continue
        }
        if {[llength $line] != 7} {
            error "mismatch table: $path line $number: [llength $line] fields, 7 expected"
        }
        lassign $line device l w density sigma mean samples
        foreach field [lrange $line 1 end] {
            if {![string is double -strict $field]} {
                error "mismatch table: $path line $number: '$field' is not a number"
            }
        }
        dict set result [list $device [format %g $l] [format %g $w]] [list $density $sigma $samples]
    }
    if {!$ended} {
        error "mismatch table: $path is truncated, with no end line"
    }
    return $result
}

# MiM table: cap corner -> unit capacitance (F)
proc irnmc::read_mim {path} {
    set result {}
    foreach {number line} [generated $path "MiM table"] {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "MiM table: $path line $number: '$line' is not 'corner w l farads'"
        }
        dict set result [lindex $line 0] [list [lindex $line 1] [lindex $line 2] [lindex $line 3]]
    }
    foreach level {nom high low} {
        if {![dict exists $result $level]} {
            error "MiM table: $path has no $level row"
        }
    }
    return $result
}

# Sizing ---------------------------------------------------------------

# The nested Miller formulas, with the factors applied to Cm1 and Cm2
proc irnmc::formulas {gm1a k gm2 gm3 load factor_cm1 factor_cm2} {
    variable pi
    check_factor factor_cm1 $factor_cm1
    check_factor factor_cm2 $factor_cm2
    set gm1 [expr {$gm1a * (1 + $k)}]
    set cm1_formula [expr {4.0 * $gm1 / $gm3 * $load}]
    set cm2_formula [expr {2.0 * $gm2 / $gm3 * $load}]
    set cm1 [expr {$cm1_formula * $factor_cm1}]
    set cm2 [expr {$cm2_formula * $factor_cm2}]
    return [dict create gm1 $gm1 cm1_formula $cm1_formula cm2_formula $cm2_formula \
        cm1 $cm1 cm2 $cm2 gbw [expr {$gm1 / $cm1 / (2 * $pi)}]]
}

# Fingers of a device of total width (um), rounded to a multiple of step
proc irnmc::fingers {width w step} {
    set count [expr {round($width / $w / $step) * $step}]
    return [expr {max($step, $count)}]
}

# One device: role, current (A), fingers; density in uA/um
proc irnmc::device {role entry current fingers rows} {
    set w [dict get $entry w]
    set density [expr {$current * 1e6 / ($fingers * $w)}]
    set point [at_density $rows $density]
    return [dict create role $role device [dict get $entry device] l [dict get $entry l] w $w \
        fingers $fingers current $current density $density gm_id [dict get $point gm_id]]
}

# Whole multiple of one current by another
proc irnmc::ratio {choices a b} {
    set currents [dict get $choices currents]
    set value [expr {double([dict get $currents $a]) / [dict get $currents $b]}]
    if {abs($value - round($value)) > 1e-6 || round($value) < 1} {
        error "choices: current $a is [format %g $value] times $b, not a whole multiple"
    }
    return [expr {int(round($value))}]
}

# Finger step of a mirror unit: the mirror primitive centres at most one
# device with an odd number of finger pairs
proc irnmc::mirror_step {ratios} {
    foreach ratio $ratios {
        if {$ratio % 2} {
            return 4
        }
    }
    return 2
}

# Total width (um) of a role's device at its chosen density
proc irnmc::width_of {chosen role current} {
    return [expr {$current * 1e6 / [dict get $chosen $role density]}]
}

# Size every device at tt, 27 C
proc irnmc::size {choices table} {
    variable pi
    set roles [dict get $choices roles]
    set currents [dict get $choices currents]
    set k [expr {int([dict get $choices k])}]
    set tail [dict get $currents tail]
    set half [expr {$tail / 4.0}]
    set folded [expr {($k - 1) * $half}]

    # Rows and chosen density of each role
    set chosen {}
    foreach role [dict keys $roles] {
        set entry [dict get $roles $role]
        set rows [rows $table [dict get $entry device] [dict get $entry l] [dict get $entry w]]
        dict set chosen $role rows $rows
        if {$role ne "output"} {
            dict set chosen $role density [density_at $rows [dict get $entry gm_id]]
        }
    }

    # Output device from the crossing: GBW = gm3 / (4 factor_cm1 CL)
    set gm3 [expr {2 * $pi * [dict get $choices crossing] * 4 * [dict get $choices factor_cm1] * [dict get $choices load]}]
    set output_current [dict get $currents output]
    set output_gm_id [expr {$gm3 / $output_current}]
    set output_rows [dict get $chosen output rows]
    dict set chosen output density [density_at $output_rows $output_gm_id]

    # First stage: input halves, recycling mirrors, cascodes and sinks
    set devices {}
    set entry [dict get $roles input]
    set count [fingers [width_of $chosen input $half] [dict get $entry w] 4]
    foreach name {m1 m2 m3 m4} {
        dict set devices $name [device input $entry $half $count [dict get $chosen input rows]]
    }
    set entry [dict get $roles recycle]
    set unit [fingers [width_of $chosen recycle $half] [dict get $entry w] [mirror_step $k]]
    foreach {out diode} {m7 m8 m10 m9} {
        dict set devices $diode [device recycle $entry $half $unit [dict get $chosen recycle rows]]
        dict set devices $out [device recycle $entry [expr {$k * $half}] [expr {$k * $unit}] [dict get $chosen recycle rows]]
    }
    foreach {role names step} [list cascode_p {m11 m12} 1 cascode_n {m13 m14} 1 sink {m15 m16} [mirror_step 1]] {
        set entry [dict get $roles $role]
        set count [fingers [width_of $chosen $role $folded] [dict get $entry w] $step]
        foreach name $names {
            dict set devices $name [device $role $entry $folded $count [dict get $chosen $role rows]]
        }
    }

    # Bias mirrors: one unit at the reference, outputs by whole ratios
    set entry [dict get $roles bias_n]
    set reference [dict get $currents reference]
    set branches {mb0 reference m0 tail m20 second mb1 pbias mb3 pcas}
    set ratios [lmap {name branch} [lrange $branches 2 end] {ratio $choices $branch reference}]
    set unit [fingers [width_of $chosen bias_n $reference] [dict get $entry w] [mirror_step $ratios]]
    foreach {name branch} $branches {
        set ratio [ratio $choices $branch reference]
        dict set devices $name [device bias_n $entry [dict get $currents $branch] [expr {$ratio * $unit}] [dict get $chosen bias_n rows]]
    }
    set entry [dict get $roles bias_p]
    set ratio [ratio $choices output pbias]
    set unit [fingers [width_of $chosen bias_p [dict get $currents pbias]] [dict get $entry w] [mirror_step $ratio]]
    foreach {name branch} {mb2 pbias m22 output mb5 ncas} {
        set ratio [ratio $choices $branch pbias]
        dict set devices $name [device bias_p $entry [dict get $currents $branch] [expr {$ratio * $unit}] [dict get $chosen bias_p rows]]
    }

    # Cascode bias diodes, second-stage input and the output device
    foreach {role name branch step} {pcas mb4 pcas 1 ncas mb6 ncas 1 second_in m17 second 2 output m21 output 2} {
        set entry [dict get $roles $role]
        set current [dict get $currents $branch]
        set count [fingers [width_of $chosen $role $current] [dict get $entry w] $step]
        dict set devices $name [device $role $entry $current $count [dict get $chosen $role rows]]
    }

    # Second-stage mirror, 1:1
    set entry [dict get $roles second_mirror]
    set current [dict get $currents second]
    set unit [fingers [width_of $chosen second_mirror $current] [dict get $entry w] [mirror_step 1]]
    foreach name {m18 m19} {
        dict set devices $name [device second_mirror $entry $current $unit [dict get $chosen second_mirror rows]]
    }
    return $devices
}

# Role cells of the amplifier as primitive parameters: name -> {family params}
proc irnmc::cells {devices} {
    set cells {}

    # Geometry of one device, and a row of one device
    set shape {{devices name} {
        set device [dict get $devices $name]
        list device [dict get $device device] w [dict get $device w] l [dict get $device l]
    }}
    set single {{devices name drain gate source} {
        set device [dict get $devices $name]
        list row [list name irnmc_$name device [dict get $device device] w [dict get $device w] \
            l [dict get $device l] devices [list [list name $name drain $drain gate $gate source $source \
            fingers [dict get $device fingers]]]]
    }}

    # First stage
    dict set cells irnmc_input [list pair [list name irnmc_input {*}[apply $shape $devices m1] \
        fingers [dict get $devices m1 fingers]]]
    foreach {cell diode out} {irnmc_m7m8 m8 m7 irnmc_m10m9 m9 m10} {
        set unit [dict get $devices $diode fingers]
        set fingers [dict get $devices $out fingers]
        if {$fingers % $unit} {
            error "cell $cell: $out has $fingers fingers, not a whole number of $diode's $unit"
        }
        dict set cells $cell [list mirror [list name $cell {*}[apply $shape $devices $diode] \
            fingers $unit ratios [expr {$fingers / $unit}] gate 1]]
    }
    foreach {name drain source} {m11 y1 x1 m12 n1 x2} {
        dict set cells irnmc_$name [apply $single $devices $name $drain pcas $source]
    }
    foreach {name drain source} {m13 y1 z1 m14 n1 z2} {
        dict set cells irnmc_$name [apply $single $devices $name $drain ncas $source]
    }
    dict set cells irnmc_m15m16 [list mirror [list name irnmc_m15m16 {*}[apply $shape $devices m15] \
        fingers [dict get $devices m15 fingers] ratios 1 gate 1]]

    # Bias mirrors and cascode bias
    set unit [dict get $devices mb0 fingers]
    dict set cells irnmc_bias_n [list mirror [list name irnmc_bias_n {*}[apply $shape $devices mb0] \
        fingers $unit ratios [lmap name {m0 m20 mb1 mb3} {expr {[dict get $devices $name fingers] / $unit}}]]]
    # The output current source, its diode and the ncas branch's source share
    # one strip, the diode and mb5 side by side in its middle, so both see
    # the same drop along the source when the output current moves
    set fingers [dict map {name device} [dict filter $devices key m22 mb2 mb5] {dict get $device fingers}]
    if {[dict get $fingers m22] % 2} {
        error "cell irnmc_bias_p: m22 has [dict get $fingers m22] fingers, not an even number to flank the diode"
    }
    set half [lrepeat [expr {[dict get $fingers m22] / 2}] m22]
    dict set cells irnmc_bias_p [list row [list name irnmc_bias_p {*}[apply $shape $devices mb2] devices [list \
        [list name m22 drain out gate pbias source vdd fingers [dict get $fingers m22]] \
        [list name mb2 drain pbias gate pbias source vdd fingers [dict get $fingers mb2]] \
        [list name mb5 drain ncas gate pbias source vdd fingers [dict get $fingers mb5]]] \
        order [concat $half [lrepeat [dict get $fingers mb2] mb2] [lrepeat [dict get $fingers mb5] mb5] $half]]]
    dict set cells irnmc_mb4 [apply $single $devices mb4 pcas pcas vdd]
    dict set cells irnmc_mb6 [apply $single $devices mb6 ncas ncas vss]

    # Second and output stages
    dict set cells irnmc_m17 [apply $single $devices m17 m n1 vss]
    dict set cells irnmc_m18m19 [list mirror [list name irnmc_m18m19 {*}[apply $shape $devices m18] \
        fingers [dict get $devices m18 fingers] ratios 1]]
    dict set cells irnmc_m21 [apply $single $devices m21 out n2 vss]
    return $cells
}

# MOS instances as the layout draws them, every finger and dummy, from the
# primitives' own plans; a cell they can't place stops here
proc irnmc::mos_instances {cells} {
    set count 0
    dict for {cell entry} $cells {
        lassign $entry family params
        if {[catch {
            switch $family {
                pair { set devices [kemrak::pair::schematic_devices [kemrak::pair::plan $params]] }
                mirror { set devices [kemrak::row::schematic_devices [kemrak::row::plan [kemrak::mirror::row_params $params] mirror]] }
                row { set devices [kemrak::row::schematic_devices [kemrak::row::plan $params]] }
                default { error "no MOS family $family" }
            }
        } message]} {
            error "cell $cell: $message"
        }
        incr count [llength $devices]
    }
    return $count
}

# SPICE lines of one device, one instance of nf = 1 for each finger, as
# Magic extracts it; a count draws only that many of its fingers
proc irnmc::finger_lines {devices name drain gate source body {count {}}} {
    set device [dict get $devices $name]
    if {$count eq {}} {
        set count [dict get $device fingers]
    }
    set lines {}
    for {set finger 1} {$finger <= $count} {incr finger} {
        lappend lines "X${name}_$finger $drain $gate $source $body sky130_fd_pr__[dict get $device device] w=[dict get $device w] l=[dict get $device l] nf=1"
    }
    return $lines
}

# Corner figures -------------------------------------------------------

# Operating figures of every device at one corner, with its current held
proc irnmc::operating {devices table} {
    set result {}
    dict for {name device} $devices {
        set rows [rows $table [dict get $device device] [dict get $device l] [dict get $device w]]
        set point [at_density $rows [dict get $device density]]
        set current [dict get $device current]
        set width [expr {[dict get $device fingers] * [dict get $device w]}]
        dict set result $name [dict create point $point \
            gm [expr {[dict get $point gm_id] * $current}] \
            gds [expr {[dict get $point gds_id] * $current}] \
            cgg [expr {[dict get $point cgg_w] * $width * 1e-15}]]
    }
    return $result
}

# Small-signal loop, broken at the input: elements {kind a b ...}
# G a b c d value: current value*v(c,d) from a through the source to b
# Y a b value: conductance; C a b value: capacitance; L a b value: inductance
proc irnmc::loop_elements {op caps wiring load} {
    foreach name {m1 m3 m7 m8 m11 m13 m15 m16 m17 m18 m19 m20 m21 m22} {
        foreach quantity {gm gds cgg} {
            set $quantity.$name [dict get $op $name $quantity]
        }
    }

    # First-stage output resistance: cascode over the folding node, both sides
    set gx [expr {${gds.m7} + ${gds.m1}}]
    set up [expr {1.0 / ${gds.m11} + (1 + ${gm.m11} / ${gds.m11}) / $gx}]
    set down [expr {1.0 / ${gds.m13} + (1 + ${gm.m13} / ${gds.m13}) / ${gds.m15}}]
    set r1 [expr {$up * $down / ($up + $down)}]

    set diode_c [expr {${cgg.m8} + ${cgg.m7} + [dict get $wiring diode]}]
    set mirror_c [expr {${cgg.m18} + ${cgg.m19} + [dict get $wiring mirror]}]
    set sink_c [expr {${cgg.m15} + ${cgg.m16} + [dict get $wiring sink]}]

    # Half of the first-stage current reaches n1 directly, half through the
    # sink mirror, whose gate node y adds a pole-zero doublet
    set elements [list \
        [list G d 0 x 0 ${gm.m3}] \
        [list Y d 0 ${gm.m8}] \
        [list C d 0 $diode_c] \
        [list G 0 n1 d 0 [expr {${gm.m7} / 2.0}]] \
        [list G n1 0 x 0 [expr {${gm.m1} / 2.0}]] \
        [list G y 0 d 0 [expr {${gm.m7} / 2.0}]] \
        [list G 0 y x 0 [expr {${gm.m1} / 2.0}]] \
        [list Y y 0 ${gm.m15}] \
        [list C y 0 $sink_c] \
        [list G n1 0 y 0 ${gm.m16}] \
        [list Y n1 0 [expr {1.0 / $r1}]] \
        [list C n1 0 [expr {${cgg.m17} + [dict get $wiring first]}]] \
        [list C n1 out [expr {[dict get $caps cm1] + [dict get $wiring cm1]}]] \
        [list G m 0 n1 0 ${gm.m17}] \
        [list Y m 0 ${gm.m18}] \
        [list C m 0 $mirror_c] \
        [list G n2 0 m 0 ${gm.m19}] \
        [list Y n2 0 [expr {${gds.m19} + ${gds.m20}}]] \
        [list C n2 0 [expr {${cgg.m21} + [dict get $wiring second]}]] \
        [list C n2 out [expr {[dict get $caps cm2] + [dict get $wiring cm2]}]] \
        [list G out 0 n2 0 ${gm.m21}] \
        [list Y out 0 [expr {${gds.m21} + ${gds.m22}}]] \
        [list C out 0 [expr {$load + [dict get $wiring out]}]]]
    return $elements
}

# Nodes of an element list, the driven input x and ground left out
proc irnmc::nodes {elements} {
    set nodes {}
    foreach element $elements {
        set kind [lindex $element 0]
        set terminals [expr {$kind eq "G" ? [lrange $element 1 4] : [lrange $element 1 2]}]
        foreach node $terminals {
            if {$node ni {0 x} && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# v(out) for v(x) = 1 at one frequency (Hz), as {real imaginary}
proc irnmc::solve {elements nodes frequency} {
    variable pi
    set size [llength $nodes]
    set omega [expr {2 * $pi * $frequency}]
    set index {}
    foreach node $nodes position [lsearch -all $nodes *] {
        dict set index $node $position
    }
    set matrix [lrepeat $size [lrepeat [expr {2 * $size + 2}] 0.0]]

    # Stamp one admittance (re, im) from column node into row node
    set stamp {{row column re im} {
        upvar matrix matrix index index size size
        if {$row in {0 x}} {
            return
        }
        set r [dict get $index $row]
        if {$column eq "0"} {
            return
        }
        if {$column eq "x"} {
            set c $size
            set re [expr {-$re}]
            set im [expr {-$im}]
        } else {
            set c [dict get $index $column]
        }
        lset matrix $r [expr {2 * $c}] [expr {[lindex $matrix $r [expr {2 * $c}]] + $re}]
        lset matrix $r [expr {2 * $c + 1}] [expr {[lindex $matrix $r [expr {2 * $c + 1}]] + $im}]
    }}
    foreach element $elements {
        set kind [lindex $element 0]
        if {$kind eq "G"} {
            lassign $element kind a b c d value
            foreach {row column sign} [list $a $c 1 $a $d -1 $b $c -1 $b $d 1] {
                apply $stamp $row $column [expr {$sign * $value}] 0.0
            }
            continue
        }
        lassign $element kind a b value
        if {$kind eq "Y"} {
            set re $value
            set im 0.0
        } elseif {$kind eq "C"} {
            set re 0.0
            set im [expr {$omega * $value}]
        } elseif {$kind eq "L"} {
            if {$omega == 0} {
                error "loop model: inductor $element at 0 Hz"
            }
            set re 0.0
            set im [expr {-1.0 / ($omega * $value)}]
        } else {
            error "loop model: unknown element $element"
        }
        foreach {row column sign} [list $a $a 1 $a $b -1 $b $a -1 $b $b 1] {
            apply $stamp $row $column [expr {$sign * $re}] [expr {$sign * $im}]
        }
    }
    return [gauss $matrix $size [dict get $index out]]
}

# Complex Gaussian elimination with partial pivoting; the last column pair is the right side
proc irnmc::gauss {matrix size wanted} {
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        set best_size -1
        for {set row $pivot} {$row < $size} {incr row} {
            set re [lindex $matrix $row [expr {2 * $pivot}]]
            set im [lindex $matrix $row [expr {2 * $pivot + 1}]]
            set magnitude [expr {hypot($re, $im)}]
            if {$magnitude > $best_size} {
                set best $row
                set best_size $magnitude
            }
        }
        if {$best_size == 0} {
            error "loop model: singular node matrix"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set top [lindex $matrix $pivot]
        set pr [lindex $top [expr {2 * $pivot}]]
        set pi_ [lindex $top [expr {2 * $pivot + 1}]]
        set denominator [expr {$pr * $pr + $pi_ * $pi_}]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set line [lindex $matrix $row]
            set ar [lindex $line [expr {2 * $pivot}]]
            set ai [lindex $line [expr {2 * $pivot + 1}]]
            if {$ar == 0 && $ai == 0} {
                continue
            }
            set fr [expr {($ar * $pr + $ai * $pi_) / $denominator}]
            set fi [expr {($ai * $pr - $ar * $pi_) / $denominator}]
            for {set column [expr {2 * $pivot}]} {$column < 2 * $size + 2} {incr column 2} {
                set tr [lindex $top $column]
                set ti [lindex $top [expr {$column + 1}]]
                lset line $column [expr {[lindex $line $column] - ($fr * $tr - $fi * $ti)}]
                lset line [expr {$column + 1}] [expr {[lindex $line [expr {$column + 1}]] - ($fr * $ti + $fi * $tr)}]
            }
            lset matrix $row $line
        }
    }
    set line [lindex $matrix $wanted]
    set ar [lindex $line [expr {2 * $wanted}]]
    set ai [lindex $line [expr {2 * $wanted + 1}]]
    set br [lindex $line [expr {2 * $size}]]
    set bi [lindex $line [expr {2 * $size + 1}]]
    set denominator [expr {$ar * $ar + $ai * $ai}]
    return [list [expr {($br * $ar + $bi * $ai) / $denominator}] [expr {($bi * $ar - $br * $ai) / $denominator}]]
}

# Loop gain in dB and unwrapped phase in degrees over a log sweep
proc irnmc::sweep {elements {start 0.1} {stop 1e9} {per_decade 40}} {
    variable pi
    set nodes [nodes $elements]
    set points {}
    set previous {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set step 0} {$step <= $count} {incr step} {
        set frequency [expr {$start * pow(10, double($step) / $per_decade)}]
        lassign [solve $elements $nodes $frequency] re im
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne {}} {
            set phase [unwrap $phase $previous]
        }
        lappend points [list $frequency [expr {20 * log10(hypot($re, $im))}] $phase]
        set previous $phase
    }
    return $points
}

# Phase nearest the previous one, by whole turns
proc irnmc::unwrap {phase previous} {
    return [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
}

# Every unity crossing up to the sweep's end: {frequency margin} each
proc irnmc::crossings {elements points} {
    variable pi
    set nodes [nodes $elements]
    set result {}
    set previous {}
    foreach point $points {
        if {$previous ne {}} {
            lassign $previous f0 g0 p0
            lassign $point f1 g1 p1
            if {($g0 > 0) != ($g1 > 0)} {
                # Bisect in log frequency for |T| = 1
                set low $f0
                set high $f1
                for {set step 0} {$step < 40} {incr step} {
                    set middle [expr {sqrt($low * $high)}]
                    lassign [solve $elements $nodes $middle] re im
                    if {(hypot($re, $im) > 1) == ($g0 > 0)} {
                        set low $middle
                    } else {
                        set high $middle
                    }
                }
                set frequency [expr {sqrt($low * $high)}]
                lassign [solve $elements $nodes $frequency] re im
                set phase [unwrap [expr {atan2($im, $re) * 180 / $pi}] $p0]
                lappend result [list $frequency [expr {180 + $phase}]]
            }
        }
        set previous $point
    }
    return $result
}

# Loop figures: DC gain (dB), first crossing (Hz), least margin (deg), crossings
proc irnmc::loop_figures {elements} {
    set nodes [nodes $elements]
    lassign [solve $elements $nodes 0.0] re im
    set gain [expr {20 * log10(hypot($re, $im))}]
    set points [sweep $elements]
    set crossings [crossings $elements $points]
    if {[lindex $points end 1] > 0} {
        error "loop model: loop gain still above unity at [lindex $points end 0] Hz"
    }
    if {$crossings eq {}} {
        return [dict create gain $gain crossing 0 margin -180 crossings {}]
    }
    set margins [lmap crossing $crossings {lindex $crossing 1}]
    return [dict create gain $gain crossing [lindex $crossings 0 0] \
        margin [tcl::mathfunc::min {*}$margins] crossings $crossings]
}

# Input offset at 3 sigma (V): every device that refers to the input
proc irnmc::offset {devices op mismatch k} {
    lassign [offset_terms $devices $op $mismatch $k] gm1 terms
    return [offset_sum $terms $gm1]
}

# Input gm and the gate sigma and gm of each device that refers to the input
proc irnmc::offset_terms {devices op mismatch k} {
    set gm1 [expr {[dict get $op m1 gm] + $k * [dict get $op m3 gm]}]
    set terms {}
    foreach {name through} {m1 m1 m2 m1 m3 k*m3 m4 k*m3 m8 m7 m7 m7 m9 m10 m10 m10 m15 m15 m16 m16} {
        set device [dict get $devices $name]
        set key [list [dict get $device device] [format %g [dict get $device l]] [format %g [dict get $device w]]]
        if {![dict exists $mismatch $key]} {
            error "mismatch table: no entry for $key; run make tables"
        }
        lassign [dict get $mismatch $key] density sigma
        if {abs($density / [dict get $device density] - 1) > 0.02} {
            error "mismatch table: $key was drawn at $density uA/um, but $name runs at [format %.4g [dict get $device density]] uA/um; run make tables"
        }
        set sigma [expr {$sigma * 1e-3 / sqrt([dict get $device fingers])}]
        if {$through eq "k*m3"} {
            set gm [expr {$k * [dict get $op m3 gm]}]
        } else {
            set gm [dict get $op $through gm]
        }
        lappend terms [list $name $sigma $gm]
    }
    return [list $gm1 $terms]
}

# Share of each device in the offset, 3 sigma each (V), the largest first
proc irnmc::offset_shares {devices op mismatch k} {
    lassign [offset_terms $devices $op $mismatch $k] gm1 terms
    set shares [lmap term $terms {
        lassign $term name sigma gm
        list $name [expr {3 * $sigma * $gm / $gm1}]
    }]
    return [lsort -real -decreasing -index 1 $shares]
}

# Systematic offset (V) of the follower, out - inp, when the two recycling
# mirrors differ in ratio. The cascodes carry K1 I_bp - I_an and
# K2 I_bn - I_ap, which the sink mirror holds equal.
proc irnmc::systematic {devices op} {
    foreach {name out diode} {k1 m7 m8 k2 m10 m9} {
        set $name [expr {double([dict get $devices $out fingers]) / [dict get $devices $diode fingers]}]
    }
    set half [dict get $devices m1 current]
    set difference [expr {2 * $half * ($k2 - $k1) / (($k1 + $k2 + 2) * [dict get $op m1 gm])}]
    return [expr {-$difference}]
}

# Root sum of squares of each gate sigma times its gm over gm1, at 3 sigma
proc irnmc::offset_sum {terms gm1} {
    set sum 0.0
    foreach term $terms {
        lassign $term name sigma gm
        set sum [expr {$sum + ($sigma * $gm / $gm1) ** 2}]
    }
    return [expr {3 * sqrt($sum)}]
}

# Slew of a follower's step (V/s): the slewing limit K Itail / Cm1, and the
# 10 to 90% slope of an output that slews until its error falls to
# limit / (2 pi fu) and then settles with the time constant 1 / (2 pi fu);
# settling is the share of the 10 to 90% time spent in the linear phase
proc irnmc::slew {k tail cm1 crossing step} {
    variable pi
    if {$crossing <= 0 || $cm1 <= 0 || $tail <= 0 || $step <= 0} {
        error "slew: crossing $crossing Hz, Cm1 $cm1 F, tail $tail A and step $step V must all be positive"
    }
    set limit [expr {$k * $tail / $cm1}]
    set tau [expr {1.0 / (2 * $pi * $crossing)}]
    set linear [expr {min($step, $limit * $tau)}]
    set slewed [expr {$step - $linear}]
    foreach fraction {0.1 0.9} {
        set level [expr {$fraction * $step}]
        if {$level <= $slewed} {
            set time($fraction) [expr {$level / $limit}]
        } else {
            set time($fraction) [expr {$slewed / $limit + $tau * log($linear / ($step - $level))}]
        }
    }
    set span [expr {$time(0.9) - $time(0.1)}]
    set settling [expr {max(0.0, $time(0.9) - max($time(0.1), $slewed / $limit)) / $span}]
    return [dict create limit $limit slope [expr {0.8 * $step / $span}] settling $settling]
}

# Input common-mode window (V) at one supply
proc irnmc::window {op vdd} {
    set input [dict get $op m3 point]
    set tail [dict get $op m0 point]
    set diode [dict get $op m8 point]

    # Bottom: the tail at its vdsat, the input's source lifted by as much
    set tail_vdsat [dict get $tail vdsat]
    set low [expr {[vgs_at $input $tail_vdsat] + $tail_vdsat}]

    # Top: the diode-side input drain at vdd - VSG, the input at its vdsat
    set source [expr {$vdd - [dict get $diode vgs_diode] - [dict get $input vdsat]}]
    set high [expr {$source + [vgs_at $input $source]}]
    return [list $low $high]
}

# Source level of a follower: gate less VGS at the source-body voltage it sets
proc irnmc::follower {point gate body} {
    set source [expr {$gate - [dict get $point vgs]}]
    for {set step 0} {$step < 20} {incr step} {
        set source [expr {$gate - [vgs_at $point [expr {abs($source - $body)}]]}]
    }
    return $source
}

# DC levels of the stacks (V). PMOS levels are distances below vdd.
proc irnmc::levels {op cm} {
    foreach name {m1 m8 m11 m13 m15 m17 m18 m21 mb2 mb4 mb6} {
        set $name [dict get $op $name point]
    }
    set pcas [dict get $mb4 vgs_diode]
    set ncas [dict get $mb6 vgs_diode]
    return [dict create pcas $pcas fold [follower $m11 $pcas 0] diode [dict get $m8 vgs_diode] \
        ncas $ncas sink_drain [follower $m13 $ncas 0] sink_gate [dict get $m15 vgs] \
        first [dict get $m17 vgs] mirror [dict get $m18 vgs_diode] second [dict get $m21 vgs] \
        pbias [dict get $mb2 vgs_diode] tail [follower $m1 $cm 0]]
}

# Headroom (V) of every device in a stack: |VDS| less vdsat, with the
# output at the benches' common mode
proc irnmc::headroom {op vdd cm} {
    set levels [levels $op $cm]
    dict with levels {}
    set drops [dict create \
        m8 $diode m7 $fold m11 [expr {$vdd - $fold - $sink_gate}] m12 [expr {$vdd - $fold - $first}] \
        m15 $sink_drain m16 $sink_drain m13 [expr {$sink_gate - $sink_drain}] m14 [expr {$first - $sink_drain}] \
        m1 [expr {$vdd - $fold - $tail}] m3 [expr {$vdd - $diode - $tail}] m0 $tail \
        m17 [expr {$vdd - $mirror}] m19 [expr {$vdd - $second}] m20 $second m21 $cm m22 [expr {$vdd - $cm}] \
        mb1 [expr {$vdd - $pbias}] mb3 [expr {$vdd - $pcas}] mb5 [expr {$vdd - $ncas}]]
    set result {}
    dict for {name drop} $drops {
        dict set result $name [expr {$drop - [dict get $op $name point vdsat]}]
    }
    return $result
}

# Supply current (A): every branch drawn from vdd, the reference included
proc irnmc::supply {choices} {
    set currents [dict get $choices currents]
    set k [dict get $choices k]
    return [expr {[dict get $currents reference] + (1 + $k) * [dict get $currents tail] / 2.0 \
        + 2 * [dict get $currents second] + [dict get $currents pbias] + [dict get $currents pcas] \
        + [dict get $currents ncas] + [dict get $currents output]}]
}

# Specification ---------------------------------------------------------

# Corners and rows of a limits file; only the forms that file uses are read
proc irnmc::read_limits {path} {
    if {![file isfile $path]} {
        error "limits: no file $path"
    }
    set corners {}
    set specs {}
    set block {}
    set current {}
    set number 0
    foreach line [concat [split [read_file $path] \n] {[[end]]}] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next]} {
            if {$block eq "corner"} {
                lappend corners $current
            } elseif {$block eq "spec"} {
                lappend specs $current
            }
            set block $next
            set current {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "limits: $path line $number: can't read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap item [split $items ,] {string trim [string trim $item] \"}]
        } elseif {$value in {true false}} {
            set value [expr {$value eq "true"}]
        } elseif {![string is double -strict $value]} {
            error "limits: $path line $number: '$value' is neither a string, a list, a flag nor a number"
        }
        dict set current $key $value
    }
    if {[llength $corners] == 0 || [llength $specs] == 0} {
        error "limits: $path holds no corner or no spec"
    }
    return [dict create corners $corners specs $specs]
}

# Binding limits that the sizing predicts: row -> {figure sense bound}
proc irnmc::binding {limits} {
    return [rules $limits {dc_gain gain min unity_gain_frequency crossing_mhz min phase_margin margin min
        supply_current supply_ua max input_offset offset_mv max} 0]
}

# Stretch limits that the sizing predicts: row -> {figure sense bound}
proc irnmc::stretch {limits} {
    return [rules $limits {slew_rate sr_vus min} 1]
}

# Rows of the limits as {figure sense bound}, each marked stretch or not as asked
proc irnmc::rules {limits wanted stretch} {
    set result {}
    foreach {row figure sense} $wanted {
        set found 0
        foreach spec [dict get $limits specs] {
            if {[dict get $spec name] ne $row} {
                continue
            }
            set marked [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
            if {$marked != $stretch} {
                error "limits: row $row is [expr {$marked ? {} : {not }}]marked stretch"
            }
            if {![dict exists $spec $sense]} {
                error "limits: row $row has no $sense"
            }
            dict set result $row [list $figure $sense [dict get $spec $sense]]
            set found 1
        }
        if {!$found} {
            error "limits: no row $row"
        }
    }
    return $result
}

# Rows of one corner's figures past their bounds: {row value bound} each
proc irnmc::judge_rows {figures rules} {
    set misses {}
    dict for {row rule} $rules {
        lassign $rule figure sense bound
        set value [dict get $figures $figure]
        if {($sense eq "min" && $value < $bound) || ($sense eq "max" && $value > $bound)} {
            lappend misses [list $row $value $bound]
        }
    }
    return $misses
}

# Misses of one corner's figures: {row value bound} each. The margin (V)
# applies to both window edges and to every device's headroom.
proc irnmc::judge {figures binding margin} {
    set misses [judge_rows $figures $binding]
    if {[dict get $figures headroom] < $margin} {
        lappend misses [list headroom_[dict get $figures headroom_device] [dict get $figures headroom] $margin]
    }
    set cm [dict get $figures cm]
    set low [expr {[dict get $figures cm_low] + $margin}]
    set high [expr {[dict get $figures cm_high] - $margin}]
    if {$cm < $low} {
        lappend misses [list window_low $cm $low]
    }
    if {$cm > $high} {
        lappend misses [list window_high $cm $high]
    }
    if {[dict get $figures step_low] < $low} {
        lappend misses [list step_low [dict get $figures step_low] $low]
    }
    if {[dict get $figures step_high] > $high} {
        lappend misses [list step_high [dict get $figures step_high] $high]
    }
    return $misses
}

# Worst corner of one figure: {corner value}, least for min, greatest for max
proc irnmc::worst {results figure sense} {
    set best {}
    foreach {corner figures} $results {
        set value [dict get $figures $figure]
        if {$best eq {} || ($sense eq "min" && $value < [lindex $best 1]) || ($sense eq "max" && $value > [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    return $best
}

# Table of one corner's process and temperature
proc irnmc::corner_table {sizes corner} {
    set temp [expr {int([dict get $corner temp])}]
    return [read_table [table_path [dict get $sizes tables] [dict get $corner process] $temp]]
}

# Figures of one corner from the sizes and its table
proc irnmc::predict_corner {sizes corner table mismatch mim} {
    set vdd [dict get $corner vdd]
    set level [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    set unit [lindex [dict get $mim $level] 2]
    set caps [dict create cm1 [expr {[dict get $sizes caps units1] * $unit}] \
        cm2 [expr {[dict get $sizes caps units2] * $unit}]]
    set devices [dict get $sizes devices]
    set k [dict get $sizes k]
    set op [operating $devices $table]
    set elements [loop_elements $op $caps [dict get $sizes wiring] [dict get $sizes load]]
    set loop [loop_figures $elements]
    lassign [window $op $vdd] low high
    set cm [expr {[dict get $sizes bench_cm] * $vdd}]
    set headroom [headroom $op $vdd $cm]
    set systematic [systematic $devices $op]
    set mismatch_part [offset $devices $op $mismatch $k]

    # Follower step: Cm1 at its cap corner with its wiring allowance
    set centre [expr {[dict get $sizes slew_cm] * $vdd}]
    set step [dict get $sizes slew_step]
    set cm1 [expr {[dict get $caps cm1] + [dict get $sizes wiring cm1]}]
    if {[dict get $loop crossing] > 0} {
        set slew [slew $k [dict get $sizes currents tail] $cm1 [dict get $loop crossing] $step]
    } else {
        set slew [dict create limit [expr {$k * [dict get $sizes currents tail] / $cm1}] slope 0.0]
    }
    set least {}
    dict for {name value} $headroom {
        if {$least eq {} || $value < [lindex $least 1]} {
            set least [list $name $value]
        }
    }
    return [dict create gain [dict get $loop gain] crossing_mhz [expr {[dict get $loop crossing] / 1e6}] \
        headroom [lindex $least 1] headroom_device [lindex $least 0] \
        margin [dict get $loop margin] crossings [dict get $loop crossings] \
        supply_ua [expr {[dict get $sizes supply] * 1e6}] \
        offset_mv [expr {(abs($systematic) + $mismatch_part) * 1e3}] \
        systematic_mv [expr {$systematic * 1e3}] mismatch_mv [expr {$mismatch_part * 1e3}] \
        offset_shares [offset_shares $devices $op $mismatch $k] \
        cm_low $low cm_high $high cm $cm \
        step_low [expr {$centre - $step / 2.0}] step_high [expr {$centre + $step / 2.0}] \
        step_bottom [expr {$centre - $step / 2.0 - $low}] step_top [expr {$high - $centre - $step / 2.0}] \
        sr_limit_vus [expr {[dict get $slew limit] / 1e6}] sr_vus [expr {[dict get $slew slope] / 1e6}] \
        cm1 [dict get $caps cm1] cm2 [dict get $caps cm2] elements $elements]
}
