* kemrak K:1 mirror bench

* Each output drain is held at its input's gate voltage, so both drains sit
* at one voltage and the error is the mirror's own.
.param iref=10u ratio=3

Vdd vdd 0 {vdd}

* Small mirror, nfet_01v8
Xsmall in_small out_small 0 0 mirror_small
Ismall vdd in_small {iref}
Esmall hold_small 0 in_small 0 1
Vsmall hold_small out_small 0

* Medium mirror, pfet_01v8
Xmedium in_medium out_medium vdd vdd mirror_medium
Imedium in_medium 0 {iref}
Emedium hold_medium 0 in_medium 0 1
Vmedium out_medium hold_medium 0

* Large mirror, nfet_01v8
Xlarge in_large out_large 0 0 mirror_large
Ilarge vdd in_large {iref}
Elarge hold_large 0 in_large 0 1
Vlarge hold_large out_large 0

.control
op
let error_small_pct = (i(vsmall) / (3 * 10u) - 1) * 100
let error_medium_pct = (i(vmedium) / (3 * 10u) - 1) * 100
let error_large_pct = (i(vlarge) / (3 * 10u) - 1) * 100
print error_small_pct error_medium_pct error_large_pct
print v(in_small) v(in_medium) v(in_large)
.endc
.end
