# Views tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib views.tcl]

set passed 0
set failed 0

proc report {ok label {detail {}}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $label"
    } else {
        incr failed
        puts "FAIL  $label"
        if {$detail ne {}} {
            puts "      $detail"
        }
    }
    flush stdout
}

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# Make a scratch folder
# Take the system temporary folder from a throwaway temp file so no path is
# written here.
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] kemrak_views_[pid]_[clock microseconds]]
file mkdir $scratch
puts "scratch folder $scratch"

# Parse views and netlists

# Return the .subckt ports and a dict of device name to its card words.
proc parse_netlist {path cell} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports {}
    set devices {}
    set outside {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            dict set devices [lindex $words 0] [lrange $words 1 end]
        } else {
            lappend outside $line
        }
    }
    return [list $ports $devices $outside]
}

proc symbol_pins {text} {
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 .*\{name=(\S+) dir=inout\}$} $line -> pin]} {
            lappend pins $pin
        }
    }
    return $pins
}

# Return connection points shared by more than one label or port.
proc stacked_labels {text} {
    set seen {}
    set stacked {}
    foreach line [split $text \n] {
        if {[regexp {^C \{(lab_pin|iopin)\.sym\} (\S+) (\S+) } $line -> kind x y]} {
            if {[dict exists $seen "$x $y"]} {
                lappend stacked "$x $y"
            }
            dict set seen "$x $y" 1
        }
    }
    return $stacked
}

# Check one case

