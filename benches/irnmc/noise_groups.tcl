# IRNMC noise by device group

# Group of each MOS device, by gate net and the unordered pair of its
# diffusion nets. The first stage's inner nets are named from the top, as
# xcore_x1, which is how a flat extraction and the flattened schematic both
# name them.
set rules {
    input_a      {inp {tail xcore_x2}  inn {tail xcore_x1}}
    input_b      {inp {tail xcore_d1}  inn {tail xcore_d2}}
    mirror_diode {xcore_d1 {vdd xcore_d1}  xcore_d2 {vdd xcore_d2}}
    mirror_out   {xcore_d1 {vdd xcore_x1}  xcore_d2 {vdd xcore_x2}}
    cascode      {pcas {xcore_x1 xcore_y1}  pcas {xcore_x2 n1}  ncas {xcore_y1 xcore_z1}  ncas {n1 xcore_z2}}
    sink         {xcore_y1 {xcore_z1 vss}  xcore_y1 {xcore_z2 vss}}
    second       {n1 {m vss}  m {vdd m}  m {vdd n2}  ibias {n2 vss}}
    output       {n2 {out vss}  pbias {out vdd}}
    bias         {ibias {ibias vss}  ibias {tail vss}  ibias {pbias vss}  ibias {pcas vss}
                  pbias {pbias vdd}  pcas {pcas vdd}  pbias {ncas vdd}  ncas {ncas vss}}
}
set groups {input_a input_b mirror_diode mirror_out cascode sink second output bias dummy wiring}
set top irnmc

# Sources that ngspice lists under each MOS beside its total, and the
# suffixes of a resistor's sources
set sources {id 1overf rd rs rg rbps rbpd rbpb rbdb rbsb igs igd igb}
set resistor_sources {thermal 1overf}

# Most that the groups' power may differ from the squared output total
set balance 0.001

# Read the subcircuits of a netlist
# Returns a dict of name -> ports and elements, each element a list of
# line number, name, nodes and cell (X lines only).
proc read_netlist {path} {
    if {![file isfile $path]} {
        error "no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                error "$path line $number: continuation of no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set subckts {}
    set current {}
    foreach entry $lines {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set head [lindex $fields 0]
        set nodes [lmap field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} break
            set field
        }]
        switch -glob -- $head {
            .subckt {
                if {$current ne {} || [llength $nodes] < 1 || [dict exists $subckts [lindex $nodes 0]]} {
                    error "$path line $number: can't read '$line'"
                }
                set current [lindex $nodes 0]
                dict set subckts $current [dict create ports [lrange $nodes 1 end] elements {}]
            }
            .ends {
                if {$current eq {} || [llength $fields] > 2
                        || ([llength $fields] == 2 && [lindex $fields 1] ne $current)} {
                    error "$path line $number: can't read '$line'"
                }
                set current {}
            }
            .end {
                if {$current ne {} || [llength $fields] > 1} {
                    error "$path line $number: can't read '$line'"
                }
            }
            x* {
                if {$current eq {} || [llength $nodes] < 1} {
                    error "$path line $number: can't read '$line'"
                }
                dict with subckts $current {
                    lappend elements [list $number $head [lrange $nodes 0 end-1] [lindex $nodes end]]
                }
            }
            r* -
            c* {
                if {$current eq {} || [llength $nodes] != 3} {
                    error "$path line $number: can't read '$line'"
                }
                dict with subckts $current {
                    lappend elements [list $number $head [lrange $nodes 0 1] {}]
                }
            }
            default {
                error "$path line $number: can't read '$line'"
            }
        }
    }
    if {$current ne {}} {
        error "$path: subcircuit $current has no .ends"
    }
    return $subckts
}

# Net of a node inside an instance: an rc piece NET__ANYTHING is read as NET,
# a port takes the net that it joins outside, and any other net is named
# from the top with its instance path, x1 in xcore as xcore_x1
proc net_of {node bindings path} {
    set cut [string first __ $node]
    if {$cut > 0} {
        set node [string range $node 0 $cut-1]
    }
    if {$node eq "0"} {
        return 0
    }
    if {[dict exists $bindings $node]} {
        return [dict get $bindings $node]
    }
    if {$path eq {}} {
        return $node
    }
    return [join [concat $path [list $node]] _]
}

