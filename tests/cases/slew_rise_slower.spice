* Slew bench stand-in: the rise edge is the slower
* Written for tests/irnmc_benches_test.tcl, which holds the same values.
* A current-limited integrator on C1 = 10 pF at n1, buffered to out: the output
* rises at 10u / C1 = 1 V/us and falls at 20u / C1 = 2 V/us. With
* gm = 1 mS the linear phase starts 10 to 20 mV short of each level, past
* the 90% point, so the 10 to 90% slopes are the limits themselves.
.subckt irnmc vdd vss inp inn out ibias
Rbias ibias vss 100k
Cin inn vss 1f
B1 vss n1 I = max(-20u, min(10u, 1m * (v(inp) - v(inn))))
R1 n1 vss 1e9
C1 n1 vss 10p
E1 out vss n1 vss 1
.ends
