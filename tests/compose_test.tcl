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

puts "compose: nested case"
set nested [test::slurp $cases/nested.spice]
if {[catch {compose::netlist $nested amp $cells $cases/extracted vss {xmid.d1 30e-15 n1 5e-15}} text]} {
    test::check "nested case composes" 0 $text
    set text "* none"
} else {
    test::check "nested case composes" 1
}
set composed [compose::blocks $text]
set lines [dict create]
foreach name {amp mid first_cell second_cell} {
    dict set lines $name [expr {[dict exists $composed $name] ? [lindex [dict get $composed $name] 1] : {}}]
}
test::check "nested instances kept" [expr {"xsecond n1 d1 gnd second_cell" in [dict get $lines mid]
    && "xsecond out n1 vss second_cell" in [dict get $lines amp]}]
test::check "inner node loaded inside its level, to the level's own ground" \
    [expr {[lsearch [dict get $lines mid] "Cextra1 d1 gnd 30e-15"] >= 0}] [dict get $lines mid]
test::check "top node loaded inside the top cell" \
    [expr {[lsearch [dict get $lines amp] "Cextra2 n1 vss 5e-15"] >= 0}] [dict get $lines amp]
test::check "nested cells replaced" [expr {[lsearch -glob [dict get $lines first_cell] "X0 *"] >= 0
    && [lsearch -glob [dict get $lines second_cell] "XM1 *"] < 0}]

# Nested refusals
set twice [string map [list "xmid inp n1 vss vdd mid" "xmid inp n1 vss vdd mid\nxmid2 inp n1 vss vdd mid"] $nested]
set short [string map [list "xsecond out n1 vss second_cell" "xsecond out n1 second_cell"] $nested]
set refusals [list \
    "port of a level named inside it" [list $nested amp $cells $cases/extracted vss {xmid.n1 1e-15}] "*xmid.n1 is no net*" \
    "inner node that the level lacks" [list $nested amp $cells $cases/extracted vss {xmid.d9 1e-15}] "*xmid.d9 is no net*" \
    "level placed twice" [list $twice amp $cells $cases/extracted vss {xmid.d1 1e-15}] "*mid is placed 2 times*" \
    "reference that the level lacks" [list $nested amp $cells $cases/extracted out {xmid.d1 1e-15}] "*has no port on out*" \
    "instance with a net too few" [list $short amp $cells $cases/extracted vss] "*has 2 nets for 3 ports*"]
foreach {name arguments pattern} $refusals {
    set failed [catch {compose::netlist {*}$arguments} message]
    test::check $name [expr {$failed && [string match $pattern $message]}] $message
}
set inside [test::scratch compose_inside]
foreach cell $cells {
    file copy $cases/extracted/$cell.spice $inside
}
set channel [open [file join $inside mid.spice] w]
puts $channel ".subckt mid inp n1 gnd supply\nR1 inp n1 1k\n.ends"
close $channel
set failed [catch {compose::netlist $nested amp {mid first_cell} $inside vss} message]
test::check "cell replaced inside a replaced cell" [expr {$failed && [string match "*inside xmid, which is replaced too*" $message]}] $message
file delete -force $inside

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

puts "allowances: hand sums of the nested netlist"
if {[catch {allowances::read $nested amp $cells $cases/extracted} read]} {
    test::check "nested netlist read" 0 $read
    set read {}
}
set hand {
    {xmid.d1 ground} 4e-15
    {xmid.d1 couple vss} 10e-15
    {xmid.d1 couple inp} 5e-15
    {xmid.d1 couple n1} 0.6e-15
    {n1 ground} 11e-15
    {n1 couple xmid.d1} 0.6e-15
    {n1 couple out} 0.6e-15
    {out ground} 7e-15
    {inp couple vss} 2.5e-15
}
foreach {key value} $hand {
    set found [expr {[dict exists $read {*}$key] ? [dict get $read {*}$key] : "none"}]
    test::check "nested [join $key] is [expr {$value * 1e15}] fF" [expr {$found ne "none" && [near $found $value]}] "read $found"
}
test::check "no net read under its level's own name" [expr {![dict exists $read d1] && ![dict exists $read gnd]}] [dict keys $read]

puts "allowances: model nodes"
set result {
    xcore.d1  {ground 1e-15 couple {out 2e-15}}
    xcore.y1  {ground 6e-15}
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
