* IRNMC supply rejection from a transient

* The follower of the psrr bench with a 10 kHz sine of 100 mV on vdd; the
* output's 10 kHz part is read over the fourth period by its sine and
* cosine sums
Vdd vdd 0 dc {vdd} sin({vdd} 0.1 10k)
Ibias vdd ibias 5u
Vin inp 0 {vdd / 2}
Xamp vdd 0 inp out out ibias irnmc
CL out 0 20p
.options reltol=1e-6 vntol=1e-12 abstol=1e-15

.control
tran 0.2u 400u 0 0.2u
linearize v(out)
let n = length(time)
let first = n - 501
let last = n - 2
let t = time[first, last]
let wave = v(out)[first, last]
let sine = 2 * mean(wave * sin(2 * pi * 10k * t))
let cosine = 2 * mean(wave * cos(2 * pi * 10k * t))
let amplitude = sqrt(sine * sine + cosine * cosine)
let psrr_tran_db = 20 * log10(0.1 / amplitude)
print amplitude psrr_tran_db
.endc
.end