proc check_case {cell ports devices} {
    global root scratch
    puts "case $cell"

    # Write the views twice
    set first [file join $scratch $cell first]
    set second [file join $scratch $cell second]
    if {[catch {kemrak::views::write $first $cell $ports $devices} paths]} {
        report 0 "$cell: write views" $paths
        return
    }
    kemrak::views::write $second $cell $ports $devices
    lassign $paths symbol_path schematic_path
    report [file exists $symbol_path] "$cell: symbol written"
    report [file exists $schematic_path] "$cell: schematic written"
    foreach extension {sym sch} {
        set same [expr {[read_text [file join $first $cell.$extension]]
            eq [read_text [file join $second $cell.$extension]]}]
        report $same "$cell: repeated .$extension write is byte-identical"
    }
    report [expr {[kemrak::views::symbol $cell $ports] eq [read_text $symbol_path]}] \
        "$cell: symbol text matches the written file"

    # Check the symbol and schematic text
    set pins [symbol_pins [read_text $symbol_path]]
    report [expr {$pins eq $ports}] "$cell: symbol pin order" "got {$pins}"
    set stacked [stacked_labels [read_text $schematic_path]]
    report [expr {$stacked eq {}}] "$cell: no two labels share a point" "stacked at {$stacked}"

    # Netlist with xschem
    set netlist [file join $scratch $cell $cell.spice]
    set status [catch {exec bash [file join $root lib netlist.sh] $schematic_path $netlist 2>@1} output]
    foreach line [split $output \n] {
        puts "      $line"
    }
    report [expr {$status == 0 && [file size $netlist] > 0}] "$cell: netlist.sh succeeds"
    if {![file exists $netlist]} {
        return
    }
    lassign [parse_netlist $netlist $cell] subckt_ports cards outside
    report [expr {$subckt_ports eq $ports}] "$cell: .subckt port order" "got {$subckt_ports}"
    report [expr {$outside eq {}}] "$cell: only the .subckt in the netlist" "extra {$outside}"
    report [expr {[dict size $cards] == [llength $devices]}] \
        "$cell: device count" "got [dict size $cards]"

    # Check each device card
    foreach device $devices {
        set name X[dict get $device name]
        if {![dict exists $cards $name]} {
            report 0 "$cell: $name present"
            continue
        }
        set card [dict get $cards $name]
        set nets [lrange $card 0 3]
        set expected [list [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b]]
        report [expr {$nets eq $expected}] "$cell: $name nets d g s b" "got {$nets}"
        set model [lindex $card 4]
        report [expr {$model eq "sky130_fd_pr__[dict get $device model]"}] "$cell: $name model" "got $model"
        set parameters {}
        foreach word [lrange $card 5 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        foreach key {w l nf} {
            set ok [expr {[dict exists $parameters $key]
                && [string is double -strict [dict get $parameters $key]]
                && [dict get $parameters $key] == [dict get $device $key]}]
            report $ok "$cell: $name [string toupper $key]=[dict get $device $key]" "got {$card}"
        }
        report [expr {[dict exists $parameters m] && [dict get $parameters m] == 1}] "$cell: $name m=1"
    }
}

# Check refusals

# Expect an error whose message names the offending input.
proc check_refusal {label pattern script} {
    if {[catch {uplevel #0 $script} message]} {
        report [string match -nocase $pattern $message] "refuses $label" "message: $message"
    } else {
        report 0 "refuses $label" "no error raised"
    }
}

# Run the example cell
set ports {in out source body}
set devices {
    {name M1 model nfet_01v8 d in g in s source b body w 4 l 0.5 nf 4}
    {name M2 model nfet_01v8 d out g in s source b body w 12 l 0.5 nf 12}
    {name D1 model nfet_01v8 d source g source s source b body w 1 l 0.5 nf 1}
    {name D2 model nfet_01v8 d source g source s source b body w 1 l 0.5 nf 1}
}
check_case views_case $ports $devices

# Run all four models
# The p-channel kit symbols swap drain and source positions; five devices
# also wrap the placement grid onto a second row.
check_case views_models {vdd vss in out} {
    {name MN model nfet_01v8 d out g in s vss b vss w 2 l 0.15 nf 2}
    {name MNL model nfet_01v8_lvt d out g in s vss b vss w 1.5 l 0.15 nf 1}
    {name MP model pfet_01v8 d out g in s vdd b vdd w 4 l 0.15 nf 2}
    {name MPL model pfet_01v8_lvt d out g in s vdd b vdd w 2.5 l 0.35 nf 1}
    {name DP model pfet_01v8 d vdd g vdd s vdd b vdd w 1 l 0.15 nf 1}
}

# Run a port-only cell
check_case views_ports {tap} {}

# Run a MiM unit pair, whose cards have two plates and no finger count
puts "case views_mim"
set folder [file join $scratch views_mim]
set mim_devices {
    {name C1 model cap_mim_m3_1 c0 top c1 bottom w 5 l 4}
    {name CD model cap_mim_m3_1 c0 dummy c1 dummy w 5 l 4}
}
if {[catch {kemrak::views::write $folder views_mim {top bottom dummy} $mim_devices} paths]} {
    report 0 "views_mim: write views" $paths
} else {
    set netlist [file join $folder views_mim.spice]
    set status [catch {exec bash [file join $root lib netlist.sh] [lindex $paths 1] $netlist 2>@1} output]
    report [expr {$status == 0}] "views_mim: netlist.sh succeeds" $output
    if {[file exists $netlist]} {
        lassign [parse_netlist $netlist views_mim] subckt_ports cards outside
        report [expr {$subckt_ports eq {top bottom dummy}}] "views_mim: .subckt port order" "got {$subckt_ports}"
        foreach device $mim_devices {
            set name X[dict get $device name]
            set card [expr {[dict exists $cards $name] ? [dict get $cards $name] : {}}]
            set want [list [dict get $device c0] [dict get $device c1] sky130_fd_pr__cap_mim_m3_1 W=5 L=4 m=1]
            report [expr {$card eq $want}] "views_mim: $name card has its top plate first" "got {$card}"
        }
    }
}
check_refusal "MiM unit with a finger count missing a plate" {*C1*missing key c1*} {
    kemrak::views::schematic views_case {top} [list {name C1 model cap_mim_m3_1 c0 top w 5 l 4 nf 1}]
}

puts "case size spelling"
set text [kemrak::views::schematic views_case {in} {
    {name M1 model nfet_01v8 d in g in s in b in w 0.30000000000000004 l 0.150 nf 03}
}]
report [string match "*\nW=0.3\nL=0.15\nnf=3\n*" $text] "sizes written in one spelling"

puts "case refusals"
set good [lindex $devices 0]
check_refusal "empty port list in symbol" {*empty port list*} {
    kemrak::views::symbol views_case {}
}
check_refusal "empty port list in schematic" {*empty port list*} {
    kemrak::views::schematic views_case {} $devices
}
check_refusal "unknown model" {*unknown model*nokit_fet*} {
    kemrak::views::schematic views_case $ports [list [dict replace $good model nokit_fet]]
}
check_refusal "missing key" {*M1*missing key l*} {
    kemrak::views::schematic views_case $ports [list [dict remove $good l]]
}
check_refusal "non-numeric w" {*M1*w*wide*not a positive number*} {
    kemrak::views::schematic views_case $ports [list [dict replace $good w wide]]
}
check_refusal "non-numeric l" {*M1*l*not a positive number*} {
    kemrak::views::schematic views_case $ports [list [dict replace $good l {}]]
}
check_refusal "fractional nf" {*M1*nf*2.5*not a positive integer*} {
    kemrak::views::schematic views_case $ports [list [dict replace $good nf 2.5]]
}
check_refusal "duplicate port" {*duplicate port*in*} {
    kemrak::views::symbol views_case {in out in}
}
check_refusal "duplicate device name" {*duplicate device name*M1*} {
    kemrak::views::schematic views_case $ports [list $good $good]
}
check_refusal "net name with spaces" {*M1*d net*bad net*} {
    kemrak::views::schematic views_case $ports [list [dict replace $good d {bad net}]]
}

# Clean up
if {$failed == 0} {
    file delete -force $scratch
} else {
    puts "kept $scratch"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
