# IRNMC device table at the typical corner

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source design/irnmc/predict.tcl
source benches/studies/rst_table.tcl
source benches/studies/compose.tcl
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/studies/irnmc_devices.tcl OUT_RST"
    exit 1
}
set out [lindex $argv 0]
set netlist_path build/spice/irnmc.spice
if {![file isfile $netlist_path]} {
    puts stderr "irnmc_devices: no $netlist_path; run make"
    exit 1
}
set netlist [irnmc::read_file $netlist_path]

# Subcircuit instances at every level, the first stage's under xcore
if {[catch {
    set blocks [compose::blocks $netlist]
    compose::block $blocks irnmc $netlist_path
    set hierarchy [compose::hierarchy $blocks irnmc]
} message]} {
    puts stderr "irnmc_devices: $message"
    exit 1
}

# Groups of equal fingers in each role cell, by instance name less its number
# A line whose last word names a subcircuit is an instance, which the
# hierarchy holds already; every other element line is a kit device.
set groups {}
foreach placed [dict get $hierarchy instances] {
    lassign $placed instance cell
    foreach element [lrange [lindex [dict get $blocks $cell] 1] 1 end] {
        set words [regexp -all -inline {\S+} $element]
        if {![regexp {^[xX]} $element] || [dict exists $blocks [lindex $words end]]} {
            continue
        }
        if {![regexp {^(\S+) .* (sky130_fd_pr__\S+) (.*)$} $element -> finger model parameters]} {
            puts stderr "irnmc_devices: can't read '$element'"
            exit 1
        }
        set stem [regsub {_?[0-9]+$} $finger {}]
        set key [list $cell $stem]
        if {![dict exists $groups $key]} {
            set size {}
            foreach name {W L} {
                if {[regexp "(?:^| )$name=(\\S+)" $parameters -> value]} {
                    lappend size $value
                }
            }
            dict set groups $key [dict create instance $instance finger $finger model $model size $size count 0]
        }
        dict with groups $key {
            incr count
        }
    }
}

# Operating point deck: one finger of each MOS group, dummies left out
set mos {}
set lines [list "* IRNMC operating point of one finger of each device group" \
    "* Written by benches/studies/irnmc_devices.tcl" \
    "Vdd vdd 0 {vdd}" "Ibias vdd ibias 5u" "Vcm inp 0 {vdd / 2}" \
    "Xamp vdd 0 inp out out ibias irnmc" "CL out 0 20p" ".control" "op" \
    "let idd_ua = -i(vdd) * 1e6" "print idd_ua"]
set index 0
dict for {key group} $groups {
    set model [dict get $group model]
    if {![regexp {fet} $model] || [string match XD* [lindex $key 1]]} {
        continue
    }
    incr index
    dict set mos $key $index
    set path "@m.xamp.[string tolower [dict get $group instance]].[string tolower [dict get $group finger]].m$model"
    foreach parameter {id vgs vds vdsat gm} {
        lappend lines "let g${index}_$parameter = ${path}\[$parameter\]" "print g${index}_$parameter"
    }
}
lappend lines .endc .end
file mkdir build/studies/irnmc_devices
irnmc::write_file build/studies/irnmc_devices/op.sp [join $lines \n]\n

# One run at tt on the schematic
puts "irnmc_devices: signoff sim benches/studies/irnmc_op.toml op --corner tt --schematic"
set status [catch {exec signoff sim benches/studies/irnmc_op.toml op --corner tt --schematic \
    --out build/studies/irnmc_devices/run} output]
# signoff's line shortens a long list, so the values come from the run's log
set log_path build/studies/irnmc_devices/run/spec/op/tt/run.log
if {![regexp -line {^op tt: idd_ua=} $output] || ![file isfile $log_path]} {
    puts stderr "irnmc_devices: the run failed:\n$output"
    exit 1
}
set log [irnmc::read_file $log_path]
set figures {}
foreach {- name value} [regexp -all -inline -line {^(?:\w+\.)?(idd_ua|g\d+_\w+)\s*=\s*(\S+)$} $log] {
    if {![string is double -strict $value]} {
        puts stderr "irnmc_devices: can't read $name = $value"
        exit 1
    }
    dict set figures $name $value
}

# Table rows, in the netlist's order
set commit [exec git describe --always --dirty]
set rows {}
dict for {key group} $groups {
    lassign $key cell stem
    set name [string range $stem 1 end]
    lassign [dict get $group size] w l
    set size [expr {$w ne {} ? "$w / $l" : "-"}]
    set count [dict get $group count]
    set model [regsub {^sky130_fd_pr__} [dict get $group model] {}]
    if {![dict exists $mos $key]} {
        lappend rows [list $cell $name $model $size $count - - - - - -]
        continue
    }
    set index [dict get $mos $key]
    set values {}
    foreach parameter {id vgs vds vdsat gm} {
        if {![dict exists $figures g${index}_$parameter]} {
            puts stderr "irnmc_devices: no g${index}_$parameter for $cell $name"
            exit 1
        }
        dict set values $parameter [expr {abs([dict get $figures g${index}_$parameter])}]
    }
    dict with values {}
    set gm_id [expr {$id > 0 ? $gm / $id : 0}]
    lappend rows [list $cell $name $model $size $count [format %.3f [expr {$id * 1e6}]] \
        [format %.3f $vgs] [format %.3f $vds] [format %.3f $vdsat] [format %.1f $gm_id] \
        [format %.3f [expr {$vds - $vdsat}]]]
}

# reStructuredText table
set header {"Role cell" Device Kit "W / L (um)" Fingers "Id per finger (uA)" "Vgs (V)" "Vds (V)" "Vdsat (V)" \
    "gm/Id (1/V)" "Vds - Vdsat (V)"}
set text [list ".. Generated by benches/studies/irnmc_devices.tcl; do not edit." \
    ".. signoff sim benches/studies/irnmc_op.toml op --corner tt --schematic on $commit" "" \
    {*}[rst_table [linsert $rows 0 $header]] \
    "" "Supply current of this run: [format %.2f [dict get $figures idd_ua]] uA."]
irnmc::write_file $out [join $text \n]\n
puts "irnmc_devices: [llength $rows] device groups written to $out"
