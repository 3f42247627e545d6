# MiM array bench writer

# Read the showcase arrays
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root cells table.tcl]
set sizes {small medium large}
set ports {c1top c1bot c2top c2bot dummy}

# Four copies of each array, one for each driven plate
set drives {a c1top b c2top c c1bot d c2bot}

puts "* kemrak MiM array bench, written by benches/primitives/caps_deck.tcl"
puts ""
puts "* Each array is placed four times. In each copy one plate is driven with 1 V"
puts "* AC on half the supply, and every other port is held at ground by a 0 V"
puts "* source of its own, so the current into the partner plate gives the"
puts "* coupling capacitance alone, and the current that no other signal port"
puts "* takes gives the driven plate's capacitance to ground (substrate and dummy)."
puts "* The kit's MiM model has no voltage coefficient, so the DC level of the"
puts "* driven plate doesn't change the readings."

# Unit-count ratios from the cell table
set ratios {}
foreach size $sizes {
    set cell caps_$size
    lassign [dict get $table $cell] family params
    if {$family ne "caps"} {
        error "caps_deck: $cell is not a caps cell"
    }
    dict set ratios $size [expr {double([dict get $params units1]) / [dict get $params units2]}]
}
foreach size $sizes {
    set letter [string index $size 0]
    foreach {copy driven} $drives {
        puts ""
        puts "* [string totitle $size] array, $driven driven"
        set nodes [lmap port $ports {string cat $letter $copy _ $port}]
        puts "X$letter$copy [join $nodes] caps_$size"
        foreach port $ports node $nodes {
            set drive [expr {$port eq $driven ? "dc {vdd / 2} ac 1" : "0"}]
            puts "V${letter}${copy}_$port $node 0 $drive"
        }
    }
}

# Measurements
puts ""
puts ".control"
puts "ac lin 1 1e6 1e6"
puts "let omega = 2 * pi * 1e6"
foreach size $sizes {
    set letter [string index $size 0]
    puts "let c1_${size}_ff = imag(i(v${letter}a_c1bot)) / omega * 1e15"
    puts "let c2_${size}_ff = imag(i(v${letter}b_c2bot)) / omega * 1e15"
    foreach {copy driven} $drives {
        set others [lmap port [lrange $ports 0 3] {
            if {$port eq $driven} continue
            string cat " - i(v$letter${copy}_$port)"
        }]
        puts "let ${driven}_${size}_ff = imag(-i(v$letter${copy}_$driven)[join $others {}]) / omega * 1e15"
    }
    puts "let error_${size}_pct = (c1_${size}_ff / c2_${size}_ff / [dict get $ratios $size] - 1) * 100"
    puts "print error_${size}_pct c1_${size}_ff c2_${size}_ff c1top_${size}_ff c1bot_${size}_ff c2top_${size}_ff c2bot_${size}_ff"
}
puts ".endc"
puts ".end"
