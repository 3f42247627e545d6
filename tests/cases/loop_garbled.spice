* Loop bench stand-in: a garbled netlist, which ngspice can't read
* Written for tests/loop_bench_test.tcl. The first stage's source has no
* control nodes and no value, so the bench must print no figure.
.subckt irnmc vdd vss inp inn out ibias
Rbias ibias vss 100k
G1 vss a
R1 a vss 1e9
C1 a vss 20p
G2 vss out a vss 1m
R2 out vss 10k
.ends
