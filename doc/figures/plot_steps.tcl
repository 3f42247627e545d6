# Follower and inverting stage step plot

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/figures/plot_steps.tcl STUDY_FOLDER CORNER OUT_SVG"
    exit 1
}
lassign $argv folder corner out

# Time and output columns of a wrdata file, every vector with its own time
proc read_columns {path time_column value_column} {
    if {![file isfile $path]} {
        error "no $path; run tclsh benches/studies/irnmc_slew.tcl first"
    }
    set handle [open $path]
    set points {}
    foreach line [split [read $handle] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {}} {
            continue
        }
        set time [lindex $fields $time_column]
        set value [lindex $fields $value_column]
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "$path: can't read '$line'"
        }
        lappend points $time $value
    }
    close $handle
    return $points
}

# Rising output edge from its start, less the level before it (mV)
proc edge {points start span} {
    set before {}
    set result {}
    foreach {time value} $points {
        if {$time < $start} {
            set before $value
        } elseif {$time <= $start + $span} {
            if {$before eq {}} {
                error "no point before $start s"
            }
            lappend result [expr {($time - $start) * 1e9}] [expr {($value - $before) * 1e3}]
        }
    }
    return $result
}

# Follower rises at 1 us with its input; the inverting stage's output rises
# at 5 us, when its input falls
set span 600e-9
if {[catch {
    set follower [edge [read_columns [file join $folder spec slew $corner slew_wave.txt] 2 3] 1e-6 $span]
    set inverting [edge [read_columns [file join $folder spec inverting $corner inverting_wave.txt] 4 5] 5e-6 $span]
} message]} {
    puts stderr "plot_steps: $message"
    exit 1
}

# Plot area: 0 to 600 ns across, -50 to 550 mV up
set width 640
set height 400
set left 70
set right 20
set top 30
set bottom 50
proc x {time} {
    global left width right
    return [format %.1f [expr {$left + $time / 600.0 * ($width - $left - $right)}]]
}
proc y {millivolts} {
    global top height bottom
    return [format %.1f [expr {$height - $bottom - ($millivolts + 50) / 600.0 * ($height - $top - $bottom)}]]
}
proc polyline {points colour} {
    set steps {}
    foreach {time value} $points {
        lappend steps "[expr {$steps eq {} ? {M} : {L}}] [x $time] [y $value]"
    }
    return "<path fill=\"none\" stroke=\"$colour\" stroke-width=\"2\" d=\"[join $steps { }]\"/>"
}

set lines [list "<?xml version=\"1.0\" encoding=\"UTF-8\"?>" \
    "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"12\">" \
    "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"]

# Grid and axes
foreach time {0 100 200 300 400 500 600} {
    lappend lines "<line x1=\"[x $time]\" y1=\"[y -50]\" x2=\"[x $time]\" y2=\"[y 550]\" stroke=\"#dddddd\"/>" \
        "<text x=\"[x $time]\" y=\"[expr {[y -50] + 18}]\" text-anchor=\"middle\">$time</text>"
}
foreach level {0 100 200 300 400 500} {
    lappend lines "<line x1=\"[x 0]\" y1=\"[y $level]\" x2=\"[x 600]\" y2=\"[y $level]\" stroke=\"#dddddd\"/>" \
        "<text x=\"[expr {[x 0] - 8}]\" y=\"[expr {[y $level] + 4}]\" text-anchor=\"end\">$level</text>"
}
foreach level {50 450} {
    lappend lines "<line x1=\"[x 0]\" y1=\"[y $level]\" x2=\"[x 600]\" y2=\"[y $level]\" stroke=\"#888888\" stroke-dasharray=\"4 4\"/>"
}
lappend lines "<text x=\"[expr {($left + $width - $right) / 2}]\" y=\"[expr {$height - 12}]\" text-anchor=\"middle\">time after the input edge (ns)</text>" \
    "<text x=\"18\" y=\"[expr {($top + $height - $bottom) / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 18 [expr {($top + $height - $bottom) / 2}])\">output rise (mV)</text>" \
    "<text x=\"[x 0]\" y=\"18\">Rising output edge at $corner, 500 mV step into 20 pF; dashed lines at 10% and 90%</text>"

# Reference slope of 2 V/us, and the two edges
lappend lines "<line x1=\"[x 0]\" y1=\"[y 0]\" x2=\"[x 250]\" y2=\"[y 500]\" stroke=\"#999999\" stroke-width=\"1.5\"/>" \
    "<text x=\"[expr {[x 250] + 6}]\" y=\"[y 500]\" fill=\"#666666\">2 V/us</text>" \
    [polyline $follower "#1f5fa8"] [polyline $inverting "#c0392b"] \
    "<text x=\"[x 330]\" y=\"[y 250]\" fill=\"#1f5fa8\">follower</text>" \
    "<text x=\"[x 330]\" y=\"[y 215]\" fill=\"#c0392b\">inverting stage, gain -1</text>" "</svg>"

set handle [open $out w]
puts $handle [join $lines \n]
close $handle
puts "plot_steps: [expr {[llength $follower] / 2}] and [expr {[llength $inverting] / 2}] points written to $out"
