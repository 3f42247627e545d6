* IRNMC yield sample: every binding row from one operating point and one sweep

* The output reaches inn through a large inductor, so at DC the amplifier
* is the offset bench's unity-gain buffer and the operating point gives the
* offset and the supply current. Above 1 mHz the inductor and Cservo leave
* inn almost still, and v(out) / (v(inp) - v(inn)) is the loop gain of the
* follower (inn is a gate, so closing the loop loads out by nothing more).
* A resistor servo, as in the dc bench, made 54 of 300 operating points at
* -40 C fall back from dynamic to true gmin stepping.

* Gmin stepping in ten fixed steps on the node diagonal, then source
* stepping. With ngspice's default, some samples of the extracted amplifier
* fall back to stepping the devices' own gmin, and that operating point
* reads the supply current up to 170 uA wrong.
.option gminsteps=10

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vcm cm 0 {vdd / 2}
Vin inp cm dc 0 ac 1
Xamp vdd 0 inp inn out ibias irnmc
CL out 0 20p
Lservo out inn 1e9
Cservo inn 0 1e6

.control
* Failing values, kept where a measure can't be read
let gain_db = -1e3
let ugf_mhz = 0
let pm_deg = -1e3
let idd_ua = 1e6
let vos_mv = 1e6
let crossings = 0

* Offset and supply current. Source stepping fails in some schematic
* samples, leaving the output far from the input, and ngspice's default
* search then finds the operating point.
op
if abs(v(out) - v(inp)) > 50m
  option gminsteps=1
  op
end
let idd_ua = -i(vdd) * 1e6
let vos_mv = (v(out) - v(inp)) * 1e3

* Loop gain from 1 mHz to 1 GHz
ac dec 10 1m 1g
let loop = v(out) / (v(inp) - v(inn))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
let f = real(frequency)
let turns = floor(phase[0] / 360 + 0.5)
let phase = phase - 360 * turns
let gain_db = magnitude[0]
if real(loop[0]) < 0
  let gain_db = -gain_db
end

* Every unity crossing; the first sets ugf, the least margin sets pm
let n = length(magnitude)
let index = 1
while index < n
  let above = magnitude[index - 1]
  let below = magnitude[index]
  if (above >= 0 & below < 0) | (above < 0 & below >= 0)
    let fraction = above / (above - below)
    let crossing = 10 ^ (log10(f[index - 1]) + fraction * (log10(f[index]) - log10(f[index - 1])))
    let margin = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    if crossings = 0
      let ugf_mhz = crossing / 1e6
      let pm_deg = margin
    end
    if margin < pm_deg
      let pm_deg = margin
    end
    let crossings = crossings + 1
  end
  let index = index + 1
end

* Pass when every binding row holds
let pass = 1
if gain_db < 95
  let pass = 0
end
if ugf_mhz < 2
  let pass = 0
end
if pm_deg < 50
  let pass = 0
end
if idd_ua > 350
  let pass = 0
end
if abs(vos_mv) > 8
  let pass = 0
end
print pass gain_db crossings ugf_mhz pm_deg idd_ua vos_mv
.endc
.end
