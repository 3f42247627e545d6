# IRNMC with its role cells extracted

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source design/irnmc/predict.tcl
source design/irnmc/allowances.tcl
source benches/studies/rst_table.tcl
source benches/studies/run_figures.tcl
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh benches/studies/irnmc_cells_rc.tcl OUT_RST \[JOBS\]"
    exit 1
}
lassign $argv out jobs
if {$jobs eq {}} {
    set jobs 4
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "irnmc_cells_rc: $jobs is not a count of cores"
    exit 1
}

set study build/studies/irnmc_cells_rc
set config benches/studies/irnmc_cells_rc.toml
set groups {
    "input pair"         {irnmc_input}
    "recycling mirrors"  {irnmc_m7m8 irnmc_m10m9}
    "cascodes"           {irnmc_m11 irnmc_m12 irnmc_m13 irnmc_m14}
    "sinks"              {irnmc_m15m16}
    "second stage"       {irnmc_m17 irnmc_m18m19}
    "output stage"       {irnmc_m21 irnmc_bias_p}
    "bias"               {irnmc_bias_n irnmc_mb4 irnmc_mb6}
    "MiM array"          {irnmc_caps}
}

proc say {text} {
    puts "irnmc_cells_rc: $text"
    flush stdout
}

proc fail {text} {
    puts stderr "irnmc_cells_rc: $text"
    exit 1
}

# Run a command, its output to a log; a failure stops the study
proc run_logged {log args} {
    if {[catch {exec -ignorestderr {*}$args >$log 2>@1} message]} {
        fail "[lindex $args 0] failed ($message), see $log"
    }
}

# Check tools
foreach tool {signoff xschem magic ngspice make} {
    if {[auto_execok $tool] eq {}} {
        fail "$tool is not on PATH"
    }
}
set commit [exec git describe --always --dirty]
say "commit $commit, $jobs cores"

# Build the amplifier and netlist each role cell
file mkdir $study/logs $study/spice $study/netlists
run_logged $study/logs/make.log make build/spice/irnmc.spice
set roles [exec tclsh design/irnmc/roles.tcl]
foreach cell $roles {
    run_logged $study/logs/$cell.netlist.log lib/netlist.sh build/xschem/$cell.sch $study/spice/$cell.spice
}
say "netlisted [llength $roles] role cells"

# Extract every role cell
file delete -force $study/extracted
run_logged $study/logs/extract.log signoff extract benches/studies/irnmc_cells_rc_extract.toml \
    -j $jobs --out $study/extract --to $study/extracted
say "extracted the role cells into $study/extracted"

# Compose the variants
set top_text [irnmc::read_file build/spice/irnmc.spice]
set extra [allowances::top_wiring]
set variants [dict create schematic build/spice/irnmc.spice]
foreach {name cells more} [list cells $roles {} cells_30f $roles $extra] {
    set path $study/netlists/$name.spice
    if {[catch {compose::netlist $top_text irnmc $cells $study/extracted vss $more} text]} {
        fail $text
    }
    irnmc::write_file $path $text
    dict set variants $name $path
}
set index 0
dict for {group cells} $groups {
    set path $study/netlists/group[incr index].spice
    if {[catch {compose::netlist $top_text irnmc $cells $study/extracted vss} text]} {
        fail $text
    }
    irnmc::write_file $path $text
}
say "composed [dict size $variants] netlists and [dict size $groups] groups"

# Simulate one netlist with signoff sim
proc simulate {name netlist benches args} {
    global config study jobs
    set folder $study/runs/$name
    run_logged $study/logs/$name.sim.log signoff sim $config {*}$benches -j $jobs --out $folder \
        -D netlist=$netlist {*}$args
    return $folder
}

# Loop and dc at every corner
set limits [irnmc::read_limits signoff/irnmc.limits.toml]
set corners [lmap corner [dict get $limits corners] {dict get $corner name}]
set figures {}
dict for {name netlist} $variants {
    say "loop and dc of $name at [llength $corners] corners"
    set folder [simulate $name $netlist {loop dc}]
    foreach corner $corners {
        if {[catch {
            dict set figures $name $corner [dict merge \
                [run_figures $folder loop $corner {gain_db crossings ugf_mhz pm_deg}] \
                [run_figures $folder dc $corner {idd_ua}]]
        } message]} {
            fail $message
        }
    }
}

# Worst corner of the extracted cells
set worst {}
foreach corner $corners {
    set margin [dict get $figures cells $corner pm_deg]
    if {$worst eq {} || $margin < [lindex $worst 1]} {
        set worst [list $corner $margin]
    }
}
set worst_corner [lindex $worst 0]
say "least margin of the extracted cells: [format %.2f [lindex $worst 1]] deg at $worst_corner"

# One group extracted at a time at the worst corner
set shares {}
set index 0
dict for {group cells} $groups {
    set name group[incr index]
    set folder [simulate $name $study/netlists/$name.spice loop --corner $worst_corner]
    if {[catch {run_figures $folder loop $worst_corner {ugf_mhz pm_deg}} found]} {
        fail $found
    }
    dict set shares $group $found
    say "$group extracted: [format %.2f [dict get $found pm_deg]] deg"
}

# Offset at tt over 30 samples
set offsets {}
foreach name {schematic cells} {
    set folder [simulate ${name}_offset [dict get $variants $name] offset --corner tt --samples 30]
    set values {}
    for {set sample 1} {$sample <= 30} {incr sample} {
        if {[catch {run_figures $folder offset tt_sample_$sample {vos_mv}} found]} {
            fail $found
        }
        lappend values [dict get $found vos_mv]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 30.0}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    dict set offsets $name [list $mean [expr {sqrt($sum / 29.0)}]]
    say "offset of $name at tt: mean [format %.3f $mean] mV, sigma [format %.3f [expr {sqrt($sum / 29.0)}]] mV"
}

