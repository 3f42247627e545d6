# IRNMC rows before and after the first-stage level

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source design/irnmc/predict.tcl
source benches/studies/rst_table.tcl
source benches/studies/run_figures.tcl
source benches/irnmc/mc_full.tcl
if {[llength $argv] != 5} {
    puts stderr "usage: tclsh benches/studies/irnmc_core_level.tcl BEFORE_COMMIT BEFORE_FOLDER AFTER_COMMIT AFTER_FOLDER OUT_RST"
    exit 1
}
lassign $argv before_commit before after_commit after out

proc fail {text} {
    puts stderr "irnmc_core_level: $text"
    exit 1
}

# Deterministic figures: bench, name, log, title, unit, format
set figures {
    loop  gain_db      run.log  "Loop gain at 1 mHz"          dB       %.2f
    loop  crossings    run.log  "Loop crossings"              {}       %.0f
    loop  ugf_mhz      run.log  "First crossing"              MHz      %.4f
    loop  pm_deg       run.log  "Least phase margin"          deg      %.3f
    dc    gain_db      run.log  "DC gain"                     dB       %.2f
    dc    idd_ua       run.log  "Supply current"              uA       %.2f
    dc    cm_low_v     run.log  "Input window bottom"         V        %.4f
    dc    cm_high_v    run.log  "Input window top"            V        %.4f
    slew  sr_vus       run.log  "Slew rate, slower edge"      V/us     %.4f
    slew  rise_vus     run.log  "Rising slope"                V/us     %.4f
    slew  fall_vus     run.log  "Falling slope"               V/us     %.4f
    psrr  psrr_10k_db  run.log  "Supply rejection at 10 kHz"  dB       %.2f
    noise vn_1k_nv     run.log  "Input noise at 1 kHz"        nV/rtHz  %.3f
}
set groups {input_a input_b mirror_diode mirror_out cascode sink second output bias dummy}
foreach group $groups {
    lappend figures noise noise_${group}_nv post.log "Noise of group $group" nV/rtHz %.4g
    lappend figures noise devices_$group post.log "Devices in group $group" {} %.0f
}

# Name both commits
set names {}
foreach commit [list $before_commit $after_commit] {
    if {[catch {exec git rev-parse --short --verify $commit^{commit}} short]} {
        fail "$commit is no commit of this repository"
    }
    lappend names $short
}
lassign $names before_name after_name
set run_name "signoff sim signoff/irnmc.toml loop dc slew psrr noise offset yield --schematic -j 4,\
    at commit $before_name (before) and at commit $after_name (after)"
puts "irnmc_core_level: $before_name in $before, $after_name in $after"

set limits [irnmc::read_limits signoff/irnmc.limits.toml]
set corners [lmap corner [dict get $limits corners] {dict get $corner name}]
set specs {}
foreach spec [dict get $limits specs] {
    dict set specs [dict get $spec name] $spec
}

# Read the deterministic figures of both runs
set values {}
foreach {bench name log title unit format} $figures {
    foreach corner $corners {
        foreach side {before after} {
            if {[catch {run_figures [set $side] $bench $corner [list $name] $log} found]} {
                fail $found
            }
            dict set values $bench.$name $corner $side [dict get $found $name]
        }
    }
}
puts "irnmc_core_level: [expr {[llength $figures] / 6}] figures read at [llength $corners] corners"

# Largest difference of each figure
set summary [list {Figure Unit "Largest difference" "Relative" "At corner" "Corners that differ"}]
set tables {}
foreach {bench name log title unit format} $figures {
    set largest 0.0
    set relative 0.0
    set where -
    set differ 0
    set rows [list [list Corner Before After Difference]]
    foreach corner $corners {
        set old [dict get $values $bench.$name $corner before]
        set new [dict get $values $bench.$name $corner after]
        set change [expr {$new - $old}]
        if {$change != 0} {
            incr differ
        }
        if {abs($change) > abs($largest)} {
            set largest $change
            set where $corner
        }
        if {$change != 0} {
            set relative [expr {max($relative, abs($change / $old))}]
        }
        lappend rows [list $corner [format $format $old] [format $format $new] [format %.3g $change]]
    }
    lappend summary [list "``$bench.$name``" [expr {$unit eq {} ? "-" : $unit}] [format %.3g $largest] \
        [format %.2g $relative] $where $differ]
    if {$log eq "run.log"} {
        lappend tables "$title (``$bench.$name``[expr {$unit eq {} ? {} : ", $unit"}])" $rows
    }
    puts [format "irnmc_core_level: %-24s largest difference %.3g at %s, %d corners differ" \
        $bench.$name $largest $where $differ]
}

