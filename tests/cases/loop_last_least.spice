* Loop bench stand-in: three unity crossings, the least margin at the last
* Written for tests/loop_bench_test.tcl, which holds the same values.
* The two-pole loop with gm1 = 10 uS crosses at about 0.46 MHz with about
* 61 deg. A direct path from the inputs through a tank at 4 MHz (Q = 3)
* lifts the gain above unity again near 1.9 MHz and lets it fall near
* 5.5 MHz with about 35 deg.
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
Gc vss c inp inn 1m
Rc c vss 1k
Lc c vss 13.263u
Cc c vss 119.37p
G3 vss out c vss 1.5m
.ends