# MOS devices and resistors of a cell, flattened, each as instance path ->
# kind, model, nets (drain, gate and source of a MOS, both ends of a
# resistor) and netlist line
proc flatten {netlist subckts cell bindings {instances {}} {cells {}}} {
    if {$cell in $cells} {
        error "$netlist: subcircuit $cell holds itself"
    }
    set devices {}
    foreach element [dict get $subckts $cell elements] {
        lassign $element number name nodes model
        set key [join [concat $instances [list $name]] .]
        set nets [lmap node $nodes {net_of $node $bindings $instances}]
        switch -glob -- $name {
            r* {
                dict set devices $key [dict create kind resistor model {} nets $nets line $number]
            }
            c* {}
            x* {
                if {[dict exists $subckts $model]} {
                    set ports [dict get $subckts $model ports]
                    if {[llength $ports] != [llength $nets]} {
                        error "$netlist line $number: $name gives [llength $nets] nodes to $model, which has [llength $ports] ports"
                    }
                    set inner {}
                    foreach port $ports net $nets {
                        dict set inner $port $net
                    }
                    set devices [dict merge $devices [flatten $netlist $subckts $model $inner \
                        [concat $instances [list $name]] [concat $cells [list $cell]]]]
                } elseif {[regexp {^sky130_fd_pr__[np]fet_\w+$} $model]} {
                    if {[llength $nets] != 4} {
                        error "$netlist line $number: MOS $name has [llength $nets] nodes, not 4"
                    }
                    dict set devices $key [dict create kind mos model $model nets [lrange $nets 0 2] line $number]
                } elseif {![regexp {^sky130_fd_pr__cap_\w+$} $model]} {
                    error "$netlist line $number: $name is an instance of $model, which is no subcircuit of the netlist, MOS or capacitor"
                }
            }
        }
    }
    return $devices
}

# Groups that a MOS device falls in, from its drain, gate and source nets
proc groups_of {rules nets} {
    lassign $nets drain gate source
    set found {}
    if {$drain eq $gate && $gate eq $source} {
        lappend found dummy
    }
    set pair [lsort [list $drain $source]]
    foreach {group entries} $rules {
        foreach {rule_gate rule_pair} $entries {
            if {$rule_gate eq $gate && [lsort $rule_pair] eq $pair} {
                lappend found $group
            }
        }
    }
    return [lsort -unique $found]
}

# Device of a noise total, or {} for one of a device's sources
# A MOS total reads onoise.m.xamp.PATH.mMODEL and its sources add a field
# after the model, so the model field, not the field count, tells them
# apart. A resistor total reads onoise_r.xamp.PATH and its sources add
# _thermal or _1overf to its name.
proc place {sources resistor_sources devices name} {
    if {[string match onoise_r.xamp.* $name]} {
        set path [string range $name [string length onoise_r.xamp.] end]
        if {[dict exists $devices $path] && [dict get $devices $path kind] eq "resistor"} {
            return $path
        }
        if {[regexp {^(.+)_([^_]+)$} $path -> stem source] && $source in $resistor_sources
                && [dict exists $devices $stem] && [dict get $devices $stem kind] eq "resistor"} {
            return {}
        }
        error "'$name' names no resistor of the netlist"
    }
    set fields [split $name .]
    set model [lsearch -regexp $fields {^msky130_fd_pr__\w+$}]
    if {[lrange $fields 0 2] ne {onoise m xamp} || $model < 4} {
        error "can't place '$name'"
    }
    set rest [lrange $fields $model+1 end]
    if {[llength $rest] == 1 && [lindex $rest 0] in $sources} {
        return {}
    }
    if {[llength $rest] > 0} {
        error "can't place '$name': [join $rest .] is no noise source of a device"
    }
    set path [join [lrange $fields 3 $model-1] .]
    if {![dict exists $devices $path] || [dict get $devices $path kind] ne "mos"} {
        error "'$name' names no MOS device of the netlist"
    }
    set listed [string range [lindex $fields $model] 1 end]
    if {$listed ne [dict get $devices $path model]} {
        error "'$name' names model $listed, where the netlist has [dict get $devices $path model]"
    }
    return $path
}

