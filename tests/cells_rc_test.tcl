# Sizing prediction against the extracted role cells

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source design/irnmc/predict.tcl
source design/irnmc/allowances.tcl
set work [test::scratch cells_rc]
set corners {tt ff_1v80_125}

# Netlist and extract every role cell
set roles [exec tclsh design/irnmc/roles.tcl]
puts "cells_rc: netlisting and extracting [llength $roles] role cells"
set ready 1
foreach cell $roles {
    lassign [test::run lib/netlist.sh build/xschem/$cell.sch $work/spice/$cell.spice] status output
    if {$status != 0} {
        test::check "$cell netlisted" 0 $output
        set ready 0
    }
}
set config $work/extract.toml
set channel [open $config w]
puts $channel [string map [list build/studies/irnmc_cells_rc/spice $work/spice] \
    [test::slurp benches/studies/irnmc_cells_rc_extract.toml]]
close $channel
lassign [test::run signoff extract $config -j 2 --out $work/extract --to $work/extracted] status output
test::check "role cells extracted" [expr {$ready && $status == 0}] [string range $output end-400 end]

# Compose with the top-level wiring of the allowances
set extra [allowances::top_wiring]
if {[catch {compose::netlist [test::slurp build/spice/irnmc.spice] irnmc $roles $work/extracted vss $extra} text]} {
    test::check "extracted cells composed" 0 $text
    file delete -force $work
    test::summary
}
irnmc::write_file $work/cells_30f.spice $text

# Loop bench on the composed netlist
puts "cells_rc: loop at [join $corners {, }]"
lassign [test::run signoff sim benches/studies/irnmc_cells_rc.toml loop --corner [join $corners ,] -j 2 \
    --out $work/run -D netlist=$work/cells_30f.spice] status output
test::check "loop bench ran" [expr {$status == 0}] [string range $output end-400 end]

# Prediction within 15% at both corners
set sizes [irnmc::read_sizes build/irnmc/sizes.tcl]
set predicted [irnmc::predict $sizes [irnmc::read_limits signoff/irnmc.limits.toml]]
foreach corner $corners {
    if {[catch {test::read_figures $output loop $corner {ugf_mhz pm_deg}} measured]} {
        test::check "$corner loop figures" 0 $measured
        continue
    }
    foreach {figure key} {ugf_mhz crossing_mhz pm_deg margin} {
        set bench [dict get $measured $figure]
        set model [dict get $predicted $corner $key]
        set error [expr {($model - $bench) / $bench}]
        puts [format "cells_rc: %s %s bench %.3f, predicted %.3f, %+.1f%%" $corner $figure $bench $model [expr {100 * $error}]]
        test::check "$corner $figure within 15%" [expr {abs($error) <= 0.15}] [format %+.1f%% [expr {100 * $error}]]
    }
}

# Allowances in the choices against the extraction
if {[catch {allowances::model [allowances::read [test::slurp build/spice/irnmc.spice] irnmc $roles $work/extracted]} model]} {
    test::check "allowances read" 0 $model
} else {
    dict for {key wanted} [allowances::with_top $model] {
        set chosen [dict get $sizes wiring $key]
        test::check "allowance $key is current" [expr {abs($chosen - $wanted) <= 1e-15}] \
            [format "choices %.1f fF, extraction %.1f fF" [expr {$chosen * 1e15}] [expr {$wanted * 1e15}]]
    }
}
file delete -force $work
test::summary
