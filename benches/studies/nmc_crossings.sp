* Nested Miller small-signal model, all unity crossings

* Figures of the second review's first case. Ideal elements are fine here,
* because this is a study of the loop and not a signed-off block.
.param gm1=100u gm2=37.5u gm3=1.5m cl=20p c2=0.6p cm1=5.3p cm2=1p
.param r1={100/gm1} r2={100/gm2} r3={100/gm3}

* Loop broken at the input, inverting overall
Vin in 0 dc 0 ac 1
G1 0 n1 in 0 {gm1}
R1 n1 0 {r1}
G2 0 n2 n1 0 {gm2}
R2 n2 0 {r2}
C2 n2 0 {c2}
G3 out 0 n2 0 {gm3}
R3 out 0 {r3}
CL out 0 {cl}
Cm1 out n1 {cm1}
Cm2 out n2 {cm2}

* Closed unity-gain loop with a small step, for the time response
Vstep ref 0 dc 0 pwl(0 0 10n 0 11n 1m)
Ediff cin 0 cout ref 1
G1c 0 c1 cin 0 {gm1}
R1c c1 0 {r1}
G2c 0 c2 c1 0 {gm2}
R2c c2 0 {r2}
C2c c2 0 {c2}
G3c cout 0 c2 0 {gm3}
R3c cout 0 {r3}
CLc cout 0 {cl}
Cm1c cout c1 {cm1}
Cm2c cout c2 {cm2}

.control
set num_threads=1
foreach cm2_value 1p 0.25p
    alterparam cm2 = $cm2_value
    reset
    ac dec 200 0.1 1g
    let loop = -v(out) / v(in)
    let magnitude = db(loop)
    let margin = 180 + 180 / pi * cph(loop)
    echo "cm2 = $cm2_value"
    meas ac cross_1 when magnitude=0 cross=1
    meas ac cross_2 when magnitude=0 cross=2
    meas ac cross_3 when magnitude=0 cross=3
    meas ac margin_1 find margin when magnitude=0 cross=1
    meas ac margin_2 find margin when magnitude=0 cross=2
    meas ac margin_3 find margin when magnitude=0 cross=3
    tran 1n 20u
    meas tran early_swing pp v(cout) from=1u to=5u
    meas tran late_swing pp v(cout) from=15u to=20u
end
.endc
.end
