# Split pair offset, read twice

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root

# Check a figure against a value within a tolerance, uV
proc near {label value expected tolerance} {
    if {$value eq {}} {
        return
    }
    test::check $label [expr {abs($value - $expected) <= $tolerance}] \
        "read $value uV, expected $expected uV within $tolerance uV"
}

# The bench on the extracted pairs, against the servo on their schematics
puts "pair: bench on the extracted pairs at tt"
lassign [test::run signoff sim signoff/primitives.toml pair --corner tt] status output
test::check "bench status" [expr {$status == 0}] "exit status $status: [string range $output end-400 end]"
set bench [test::figures $output pair]
puts "pair: servo on the schematics at tt"
lassign [test::run signoff sim tests/cases/pair_check.toml servo --schematic --corner tt] status output
test::check "servo status" [expr {$status == 0}] "exit status $status: [string range $output end-400 end]"
set servo [test::figures $output servo]
foreach size {small medium large} {
    set read [test::figure $bench offset_${size}_uv "bench $size read"]
    set second [test::figure $servo servo_${size}_uv "servo $size read"]
    if {$read ne {} && $second ne {}} {
        puts "pair: $size bench $read uV, servo $second uV"
        near "offset_$size against the servo" $read $second 50
    }
}

# Skewed pairs: a source of +0.61 mV in series with the inp gates, so each
# side balances at v(inp) - v(inn) = -610 uV, off the sweep's 20 uV grid
set skew 0.61
set expected -610.0
set folder [test::scratch pair_skew]
foreach size {small medium large} {
    set cell pair_$size
    set netlist build/spice/$cell.spice
    if {![file isfile $netlist]} {
        test::check "$size skew written" 0 "no $netlist; run make first"
        continue
    }
    set text [test::slurp $netlist]
    set count [regsub -line "^\\.subckt $cell " $text ".subckt ${cell}_core " text]
    test::check "$size skew written" [expr {$count == 1}] "found $count subcircuit lines for $cell"
    append text "\n.subckt $cell inp inn dap dan dbp dbn tail body\n"
    append text "Vskew skewed inp ${skew}m\n"
    append text "Xcore skewed inn dap dan dbp dbn tail body ${cell}_core\n.ends\n"
    set channel [open [file join $folder $cell.spice] w]
    puts -nonewline $channel $text
    close $channel
}
set config [file join $folder pair_skew.toml]
set text [test::slurp tests/cases/pair_check.toml]
set count [regsub {schematic = "[^"]*"} $text "schematic = \"$folder/{cell}.spice\"" text]
test::check "skew configuration written" [expr {$count == 1}] "found $count schematic lines"
set channel [open $config w]
puts -nonewline $channel $text
close $channel

puts "pair: bench and servo on the skewed schematics at tt"
foreach {bench name} {pair offset servo servo} {
    lassign [test::run signoff sim $config $bench --schematic --corner tt] status output
    set values [test::figures $output $bench]
    foreach size {small medium large} {
        set read [test::figure $values ${name}_${size}_uv "skewed $bench $size read"]
        if {$read ne {}} {
            puts "pair: skewed $size, $bench reads $read uV"
        }
        near "skewed $bench $size at the hand value" $read $expected 5
    }
}
file delete -force $folder
test::summary
