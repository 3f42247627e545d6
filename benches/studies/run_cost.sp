* kemrak run cost bench

* The study writes one copy of this deck for each row, with the row's name in
* place of cost_row_N.
Vdd vdd 0 {vdd}

* Bias every finger
Vgate g 0 0.9 ac 1
Vx vdd x 0
Vy vdd y 0
Xrow x y g 0 0 cost_row_N

.control
op
let idd_ua = (i(vx) + i(vy)) * 1e6
print idd_ua
ac dec 10 0.1 1g
let gm_x = mag(i(vx)) * 1e3
meas ac gm_ms find gm_x at=1k
* Print ngspice's own setup and analysis times
rusage all
.endc
.end
