* Loop bench stand-in: a two-pole amplifier of known gm, R and C
* Written for tests/loop_bench_test.tcl, which holds the same values.
* Stage 1 integrates on C1 (gm1 = 10 uS, C1 = 20 pF, R1 = 1 G), stage 2
* drives the bench's CL = 20 pF (gm2 = 1 mS, R2 = 10 k): A0 = 100 dB,
* gm1 / C1 times gm2 R2 equals the output pole, so the hand values are
* ugf = 0.786 x 795.8 kHz = 625.6 kHz and pm = 90 - atan(0.786) = 51.8 deg.
.subckt irnmc vdd vss inp inn out ibias
Rbias ibias vss 100k
* 1 fF at the inverting input, as a gate has; the current injection of the
* probe divides by the current into inn
Cin inn vss 1f
G1 vss a inp inn 10u
R1 a vss 1e9
C1 a vss 20p
G2 vss out a vss 1m
R2 out vss 10k
.ends
