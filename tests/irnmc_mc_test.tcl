# Amplifier offset and yield benches

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cd $test::root
source design/irnmc/predict.tcl

set out build/tests/irnmc_mc
file delete -force $out
file mkdir $out
set sizes [irnmc::read_sizes build/irnmc/sizes.tcl]
set limits [irnmc::read_limits signoff/irnmc.limits.toml]

# Run signoff sim into its own folder, returning its status and output
proc sim {config folder args} {
    puts "irnmc_mc: signoff sim $config $args"
    return [test::run signoff sim $config {*}$args --schematic -j 2 --out [file join $::out $folder]]
}

# Least and greatest of each figure over the samples, from signoff's line
# "BENCH CORNER mismatch: name=low..high(sigma s), name=value, ..."
proc sample_figures {output bench corner} {
    set lines [regexp -all -inline -line "^$bench $corner mismatch: .*\$" $output]
    if {[llength $lines] != 1} {
        error "$bench $corner: [llength $lines] mismatch lines"
    }
    set values {}
    foreach item [split [string range [lindex $lines 0] [string length "$bench $corner mismatch: "] end] ,] {
        set item [string trim $item]
        if {[regexp {^(\w+)=([-0-9.eE+]+)\.\.([-0-9.eE+]+)\(sigma [-0-9.eE+]+\)$} $item -> name low high]} {
            dict set values $name [list $low $high]
        } elseif {[regexp {^(\w+)=([-0-9.eE+]+)$} $item -> name value]} {
            dict set values $name [list $value $value]
        } else {
            error "$bench $corner: can't read '$item'"
        }
    }
    return $values
}

# The sample reader on a garbled item and a missing line
test::check "a garbled sample figure is refused" \
    [catch {sample_figures "yield tt mismatch: pass=0, gain_db=1..x(sigma 1)" yield tt}]
test::check "a missing sample line is refused" [catch {sample_figures "yield ss mismatch: pass=0" yield tt}]
test::check "a sample line is read" \
    [expr {[sample_figures "yield tt mismatch: pass=1, pm_deg=53.2..55.1(sigma 0.57)" yield tt] eq {pass {1 1} pm_deg {53.2 55.1}}}]

# The yield deck's pass tests against the specification ---------------------

puts "irnmc_mc: yield deck against the binding rows"
set deck [test::slurp benches/irnmc/yield.sp]
set binding [irnmc::binding $limits]
foreach {figure row} {
    gain_db dc_gain
    ugf_mhz unity_gain_frequency
    pm_deg phase_margin
    idd_ua supply_current
    abs(vos_mv) input_offset
} {
    lassign [dict get $binding $row] -> sense wanted
    set compare [expr {$sense eq "min" ? "<" : ">"}]
    set pattern "^if [regsub -all {[()]} $figure {\\\0}] $compare (\\S+)\$"
    set found [regexp -all -inline -line $pattern $deck]
    test::check "yield deck holds $row at its limit" \
        [expr {[llength $found] == 2 && [lindex $found 1] == $wanted}] "deck [lrange $found 1 end], limit $wanted"
}
set low [lindex [dict get [irnmc::rules $limits {input_offset offset_mv min} 0] input_offset] 2]
test::check "the offset row is symmetric" [expr {$low == -[lindex [dict get $binding input_offset] 2]}] $low

# Yield, loop, dc and offset benches at tt without mismatch -----------------

lassign [sim signoff/irnmc.toml nominal loop dc offset yield --corner tt --samples 0] status output
test::check "benches at tt run" [expr {$status == 0}] [string range $output end-600 end]
if {[catch {
    set yield [test::read_figures $output yield tt {pass gain_db crossings ugf_mhz pm_deg idd_ua vos_mv}]
    set loop [test::read_figures $output loop tt {ugf_mhz pm_deg}]
    set dc [test::read_figures $output dc tt {gain_db idd_ua}]
    set offset [test::read_figures $output offset tt {vos_mv}]
} message]} {
    test::check "figures at tt read" 0 $message
} else {
    puts "irnmc_mc: yield $yield"
    test::check "yield passes at tt" [expr {[dict get $yield pass] == 1}]
    test::check "yield gain equals dc gain within 0.1 dB" \
        [expr {abs([dict get $yield gain_db] - [dict get $dc gain_db]) < 0.1}] "[dict get $yield gain_db] and [dict get $dc gain_db]"
    test::check "yield crossing equals the loop probe's within 1%" \
        [expr {abs([dict get $yield ugf_mhz] / [dict get $loop ugf_mhz] - 1) < 0.01}] "[dict get $yield ugf_mhz] and [dict get $loop ugf_mhz]"
    test::check "yield margin equals the loop probe's within 0.5 deg" \
        [expr {abs([dict get $yield pm_deg] - [dict get $loop pm_deg]) < 0.5}] "[dict get $yield pm_deg] and [dict get $loop pm_deg]"
    test::check "yield supply current equals dc's within 0.1%" \
        [expr {abs([dict get $yield idd_ua] / [dict get $dc idd_ua] - 1) < 1e-3}] "[dict get $yield idd_ua] and [dict get $dc idd_ua]"
    test::check "yield offset equals the offset bench's within 1 uV" \
        [expr {abs([dict get $yield vos_mv] - [dict get $offset vos_mv]) < 1e-3}] "[dict get $yield vos_mv] and [dict get $offset vos_mv]"
}

