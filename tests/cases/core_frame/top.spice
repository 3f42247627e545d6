* Core frame case: the first stage between two stand-ins
.subckt core_frame vdd vss
xn tail inp vss ncas inn vss standin_n
xcore vdd vss inp inn tail n1 pcas ncas irnmc_core
xp n1 pcas vdd vdd standin_p
.ends
