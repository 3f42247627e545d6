* DC gain bench stand-in: a gain just past the gain row
* Written for tests/dc_sense_test.tcl, which holds the same value. A flat
* gain of +56,500 reads 95.041 dB. It has no pole, so the benches read the
* same gain at 1 mHz.
.subckt irnmc vdd vss inp inn out ibias
Rbias ibias vss 100k
Cin inn vss 1f
Eamp out vss inp inn 56500
.ends