# Planted yield samples: no Cm1, and an output stage without gain -----------

foreach {case crossings} {no_cm1 1 no_crossing 0} {
    set folder [file join $out $case]
    file mkdir $folder
    file copy -force build/spice/irnmc.spice $folder
    lassign [test::run patch -s -d $folder -p1 -i [file join $test::root tests cases yield_$case.patch]] status output
    if {$status != 0} {
        test::check "yield_$case.patch applies" 0 $output
        continue
    }
    lassign [sim tests/cases/yield_$case.toml ${case}_run yield --corner tt_1v62_125 --samples 2] status output
    test::check "$case: yield runs" [expr {$status == 0}] [string range $output end-600 end]
    if {[catch {sample_figures $output yield tt_1v62_125} figures] || ![dict exists $figures pass] || ![dict exists $figures crossings]} {
        test::check "$case: yield figures read" 0 $figures
        continue
    }
    test::check "$case: pass = 0 in both samples" [expr {[dict get $figures pass] eq {0 0}}] $figures
    test::check "$case: $crossings crossing" [expr {[dict get $figures crossings] eq [list $crossings $crossings]}] $figures
    test::check "$case: no run voided" [expr {![regexp {runs failed} $output]}] $output
    test::check "$case: the row is reported with a value" \
        [regexp -line {^row yield_1v62, missed on the schematic: 0 \(at least 0\.99\)} $output] $output
}

# Offset at 3 sigma at tt against the sizing prediction ---------------------

lassign [sim signoff/irnmc.toml offset offset --corner tt --samples 30] status output
test::check "offset at tt over 30 samples runs" [expr {$status == 0}] [string range $output end-600 end]
set values {}
if {[file isfile [file join $out offset spec values.csv]]} {
    foreach line [split [test::slurp [file join $out offset spec values.csv]] \n] {
        if {[regexp {^input_offset,"tt, 3sigma of 30 samples",([-0-9.eE+]+),mV,schematic$} $line -> value]} {
            lappend values $value
        }
    }
}
if {[llength $values] != 2} {
    test::check "offset at tt read from values.csv" 0 "values '$values'"
} else {
    lassign [lsort -real $values] low high
    set measured [expr {($high - $low) / 2}]
    set corner [lindex [dict get $limits corners] 0]
    set table [irnmc::corner_table $sizes $corner]
    set mismatch [irnmc::read_mismatch design/irnmc/tables/mismatch.txt]
    set op [irnmc::operating [dict get $sizes devices] $table]
    set predicted [expr {[irnmc::offset [dict get $sizes devices] $op $mismatch [dict get $sizes k]] * 1e3}]
    puts [format "irnmc_mc: offset at tt, 3 sigma %.3f mV about %.3f mV, predicted %.3f mV" \
        $measured [expr {($high + $low) / 2}] $predicted]
    test::check "offset 3 sigma at tt within 25% of the prediction" \
        [expr {abs($measured / $predicted - 1) < 0.25}] "$measured against $predicted mV"
}

# K one unit short: the offset at tt against the hand value -----------------

# One mirror unit carries the current of one input half; the hand value is
# that current over gm1, with out below inp as the m10 side carries more
puts "irnmc_mc: K one unit short"
set record [file join $out mirror_ratio.txt]
lassign [test::run tclsh tests/faults/schematic.tcl mirror_ratio [file join $out mirror] $record \
    offset -- -j 2 --samples 0 --corner tt] status output
test::check "mirror_ratio copy runs offset at tt" [expr {$status == 0}] [string range $output end-600 end]
if {$status == 0} {
    if {[catch {test::read_figures [test::slurp $record] offset tt vos_mv} figures]} {
        test::check "mirror_ratio offset read" 0 $figures
    } else {
        set unit [dict get $sizes devices m8 current]
        set hand [expr {-$unit / [dict get $sizes gm1] * 1e3}]
        set measured [dict get $figures vos_mv]
        puts [format "irnmc_mc: K one unit short, offset %.3f mV, hand %.3f mV" $measured $hand]
        test::check "mirror_ratio offset at tt within 30% of the hand value" \
            [expr {$measured / $hand > 0.7 && $measured / $hand < 1.3}] "$measured against $hand mV"
    }
}

test::summary