proc main {rules groups top sources resistor_sources balance folder} {
    set netlist [file join $folder cells.spice]
    set subckts [read_netlist $netlist]
    if {![dict exists $subckts $top]} {
        error "$netlist: no subcircuit $top"
    }
    set devices [flatten $netlist $subckts $top [dict create]]

    # A flat extraction holds its devices in the top cell itself
    set extracted 0
    foreach element [dict get $subckts $top elements] {
        lassign $element number name nodes model
        if {![string match x* $name] || ![dict exists $subckts $model]} {
            set extracted 1
        }
    }
    set mos [llength [lsearch -all -exact [lmap {key device} $devices {dict get $device kind}] mos]]
    puts "noise groups: $netlist holds $mos MOS devices and [expr {[dict size $devices] - $mos}] resistors,\
        [expr {$extracted ? "in one flat cell" : "in a hierarchy of cells"}]"

    # Group every device, and name every one that falls in no group or in two
    set group_of {}
    set problems {}
    dict for {instance device} $devices {
        if {[dict get $device kind] eq "resistor"} {
            dict set group_of $instance wiring
            continue
        }
        set found [groups_of $rules [dict get $device nets]]
        lassign [dict get $device nets] drain gate source
        set where "gate $gate, diffusions $drain and $source, line [dict get $device line]"
        if {[llength $found] == 0} {
            lappend problems "device $instance is in no group: $where"
        } elseif {[llength $found] > 1} {
            lappend problems "device $instance is in [join $found { and }]: $where"
        } else {
            dict set group_of $instance [lindex $found 0]
        }
    }
    if {$problems ne {}} {
        error "$netlist:\n  [join $problems "\n  "]"
    }

    # Every line of the noise file is a name and a number
    set path [file join $folder noise_1k.txt]
    if {![file isfile $path]} {
        error "no $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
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
        if {[dict exists $values $name]} {
            error "$path line $number: $name is listed twice"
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
    set listed {}
    dict for {name value} $values {
        if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        if {[catch {place $sources $resistor_sources $devices $name} device]} {
            error "$path: $device"
        }
        if {$device eq {}} {
            continue
        }
        set group [dict get $group_of $device]
        set power($group) [expr {$power($group) + $value ** 2}]
        incr count($group)
        dict set listed $device 1
    }

    # Check that the file holds every device of the netlist
    set missing [lmap device [dict keys $devices] {
        if {[dict exists $listed $device]} continue
        set device
    }]
    if {$missing ne {}} {
        error "$path: no noise total for [llength $missing] devices of $netlist, [join [lrange $missing 0 4] {, }]"
    }

    # Check that every group holds a device, wiring too unless the netlist is
    # a hierarchy of cells, as the schematic is
    foreach group $groups {
        if {$count($group) == 0 && !($group eq "wiring" && !$extracted)} {
            error "$path: no device in group $group"
        }
    }

    # Check the groups against the output total
    set sum 0.0
    foreach group $groups {
        set sum [expr {$sum + $power($group)}]
    }
    set ratio [expr {$sum / [dict get $values onoise_spectrum] ** 2}]
    if {abs($ratio - 1) > $balance} {
        error [format "%s: the groups hold %.6g V^2/Hz, %+.3f%% from the squared output total %.6g V^2/Hz" \
            $path $sum [expr {100 * ($ratio - 1)}] [expr {[dict get $values onoise_spectrum] ** 2}]]
    }

    # Input-referred density of each group
    set total 0
    foreach group $groups {
        puts [format "noise_%s_nv = %.6g" $group [expr {sqrt($power($group)) / $gain * 1e9}]]
        puts [format "devices_%s = %d" $group $count($group)]
        incr total $count($group)
    }
    puts [format "noise groups: %d devices in %d groups, %+.4f%% from the output total" \
        $total [llength $groups] [expr {100 * ($ratio - 1)}]]
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "noise groups: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {main $rules $groups $top $sources $resistor_sources $balance $env(SIGNOFF_DIR)} message]} {
    puts stderr "noise groups: $message"
    exit 1
}
