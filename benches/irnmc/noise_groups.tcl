# IRNMC noise by device group

# Group of each device, by instance path and finger name
# The first stage's role cells sit one level down, in xcore.
set rules {
    xcore.xinput   {xma[pn]_* input_a  xmb[pn]_* input_b}
    xcore.xm7m8    {xmin_* mirror_diode  xmout_* mirror_out}
    xcore.xm10m9   {xmin_* mirror_diode  xmout_* mirror_out}
    xcore.xm11     {* cascode}
    xcore.xm12     {* cascode}
    xcore.xm13     {* cascode}
    xcore.xm14     {* cascode}
    xcore.xm15m16  {* sink}
    xm17           {* second}
    xm18m19        {* second}
    xm21           {* output}
    xbias_n        {xmout2_* second  * bias}
    xbias_p        {xmout_* output  * bias}
    xmb4           {* bias}
    xmb5           {* bias}
    xmb6           {* bias}
}
set groups {input_a input_b mirror_diode mirror_out cascode sink second output bias dummy}

# Sources that ngspice lists under each MOS beside its total
set sources {id 1overf rd rs rg rbps rbpd rbpb rbdb rbsb igs igd igb}

proc group_of {rules cell finger} {
    if {![dict exists $rules $cell]} {
        return {}
    }
    if {[string match xd* $finger]} {
        return dummy
    }
    foreach {pattern group} [dict get $rules $cell] {
        if {[string match $pattern $finger]} {
            return $group
        }
    }
    return {}
}

# Instance path and finger of a device's total, or {} for one of its sources
# A total reads onoise.m.xamp.PATH.FINGER.mMODEL, and a source adds a field
# after the model, so the model field, not the field count, tells them apart.
proc place {sources name} {
    set fields [split $name .]
    set model [lsearch -regexp $fields {^msky130_fd_pr__\w+$}]
    if {[lrange $fields 0 2] ne {onoise m xamp} || $model < 5} {
        error "can't place '$name'"
    }
    set rest [lrange $fields $model+1 end]
    if {[llength $rest] == 1 && [lindex $rest 0] in $sources} {
        return {}
    }
    if {[llength $rest] > 0} {
        error "can't place '$name': [join $rest .] is no noise source of a device"
    }
    return [list [join [lrange $fields 3 $model-2] .] [lindex $fields $model-1]]
}

proc main {rules groups sources folder} {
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
        if {[catch {place $sources $name} found]} {
            error "$path: $found"
        }
        if {$found eq {}} {
            continue
        }
        lassign $found cell finger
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
if {[catch {main $rules $groups $sources $env(SIGNOFF_DIR)} message]} {
    puts stderr "noise groups: $message"
    exit 1
}