# Default solver against KLU at two corners
set solver_corners [list tt $worst_corner]
set folder [simulate cells_sparse [dict get $variants cells] {loop dc} --corner [join $solver_corners ,] -D solver=]
set solvers {}
foreach corner $solver_corners {
    if {[catch {
        set sparse [dict merge [run_figures $folder loop $corner {gain_db ugf_mhz pm_deg}] \
            [run_figures $folder dc $corner {idd_ua}]]
    } message]} {
        fail $message
    }
    dict set solvers $corner $sparse
    dict for {key value} $sparse {
        set klu [dict get $figures cells $corner $key]
        say "$corner $key: default solver $value, KLU $klu"
    }
}

# Allowances from the extracted cells
if {[catch {allowances::model [allowances::read $top_text irnmc $roles $study/extracted]} model]} {
    fail $model
}
set chosen [allowances::with_top $model]
set allowance_rows [list {"Allowance" "Extracted cells (fF)" "With the top-level wiring (fF)"}]
dict for {key value} $model {
    set with [expr {[dict get $chosen $key] * 1e15}]
    lappend allowance_rows [list "``$key`` ([join [dict get $allowances::nodes $key] { to }])" \
        [format %.1f [expr {$value * 1e15}]] [format %.0f $with]]
    say "allowance $key: [format %.1f [expr {$value * 1e15}]] fF extracted, [format %.0f $with] fF with the top-level wiring"
}

# Prediction of the sizes in build/
set predicted [irnmc::predict [irnmc::read_sizes build/irnmc/sizes.tcl] $limits]

# Corner table
set rows [list {Corner "Schematic (MHz, deg)" "Extracted cells (MHz, deg)" "With 30 fF more (MHz, deg)" \
    "Predicted (MHz, deg)" "DC gain (dB)" "Supply current (uA)"}]
foreach corner $corners {
    set cells [list]
    foreach name {schematic cells cells_30f} {
        lappend cells "[format %.3f [dict get $figures $name $corner ugf_mhz]], [format %.1f [dict get $figures $name $corner pm_deg]]"
    }
    set guess [dict get $predicted $corner]
    lappend rows [list $corner {*}$cells \
        "[format %.3f [dict get $guess crossing_mhz]], [format %.1f [dict get $guess margin]]" \
        [format %.1f [dict get $figures cells_30f $corner gain_db]] [format %.1f [dict get $figures cells_30f $corner idd_ua]]]
}

# Group table
set schematic_margin [dict get $figures schematic $worst_corner pm_deg]
set group_rows [list [list "Extracted at $worst_corner" "Crossing (MHz)" "Margin (deg)" "Margin lost (deg)"]]
lappend group_rows [list "none (schematic)" [format %.3f [dict get $figures schematic $worst_corner ugf_mhz]] \
    [format %.2f $schematic_margin] 0]
dict for {group found} $shares {
    lappend group_rows [list $group [format %.3f [dict get $found ugf_mhz]] [format %.2f [dict get $found pm_deg]] \
        [format %.2f [expr {$schematic_margin - [dict get $found pm_deg]}]]]
}
lappend group_rows [list "every cell" [format %.3f [dict get $figures cells $worst_corner ugf_mhz]] \
    [format %.2f [dict get $figures cells $worst_corner pm_deg]] \
    [format %.2f [expr {$schematic_margin - [dict get $figures cells $worst_corner pm_deg]}]]]

# Offset and solver tables
set offset_rows [list {Netlist "Mean at tt (mV)" "Sigma at tt (mV)"}]
foreach name {schematic cells} {
    lassign [dict get $offsets $name] mean sigma
    lappend offset_rows [list $name [format %.3f $mean] [format %.3f $sigma]]
}
set solver_rows [list {Corner Figure "Default solver" KLU}]
foreach corner $solver_corners {
    dict for {key value} [dict get $solvers $corner] {
        lappend solver_rows [list $corner $key $value [dict get $figures cells $corner $key]]
    }
}

# Least figures with 30 fF more
set least_margin {}
set least_crossing {}
foreach corner $corners {
    set margin [dict get $figures cells_30f $corner pm_deg]
    set crossing [dict get $figures cells_30f $corner ugf_mhz]
    if {$least_margin eq {} || $margin < [lindex $least_margin 1]} {
        set least_margin [list $corner $margin]
    }
    if {$least_crossing eq {} || $crossing < [lindex $least_crossing 1]} {
        set least_crossing [list $corner $crossing]
    }
}
say "with 30 fF more: least margin [format %.2f [lindex $least_margin 1]] deg at [lindex $least_margin 0],\
    least crossing [format %.3f [lindex $least_crossing 1]] MHz at [lindex $least_crossing 0]"

# reStructuredText tables
set text [list ".. Generated by benches/studies/irnmc_cells_rc.tcl; do not edit." \
    ".. Commit $commit, signoff sim with KLU on $jobs cores" "" \
    "Crossing and phase margin at every corner:" "" {*}[rst_table $rows] "" \
    "Margin lost with one group of role cells extracted at a time:" "" {*}[rst_table $group_rows] "" \
    "Offset over signoff's 30 fixed seeds:" "" {*}[rst_table $offset_rows] "" \
    "The extracted cells with the default solver and with KLU:" "" {*}[rst_table $solver_rows] "" \
    "Wiring allowances read from the extracted cells:" "" {*}[rst_table $allowance_rows]]
irnmc::write_file $out [join $text \n]\n
say "written to $out"
