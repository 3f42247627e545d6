# Test helpers

namespace eval test {
    variable passed 0
    variable failed 0
    variable missed 0
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable misses {}
}

# Read the listed misses, cases known to fail that do not fail the run
proc test::load_misses {} {
    variable root
    variable misses
    set path [file join $root tests misses.txt]
    if {![file exists $path]} {
        return
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        lappend misses [lindex $line 0]
    }
    close $channel
}
test::load_misses

# Record one case
proc test::check {name ok {detail {}}} {
    variable passed
    variable failed
    variable missed
    variable misses
    if {$ok} {
        incr passed
        puts "  pass $name"
        if {$name in $misses} {
            puts "  note $name is listed as a miss and now passes"
        }
    } elseif {$name in $misses} {
        incr missed
        puts "  miss $name (listed): $detail"
    } else {
        incr failed
        puts "  FAIL $name: $detail"
    }
}

# Run a command, returning its status and output
proc test::run {args} {
    variable root
    set status 0
    if {[catch {exec -ignorestderr {*}$args 2>@1} output options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    return [list $status $output]
}

# Read a whole file
proc test::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Fresh scratch folder
proc test::scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $base kemrak-[pid]-$name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Named figures of one bench at one corner from signoff's printed lines;
# a missing or repeated line, a missing figure, or a line that can't be
# read is an error
proc test::read_figures {output bench corner names} {
    set lines [regexp -all -inline -line "^$bench $corner: .*\$" $output]
    if {[llength $lines] != 1} {
        error "$bench $corner: [llength $lines] figure lines"
    }
    set values {}
    foreach item [split [string range [lindex $lines 0] [string length "$bench $corner: "] end] ,] {
        if {![regexp {^\s*([A-Za-z_0-9]+)=(\S+)$} $item -> name value] || ![string is double -strict $value]} {
            error "$bench $corner: can't read '[string trim $item]'"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$bench $corner: no figure $name"
        }
    }
    return $values
}

# Figures of one bench line, "BENCH CORNER: name=value, ...", or nothing
proc test::figures {output bench {corner tt}} {
    if {[catch {read_figures $output $bench $corner {}} values]} {
        return {}
    }
    return $values
}

# One figure, or a failed case
proc test::figure {values name label} {
    if {![dict exists $values $name]} {
        check $label 0 "no figure $name"
        return {}
    }
    return [dict get $values $name]
}

# Extract one built cell with Magic and read it with a parser command
# Returns the .ext text and what the parser made of it, or records the
# failure and returns nothing.
proc test::extract {work cell parser} {
    puts "extract: $cell"
    lassign [run lib/magic.sh tests/cases/extract.tcl build/mag $work $cell] status output
    set path [file join $work $cell.ext]
    if {$status != 0 || ![file isfile $path]} {
        check "$cell extracted" 0 "status $status: [string range $output end-300 end]"
        return {}
    }
    set text [slurp $path]
    if {[catch {uplevel #0 [list {*}$parser $text]} parsed]} {
        check "$cell read" 0 $parsed
        return {}
    }
    return [list $text $parsed]
}

# Print the closing line and exit
proc test::summary {} {
    variable passed
    variable failed
    variable missed
    if {$missed} {
        puts "$missed listed misses"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
