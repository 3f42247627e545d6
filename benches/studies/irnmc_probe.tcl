# Transistor-level probe of the sized amplifier

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] design irnmc predict.tcl]

# The amplifier's devices on their nets, from the sizes
proc amplifier {sizes} {
    set devices [dict get $sizes devices]
    set lines {}
    foreach {name drain gate source body} {
        mb0 nbias nbias 0 0  m0 tail nbias 0 0  m20 n2 nbias 0 0  mb1 pbias nbias 0 0  mb3 pcas nbias 0 0
        mb2 pbias pbias vdd vdd  m22 out pbias vdd vdd  mb5 ncas pbias vdd vdd
        mb4 pcas pcas vdd vdd  mb6 ncas ncas 0 0
        m1 x2 inp tail 0  m2 x1 inn tail 0  m3 d1 inp tail 0  m4 d2 inn tail 0
        m8 d1 d1 vdd vdd  m7 x1 d1 vdd vdd  m9 d2 d2 vdd vdd  m10 x2 d2 vdd vdd
        m11 y1 pcas x1 vdd  m12 n1 pcas x2 vdd  m13 y1 ncas z1 0  m14 n1 ncas z2 0
        m15 z1 y1 0 0  m16 z2 y1 0 0
        m17 m n1 0 0  m18 m m vdd vdd  m19 n2 m vdd vdd  m21 out n2 0 0
    } {
        lappend lines {*}[irnmc::finger_lines $devices $name $drain $gate $source $body]
    }

    # Kit MiM units; m= on the kit's own subcircuit multiplies as intended
    set caps [dict get $sizes caps]
    foreach {index top} {1 n1 2 n2} {
        lappend lines "Xcm$index $top out sky130_fd_pr__cap_mim_m3_1 w=[dict get $caps w] l=[dict get $caps l] m=[dict get $caps units$index]"
    }
    return $lines
}

# Open-loop deck: the output servoed to inn through a slow RC, AC on inp
proc deck {sizes corner} {
    set vdd [dict get $corner vdd]
    set lines [list "* irnmc probe at [dict get $corner name]" [irnmc::header [dict get $corner process]] \
        ".temp [dict get $corner temp]" "Vdd vdd 0 $vdd" "Ib vdd nbias [dict get $sizes currents reference]" \
        {*}[amplifier $sizes] "CL out 0 [dict get $sizes load]" "Vcm cm 0 [expr {$vdd / 2}]" \
        "Vin inp cm dc 0 ac 1" "Rservo out inn 1e9" "Cservo inn 0 1" \
        .control "set num_threads=1" op "let idd_ua = -i(Vdd) * 1e6" "print idd_ua" \
        "ac dec 50 0.01 1e9" "let magnitude = db(v(out))" "let phase = 180 / pi * cph(v(out))" \
        "meas ac gain_db find magnitude at=0.01"]
    for {set crossing 1} {$crossing <= 3} {incr crossing} {
        lappend lines "meas ac f$crossing when magnitude=0 cross=$crossing" \
            "meas ac p$crossing find phase when magnitude=0 cross=$crossing"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Every corner: transistor level beside the prediction. An optional argument
# replaces the Cm2 unit count, as the cm2_quarter fault does.
proc main {argv} {
    set root $irnmc::root
    cd $root
    set sizes [irnmc::read_sizes build/irnmc/sizes.tcl]
    if {[llength $argv] > 1 || ([llength $argv] == 1 && ![string is integer -strict [lindex $argv 0]])} {
        error "usage: tclsh benches/studies/irnmc_probe.tcl ?CM2_UNITS?"
    }
    if {[llength $argv] == 1} {
        dict set sizes caps units2 [lindex $argv 0]
        puts "probe: Cm2 of [lindex $argv 0] units"
    }
    set limits [irnmc::read_limits signoff/irnmc.limits.toml]
    set mismatch [irnmc::read_mismatch [file join [dict get $sizes tables] mismatch.txt]]
    set mim [irnmc::read_mim [file join [dict get $sizes tables] mim.txt]]
    set work build/studies/irnmc_probe[expr {[llength $argv] ? "_[lindex $argv 0]" : ""}]
    file mkdir $work
    puts [format "%-13s %8s %8s %8s %8s %8s %8s %7s %7s" corner gain_tr gain_pr ugf_tr ugf_pr pm_tr pm_pr idd_tr idd_pr]
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        set predicted [irnmc::predict_corner $sizes $corner [irnmc::corner_table $sizes $corner] $mismatch $mim]
        set path [file join $work $name.sp]
        irnmc::write_file $path [deck $sizes $corner]
        catch {exec ngspice -b $path 2>@1} log
        set figures {}
        foreach key {idd_ua gain_db f1 p1 f2 p2 f3 p3} {
            if {[regexp -line "^$key\\s*=\\s*(\[-+0-9.eE\]+)" $log -> value]} {
                dict set figures $key $value
            }
        }
        if {![dict exists $figures f1] || ![dict exists $figures gain_db]} {
            puts "$name: no crossing read; see $path"
            continue
        }
        set margins {}
        foreach index {1 2 3} {
            if {[dict exists $figures p$index]} {
                lappend margins [expr {180 + [dict get $figures p$index]}]
            }
        }
        puts [format "%-13s %8.1f %8.1f %8.3f %8.3f %8.1f %8.1f %7.1f %7.1f" $name \
            [dict get $figures gain_db] [dict get $predicted gain] \
            [expr {[dict get $figures f1] / 1e6}] [dict get $predicted crossing_mhz] \
            [tcl::mathfunc::min {*}$margins] [dict get $predicted margin] \
            [dict get $figures idd_ua] [dict get $predicted supply_ua]]
    }
}

main $argv
