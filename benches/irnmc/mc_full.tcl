# IRNMC Monte Carlo report

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root design irnmc sizing.tcl]
source [file join $root benches studies rst_table.tcl]

namespace eval mc {
    # Log lines on which signoff voids a run. The dynamic gmin warning is
    # left out because signoff keeps those runs.
    variable void_patterns {
        {^\s*error\y}
        {^\s*warning from checkvalid}
        {simulation\(s\) aborted}
    }

    # Figures of each bench, and the binding row of each yield figure
    variable figures {offset {vos_mv} yield {pass gain_db ugf_mhz pm_deg idd_ua vos_mv}}
    variable binding {gain_db dc_gain ugf_mhz unity_gain_frequency pm_deg phase_margin
        idd_ua supply_current vos_mv input_offset}
    variable options {--samples --corner -j --out}
}

# Finite decimal number, as ngspice prints it
proc mc::number {value} {
    return [expr {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
        && ![catch {expr {abs(double($value)) < Inf}} finite] && $finite}]
}

# Benches, config and options of a signoff sim command line
proc mc::parse_command {words} {
    variable options
    if {[lrange $words 0 1] ne {signoff sim} || [llength $words] < 3} {
        error "not a signoff sim command: '[join $words]'"
    }
    set run [dict create config [lindex $words 2] benches {} corner {} schematic 0]
    set rest [lrange $words 3 end]
    while {[llength $rest] && [string index [lindex $rest 0] 0] ne "-"} {
        dict lappend run benches [lindex $rest 0]
        set rest [lrange $rest 1 end]
    }
    while {[llength $rest]} {
        set rest [lassign $rest option]
        if {$option eq "--schematic"} {
            dict set run schematic 1
        } elseif {$option in $options && [llength $rest]} {
            set rest [lassign $rest value]
            dict set run [string trimleft $option -] $value
        } else {
            error "the reader does not know option '$option' of '[join $words]'"
        }
    }
    if {[lsort [dict get $run benches]] ne {offset yield}} {
        error "the command runs '[dict get $run benches]', not the benches offset and yield"
    }
    foreach option {samples out} {
        if {![dict exists $run $option]} {
            error "the command has no --$option"
        }
    }
    set samples [dict get $run samples]
    if {![string is integer -strict $samples] || $samples < 2} {
        error "--samples $samples: a Monte Carlo run needs two samples or more"
    }
    dict set run corners [expr {[dict get $run corner] eq {} ? {} : [split [dict get $run corner] ,]}]
    return $run
}

# Limits file that a configuration includes
proc mc::limits_path {config} {
    if {![file isfile $config]} {
        error "no configuration $config"
    }
    if {![regexp -line {^include\s*=\s*"([^"]+)"\s*$} [irnmc::read_file $config] -> path]} {
        error "$config includes no limits file"
    }
    return $path
}

# The one row whose figure a bench prints
proc mc::bench_row {limits bench} {
    set found {}
    foreach spec [dict get $limits specs] {
        if {[string match $bench.* [dict get $spec figure]]} {
            lappend found $spec
        }
    }
    if {[llength $found] != 1} {
        error "limits: [llength $found] rows hold a figure of $bench, one expected"
    }
    return [lindex $found 0]
}

# Runs failed by bench and corner, runs without a value by row, and the
# spec folder, from signoff's output
proc mc::read_output {path} {
    if {![file isfile $path]} {
        error "no signoff output $path"
    }
    set result [dict create benches {} rows {} spec {}]
    set number 0
    foreach line [split [irnmc::read_file $path] \n] {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {[regexp {^(\w+) (\w+) mismatch: (.*)$} $line -> bench corner rest]} {
            if {[regexp {^(\d+) of (\d+) runs failed: } $rest -> failed runs]} {
                set counts [list $failed $runs]
            } elseif {[regexp {^\w+=\S} $rest] || $rest eq "no line 'name = number' was printed"} {
                set counts {0 {}}
            } else {
                error "$path line $number: can't read '$line'"
            }
            if {[dict exists $result benches $bench $corner]} {
                error "$path line $number: a second line for $bench at $corner"
            }
            dict set result benches $bench $corner $counts
        } elseif {[regexp {^row (\w+), (.*)$} $line -> row rest]} {
            if {[regexp {^not measured: (\d+) of (\d+) runs gave no value: } $rest -> empty runs]} {
                set counts [list $empty $runs]
            } elseif {[regexp {^(met|missed) on the \w+: } $rest]} {
                set counts {0 {}}
            } else {
                error "$path line $number: can't read '$line'"
            }
            if {[dict exists $result rows $row]} {
                error "$path line $number: a second line for row $row"
            }
            dict set result rows $row $counts
        } elseif {[regexp {^Not a sign-off\..*; runs in (\S+)$} $line -> spec]} {
            dict set result spec $spec
        } else {
            error "$path line $number: can't read '$line'"
        }
    }
    if {[dict get $result spec] eq {}} {
        error "$path has no closing line, so the run did not finish"
    }
    return $result
}

