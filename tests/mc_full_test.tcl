# Monte Carlo report reader

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
package require csv

set work [test::scratch mc_full]
set cases tests/cases/mc_full
set reader benches/irnmc/mc_full.tcl
set commit [exec git describe --always --dirty]

# Write one file, making its folder
proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Turn a case file into a run folder and signoff's output under folder,
# returning the signoff command line that the case stands for
proc plant {case folder} {
    set run [file join $folder run]
    set command {}
    set output {}
    set number 0
    foreach line [split [test::slurp $case] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set rest [lassign $line kind]
        switch -- $kind {
            command {
                set command [concat $rest --out $run]
            }
            run {
                set items [lassign $rest bench corner sample]
                set sp "* run at $corner\n"
                set log "\nNote: Compatibility modes selected: hs a\n\nCircuit: * run at $corner\n\n"
                append log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nNo. of Data Rows : 1\n"
                foreach item $items {
                    if {[regexp {^seed=(\S+?)(?:,(\S+))?$} $item -> seed option]} {
                        append sp ".option seed=$seed $option\n"
                    } elseif {[regexp {^([\w.]+)=(\S+)$} $item -> name value]} {
                        append log "$name = $value\n"
                    } else {
                        append log "$item\n"
                    }
                }
                append log "Note: Simulation executed from .control section \n"
                set where [file join $run spec $bench ${corner}_sample_$sample]
                write [file join $where run.sp] "$sp.end\n"
                write [file join $where run.log] $log
            }
            stdout {
                append output [string map [list @RUN@ [file normalize $run]] [lindex $rest 0]]\n
            }
            default {
                error "$case line $number: can't read '$line'"
            }
        }
    }
    if {$output ne {}} {
        write [file join $folder sim.txt] $output
    }
    return $command
}

# Plant one case and run the reader on it: {status output report}
proc read_case {name} {
    set folder [file join $::work $name]
    set command [plant [file join $::cases $name.txt] $folder]
    set report [file join $folder report.rst]
    lassign [test::run tclsh $::reader [file join $folder sim.txt] $report $::commit {*}$command] status output
    return [list $status $output $report]
}

# Reader's figures of one offset corner
proc offset_line {output corner} {
    set number {(-?[0-9.e+-]+)}
    if {![regexp -line "^mc_full: offset $corner: (\\d+) failing of (\\d+)(?:, mean $number mV, sigma $number mV,\
            3sigma $number to $number mV)?, worst sample (\\d+) \\(seed (\\d+)\\) $number mV\$" $output \
            -> failing samples mean sigma low high sample seed worst]} {
        return {}
    }
    return [dict create failing $failing mean $mean sigma $sigma low $low high $high sample $sample seed $seed worst $worst]
}

# Reader's figures of one yield corner
proc yield_line {output corner} {
    if {![regexp -line "^mc_full: yield $corner: (\\d+) of (\\d+) passed, yield (\\S+),\
            worst sample (\\d+) \\(seed (\\d+)\\) margin (\\S+) on (\\w+)\$" $output \
            -> passed samples yield sample seed margin row]} {
        return {}
    }
    return [dict create passed $passed yield $yield sample $sample seed $seed margin $margin row $row]
}

# Two numbers agree to a relative tolerance, with 1 as the least scale
proc near {value wanted tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $wanted) <= $tolerance * max(abs($wanted), 1.0)}]
}

# Check each named figure of a reader line against its hand value
proc check_figures {label figures wanted} {
    if {$figures eq {}} {
        test::check "$label read" 0 "no such line from the reader"
        return
    }
    dict for {name value} $wanted {
        set got [dict get $figures $name]
        set ok [expr {[string is double -strict $value] ? [near $got $value 1e-5] : $got eq $value}]
        test::check "$label $name $value" $ok "reader gives $got"
    }
}

# Clean run -------------------------------------------------------------

puts "mc_full: clean run, five samples at tt and tt_1v62_125"
lassign [read_case clean] status output report
test::check "clean run read" [expr {$status == 0 && [file isfile $report]}] $output

