# Parameter number checks

source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval kemrak {}
source [file join $test::root tech sky130.tcl]
source [file join $test::root lib check.tcl]

# Expect a value, or a refusal naming the parameter
proc accepts {label script expected} {
    set status [catch {uplevel #0 $script} result]
    test::check $label [expr {$status == 0 && $result == $expected}] "status $status, result '$result'"
}

proc refuses {label script words} {
    set status [catch {uplevel #0 $script} result]
    test::check $label [expr {$status != 0 && [string first $words $result] >= 0}] "status $status, result '$result'"
}

puts "check: lengths"
accepts length_plain {kemrak::check::length row w 0.42 420} 420
accepts length_exponent {kemrak::check::length row w 4.2e-1 420} 420
accepts length_leading_zero {kemrak::check::length row w 010 420} 10000
accepts length_longest {kemrak::check::length row w 10000 420} 10000000
refuses length_past_longest {kemrak::check::length row w 10000.005 420} {parameter w}
refuses length_below_minimum {kemrak::check::length row w 0.415 420} {parameter w}
refuses length_off_grid {kemrak::check::length row w 0.421 420} {parameter w}
refuses length_nan {kemrak::check::length row w NaN 420} {parameter w: 'NaN' is not a decimal number}
refuses length_inf {kemrak::check::length row w Inf 420} {parameter w}
refuses length_minus_inf {kemrak::check::length row w -Inf 420} {parameter w}
refuses length_hex {kemrak::check::length row w 0x10 420} {parameter w}
refuses length_octal_prefix {kemrak::check::length row w 0o17 420} {parameter w}
refuses length_huge_exponent {kemrak::check::length row w 1e400 420} {parameter w}
refuses length_space {kemrak::check::length row w { 1} 420} {parameter w}
refuses length_empty {kemrak::check::length row w {} 420} {parameter w}
refuses length_negative {kemrak::check::length row w -1 420} {parameter w: -1 is negative}

puts "check: counts"
accepts count_plain {kemrak::check::count row fingers 4 1} 4
accepts count_leading_zero {kemrak::check::count row fingers 010 1} 10
accepts count_most {kemrak::check::count row fingers 10000 1} 10000
refuses count_past_most {kemrak::check::count row fingers 10001 1} {parameter fingers}
refuses count_below_minimum {kemrak::check::count row fingers 0 1} {parameter fingers: 0 is below 1}
refuses count_fraction {kemrak::check::count row fingers 2.5 1} {parameter fingers: 2.5 is not a whole number}
refuses count_point_zero {kemrak::check::count row fingers 2.0 1} {parameter fingers}
refuses count_hex {kemrak::check::count row fingers 0x2 1} {parameter fingers}
refuses count_nan {kemrak::check::count row fingers NaN 1} {parameter fingers}
refuses count_inf {kemrak::check::count row fingers Inf 1} {parameter fingers}
refuses count_negative {kemrak::check::count row fingers -2 1} {parameter fingers: -2 is negative}
test::summary