# Offset statistics at every corner of its row
set offset_spec [dict get $specs input_offset]
set samples [dict get $offset_spec samples]
set error_share [expr {1 / sqrt(2 * ($samples - 1))}]
set offset_rows [list {Corner "Mean before (mV)" "Mean after (mV)" "Sigma before (mV)" "Sigma after (mV)" \
    "3-sigma bounds before (mV)" "3-sigma bounds after (mV)" "Mean change over its error" \
    "Sigma change over its error" "Samples that moved"}]
set largest_z 0.0
set largest_mean_z 0.0
foreach corner [dict get $offset_spec corners] {
    set stats {}
    set draws {}
    foreach side {before after} {
        if {[catch {
            set read [mc::read_corner [file join [set $side] spec] offset $corner $samples]
            foreach sample $read {
                if {[dict get $sample void] ne {}} {
                    error "offset $corner seed [dict get $sample seed] was voided: [dict get $sample void]"
                }
            }
            dict set stats $side [mc::offset_stats $read $offset_spec]
        } message]} {
            fail $message
        }
        dict set draws $side [lmap sample $read {dict get $sample figures vos_mv}]
    }
    set moved 0
    foreach old [dict get $draws before] new [dict get $draws after] {
        if {$old != $new} {
            incr moved
        }
    }

    # Each sigma has the relative error 1/sqrt(2(N-1)) and each mean the
    # error sigma/sqrt(N); the draws are independent, so a change's error is
    # the two in quadrature.
    set old [dict get $stats before sigma]
    set new [dict get $stats after sigma]
    set z [expr {($new - $old) / ($error_share * sqrt($old ** 2 + $new ** 2))}]
    set mean_z [expr {([dict get $stats after mean] - [dict get $stats before mean])
        / sqrt(($old ** 2 + $new ** 2) / $samples)}]
    if {abs($z) > abs($largest_z)} {
        set largest_z $z
    }
    if {abs($mean_z) > abs($largest_mean_z)} {
        set largest_mean_z $mean_z
    }
    set row [list $corner]
    foreach key {mean sigma} {
        foreach side {before after} {
            lappend row [format %.3f [dict get $stats $side $key]]
        }
    }
    foreach side {before after} {
        lappend row "[format %.3f [dict get $stats $side low]] to [format %.3f [dict get $stats $side high]]"
    }
    lappend offset_rows [list {*}$row [format %+.2f $mean_z] [format %+.2f $z] "$moved of $samples"]
}
puts [format "irnmc_core_level: offset at %d corners, largest change of the mean %+.2f and of sigma %+.2f of its error" \
    [expr {[llength $offset_rows] - 1}] $largest_mean_z $largest_z]

# Yield at every corner of its row
set yield_spec [dict get $specs yield_1v62]
set yield_samples [dict get $yield_spec samples]
set yield_rows [list [list Corner "Passes before of $yield_samples" "Passes after of $yield_samples"]]
foreach corner [dict get $yield_spec corners] {
    set row [list $corner]
    foreach side {before after} {
        if {[catch {mc::read_corner [file join [set $side] spec] yield $corner $yield_samples} read]} {
            fail $read
        }
        set passes 0
        foreach sample $read {
            if {[dict get $sample void] eq {} && [dict get $sample figures pass] == 1} {
                incr passes
            }
        }
        lappend row $passes
    }
    lappend yield_rows $row
}
puts "irnmc_core_level: yield at [expr {[llength $yield_rows] - 1}] corners"

# reStructuredText report
set text [list ".. Generated by benches/studies/irnmc_core_level.tcl; do not edit." ".. $run_name" "" \
    "Largest difference of each deterministic figure over the [llength $corners] corners, after less before:" "" \
    {*}[rst_table $summary] ""]
foreach {title rows} $tables {
    lappend text "$title:" "" {*}[rst_table $rows] ""
}
lappend text [format "Offset over %d samples at each corner. The sampling error of sigma is %.0f%% of sigma\
    for %d samples, that of the mean is sigma over %.2f, and each change is given in units of the two errors\
    in quadrature." $samples [expr {100 * $error_share}] $samples [expr {sqrt($samples)}]] "" {*}[rst_table $offset_rows] "" \
    "Yield at 1.62 V:" "" {*}[rst_table $yield_rows]
irnmc::write_file $out [join $text \n]\n
puts "irnmc_core_level: written to $out"
