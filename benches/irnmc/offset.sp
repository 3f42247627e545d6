* IRNMC input offset in a unity-gain buffer at half the supply

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vin inp 0 {vdd / 2}
Xamp vdd 0 inp out out ibias irnmc
CL out 0 20p

.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
print vos_mv
.endc
.end
