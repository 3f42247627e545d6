# Amplifier schematic against its views, its benches and its sizing

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source design/irnmc/predict.tcl
source design/irnmc/roles.tcl
source benches/studies/compose.tcl

set work [test::scratch irnmc]
set sizes [irnmc::read_sizes build/irnmc/sizes.tcl]
set netlist [test::slurp build/spice/irnmc.spice]

# Role cells: the cells that the sizes plan, one each, all netlisted
puts "irnmc: role cells against build/irnmc/sizes.tcl"
set planned [lsort [dict keys [dict get $sizes cells]]]
test::check "role list equals the planned cells" [expr {[lsort $roles] eq $planned}] \
    "roles.tcl [lsort $roles], sizes $planned"
foreach role $roles {
    test::check "$role netlisted" [regexp -line "^\\.subckt $role " $netlist] "no .subckt $role"
}
test::check "top cell ports vdd vss inp inn out ibias" \
    [regexp -line {^\.subckt irnmc vdd vss inp inn out ibias$} $netlist] "no such .subckt line"

# First stage: its own netlist, and one instance of it in the top
puts "irnmc: first stage irnmc_core"
set core_line {.subckt irnmc_core vdd vss inp inn tail n1 pcas ncas}
set core_netlist [expr {[file isfile build/spice/irnmc_core.spice] ? [test::slurp build/spice/irnmc_core.spice] : {}}]
test::check "irnmc_core netlisted on its own with ports vdd vss inp inn tail n1 pcas ncas" \
    [expr {$core_line in [split $core_netlist \n]}] "no such .subckt line in build/spice/irnmc_core.spice"
test::check "irnmc.spice holds irnmc_core" [expr {$core_line in [split $netlist \n]}] "no such .subckt line"
set top_instances {}
set inside {}
foreach text [list $netlist $core_netlist] {
    set blocks [compose::blocks $text]
    set core_lines [expr {[dict exists $blocks irnmc_core] ? [lindex [dict get $blocks irnmc_core] 1] : {}}]
    lappend inside [lsort [lmap line [lsearch -all -inline -regexp $core_lines {^x}] {lindex $line 0}]]
    if {[dict exists $blocks irnmc]} {
        set top_instances [lsearch -all -inline -regexp [lindex [dict get $blocks irnmc] 1] {^x}]
    }
}
test::check "top places irnmc_core once, as xcore" \
    [expr {[lsearch -all -inline -glob $top_instances {* irnmc_core}]
        eq [list {xcore vdd vss inp inn tail n1 pcas ncas irnmc_core}]}] $top_instances
set first {xinput xm10m9 xm11 xm12 xm13 xm14 xm15m16 xm7m8}
test::check "irnmc_core holds the first stage's eight role cells in both netlists" \
    [expr {[lindex $inside 0] eq $first && [lindex $inside 1] eq $first}] $inside
foreach instance $first {
    test::check "$instance is no instance of the top" \
        [expr {[lsearch -glob $top_instances "$instance *"] < 0}] $top_instances
}

# No ideal element: every element line is an instance of a role cell or a
# kit device
set ideal [regexp -all -inline -line {^[^*.+xX\s].*$} $netlist]
test::check "no element but subcircuit instances" [expr {[llength $ideal] == 0}] [lrange $ideal 0 3]

# Every MOS of the sizes is drawn once: instance lines of kit MOS devices
set mos [regexp -all -line {^X\S+ .* sky130_fd_pr__[np]fet_\S+ } $netlist]
test::check "MOS instances equal the sizes' count [dict get $sizes instances]" \
    [expr {$mos == [dict get $sizes instances]}] "netlist $mos"

# The committed schematic is the writer's output
puts "irnmc: design/irnmc/schematic.tcl into $work"
lassign [test::run tclsh design/irnmc/schematic.tcl build/xschem $work] status output
foreach file {irnmc.sch irnmc.sym irnmc_core.sch irnmc_core.sym} {
    set fresh [file join $work $file]
    test::check "committed $file is current" \
        [expr {$status == 0 && [file isfile $fresh] && [test::slurp $fresh] eq [test::slurp design/irnmc/$file]}] \
        "run tclsh design/irnmc/schematic.tcl build/xschem design/irnmc: [string range $output 0 300]"
}

# A figure of one bench at one corner, or {}
proc measured_figure {measured corner bench name} {
    if {![dict exists $measured $corner $bench $name]} {
        return {}
    }
    return [dict get $measured $corner $bench $name]
}

# Schematic runs at the corners that the sizing review names
set corners {tt ss_1v62_125 ff_1v80_m40 ff_1v80_125}
puts "irnmc: signoff sim signoff/irnmc.toml loop dc at [join $corners {, }]"
lassign [test::run signoff sim signoff/irnmc.toml loop dc --schematic -j 2 --corner [join $corners ,] \
    --out build/tests/irnmc] status output
set measured {}
foreach corner $corners {
    foreach bench {loop dc} {
        set figures [test::figures $output $bench $corner]
        test::check "$bench at $corner printed" [expr {$figures ne {}}] [string range $output 0 400]
        dict set measured $corner $bench $figures
    }
}

# A servo that loads the output or a probe in the wrong place parts the two
set loop_gain [measured_figure $measured tt loop gain_db]
set dc_gain [measured_figure $measured tt dc gain_db]
if {$loop_gain ne {} && $dc_gain ne {}} {
    test::check "dc.gain_db $dc_gain within 1 dB of loop.gain_db $loop_gain at tt" \
        [expr {abs($dc_gain - $loop_gain) < 1}] "differ by [expr {$dc_gain - $loop_gain}] dB"
}

# Sizing prediction against the schematic, within 15% (review O2, R5)
set limits [irnmc::read_limits signoff/irnmc.limits.toml]
set predicted [irnmc::predict $sizes $limits]
proc within {predicted measured band} {
    expr {abs($measured / $predicted - 1) < $band}
}
proc compare {label predicted measured} {
    if {$measured eq {}} {
        test::check $label 0 "no measured figure"
        return
    }
    puts [format "irnmc: %-30s predicted %9.4g, schematic %9.4g, %+.1f%%" $label $predicted $measured \
        [expr {100 * ($measured / $predicted - 1)}]]
    test::check "$label within 15%" [within $predicted $measured 0.15] "predicted $predicted, schematic $measured"
}

# The band just inside and just past 15%, either side
foreach {reading expected} {50.74 1 49.56 0 67.26 1 68.44 0} {
    test::check "15% band on 59 holds $reading: $expected" [expr {[within 59.0 $reading 0.15] == $expected}]
}
foreach corner $corners {
    set figures [dict get $predicted $corner]
    compare "phase margin at $corner" [dict get $figures margin] [measured_figure $measured $corner loop pm_deg]
    if {$corner in {tt ss_1v62_125}} {
        compare "first crossing at $corner" [dict get $figures crossing_mhz] [measured_figure $measured $corner loop ugf_mhz]
        compare "dc gain in dB at $corner" [dict get $figures gain] [measured_figure $measured $corner dc gain_db]
    }
}

file delete -force $work
test::summary
