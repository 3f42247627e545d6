* IRNMC supply rejection in a unity-gain buffer

Vdd vdd 0 dc {vdd} ac 1
Ibias vdd ibias 5u
Vin inp 0 {vdd / 2}
Xamp vdd 0 inp out out ibias irnmc
CL out 0 20p

.control
ac lin 1 10k 10k
let psrr_10k_db = -db(v(out))
print psrr_10k_db
.endc
.end
