* IRNMC slew rate in a unity-gain follower

* A 500 mV step centred at 0.62 of the supply, which keeps both levels
* inside the predicted input window at every corner
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vin inp 0 pulse({0.62 * vdd - 0.25} {0.62 * vdd + 0.25} 1u 1n 1n 4u 10u)
Xamp vdd 0 inp out out ibias irnmc
CL out 0 20p

.control
tran 1n 9u 0 2n
wrdata slew_wave.txt v(inp) v(out) v(xamp.n1)

* Settled levels before each edge
meas tran low find v(out) at=0.99u
meas tran high find v(out) at=4.99u
let swing = high - low
let low10 = low + 0.1 * swing
let low90 = low + 0.9 * swing
let high10 = high - 0.1 * swing
let high90 = high - 0.9 * swing

* 10 to 90% of each edge
meas tran rise10 when v(out)=$&low10 rise=1 td=1u
meas tran rise90 when v(out)=$&low90 rise=1 td=1u
meas tran fall10 when v(out)=$&high10 fall=1 td=5u
meas tran fall90 when v(out)=$&high90 fall=1 td=5u
let rise_vus = 0.8 * swing / (rise90 - rise10) / 1e6
let fall_vus = 0.8 * swing / (fall90 - fall10) / 1e6
let sr_vus = rise_vus
if fall_vus < rise_vus
  let sr_vus = fall_vus
end
print rise_vus fall_vus sr_vus
.endc
.end
