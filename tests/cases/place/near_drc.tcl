# Two placed NMOS cells under Magic's full DRC

lassign $::argv folder lower
if {$folder eq {} || ![string is integer -strict $lower]} {
    error "near_drc: usage: near_drc.tcl FOLDER LOWER_NM"
}

# Lower the NMOS spacing for this run only
set spacing [expr {[kemrak::tech::spacing n_n] - $lower}]
dict set kemrak::tech::spacing n_n $spacing

# Place the cascodes side by side
set floorplan {cell near_pair rows {{{xm13 irnmc_m13 N} {xm14 irnmc_m14 N}}}}
set placed [kemrak::place::run $floorplan $folder]
set gap [expr {[lindex [dict get $placed xm14 outline] 0] - [lindex [dict get $placed xm13 outline] 2]}]

# Check the whole block with the full rules
select top cell
box grow c 1um
drc euclidean on
drc style drc(full)
if {[drc list style] ne "drc(full)"} {
    error "near_drc: Magic did not take the full rules"
}
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "near_drc: [llength $boxes] x $why"
    incr errors [llength $boxes]
}
puts "near_drc: spacing $spacing nm, gap $gap nm, $errors errors"
