* kemrak MiM unit written with MF and with m

* One 10 x 10 um unit alone, with MF=4 and with m=4. Each is driven with 1 V
* AC on half the supply, and a 0 V source on its other plate reads the
* current through it.
Vdrive drive 0 dc {vdd / 2} ac 1

Xone drive sense_one sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vone sense_one 0 0
Xmf drive sense_mf sky130_fd_pr__cap_mim_m3_1 w=10 l=10 MF=4
Vmf sense_mf 0 0
Xm drive sense_m sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
Vm sense_m 0 0

* One library cell, grounded, because signoff runs only benches that place one
Xcaps 0 0 0 0 0 caps_small

.control
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let one_ff = imag(i(vone)) / omega * 1e15
let mf4_ff = imag(i(vmf)) / omega * 1e15
let m4_ff = imag(i(vm)) / omega * 1e15
print one_ff mf4_ff m4_ff
.endc
.end
