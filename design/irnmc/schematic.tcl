# IRNMC top schematic writer

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib views.tcl]

set ports {vdd vss inp inn out ibias}
set core_ports {vdd vss inp inn tail n1 pcas ncas}

# Instances: name, cell, column, row, then each pin with its net
# Row 0 holds the PMOS cells, row 3 the NMOS bias and sinks.
set instances {
    xbias_p  irnmc_bias_p  0 0 {out out pbias pbias vdd vdd ncas ncas body vdd}
    xmb4     irnmc_mb4     1 0 {pcas pcas vdd vdd body vdd}
    xm18m19  irnmc_m18m19  5 0 {in m out n2 source vdd body vdd}
    xcore    irnmc_core    3 1 {vdd vdd vss vss inp inp inn inn tail tail n1 n1 pcas pcas ncas ncas}
    xm17     irnmc_m17     5 1 {m m n1 n1 vss vss body vss}
    xm21     irnmc_m21     5 2 {out out n2 n2 vss vss body vss}
    xcaps    irnmc_caps    6 1 {c1top n1 c1bot out c2top n2 c2bot out dummy vss}
    xbias_n  irnmc_bias_n  0 3 {in ibias out1 tail out2 n2 out3 pbias out4 pcas source vss body vss}
    xmb6     irnmc_mb6     1 3 {ncas ncas vss vss body vss}
}

# First stage: the input pair, the recycling mirrors, both cascodes and the sinks
set core_instances {
    xm7m8    irnmc_m7m8    1 0 {in d1 out x1 source vdd body vdd gate d1}
    xm10m9   irnmc_m10m9   2 0 {in d2 out x2 source vdd body vdd gate d2}
    xm11     irnmc_m11     1 1 {y1 y1 pcas pcas x1 x1 body vdd}
    xm12     irnmc_m12     2 1 {n1 n1 pcas pcas x2 x2 body vdd}
    xinput   irnmc_input   0 1 {inp inp inn inn dap x2 dan x1 dbp d1 dbn d2 tail tail body vss}
    xm13     irnmc_m13     1 2 {y1 y1 ncas ncas z1 z1 body vss}
    xm14     irnmc_m14     2 2 {n1 n1 ncas ncas z2 z2 body vss}
    xm15m16  irnmc_m15m16  1 3 {in z1 out z2 source vss body vss gate y1}
}

# Pin offsets of a symbol, in file order
proc pins {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) } $line -> x1 y1 x2 y2 name]} {
            lappend result $name [list [expr {round(($x1 + $x2) / 2)}] [expr {round(($y1 + $y2) / 2)}]]
        }
    }
    return $result
}

# Symbol text of a cell: one written here, else the built one
proc symbol_text {symbols written cell} {
    if {[dict exists $written $cell]} {
        return [dict get $written $cell]
    }
    set path [file join $symbols $cell.sym]
    if {![file isfile $path]} {
        error "no symbol $path; run make first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Nets of a list of instances
proc nets {instances} {
    set result {}
    foreach {instance cell column row pins} $instances {
        dict for {pin net} $pins {
            dict set result $net 1
        }
    }
    return [dict keys $result]
}

# Check that the first stage keeps its inner nets to itself
proc check_core {core_ports core_instances instances} {
    set inside [nets $core_instances]
    foreach port $core_ports {
        if {$port ni $inside} {
            error "core port $port joins no instance of the first stage"
        }
    }
    foreach {instance cell column row pins} $instances {
        if {$cell eq "irnmc_core"} {
            foreach port $core_ports {
                if {![dict exists $pins $port]} {
                    error "$instance leaves core port $port open"
                }
                if {[dict get $pins $port] ne $port} {
                    error "$instance joins core port $port to [dict get $pins $port], not to the top net of its name"
                }
            }
            continue
        }
        dict for {pin net} $pins {
            if {$net in $inside && $net ni $core_ports} {
                error "$instance pin $pin reaches the first stage's inner net $net, which is no core port"
            }
        }
    }
}

proc schematic {symbols written title ports instances} {
    set text [kemrak::views::header]
    append text "K {}\nV {}\nS {}\nE {}\n"
    append text "T {$title, written by design/irnmc/schematic.tcl from the role cells} -200 -260 0 0 0.5 0.5 {}\n"

    # Place the ports
    set index 0
    foreach port $ports {
        incr index
        append text "C {iopin.sym} -420 [expr {40 * ($index - 1)}] 0 1 {name=p$index lab=$port}\n"
    }

    # Place each cell with a label on every pin
    set label 0
    foreach {instance cell column row nets} $instances {
        set offsets [pins [symbol_text $symbols $written $cell]]
        if {[lsort [dict keys $offsets]] ne [lsort [dict keys $nets]]} {
            error "$instance pins '[dict keys $nets]' are not the pins '[dict keys $offsets]' of $cell"
        }
        set x [expr {400 * $column}]
        set y [expr {320 * $row}]
        append text "C {$cell.sym} $x $y 0 0 {name=$instance}\n"
        dict for {pin offset} $offsets {
            lassign $offset dx dy
            incr label
            append text "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 0 {name=l$label lab=[dict get $nets $pin]}\n"
        }
    }
    return $text
}

proc write {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    puts "schematic: wrote $path"
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh design/irnmc/schematic.tcl SYMBOL_FOLDER OUT_FOLDER"
    exit 2
}
lassign $argv symbols folder
if {[catch {
    check_core $core_ports $core_instances $instances

    # Write the first stage, then the top that places it
    set written [dict create irnmc_core [kemrak::views::symbol irnmc_core $core_ports]]
    write [file join $folder irnmc_core.sch] \
        [schematic $symbols $written "IRNMC first stage" $core_ports $core_instances]
    write [file join $folder irnmc_core.sym] [dict get $written irnmc_core]
    write [file join $folder irnmc.sch] [schematic $symbols $written "IRNMC amplifier" $ports $instances]
    write [file join $folder irnmc.sym] [kemrak::views::symbol irnmc $ports]
} message]} {
    puts stderr "schematic: $message"
    exit 1
}
