* Loop bench stand-in: a loop gain below unity at every frequency
* Written for tests/loop_bench_test.tcl. A0 = 0.5 (-6 dB), so the bench
* must print no crossing and no margin.
.subckt irnmc vdd vss inp inn out ibias
Rbias ibias vss 100k
* 1 fF at the inverting input, as a gate has; the current injection of the
* probe divides by the current into inn
Cin inn vss 1f
G1 vss a inp inn 10u
R1 a vss 5k
C1 a vss 20p
G2 vss out a vss 1m
R2 out vss 10k
.ends