# Seed, figures and void reason of one sample folder
proc mc::read_sample {folder bench} {
    variable void_patterns
    variable figures
    foreach file {run.sp run.log} {
        if {![file isfile [file join $folder $file]]} {
            error "no $file in $folder"
        }
    }
    # Further options, such as the solver, may follow the seed on its line
    if {![regexp -nocase -line {^\.option\s+seed\s*=\s*(\d+)(?:\s+[a-z]\S*)*\s*$} [irnmc::read_file [file join $folder run.sp]] -> seed]} {
        error "no seed in $folder/run.sp"
    }

    # Read figures and error lines
    set log [file join $folder run.log]
    set names [dict get $figures $bench]
    set values {}
    set reason {}
    set number 0
    foreach line [split [irnmc::read_file $log] \n] {
        incr number
        foreach pattern $void_patterns {
            if {$reason eq {} && [regexp -nocase $pattern $line]} {
                set reason [string trim $line]
            }
        }
        if {![regexp {^(?:\w+\.)?(\w+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {![number $value]} {
            error "$log line $number: can't read '$line'"
        }
        if {[dict exists $values $name]} {
            error "$log line $number: $name printed twice"
        }
        dict set values $name $value
    }

    # Void a run without its figure
    set sample [dict create seed $seed figures $values error $reason]
    set first [lindex $names 0]
    if {$reason eq {} && ![dict exists $values $first]} {
        set reason "no $first printed"
    }
    dict set sample void $reason
    if {$reason ne {}} {
        return $sample
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$log prints $first but no $name"
        }
    }
    if {$bench eq "yield" && [dict get $values pass] != 0 && [dict get $values pass] != 1} {
        error "$log: pass = [dict get $values pass], neither 0 nor 1"
    }
    return $sample
}

# Samples 1..N of one bench at one corner
proc mc::read_corner {spec bench corner samples} {
    set folders [glob -nocomplain -type d -directory [file join $spec $bench] ${corner}_sample_*]
    set result {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder [file join $spec $bench ${corner}_sample_$sample]
        if {![file isdirectory $folder]} {
            error "no folder $folder"
        }
        lappend result [read_sample $folder $bench]
    }
    if {[llength $folders] != $samples} {
        error "[file join $spec $bench] holds [llength $folders] samples at $corner, $samples expected"
    }
    return $result
}

# Relative margin of one figure over its row's bounds
proc mc::margin {spec value} {
    set margin Inf
    foreach {sense sign} {min 1 max -1} {
        if {![dict exists $spec $sense]} {
            continue
        }
        set bound [dict get $spec $sense]
        if {$bound == 0} {
            error "row [dict get $spec name] has a zero bound, so no relative margin"
        }
        set margin [expr {min($margin, $sign * ($value - $bound) / abs($bound))}]
    }
    return $margin
}

# Offset statistics of one corner's samples
proc mc::offset_stats {samples spec} {
    set values {}
    set failing 0
    set worst {}
    set sample 0
    foreach entry $samples {
        incr sample
        if {[dict get $entry void] ne {}} {
            incr failing
            continue
        }
        set value [dict get $entry figures vos_mv]
        lappend values $value
        if {[margin $spec $value] < 0} {
            incr failing
        }
        if {$worst eq {} || abs($value) > abs([lindex $worst 2])} {
            set worst [list $sample [dict get $entry seed] $value]
        }
    }
    set stats [dict create measured [llength $values] failing $failing worst $worst]
    if {[llength $values] < 2} {
        return $stats
    }
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }

    # Sample sigma, N - 1, as in signoff's 3sigma statistic
    set sigma [expr {sqrt($squares / ($n - 1))}]
    dict set stats mean $mean
    dict set stats sigma $sigma
    dict set stats low [expr {$mean - 3 * $sigma}]
    dict set stats high [expr {$mean + 3 * $sigma}]
    return $stats
}

# Yield of one corner's samples, and the sample of least margin
proc mc::yield_stats {samples rows corner} {
    variable binding
    set passed 0
    set worst {}
    set sample 0
    foreach entry $samples {
        incr sample
        if {[dict get $entry void] ne {}} {
            continue
        }
        set least {}
        foreach {figure row} $binding {
            set margin [margin [dict get $rows $row] [dict get $entry figures $figure]]
            if {$least eq {} || $margin < [lindex $least 0]} {
                set least [list $margin $row]
            }
        }

        # Hold the deck's verdict to the limits, so neither has drifted
        set pass [expr {[dict get $entry figures pass] == 1}]
        if {$pass != ([lindex $least 0] >= 0)} {
            error [format "yield %s sample %d prints pass = %d, but its figures give a margin of %.4g on %s" \
                $corner $sample $pass [lindex $least 0] [lindex $least 1]]
        }
        incr passed $pass
        if {$worst eq {} || [lindex $least 0] < [lindex $worst 2]} {
            set worst [list $sample [dict get $entry seed] {*}$least]
        }
    }
    return [dict create passed $passed yield [expr {double($passed) / [llength $samples]}] worst $worst]
}

# One corner's result as a progress line
proc mc::summary {bench corner stats samples} {
    if {$bench eq "offset"} {
        set line [format "mc_full: offset %s: %d failing of %d" $corner [dict get $stats failing] $samples]
        if {[dict exists $stats sigma]} {
            append line [format ", mean %.6g mV, sigma %.6g mV, 3sigma %.6g to %.6g mV" \
                [dict get $stats mean] [dict get $stats sigma] [dict get $stats low] [dict get $stats high]]
        }
    } else {
        set line [format "mc_full: yield %s: %d of %d passed, yield %.6g" \
            $corner [dict get $stats passed] $samples [dict get $stats yield]]
    }
    set worst [dict get $stats worst]
    if {$worst eq {}} {
        append line ", no sample measured"
    } elseif {$bench eq "offset"} {
        append line [format ", worst sample %d (seed %d) %.6g mV" {*}$worst]
    } else {
        append line [format ", worst sample %d (seed %d) margin %.6g on %s" {*}$worst]
    }
    return $line
}

# Every sample of the run, its voided count held to signoff's
proc mc::read_run {run benches rows output printed} {
    set samples [dict get $run samples]
    set spec [file normalize [file join [dict get $run out] spec]]
    if {[file normalize [dict get $printed spec]] ne $spec} {
        error "$output tells of runs in [dict get $printed spec], not $spec"
    }
    dict for {bench corners} [dict get $printed benches] {
        if {![dict exists $benches $bench]} {
            error "$output holds bench $bench, which the command does not run"
        }
        foreach corner [dict keys $corners] {
            if {$corner ni [dict get $benches $bench corners]} {
                error "$output holds $bench at $corner, which the command does not name"
            }
        }
    }

    set results {}
    set voided {}
    set seeds {}
    dict for {bench entry} $benches {
        set empty 0
        foreach corner [dict get $entry corners] {
            puts "mc_full: reading $bench at $corner, $samples samples"
            if {![dict exists $printed benches $bench $corner]} {
                error "$output has no line for $bench at $corner"
            }
            set read [read_corner $spec $bench $corner $samples]
            lappend seeds {*}[lmap sample $read {dict get $sample seed}]

            # Runs with an error line against signoff's failed runs
            lassign [dict get $printed benches $bench $corner] failed runs
            set errors [llength [lsearch -all -not -exact [lmap sample $read {dict get $sample error}] {}]]
            if {$failed != $errors || ($runs ne {} && $runs != $samples)} {
                error "$bench $corner: signoff counts $failed of [expr {$runs eq {} ? $samples : $runs}] runs failed,\
                    the logs show $errors of $samples with an error line"
            }

            # Name each voided sample
            set sample 0
            foreach item $read {
                incr sample
                set reason [dict get $item void]
                if {$reason ne {}} {
                    set seed [dict get $item seed]
                    puts "mc_full: voided $bench $corner sample $sample (seed $seed): $reason"
                    lappend voided [list $bench $corner $sample $seed $reason]
                    incr empty
                }
            }

            if {$bench eq "offset"} {
                set stats [offset_stats $read [dict get $entry spec]]
            } else {
                set stats [yield_stats $read $rows $corner]
            }
            puts [summary $bench $corner $stats $samples]
            dict set results $bench $corner $stats
        }

        # Voided runs against signoff's runs without a value, over every corner
        set row [dict get $entry row]
        set total [expr {$samples * [llength [dict get $entry corners]]}]
        if {![dict exists $printed rows $row]} {
            error "$output has no line for row $row"
        }
        lassign [dict get $printed rows $row] counted runs
        if {$counted != $empty || ($runs ne {} && $runs != $total)} {
            error "row $row: signoff counts $counted of [expr {$runs eq {} ? $total : $runs}] runs without a value,\
                the logs show $empty of $total voided"
        }
    }
    return [dict create results $results voided $voided seeds [lsort -integer -unique $seeds]]
}

# Number in mV for the tables
proc mc::mv {stats key} {
    if {![dict exists $stats $key]} {
        return none
    }
    return [format %.2f [dict get $stats $key]]
}

# Worst sample and seed for the tables
proc mc::worst_name {worst} {
    if {$worst eq {}} {
        return none
    }
    return "[lindex $worst 0] (seed [lindex $worst 1])"
}

# Corner name for a table, marked when the row does not name it
proc mc::corner_name {benches bench corner} {
    if {$corner in [dict get $benches $bench spec corners]} {
        return $corner
    }
    return "$corner (outside the row)"
}

# Items of a list in words
proc mc::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Bounds of a row in words
proc mc::bounds {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set words {}
    foreach {sense word} {min "at least" max "at most"} {
        if {[dict exists $spec $sense]} {
            lappend words "$word [format %g [dict get $spec $sense]]$unit"
        }
    }
    return [join $words " and "]
}

# Lines of the report
proc mc::report {run command commit finished benches read} {
    variable binding
    set samples [dict get $run samples]
    set results [dict get $read results]
    set seeds [dict get $read seeds]
    set offset [dict get $benches offset]
    set yield [dict get $benches yield]
    if {[dict get $run corners] ne {}} {
        set where "every bench at [words [dict get $run corners]]"
    } else {
        set where "each bench at the corners of its row"
    }

    # Offset table
    set offset_table [list [list Corner "Mean (mV)" "Sigma (mV)" "Mean - 3 sigma (mV)" "Mean + 3 sigma (mV)" \
        Failing "Worst sample" "Worst (mV)"]]
    dict for {corner stats} [dict get $results offset] {
        set worst [dict get $stats worst]
        lappend offset_table [list [corner_name $benches offset $corner] [mv $stats mean] [mv $stats sigma] \
            [mv $stats low] [mv $stats high] "[dict get $stats failing] of $samples" [worst_name $worst] \
            [expr {$worst eq {} ? "none" : [format %.2f [lindex $worst 2]]}]]
    }

    # Yield table
    set yield_table [list [list Corner Passed Yield "Worst sample" "Least margin" "Set by"]]
    dict for {corner stats} [dict get $results yield] {
        set worst [dict get $stats worst]
        lappend yield_table [list [corner_name $benches yield $corner] "[dict get $stats passed] of $samples" \
            [format %.3f [dict get $stats yield]] [worst_name $worst] \
            [expr {$worst eq {} ? "none" : [format %.1f%% [expr {100 * [lindex $worst 2]}]]}] \
            [expr {$worst eq {} ? "none" : [lindex $worst 3]}]]
    }

    set text [list ".. Generated by benches/irnmc/mc_full.tcl from the run below; do not edit." "" \
        "Monte Carlo run of the amplifier" \
        "================================" "" \
        "This is the mismatch Monte Carlo run of the amplifier's schematic, made with\
``$command`` on commit $commit.\
It ran $samples samples (seeds [lindex $seeds 0] to [lindex $seeds end], read from each run's deck)\
of $where, and finished on $finished." "" \
        "Input offset" "------------" "" \
        "The offset bench (``benches/irnmc/offset.sp``) is held to row [dict get $offset row],\
which bounds the mean minus and plus three sigma to [bounds [dict get $offset spec]].\
Sigma is the sample standard deviation (N - 1 in the denominator), as in signoff's 3sigma statistic,\
and the statistics are taken over the samples that were not voided.\
A sample fails when its offset lies outside the row's bounds or its run was voided,\
and the worst sample is the one of greatest magnitude." "" \
        {*}[rst_table $offset_table] "" \
        "Yield at 1.62 V" "---------------" "" \
        "The yield bench (``benches/irnmc/yield.sp``) is held to row [dict get $yield row],\
which asks for a share of passing samples of [bounds [dict get $yield spec]].\
A sample passes when it prints pass = 1 and its run was not voided.\
The worst sample is the measured one of least relative margin over the binding rows\
[words [dict values $binding]], and the last column names the row that sets it.\
A margin is the distance of a figure from its bound as a share of the bound." "" \
        {*}[rst_table $yield_table] ""]

    # Corners that signoff ran outside a row
    dict for {bench entry} $benches {
        set outside [lmap corner [dict get $entry corners] {
            if {$corner in [dict get $entry spec corners]} continue
            set corner
        }]
        if {$outside ne {}} {
            lappend text "Signoff runs every bench at each corner that the command names,\
so $bench also ran at [words $outside], which row [dict get $entry row] does not name." ""
        }
    }

    lappend text "Voided runs" "-----------" ""
    if {[dict get $read voided] eq {}} {
        lappend text "No run was voided."
    } else {
        lappend text "Each run below was voided, by an ngspice error line or a missing figure,\
and counts as a failing sample." ""
        foreach item [dict get $read voided] {
            lassign $item bench corner sample seed reason
            lappend text "- $bench at $corner, sample $sample (seed $seed): ``$reason``"
        }
    }
    return $text
}

proc mc::main {argv} {
    if {[llength $argv] < 6} {
        error "usage: tclsh benches/irnmc/mc_full.tcl SIM_TXT OUT_RST COMMIT signoff sim CONFIG BENCH... OPTIONS"
    }
    set argv [lassign $argv output report commit]
    if {![regexp {^\S+$} $commit]} {
        error "'$commit' is no commit name"
    }
    set output [file normalize $output]
    set report [file normalize $report]
    cd $::root
    set run [parse_command $argv]

    # Rows and corners of each bench
    set limits [irnmc::read_limits [limits_path [dict get $run config]]]
    set known [lmap corner [dict get $limits corners] {dict get $corner name}]
    foreach corner [dict get $run corners] {
        if {$corner ni $known} {
            error "the command names corner $corner, which the limits do not hold"
        }
    }
    set rows {}
    foreach spec [dict get $limits specs] {
        dict set rows [dict get $spec name] $spec
    }
    foreach row [dict values $::mc::binding] {
        if {![dict exists $rows $row]} {
            error "limits: no row $row"
        }
    }
    set benches {}
    foreach bench {offset yield} {
        set spec [bench_row $limits $bench]
        set corners [dict get $run corners]
        if {$corners eq {}} {
            set corners [dict get $spec corners]
        }
        dict set benches $bench [dict create row [dict get $spec name] spec $spec corners $corners]
    }

    # Read the run
    puts "mc_full: reading $output"
    set printed [read_output $output]
    set read [read_run $run $benches $rows $output $printed]

    # Name the run and write the report
    set finished [clock format [file mtime $output] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set text [report $run [join $argv] $commit $finished $benches $read]
    irnmc::write_file $report [join $text \n]\n
    puts "mc_full: [llength [dict get $read voided]] voided runs, report written to $report"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mc::main $argv} message]} {
        puts stderr "mc_full: $message"
        exit 1
    }
}
