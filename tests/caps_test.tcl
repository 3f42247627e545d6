# MiM array bench against the model card and the netlist

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source cells/table.tcl

# Kit model card at the typical corner, fF/um2 and fF/um
set area_ff 2.00
set perimeter_ff 0.19

# The combined continuous model that signoff simulates has no perimeter term
# and widens each side of the plate by 0.15 um at the typical corner.
set grow 0.15

# Hand value of a capacitor, fF
proc hand {units w l} {
    return [expr {$units * ($::area_ff * $w * $l + $::perimeter_ff * 2 * ($w + $l))}]
}

# Ratio of a reading to a reference within a fraction
proc within {label read reference fraction} {
    if {$read eq {} || $reference eq {}} {
        test::check $label 0 "no value to compare"
        return
    }
    set error [expr {$read / $reference - 1}]
    test::check $label [expr {abs($error) <= $fraction}] \
        [format "read %.4g fF against %.4g fF, %+.2f %%" $read $reference [expr {100 * $error}]]
}

# Sum of the extracted capacitance between two groups of nets, fF
# A net belongs to a group by its name or the pieces "NAME__..." of it. Each
# unit adds its model value at the typical corner when its plates join the
# two groups.
proc netlist_sum {text first second} {
    set member {{net group} {
        foreach name $group {
            if {$net eq $name || [string match ${name}__* $net]} {
                return 1
            }
        }
        return 0
    }}
    set total 0.0
    set read 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            C* {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                    error "unread capacitor line: $line"
                }
                lassign $words - a b value
                set value [expr {[lindex $words 3] * 1e15}]
            }
            X* {
                if {[lindex $words 3] ne "sky130_fd_pr__cap_mim_m3_1"
                        || ![regexp {^l=([0-9.]+)$} [lindex $words 4] -> l]
                        || ![regexp {^w=([0-9.]+)$} [lindex $words 5] -> w]} {
                    error "unread unit line: $line"
                }
                lassign $words - a b
                set value [expr {$::area_ff * ($w + $::grow) * ($l + $::grow)}]
            }
            default {
                continue
            }
        }
        incr read
        if {([apply $member $a $first] && [apply $member $b $second])
                || ([apply $member $b $first] && [apply $member $a $second])} {
            set total [expr {$total + $value}]
        }
    }
    if {$read == 0} {
        error "no capacitor or unit in the netlist"
    }
    return $total
}

# The committed deck is its writer's output
puts "caps: deck against its writer"
lassign [test::run tclsh benches/primitives/caps_deck.tcl] status written
test::check "caps.sp is what caps_deck.tcl writes" \
    [expr {$status == 0 && "$written\n" eq [test::slurp benches/primitives/caps.sp]}] \
    "rewrite it with: tclsh benches/primitives/caps_deck.tcl > benches/primitives/caps.sp"

# Bench on the extracted arrays at the typical corner
puts "caps: bench on the extracted arrays at tt"
lassign [test::run signoff sim signoff/primitives.toml caps --corner tt] status output
test::check "bench status" [expr {$status == 0}] "exit status $status: [string range $output end-400 end]"
set bench [test::figures $output caps]

# Each capacitor against the model card, and the bottom plate nearer ground
foreach size {small medium large} {
    lassign [dict get $table caps_$size] family params
    dict with params {}
    foreach capacitor {c1 c2} units [list $units1 $units2] {
        set read [test::figure $bench ${capacitor}_${size}_ff "$capacitor $size read"]
        set expected [hand $units $w $l]
        puts "caps: $size $capacitor read $read fF, hand $expected fF"
        within "$capacitor $size within 5 % of the model card" $read $expected 0.05
        set top [test::figure $bench ${capacitor}top_${size}_ff "$capacitor $size top read"]
        set bottom [test::figure $bench ${capacitor}bot_${size}_ff "$capacitor $size bottom read"]
        if {$top ne {} && $bottom ne {}} {
            test::check "$capacitor $size bottom plate has more capacitance to ground than its top" \
                [expr {$bottom > $top}] "top $top fF, bottom $bottom fF"
        }
    }
}

# The medium array summed from its extracted netlist
puts "caps: medium array summed from its netlist"
lassign [test::run signoff extract signoff/primitives.toml caps_medium] status output
test::check "extract status" [expr {$status == 0}] "exit status $status: [string range $output end-400 end]"
set path build/extracted/caps_medium.spice
if {[file isfile $path]} {
    set text [test::slurp $path]
    set ground {untied_substrate dummy 0}
    foreach {figure first second} [list \
        c1_medium_ff c1top c1bot \
        c2_medium_ff c2top c2bot \
        c1top_medium_ff c1top $ground \
        c1bot_medium_ff c1bot $ground \
        c2top_medium_ff c2top $ground \
        c2bot_medium_ff c2bot $ground] {
        if {[catch {netlist_sum $text $first $second} sum]} {
            test::check "$figure summed" 0 $sum
            continue
        }
        set read [test::figure $bench $figure "$figure read"]
        puts "caps: $figure read $read fF, netlist sum $sum fF"
        within "$figure within 0.2 % of the netlist sum" $read $sum 0.002
    }
}

# The comparisons must see planted faults
puts "caps: planted cases"
set expected [hand 12 5 5]
foreach {label value} [list "doubled" [expr {2 * $expected}] "a row lost" [expr {$expected * 9 / 12.0}]] {
    set error [expr {abs($value / $expected - 1)}]
    test::check "planted $label reading is outside 5 %" [expr {$error > 0.05}] "error [expr {100 * $error}] %"
}
foreach {label text} {
    "garbled capacitor" "Cw1 c1top c1bot ten"
    "garbled unit" "X1 c1top c1bot sky130_fd_pr__cap_mim_m3_1 l=five w=5"
    "empty netlist" "* nothing"
} {
    test::check "planted $label is refused" [catch {netlist_sum $text c1top c1bot}] "summed without an error"
}
set swapped [netlist_sum "X1 c1top c1bot sky130_fd_pr__cap_mim_m3_1 l=5 w=5\nC1 c1top 0 1e-15" c1top {0}]
test::check "planted top-to-ground sum skips the coupling" [expr {abs($swapped - 1.0) < 1e-9}] "summed $swapped fF"
test::summary
