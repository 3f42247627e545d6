# IRNMC predicted figures at every corner

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

# Read a sizes file written by size.tcl
proc irnmc::read_sizes {path} {
    if {![file isfile $path]} {
        error "no sizes file $path; run make"
    }
    set reader [interp create]
    if {[catch {$reader eval [list source $path]} message] || ![$reader eval {info exists sizes}]} {
        interp delete $reader
        error "sizes: $path can't be read"
    }
    set sizes [$reader eval {set sizes}]
    interp delete $reader
    return $sizes
}

# Figures at every corner of the specification, in its order
proc irnmc::predict {sizes limits} {
    set folder [dict get $sizes tables]
    set mismatch [read_mismatch [file join $folder mismatch.txt]]
    set mim [read_mim [file join $folder mim.txt]]
    set results {}
    foreach corner [dict get $limits corners] {
        set table [corner_table $sizes $corner]
        dict set results [dict get $corner name] [predict_corner $sizes $corner $table $mismatch $mim]
    }
    return $results
}

# Table of the figures, the worst corners and the misses; a stretch row's
# misses are printed and returned apart
proc irnmc::print_prediction {sizes results binding stretch margin} {
    puts [format "%-13s %8s %8s %7s %7s %8s %8s %6s %7s %12s %8s %7s  %s" corner gain_db ugf_mhz pm_deg idd_ua \
        cm_low_v cm_high_v cm_v vos_mv headroom_v sr_limit sr_vus crossings_mhz]
    set misses {}
    set stretch_misses {}
    dict for {corner figures} $results {
        set crossings [lmap crossing [dict get $figures crossings] {format %.2f [expr {[lindex $crossing 0] / 1e6}]}]
        puts [format "%-13s %8.1f %8.3f %7.1f %7.1f %8.3f %8.3f %6.3f %7.2f %6.3f %-5s %8.3f %7.3f  %s" $corner \
            [dict get $figures gain] [dict get $figures crossing_mhz] [dict get $figures margin] \
            [dict get $figures supply_ua] [dict get $figures cm_low] [dict get $figures cm_high] \
            [dict get $figures cm] [dict get $figures offset_mv] [dict get $figures headroom] \
            [dict get $figures headroom_device] [dict get $figures sr_limit_vus] [dict get $figures sr_vus] \
            [join $crossings ,]]
        foreach miss [judge $figures $binding $margin] {
            lappend misses [list $corner {*}$miss]
        }
        foreach miss [judge_rows $figures $stretch] {
            lappend stretch_misses [list $corner {*}$miss]
        }
    }
    dict for {row rule} [dict merge $binding $stretch] {
        lassign $rule figure sense bound
        lassign [worst $results $figure $sense] corner value
        puts [format "worst %-22s %10.3f at %-13s (%s %g)" $row $value $corner $sense $bound]
    }
    foreach {figure sense label} {cm_low max "window bottom" cm_high min "window top" headroom min "headroom"} {
        lassign [worst $results $figure $sense] corner value
        puts [format "worst %-22s %10.3f at %-13s" $label $value $corner]
    }
    foreach {edge figure} {bottom step_bottom top step_top} {
        lassign [worst $results $figure min] corner value
        puts [format "least step distance from the %-6s %8.3f at %-13s (at least %g)" $edge $value $corner $margin]
    }
    set first [lindex [dict keys $results] 0]
    set shares [lmap share [dict get $results $first offset_shares] {
        format "%s %.2f" [lindex $share 0] [expr {[lindex $share 1] * 1e3}]
    }]
    puts "offset shares at $first, mV at 3 sigma each: [join $shares {, }]"
    puts "MOS instances: [dict get $sizes instances] of a ceiling of [dict get $sizes ceiling]"
    return [list $misses $stretch_misses]
}

proc irnmc::predict_main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh design/irnmc/predict.tcl SIZES LIMITS"
    }
    lassign $argv sizes_path limits_path
    set sizes [read_sizes $sizes_path]
    set limits [read_limits $limits_path]
    set binding [binding $limits]
    set stretch [stretch $limits]
    puts "sizes: $sizes_path, tables [dict get $sizes tables], limits $limits_path"
    set results [predict $sizes $limits]
    lassign [print_prediction $sizes $results $binding $stretch 0.05] misses stretch_misses
    lassign [verdict $misses $stretch_misses [dict size $results]] status lines
    puts [join $lines \n]
    return $status
}

# Exit status and lines of the misses; a stretch row's miss fails nothing
proc irnmc::verdict {misses stretch_misses corners} {
    set lines {}
    foreach miss $stretch_misses {
        lassign $miss corner row value bound
        lappend lines [format "MISS (stretch) %s %s: predicted %.4g against %g" $corner $row $value $bound]
    }
    foreach miss $misses {
        lassign $miss corner row value bound
        lappend lines [format "MISS %s %s: predicted %.4g against %g" $corner $row $value $bound]
    }
    if {[llength $misses]} {
        lappend lines "sizes: [llength $misses] predicted misses"
        return [list 1 $lines]
    }
    lappend lines "sizes: every binding row, the window and the slew step predicted met at $corners corners"
    return [list 0 $lines]
}

if {[info script] eq $::argv0} {
    if {[catch {irnmc::predict_main $argv} status]} {
        puts stderr "sizes: $status"
        exit 1
    }
    exit $status
}
