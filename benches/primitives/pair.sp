* kemrak split pair bench

* Each pair size is biased from an ideal tail current. The drains of the a
* halves are held at one voltage and those of the b halves at another, as the
* recycling first stage holds them, and a DC sweep finds the differential
* input v(inp) - v(inn) at which the inp halves carry as much as the inn halves.
.param itail=20u

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd / 2}
Vid id 0 0
Ep inp cm id 0 0.5
En inn cm id 0 -0.5
Va hold_a 0 {vdd - 0.6}
Vb hold_b 0 {vdd - 0.3}

* Small pair
Xsmall inp inn dap_small dan_small dbp_small dbn_small tail_small 0 pair_small
Ismall tail_small 0 {itail}
Vap_small hold_a dap_small 0
Van_small hold_a dan_small 0
Vbp_small hold_b dbp_small 0
Vbn_small hold_b dbn_small 0

* Medium pair
Xmedium inp inn dap_medium dan_medium dbp_medium dbn_medium tail_medium 0 pair_medium
Imedium tail_medium 0 {itail}
Vap_medium hold_a dap_medium 0
Van_medium hold_a dan_medium 0
Vbp_medium hold_b dbp_medium 0
Vbn_medium hold_b dbn_medium 0

* Large pair
Xlarge inp inn dap_large dan_large dbp_large dbn_large tail_large 0 pair_large
Ilarge tail_large 0 {itail}
Vap_large hold_a dap_large 0
Van_large hold_a dan_large 0
Vbp_large hold_b dbp_large 0
Vbn_large hold_b dbn_large 0

.control
dc Vid -1m 1m 20u
let diff_small = i(vap_small) + i(vbp_small) - i(van_small) - i(vbn_small)
let diff_medium = i(vap_medium) + i(vbp_medium) - i(van_medium) - i(vbn_medium)
let diff_large = i(vap_large) + i(vbp_large) - i(van_large) - i(vbn_large)
meas dc balance_small when diff_small=0
meas dc balance_medium when diff_medium=0
meas dc balance_large when diff_large=0
let offset_small_uv = balance_small * 1e6
let offset_medium_uv = balance_medium * 1e6
let offset_large_uv = balance_large * 1e6
print offset_small_uv offset_medium_uv offset_large_uv
.endc
.end
