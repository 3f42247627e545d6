* IRNMC operating point, open-loop gain, supply current and input window

* Open loop: the output is held at mid-supply through a slow servo to inn,
* whose corner lies far below 1 mHz, so the gain read there between the
* two inputs is the open-loop gain
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vcm cm 0 {vdd / 2}
Vin inp cm dc 0 ac 1
Xamp vdd 0 inp inn out ibias irnmc
CL out 0 20p
Rservo out inn 1e9
Cservo inn 0 1e6

* Follower on its own supply, its input ramped slowly across the supply;
* a DC sweep needs gmin stepping at every point with the kit's models in
* ngspice's hsa mode, so a ramp over 10 ms stands in for it: at up to 180 V/s
* and a crossing of some 3.5 MHz the follower lags by about 10 nV
Vdd2 vdd2 0 {vdd}
Ibias2 vdd2 ibias2 5u
Vin2 in2 0 pwl 0 0 10m {vdd}
Xfollow vdd2 0 in2 out2 out2 ibias2 irnmc

.control
* Operating point: at DC the servo makes a follower, so an output far from
* the input marks a failed search, in which inn has not followed out. The
* default search fails that way at some cold corners of the schematic, and
* gmin steps of 2 find the operating point there but fail on some
* extractions, so the smaller steps are tried second. Still far, nothing is
* printed.
op
if abs(v(out) - v(inp)) > 50m
  echo "dc: output $&v(out) V for an input of $&v(inp) V; operating point again with gmin steps of 2"
  option gminfactor=2
  op
end
if abs(v(out) - v(inp)) > 50m
  echo "dc: output $&v(out) V for an input of $&v(inp) V; both searches failed"
  quit 1
end

* Supply current at the operating point, bias reference included
let idd_ua = -i(vdd) * 1e6
print idd_ua

* Open-loop gain at 1 mHz, far below the dominant pole, negative in dB
* when the gain itself is: db() alone drops the sense, and an amplifier
* whose inp inverts at DC latches in any loop that holds it
ac lin 1 1m 1m
let gain = v(out) / (v(inp) - v(inn))
let gain_db = db(gain)
if real(gain) < 0
  let gain_db = -gain_db
end
print gain_db

* Window: where the follower's error stays within 1 mV of its error at
* mid-supply, on steps of a five-hundredth of the supply
tran 20u 10m
linearize in2 out2
let error = v(out2) - v(in2)
let n = length(error)
let middle = floor(n / 2)
let drift = abs(error - error[middle])
let low = middle
while low > 0
  if drift[low - 1] > 1m
    break
  end
  let low = low - 1
end
let high = middle
while high < n - 1
  if drift[high + 1] > 1m
    break
  end
  let high = high + 1
end
let cm_low_v = v(in2)[low]
let cm_high_v = v(in2)[high]

print cm_low_v cm_high_v
.endc
.end
