# Unity crossings of a nested Miller loop

This study checks the first case of the second review: that a phase margin read at the first unity crossing can pass a nested Miller amplifier that oscillates once Cm2 is cut to a quarter. It was run with `ngspice -b benches/studies/nmc_crossings.sp` (ngspice 45) on a small-signal model of ideal transconductors, not on kemrak's amplifier, which is not built yet.

The model has gm1 = 100 uS, gm2 = 37.5 uS, gm3 = 1.5 mS, CL = 20 pF, Cm1 = 5.3 pF and 0.6 pF on the second-stage output, with each stage's gain set to 40 dB. The loop gain is read with the loop broken at the input, and the same model is closed in unity-gain feedback and stepped by 1 mV.

| Cm2 | Unity crossings (MHz) | Phase margin at each (deg) | Output swing 1 to 5 us | Output swing 15 to 20 us |
| --- | --- | --- | --- | --- |
| 1 pF | 3.44 | 51.0 | 0.3 uV | 0 |
| 0.25 pF | 3.66, 7.29, 9.34 | 79.0, 48.2, -7.4 | 9.6 mV | 19 V |

As a check of the model's scale, the clean model's crossing of 3.44 MHz lies 15% above the hand figure gm1/(2 pi Cm1) = 3.00 MHz.

With Cm2 at a quarter, the loop gain falls through unity at 3.66 MHz with 79 deg of margin, rises above unity again on the complex pole pair, and last crosses at 9.34 MHz with a negative margin. The closed loop grows without bound. A measure that reads only the first crossing would print 79 deg. The case holds, so the `loop` bench, the `yield` bench and the sizing script must take the least margin over every unity crossing up to 1 GHz, and the crossing figure at the first one.