# Hand values: tt offsets 1, -2, 0.5, 3, 0 give mean 0.5 and squares 13, so
# sigma = sqrt(13 / 4) = 1.802776 and 3 sigma = 5.408327; tt_1v62_125
# offsets -1.5 to 2.5 by 1 give mean 0.5 and sigma = sqrt(10 / 4) = 1.581139
check_figures "clean offset tt" [offset_line $output tt] \
    {mean 0.5 sigma 1.802776 low -4.908327 high 5.908327 failing 0 sample 4 seed 44 worst 3.0}
check_figures "clean offset tt_1v62_125" [offset_line $output tt_1v62_125] \
    {mean 0.5 sigma 1.581139 low -4.243416 high 5.243416 failing 0 sample 5 seed 55 worst 2.5}

# Sample 3 misses phase_margin at 48 deg, a margin of (48 - 50) / 50
check_figures "clean yield tt_1v62_125" [yield_line $output tt_1v62_125] \
    {passed 4 yield 0.8 sample 3 seed 73 margin -0.04 row phase_margin}
check_figures "clean yield tt" [yield_line $output tt] {passed 5 yield 1}
test::check "clean run voids no sample" [regexp -line {^mc_full: 0 voided runs} $output] $output
if {[file isfile $report]} {
    set text [test::slurp $report]
    test::check "report begins as a generated file" \
        [string match ".. Generated by benches/irnmc/mc_full.tcl*do not edit.\n*" $text] [string range $text 0 200]
    test::check "report names the command" \
        [string match "*``signoff sim signoff/irnmc.toml offset yield --schematic --samples 5*``*" $text]
    test::check "report names the commit $commit" [string match "*on commit $commit.*" $text]
    test::check "report gives seeds 41 to 75" [string match "*seeds 41 to 75*" $text]
    test::check "report marks yield at tt outside its row" [string match "*- tt (outside the row)*" $text]
    test::check "report says no run was voided" [string match "*No run was voided.*" $text]
}

# Voided samples --------------------------------------------------------

puts "mc_full: voided samples"
lassign [read_case voided] status output report
test::check "voided run read" [expr {$status == 0 && [file isfile $report]}] $output

# Offsets 1 and 3 remain: mean 2, sigma sqrt(2) = 1.414214
check_figures "voided offset" [offset_line $output tt_1v62_125] \
    {failing 2 mean 2.0 sigma 1.414214 low -2.242641 high 6.242641 sample 4 seed 84 worst 3.0}
check_figures "voided yield" [yield_line $output tt_1v62_125] \
    {passed 3 yield 0.75 sample 2 seed 92 margin 0.12 row phase_margin}
foreach {bench sample seed} {offset 2 82 offset 3 83 yield 4 94} {
    test::check "voided $bench sample $sample named on stdout" \
        [regexp -line "^mc_full: voided $bench tt_1v62_125 sample $sample \\(seed $seed\\): " $output] $output
    test::check "voided $bench sample $sample named in the report" \
        [expr {[file isfile $report] && [string match "*- $bench at tt_1v62_125, sample $sample (seed $seed): *" \
            [test::slurp $report]]}]
}

# Worst sample in both orders -------------------------------------------

puts "mc_full: worst sample first and last"
lassign [read_case worst] status output report
test::check "worst run read" [expr {$status == 0}] $output
check_figures "worst first offset" [offset_line $output tt_1v62_125] {sample 1 seed 101 worst -4.0}
check_figures "worst last offset" [offset_line $output ss_1v62_125] {sample 3 seed 113 worst 4.0}

# Supply current 340 uA against 350 uA, and offset 7.9 mV against 8 mV
check_figures "worst first yield" [yield_line $output tt_1v62_125] \
    {sample 1 seed 121 margin 0.0285714 row supply_current}
check_figures "worst last yield" [yield_line $output ss_1v62_125] \
    {sample 3 seed 133 margin 0.0125 row input_offset}

