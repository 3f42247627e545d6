* DC gain bench stand-in: an amplifier whose inp inverts at DC
* Written for tests/dc_sense_test.tcl, which holds the same value. A flat
* gain of -56,500 has a magnitude just past the gain row (95.041 dB), so
* only its sense can fail the row. It has no pole, so the benches read the
* same gain at 1 mHz.
.subckt irnmc vdd vss inp inn out ibias
Rbias ibias vss 100k
Cin inn vss 1f
Eamp out vss inp inn -56500
.ends
