* IRNMC loop gain in unity-gain feedback

* The amplifier follows its input at half the supply and drives CL. A
* double-injection probe sits in the feedback wire: Vprobe injects a voltage
* between out and inn, Iprobe a current into out, one at a time.
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vcm inp 0 {vdd / 2}
Xamp vdd 0 inp inn out ibias irnmc
CL out 0 20p
Vprobe inn out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

.control
* Inject a voltage
alter vprobe acmag=1
ac dec 10 1m 1g
let tv = -v(out) / v(inn)
set voltage_plot = $curplot

* Inject a current
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 1m 1g
let ti = -(1 + i(vprobe)) / i(vprobe)

* Combine the two (Middlebrook)
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
let f = real(frequency)

* Phase relative to the whole turns of the first point, so a positive
* loop gain at the bottom of the sweep starts near 0 deg
let turns = floor(phase[0] / 360 + 0.5)
let phase = phase - 360 * turns

* Every unity crossing, falling or rising; the first sets ugf, the least
* margin sets pm
let n = length(magnitude)
let index = 1
let crossings = 0
let ugf_mhz = 0
let pm_deg = 1e9
while index < n
  let above = magnitude[index - 1]
  let below = magnitude[index]
  if (above >= 0 & below < 0) | (above < 0 & below >= 0)
    let fraction = above / (above - below)
    let crossing = 10 ^ (log10(f[index - 1]) + fraction * (log10(f[index]) - log10(f[index - 1])))
    let margin = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    if crossings = 0
      let ugf_mhz = crossing / 1e6
    end
    if margin < pm_deg
      let pm_deg = margin
    end
    let crossings = crossings + 1
  end
  let index = index + 1
end
let gain_db = magnitude[0]

* Print the figures; with no crossing the crossing and margin stay unprinted
print gain_db crossings
if crossings > 0
  print ugf_mhz pm_deg
end
.endc
.end
