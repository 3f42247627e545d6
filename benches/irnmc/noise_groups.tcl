# IRNMC noise by device group

# Group of each device, by role cell and finger name
set rules {
    xinput   {xma[pn]_* input_a  xmb[pn]_* input_b}
    xm7m8    {xmin_* mirror_diode  xmout_* mirror_out}
    xm10m9   {xmin_* mirror_diode  xmout_* mirror_out}
    xm11     {* cascode}
    xm12     {* cascode}
    xm13     {* cascode}
    xm14     {* cascode}
    xm15m16  {* sink}
    xm17     {* second}
    xm18m19  {* second}
    xm21     {* output}
    xbias_n  {xmout2_* second  * bias}
    xbias_p  {xmout_* output  * bias}
    xmb4     {* bias}
    xmb5     {* bias}
    xmb6     {* bias}
}
set groups {input_a input_b mirror_diode mirror_out cascode sink second output bias dummy}

proc group_of {rules cell finger} {
    if {[string match xd* $finger]} {
        return dummy
    }
    if {![dict exists $rules $cell]} {
        return {}
    }
    foreach {pattern group} [dict get $rules $cell] {
        if {[string match $pattern $finger]} {
            return $group
        }
    }
    return {}
}

proc main {rules groups folder} {
    set path [file join $folder noise_1k.txt]
    if {![file isfile $path]} {
        error "no $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    # Every line is a name and a number
    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path line $number: can't read '$line'"
        }
        dict set values $name $value
    }
    foreach name {inoise_spectrum onoise_spectrum} {
        if {![dict exists $values $name] || [dict get $values $name] <= 0} {
            error "$path: no positive $name"
        }
    }
    set gain [expr {[dict get $values onoise_spectrum] / [dict get $values inoise_spectrum]}]

    # Sum the power of each device's total into its group
    foreach group $groups {
        set power($group) 0.0
        set count($group) 0
    }
    dict for {name value} $values {
        if {![string match onoise.* $name]} {
            continue
        }
        set fields [split $name .]
        if {[llength $fields] == 7} {
            continue
        }
        if {[llength $fields] != 6 || [lindex $fields 1] ne "m" || [lindex $fields 2] ne "xamp"} {
            error "$path: can't place '$name'"
        }
        lassign [lrange $fields 3 4] cell finger
        set group [group_of $rules $cell $finger]
        if {$group eq {}} {
            error "$path: device $cell.$finger is in no group"
        }
        set power($group) [expr {$power($group) + $value ** 2}]
        incr count($group)
    }

    # Input-referred density of each group
    set total 0
    foreach group $groups {
        if {$count($group) == 0} {
            error "$path: no device in group $group"
        }
        puts [format "noise_%s_nv = %.6g" $group [expr {sqrt($power($group)) / $gain * 1e9}]]
        puts [format "devices_%s = %d" $group $count($group)]
        incr total $count($group)
    }
    puts "noise groups: $total devices in [llength $groups] groups"
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "noise groups: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {main $rules $groups $env(SIGNOFF_DIR)} message]} {
    puts stderr "noise groups: $message"
    exit 1
}
