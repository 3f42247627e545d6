* Loop bench stand-in: three unity crossings, the least margin at the first
* Written for tests/loop_bench_test.tcl, which holds the same values.
* The two-pole loop with gm1 = 40 uS crosses at about 1.24 MHz with about
* 34 deg. A direct path from the inputs through a tank at 6 MHz (Q = 3)
* lifts the gain above unity again near 5 MHz and lets it fall near
* 6.7 MHz with about 60 deg.
.subckt irnmc vdd vss inp inn out ibias
Rbias ibias vss 100k
* 1 fF at the inverting input, as a gate has; the current injection of the
* probe divides by the current into inn
Cin inn vss 1f
G1 vss a inp inn 40u
R1 a vss 1e9
C1 a vss 20p
G2 vss out a vss 1m
R2 out vss 10k
Gc vss c inp inn 1m
Rc c vss 1k
Lc c vss 8.8419u
Cc c vss 79.577p
G3 vss out c vss 1m
.ends