# Offsets at the limit ----------------------------------------------------

puts "mc_full: offsets of 8.001 and 7.999 mV"
lassign [read_case edge] status output report
test::check "edge run read" [expr {$status == 0}] $output
check_figures "edge offset" [offset_line $output tt_1v62_125] {failing 2}
check_figures "edge yield" [yield_line $output tt_1v62_125] {passed 2}

# Runs that stop the reader ---------------------------------------------

puts "mc_full: runs that the reader refuses"
lassign [read_case small] status output report
test::check "small run, the base of the refused ones, is read" [expr {$status == 0}] $output
foreach {name message} {
    missing_corner {no folder *tt_sample_1}
    missing_sample {no folder *tt_1v62_125_sample_2}
    garbled_figure {*can't read 'vos_mv = 7.5e-0l'}
    garbled_output {*can't read 'offset tt_1v62_125 mismatch: vos_mv -1.25*}
    no_output {no signoff output *sim.txt}
    count_disagrees {offset tt_1v62_125: signoff counts 1 of 3 runs failed, the logs show 0 *}
} {
    lassign [read_case $name] status output report
    test::check "$name stops the reader" [expr {$status == 1}] "status $status: $output"
    test::check "$name writes no report" [expr {![file exists $report]}]
    test::check "$name gives its reason" [string match "*mc_full: $message*" $output] $output
}

# Seed lines with the solver after the seed, and with a garbled seed
puts "mc_full: the seed line with more options"
lassign [read_case solver] status output report
test::check "seed line with the solver read" [expr {$status == 0}] $output
check_figures "seed line with the solver gives the seed" [offset_line $output tt_1v62_125] {sample 3 seed 3 worst 2.0}
lassign [read_case garbled_seed] status output report
test::check "garbled seed stops the reader" [expr {$status == 1 && [string match "*mc_full: no seed in*" $output]}] $output

# Second computation against signoff ------------------------------------

set out build/tests/mc_full
file delete -force $out
file mkdir $out
set command {signoff sim signoff/irnmc.toml offset yield --schematic --samples 5 --corner tt_1v62_125 -j 2}
lappend command --out [file join $out run]
puts "mc_full: [join $command]"
lassign [test::run {*}$command] status printed
test::check "signoff sim runs" [expr {$status == 0}] [string range $printed end-600 end]
write [file join $out sim.txt] $printed\n
lassign [test::run tclsh $reader [file join $out sim.txt] [file join $out report.rst] $commit {*}$command] status output
puts $output
test::check "reader reads signoff's run" [expr {$status == 0}] $output

# Values of the two rows at tt_1v62_125
set values {}
set path [file join $out run spec values.csv]
if {[file isfile $path]} {
    foreach line [lrange [split [string trim [test::slurp $path]] \n] 1 end] {
        lassign [csv::split $line] row where value
        if {[string match "tt_1v62_125, *" $where]} {
            dict lappend values $row $value
        }
    }
}
set offset [offset_line $output tt_1v62_125]
set yield [yield_line $output tt_1v62_125]
if {![dict exists $values input_offset] || [llength [dict get $values input_offset]] != 2 || $offset eq {}} {
    test::check "offset 3 sigma read from both" 0 "values.csv '$values', reader '$offset'"
} else {
    lassign [lsort -real [dict get $values input_offset]] low high
    foreach {name wanted} [list low $low high $high] {
        test::check "reader's offset $name within 0.1% of signoff's $wanted" \
            [expr {abs([dict get $offset $name] / $wanted - 1) < 1e-3}] [dict get $offset $name]
    }
}
if {![dict exists $values yield_1v62] || $yield eq {}} {
    test::check "yield read from both" 0 "values.csv '$values', reader '$yield'"
} else {
    set wanted [dict get $values yield_1v62]
    test::check "reader's yield within 0.1% of signoff's $wanted" \
        [expr {abs([dict get $yield yield] - $wanted) < 1e-3 * abs($wanted)}] [dict get $yield yield]
}

file delete -force $work
test::summary
