* kemrak split pair balance by a servo

* A second way to read each pair's offset, for tests/pair_test.tcl. The bias
* is the pair bench's. A loop of high gain drives the differential input
* until the inp halves carry as much as the inn halves, and one operating
* point reads that input. v(err) is 1 Mohm times the current difference, and
* the loop gain is near 2e5.
.param itail=20u gain=1000

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd / 2}
Va hold_a 0 {vdd - 0.6}
Vb hold_b 0 {vdd - 0.3}

* Small pair
Xsmall inp_small inn_small dap_small dan_small dbp_small dbn_small tail_small 0 pair_small
Ismall tail_small 0 {itail}
Vap_small hold_a dap_small 0
Van_small hold_a dan_small 0
Vbp_small hold_b dbp_small 0
Vbn_small hold_b dbn_small 0
Fap_small 0 err_small Vap_small 1
Fbp_small 0 err_small Vbp_small 1
Fan_small err_small 0 Van_small 1
Fbn_small err_small 0 Vbn_small 1
Rerr_small err_small 0 1meg
Eid_small id_small 0 err_small 0 {-gain}
Ep_small inp_small cm id_small 0 0.5
En_small inn_small cm id_small 0 -0.5

* Medium pair
Xmedium inp_medium inn_medium dap_medium dan_medium dbp_medium dbn_medium tail_medium 0 pair_medium
Imedium tail_medium 0 {itail}
Vap_medium hold_a dap_medium 0
Van_medium hold_a dan_medium 0
Vbp_medium hold_b dbp_medium 0
Vbn_medium hold_b dbn_medium 0
Fap_medium 0 err_medium Vap_medium 1
Fbp_medium 0 err_medium Vbp_medium 1
Fan_medium err_medium 0 Van_medium 1
Fbn_medium err_medium 0 Vbn_medium 1
Rerr_medium err_medium 0 1meg
Eid_medium id_medium 0 err_medium 0 {-gain}
Ep_medium inp_medium cm id_medium 0 0.5
En_medium inn_medium cm id_medium 0 -0.5

* Large pair
Xlarge inp_large inn_large dap_large dan_large dbp_large dbn_large tail_large 0 pair_large
Ilarge tail_large 0 {itail}
Vap_large hold_a dap_large 0
Van_large hold_a dan_large 0
Vbp_large hold_b dbp_large 0
Vbn_large hold_b dbn_large 0
Fap_large 0 err_large Vap_large 1
Fbp_large 0 err_large Vbp_large 1
Fan_large err_large 0 Van_large 1
Fbn_large err_large 0 Vbn_large 1
Rerr_large err_large 0 1meg
Eid_large id_large 0 err_large 0 {-gain}
Ep_large inp_large cm id_large 0 0.5
En_large inn_large cm id_large 0 -0.5

.control
op
let servo_small_uv = v(id_small) * 1e6
let servo_medium_uv = v(id_medium) * 1e6
let servo_large_uv = v(id_large) * 1e6
print servo_small_uv servo_medium_uv servo_large_uv
.endc
.end
