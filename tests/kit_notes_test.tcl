# Kit notes on the MiM unit

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root

# The three readings of mim_mf.sp, or nothing when one is missing or garbled
proc mim_readings {output} {
    set values [test::figures $output mim_mf]
    foreach name {one_ff mf4_ff m4_ff} {
        if {![dict exists $values $name]} {
            return {}
        }
    }
    return $values
}

# Planted outputs must not read
foreach {label output} {
    "no mf4_ff"     "mim_mf tt: one_ff=206.04, m4_ff=824.18"
    "garbled value" "mim_mf tt: one_ff=206.04, mf4_ff=2o6.04, m4_ff=824.18"
    "no line"       "SIGNOFF ERROR: bench mim_mf failed"
} {
    test::check "planted $label refused" [expr {[mim_readings $output] eq {}}] "read [mim_readings $output]"
}

# One 10 x 10 um unit alone, with MF=4 and with m=4
puts "kit notes: MiM unit with MF and m at tt"
lassign [test::run signoff sim tests/cases/mim_mf.toml mim_mf --schematic --corner tt] status output
test::check "mim_mf status" [expr {$status == 0}] "exit status $status: [string range $output end-400 end]"
set values [mim_readings $output]
test::check "mim_mf read" [expr {$values ne {}}] "no readings in [string range $output end-400 end]"
if {$values ne {}} {
    dict with values {}
    puts "kit notes: one $one_ff fF, MF=4 $mf4_ff fF, m=4 $m4_ff fF"

    # Hand value: 2.00 fF/um2 on the plate widened by 0.15 um
    set hand [expr {2.00 * 10.15 * 10.15}]
    test::check "one unit against the hand value" [expr {abs($one_ff / $hand - 1) < 0.01}] \
        "read $one_ff fF, hand $hand fF"
    test::check "MF=4 reads one unit" [expr {abs($mf4_ff / $one_ff - 1) < 0.001}] \
        "MF=4 read $mf4_ff fF against $one_ff fF; the kit note on MF is out of date"
    test::check "m=4 reads four units" [expr {abs($m4_ff / (4 * $one_ff) - 1) < 0.001}] \
        "m=4 read $m4_ff fF against four of $one_ff fF"
}
test::summary
