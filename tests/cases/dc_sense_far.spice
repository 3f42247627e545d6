* DC gain bench stand-in: an output 60 mV from its input at DC
* Written for tests/dc_sense_test.tcl. A flat gain of +56,500 (95.041 dB)
* after a source of 60 mV in series with inp, just past the 50 mV at which the
* dc bench takes a point for a failed search.
.subckt irnmc vdd vss inp inn out ibias
Rbias ibias vss 100k
Cin inn vss 1f
Voffset shifted inp 60m
Eamp out vss shifted inn 56500
.ends
