# K:1 current mirror

namespace eval kemrak::mirror {}

# Row parameters of a mirror
proc kemrak::mirror::row_params {params} {
    set family mirror
    kemrak::check::keys $family $params {name device w l fingers ratios} {gate}
    set name [kemrak::check::cell $family name [dict get $params name]]
    set fingers [kemrak::check::count $family fingers [dict get $params fingers] 1]
    if {$fingers % 2 != 0} {
        error "$family: parameter fingers: $fingers is odd, and each unit needs finger pairs around its drain"
    }
    set ratios [dict get $params ratios]
    if {[llength $ratios] == 0} {
        error "$family: parameter ratios: no output given"
    }
    set index 0
    set checked {}
    foreach ratio $ratios {
        incr index
        set key "ratios (output $index)"
        if {[kemrak::check::number $family $key $ratio] < 1} {
            error "$family: parameter ratios: K = $ratio of output $index is below 1"
        }
        lappend checked [kemrak::check::count $family $key $ratio 1]
    }
    set ratios $checked
    set external 0
    if {[dict exists $params gate]} {
        set external [dict get $params gate]
        if {$external ni {0 1}} {
            error "$family: parameter gate: '$external' is neither 0 nor 1"
        }
    }
    set gate [expr {$external ? "gate" : "in"}]

    # Devices, one input unit and K units for each output
    set outputs [expr {[llength $ratios] == 1 ? {out} : [lmap index [lsearch -all $ratios *] {expr {"out[incr index]"}}]}]
    set devices [list [dict create name in drain in gate $gate source source fingers $fingers]]
    set pairs [list [expr {$fingers / 2}]]
    foreach output $outputs ratio $ratios {
        set count [expr {$ratio * $fingers}]
        lappend devices [dict create name $output drain $output gate $gate source source fingers $count]
        lappend pairs [expr {$count / 2}]
    }
    set names [lmap device $devices {dict get $device name}]

    # Common centroid needs at most one device with an odd pair count
    set odd [lsearch -all -inline [lmap count $pairs {expr {$count % 2}}] 1]
    if {[llength $odd] > 1} {
        error "$family: parameter fingers: $fingers fingers per unit can't be placed in common centroid with ratios $ratios"
    }

    # Left half spread evenly, mirrored into the right half
    set half {}
    set placed [lrepeat [llength $pairs] 0]
    set targets [lmap count $pairs {expr {$count / 2}}]
    set size [tcl::mathop::+ {*}$targets]
    for {set slot 0} {$slot < $size} {incr slot} {
        set best -1
        set best_score 0
        foreach target $targets done $placed index [lsearch -all $targets *] {
            if {$done >= $target} {
                continue
            }
            set score [expr {($done + 0.5) / $target}]
            if {$best < 0 || $score < $best_score} {
                set best $index
                set best_score $score
            }
        }
        lappend half $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    set centre {}
    foreach count $pairs index [lsearch -all $pairs *] {
        if {$count % 2} {
            lappend centre $index
        }
    }
    set sequence [concat $half $centre [lreverse $half]]
    set order {}
    foreach index $sequence {
        set device [lindex $names $index]
        lappend order $device $device
    }

    set ports [concat in $outputs source body]
    if {$external} {
        lappend ports gate
    }
    return [dict create name $name device [dict get $params device] w [dict get $params w] \
        l [dict get $params l] devices $devices order $order ports $ports]
}

# Draw the mirror and write its views
proc kemrak::mirror::build {params outdir} {
    kemrak::row::make [kemrak::row::plan [row_params $params] mirror] kemrak::row::draw \
        kemrak::row::schematic_devices $outdir
}
