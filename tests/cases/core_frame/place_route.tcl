# Core frame case: place and route

lassign $::argv folder netlist
source [file join $kemrak::root tests cases core_frame floorplan.tcl]
source [file join $kemrak::root tests cases core_frame routes.tcl]
set placed [kemrak::place::run $floorplan [file join $folder mag]]
lassign [kemrak::route::connections $netlist core_frame] ports connections
set keepouts [list "the core" [dict get $placed xcore outline]]
set routed [kemrak::route::plan $placed $routes $connections $ports $keepouts]
kemrak::route::draw $routed $ports
kemrak::draw::save_to core_frame [file join $folder mag core_frame.mag]
puts "core frame: wrote [file join $folder mag core_frame.mag]"
