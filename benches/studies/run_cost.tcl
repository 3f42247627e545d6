# Run cost study rows

# Give the parameters of a row of N MOS instances, end dummies included
# Fingers go in pairs around a shared drain, a a b b a a ..., so every pair
# starts and ends on the source net and any pair count can be placed.
proc run_cost_row {instances} {
    set pairs [expr {($instances - 2) / 2}]
    set order {}
    set fingers [dict create a 0 b 0]
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set device [expr {$pair % 2 ? "b" : "a"}]
        lappend order $device $device
        dict incr fingers $device 2
    }
    set devices [list \
        [dict create name a drain x gate g source s fingers [dict get $fingers a]] \
        [dict create name b drain y gate g source s fingers [dict get $fingers b]]]
    return [dict create name cost_row_$instances device nfet_01v8 w 1 l 0.5 \
        devices $devices order $order ports {x y g s body}]
}

# Build the rows named on the command line
if {[info commands kemrak::build] ne {}} {
    lassign $::argv outdir
    foreach instances [lrange $::argv 1 end] {
        puts "run_cost: building cost_row_$instances"
        kemrak::build row [run_cost_row $instances] $outdir
    }
}
