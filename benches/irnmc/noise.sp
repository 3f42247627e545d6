* IRNMC input-referred noise

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vin inp 0 dc {vdd / 2} ac 1
Xamp vdd 0 inp out out ibias irnmc
CL out 0 20p

* Take the Sparse solver back: ngspice's noise analysis refuses KLU, which
* the sign-off configuration sets for every other bench
.options sparse

.control
noise v(out) vin lin 1 1k 1k 1
setplot noise1
let vn_1k_nv = inoise_spectrum * 1e9
print vn_1k_nv
print all > noise_1k.txt
.endc
.end
