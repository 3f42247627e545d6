# Composition and wiring allowance readers

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source design/irnmc/allowances.tcl
set cases tests/cases/compose
set top [test::slurp $cases/top.spice]
set cells {first_cell second_cell}

# Compare two capacitances within a femtofarad's thousandth
proc near {a b} {
    return [expr {abs($a - $b) < 1e-18}]
}

puts "compose: clean case"
if {[catch {compose::netlist $top amp $cells $cases/extracted vss {d1 30e-15}} text]} {
    test::check "clean case composes" 0 $text
    set text {}
} else {
    test::check "clean case composes" 1
}
set lines [split $text \n]
test::check "instances kept" [expr {"xfirst d1 inp vdd vss first_cell" in $lines && "xsecond out d1 vss second_cell" in $lines}]
test::check "extracted cell taken as it is" \
    [expr {".subckt second_cell drain gate source" in $lines && [lsearch $lines "Cw0 gate__label1xt0 untied_substrate 4e-15"] >= 0}]
test::check "extra capacitor inside the top cell" \
    [expr {[lsearch $lines "Cextra1 d1 vss 30e-15"] >= 0 && [lsearch $lines "Cextra1 d1 vss 30e-15"] < [lsearch $lines ".ends"]}]
test::check "schematic devices replaced" [expr {[lsearch -glob $lines "XM1 *"] < 0 && [lsearch -glob $lines "X0 *"] >= 0}]

puts "compose: refused cases"
set refusals [list \
    "port order differs" [list $top amp $cells $cases/swapped vss] "*first_cell ports differ*" \
    "cell unknown to the netlist" [list $top amp {first_cell third_cell} $cases/extracted vss] "*no subcircuit third_cell*" \
    "unknown reference net" [list $top amp $cells $cases/extracted gnd] "*gnd is not a port*" \
    "extra capacitor on no net" [list $top amp $cells $cases/extracted vss {d9 1e-15}] "*d9 is no net*" \
    "negative extra capacitor" [list $top amp $cells $cases/extracted vss {d1 -1e-15}] "*not a non-negative*" \
    "garbled extra capacitor" [list $top amp $cells $cases/extracted vss {d1 lots}] "*not a non-negative*" \
    "unknown top cell" [list $top chip $cells $cases/extracted vss] "*no subcircuit chip*"]
foreach {name arguments pattern} $refusals {
    set failed [catch {compose::netlist {*}$arguments} message]
    test::check $name [expr {$failed && [string match $pattern $message]}] $message
}

# Cell that the folder lacks
set partial [test::scratch compose_partial]
file copy $cases/extracted/second_cell.spice $partial
set failed [catch {compose::netlist $top amp $cells $partial vss} message]
test::check "extracted netlist missing" [expr {$failed && [string match "*no extracted netlist*first_cell*" $message]}] $message
file delete -force $partial

# Netlist without its .ends
set failed [catch {compose::blocks ".subckt open a b\nR1 a b 1k\n"} message]
test::check "subcircuit without .ends" [expr {$failed && [string match "*no .ends*" $message]}] $message

puts "allowances: hand sums of the planted netlist"
if {[catch {allowances::read $top amp $cells $cases/extracted} read]} {
    test::check "planted netlist read" 0 $read
    set read {}
}
set hand {
    {d1 ground} 4e-15
    {d1 couple vss} 10e-15
    {d1 couple inp} 5e-15
    {d1 couple out} 0.6e-15
    {out ground} 7e-15
    {inp couple vss} 2.5e-15
}
foreach {key value} $hand {
    set found [expr {[dict exists $read {*}$key] ? [dict get $read {*}$key] : "none"}]
    test::check "[join $key] is [expr {$value * 1e15}] fF" [expr {$found ne "none" && [near $found $value]}] "read $found"
}
test::check "rc piece on its own net adds nothing" [expr {![dict exists $read d1 couple d1]}]

puts "allowances: model nodes"
set result {
    d1  {ground 1e-15 couple {out 2e-15}}
    y1  {ground 6e-15}
    n1  {ground 3e-15 couple {out 100e-15 n2 4e-15}}
    m   {ground 8e-15}
    n2  {ground 5e-15 couple {out 20e-15 n1 4e-15}}
    out {ground 50e-15 couple {n1 100e-15 n2 20e-15}}
}
set model [allowances::model $result]
foreach {key value} {diode 3e-15 sink 6e-15 first 7e-15 mirror 8e-15 second 9e-15 out 50e-15 cm1 100e-15 cm2 20e-15} {
    test::check "allowance $key" [near [dict get $model $key] $value] "[dict get $model $key]"
}
set with_top [allowances::with_top $model]
foreach {key value} {diode 33e-15 sink 36e-15 first 37e-15 mirror 38e-15 second 39e-15 out 50e-15 cm1 100e-15 cm2 20e-15} {
    test::check "allowance $key with the top-level wiring" [near [dict get $with_top $key] $value] "[dict get $with_top $key]"
}
test::check "top-level wiring on nine nodes" [expr {[llength [allowances::top_wiring]] == 18 && [dict get [allowances::top_wiring] tail] == 30e-15}]
set failed [catch {allowances::model [dict remove $result m]} message]
test::check "missing model net fails" [expr {$failed && [string match "*no capacitance was read on m*" $message]}] $message

puts "allowances: garbled values"
foreach {text value} {10f 10e-15 2.5p 2.5e-12 3e-15 3e-15 0.6fF 0.6e-15} {
    test::check "value $text" [near [allowances::farads $text] $value]
}
foreach text {{} lots 1x 1e-15e} {
    set failed [catch {allowances::farads $text} message]
    test::check "value '$text' refused" $failed $message
}
set garbled [test::scratch compose_garbled]
file copy $cases/extracted/second_cell.spice $garbled
set channel [open [file join $garbled first_cell.spice] w]
puts $channel ".subckt first_cell drain gate source body\nCw0 drain body lots\n.ends"
close $channel
set failed [catch {allowances::read $top amp $cells $garbled} message]
test::check "garbled capacitor refused" [expr {$failed && [string match "*can't be read*" $message]}] $message
file delete -force $garbled
test::summary
