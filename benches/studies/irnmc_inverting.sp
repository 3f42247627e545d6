* IRNMC step response in an inverting stage of gain -1

* The same 500 mV step as the follower bench, about 0.62 of the supply.
* The output steps the other way, so it falls at 1 us and rises at 5 us.
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vref inp 0 {0.62 * vdd}
Vin in 0 pulse({0.62 * vdd - 0.25} {0.62 * vdd + 0.25} 1u 1n 1n 4u 10u)
Rin in inn 100k
Rfb inn out 100k
Xamp vdd 0 inp inn out ibias irnmc
CL out 0 20p

.control
tran 1n 9u 0 2n
wrdata inverting_wave.txt v(in) v(inn) v(out) v(xamp.n1)

* Settled levels before each edge
meas tran high find v(out) at=0.99u
meas tran low find v(out) at=4.99u
let swing = high - low
let high10 = high - 0.1 * swing
let high90 = high - 0.9 * swing
let low10 = low + 0.1 * swing
let low90 = low + 0.9 * swing

* 10 to 90% of each output edge
meas tran fall10 when v(out)=$&high10 fall=1 td=1u
meas tran fall90 when v(out)=$&high90 fall=1 td=1u
meas tran rise10 when v(out)=$&low10 rise=1 td=5u
meas tran rise90 when v(out)=$&low90 rise=1 td=5u
let rise_vus = 0.8 * swing / (rise90 - rise10) / 1e6
let fall_vus = 0.8 * swing / (fall90 - fall10) / 1e6
let sr_vus = rise_vus
if fall_vus < rise_vus
  let sr_vus = fall_vus
end
print rise_vus fall_vus sr_vus
.endc
.end
