Three-stage amplifier
=====================

The amplifier is a recycling nested Miller compensation (IRNMC) amplifier after Fig. 2 of "An improved Recycling Nested Miller Compensation Amplifier with High Gain-Bandwidth" (Section II). Its first stage is a recycling folded cascode with low-threshold NMOS inputs, its second a non-inverting stage and its third an inverting common-source output into 20 pF. Cm1 runs from the output to the first-stage output and Cm2 from the output to the second-stage output. These notes tell you how the amplifier is sized, what the sizing predicts at every corner of the specification, and how its schematic, drawn from library cells, measures at every corner. The layout comes later.

Circuit
-------

Each input transistor is split into an a-half, which drains into a folding node, and a b-half, which drains into the diode of a 1:K PMOS mirror whose output feeds the other folding node. The PMOS cascodes carry the folding-node currents down to an NMOS cascode mirror, which turns them into one output, ``n1``. The second stage is a common-source NMOS (``m17``) into a 1:1 PMOS mirror (``m18``, ``m19``) against an NMOS sink, so ``n2`` follows ``n1``. The output device ``m21`` is an NMOS common source with a PMOS current source. A reference current into ``ibias`` biases an NMOS mirror, which feeds the tail, the second-stage sink and the bias branches of the PMOS mirror and the cascode gates. Every row is measured with 5 uA into ``ibias``, drawn from ``vdd``. A reference 20% low misses the crossing row at ss_1v62_125: with 4 uA the extracted amplifier's ``loop`` deck reads 1.944 MHz there against 2.380 MHz with 5 uA, and the schematic 2.019 against 2.471 MHz (the decks of the sign-off run of commit 9f948ae, run again with the reference changed).

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Devices
     - Role
     - Connection (drain, gate, source)
   * - m1, m2
     - input a-halves
     - ``x2``, ``inp``, ``tail`` and ``x1``, ``inn``, ``tail``
   * - m3, m4
     - input b-halves
     - ``d1``, ``inp``, ``tail`` and ``d2``, ``inn``, ``tail``
   * - m8, m7
     - mirror A, 1 : K
     - m8 diode on ``d1``; m7 ``x1``, ``d1``, ``vdd``
   * - m9, m10
     - mirror B, 1 : K
     - m9 diode on ``d2``; m10 ``x2``, ``d2``, ``vdd``
   * - m11, m12
     - output cascodes
     - ``y1``, ``pcas``, ``x1`` and ``n1``, ``pcas``, ``x2``
   * - m13, m14
     - NMOS cascodes
     - ``y1``, ``ncas``, ``z1`` and ``n1``, ``ncas``, ``z2``
   * - m15, m16
     - sinks, gates on ``y1``
     - ``z1``, ``y1``, ``vss`` and ``z2``, ``y1``, ``vss``
   * - m17, m18, m19
     - second stage
     - m17 ``m``, ``n1``, ``vss``; m18 diode on ``m``; m19 ``n2``, ``m``, ``vdd``
   * - m21, m22
     - output stage
     - m21 ``out``, ``n2``, ``vss``; m22 ``out``, ``pbias``, ``vdd``
   * - mb0, m0, m20, mb1, mb3
     - NMOS bias mirror on ``ibias``
     - outputs ``tail``, ``n2``, ``pbias``, ``pcas``
   * - mb2, mb4, mb5, mb6
     - bias diodes and sources
     - mb2 diode on ``pbias``; mb4 diode on ``pcas``; mb5 ``ncas``, ``pbias``, ``vdd``; mb6 diode on ``ncas``

The paper's M5 and M6, cascodes between each mirror diode and its gate node, are left out, because they can't work with low-threshold mirrors. Such a cascode needs the diode's VSG to exceed the vdsat of both devices, and at fs, 125 C a recycling-mirror diode (pfet_01v8_lvt, L = 2 um, 0.31 uA/um) drops only 0.30 V, where its own vdsat is 0.22 V and that of a cascode like m11 0.13 V (the tables at commit bd94098). A replica bias that would hold the mirror outputs at their diode's VSG doesn't fit either: at sf_1v62_m40 the diode and the cascode drop 0.83 V and 0.78 V, which leaves no room for the current source under them. ``pcas`` therefore comes from one low-threshold diode (mb4) at a high current density, so the mirror outputs sit 0.23 V or more above their vdsat at every corner. Their drain voltage differs from the diode's, which moves both mirrors' ratio alike. Both folding nodes then carry the same extra current, and the sink mirror takes it as common mode. The input drain on the diode side is ``vdd`` less one diode drop.

Sizing the amplifier
--------------------

You size the amplifier in ``design/irnmc/choices.tcl``: the load, the crossing you want at tt, K, the factors on Cm1 and Cm2, the branch currents, and for each role its device, channel length, finger width and gm/Id. ``make`` then runs ``design/irnmc/size.tcl``, which writes ``build/irnmc/sizes.tcl``. ``make sizes`` judges those sizes at every corner.

The script reads the tt, 27 C gm/Id table and turns each role's gm/Id into a current density, a total width and a finger count. The count is rounded to what the primitive can place: a multiple of four for each input half, a multiple of two or four for a mirror unit (two when every ratio is even), and any count in a row. The gm/Id after rounding is printed beside each device. The output device takes its gm/Id from the crossing instead, since GBW = gm1/Cm1 with Cm1 = 4 factor_cm1 (gm1/gm3) CL gives gm3 = 8 pi factor_cm1 CL GBW.

The formulas are then applied at tt:

- gm1 = gm1a(1 + K)
- Cm1 = 4(gm1/gm3)CL and Cm2 = 2(gm2/gm3)CL
- GBW = gm1/Cm1

gm2 is the gm of m17 carried through the 1:1 mirror. Each capacitor is multiplied by its factor, which must lie between 0.5 and 2, and rounded to whole MiM units of the caps primitive. When both counts come out odd, Cm1 moves to the nearer even count, because the MiM array can't centre two odd counts. The script prints the formula value, the factor and the chosen value side by side:

.. code-block:: console

   $ make build/irnmc/sizes.tcl
   size: gm1a 55.60 uS, gm1 222.41 uS, gm2 79.40 uS, gm3 3.334 mS, GBW 3.586 MHz
   size: cap     formula  factor     chosen  units      drawn
   size: cm1     5.336 pF   1.850   9.872 pF     97   9.918 pF
   size: cm2     0.952 pF   0.600   0.571 pF      6   0.613 pF

The factors correct the ideal-stage formulas for the recycling mirrors' doublet, the sink mirror's doublet and the second stage's own poles. At the first sizing, with both factors at 1, the loop model predicted 42 to 49 deg over the corners, and factor_cm1 at 1.4 with factor_cm2 at 0.8 gave 54.0 deg on the schematic at ff_1v80_125. Those sizes kept too little margin for the role cells' own parasitics (design review R16), so the factors are now 1.85 and 0.6 with a 200 uA output stage, chosen against the extracted role cells as `Margin for the layout`_ tells. A larger factor_cm1 raises gm3 to keep the crossing, and so the output stage's current.

The second-stage input m17 is low-threshold as well, so ``n1`` sits low enough for the output cascode m12 at the cold corners, and the cascode bias diodes mb4 and mb6 are low-threshold, so ``pcas`` and ``ncas`` follow the cascodes, mirrors and sinks over the corners.

The sizes file holds every device's width, length, finger count and current, the role cells as parameters of the primitives (``irnmc_input``, ``irnmc_m7m8`` and so on), the unit counts and the supply current. The schematic and the layout will read it.

Instance count
~~~~~~~~~~~~~~

Every ngspice run of the extracted amplifier costs time for each MOS instance, so the script counts the instances as the layout will draw them, every finger and every dummy, from the primitives' own plans. It stops with a message when the count passes the ``ceiling`` of the choices (200), and when a primitive can't place a role cell. Wide fingers keep the count down.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Cells
     - MOS instances
   * - ``irnmc_input`` (two strips)
     - 20
   * - ``irnmc_m7m8``, ``irnmc_m10m9``
     - 18 each
   * - ``irnmc_bias_n``, ``irnmc_bias_p``
     - 38, 26
   * - ``irnmc_m15m16``, ``irnmc_m18m19``
     - 10 each
   * - ``irnmc_m21``
     - 8
   * - ``irnmc_mb6``
     - 8
   * - six other single-device rows
     - 21
   * - Total
     - 177

Choosing the devices
~~~~~~~~~~~~~~~~~~~~

The inputs, the recycling mirrors, the cascodes and their bias are low-threshold devices, because the input window at 1.62 V and -40 C closes with regular ones (see below). The sinks are nfet_01v8_lvt too, for their flicker noise: the kit notes of the kemrak architecture give 132 nV/rtHz for nfet_01v8_lvt against 462 for nfet_01v8 at the same size. Scaled by gate area from those figures, a hand estimate of the flicker noise at 1 kHz gives about 47 nV/rtHz from the input halves, 47 from the recycling mirrors and 33 from the sinks, about 74 nV/rtHz in all. This is an estimate, not a simulation. The ``noise`` bench reads 71.4 nV/rtHz on the schematic at tt, with the shares given under `Noise by device group`_. The inputs and mirrors have long channels (L = 2 um) and large areas, because the offset row needs them (see below).

Tables
------

``make tables`` runs ``design/irnmc/tables.tcl``, which writes the tables under ``design/irnmc/tables/``. They are generated files and say so in their first line. Run it again whenever you change a device, a length or a finger width in the choices, and commit the tables with the choices. The sizing stops with a message when a table, a section or a row is missing or garbled.

Every table describes one finger (nf = 1) of the drawn width, because that is what Magic extracts, and every deck includes the kit's combined continuous models exactly as signoff's runs do. In those models the corner threshold shift of an instance scales with its total width, so a table of wide multi-finger devices would describe a different device.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - ``PROCESS_TEMP.txt``
     - One ngspice DC sweep for each process (tt, ss, ff, sf, fs) and temperature (-40, 27, 125 C), one thread. For each device of the choices, against gm/Id: Id/W, gds/Id, Cgg/W, VGS and vdsat at a drain-source voltage of 0.5 V, and the VGS that carries the same Id/W with the source 0.2 to 1.8 V above the body. PMOS values are magnitudes.
   * - ``mismatch.txt``
     - The gate-voltage sigma of one finger of each device at its sized current density, diode-connected, at tt, 27 C with ``MC_MM_SWITCH=1``. Thirty instances of each device sit in one deck, and each instance draws its own mismatch.
   * - ``mim.txt``
     - The capacitance of one MiM unit at the nominal, high and low cap corners, from an AC run (102.2, 117.1 and 88.6 fF for 7 x 7 um).

The mismatch deck begins with its own ``.option seed=1`` and holds no other seed line, because ngspice keeps the first seed option of a deck and only warns about later ones. The same rule is why a seed line in a bench does nothing under signoff, which writes its own seed at the top of every run: draw samples with ``signoff sim ... --samples N``.

Predicted figures
-----------------

``make sizes`` predicts the binding rows at each of the 21 corners, with the bias current held, from the table of the corner's process and temperature. Cm1 and Cm2 take the MiM capacitance of the corner (high at ss, low at ff) plus a wiring allowance.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - How it is predicted
   * - Loop gain
     - A small-signal model of the loop broken at the input, solved by nodal analysis from 0.1 Hz to 1 GHz. It holds the input halves, the recycling mirrors' diode node, the sink mirror's gate node, the first-stage output resistance (cascodes over the folding nodes, on both sides), the second stage with its mirror node, the output stage, Cm1, Cm2, CL, and the gate and wiring capacitance on every node.
   * - DC gain, ``gain_db``
     - The model's loop gain at 0 Hz
   * - Crossing, ``ugf_mhz``
     - The first unity crossing of the loop gain
   * - Phase margin, ``pm_deg``
     - The least margin over every unity crossing up to 1 GHz
   * - Supply current, ``idd_ua``
     - The sum of every branch drawn from ``vdd``, the reference current included
   * - Window, ``cm_low_v``, ``cm_high_v``
     - Bottom: the input's VGS with its source lifted by the tail's vdsat, plus that vdsat. Top: the diode-side input drain at ``vdd`` less the diode's VSG, less the input's vdsat, plus the input's VGS with its source at that level.
   * - Offset, ``vos_mv``
     - Three times the root sum of squares of each device's gate sigma times the gm through which it refers to the input, over gm1. The a-halves refer through their own gm, the b-halves and both sides of each recycling mirror through the mirror output's gm (K times the diode's own), and the sinks through their own gm. The sigmas are those of tt, 27 C at every corner. When the two recycling mirrors differ in ratio (K1 for m7, K2 for m10), the systematic offset 2 I (K1 - K2) / ((K1 + K2 + 2) gm1a) of the follower is added to the 3 sigma, where I is one input half's current; it comes from the balance K1 I_bp - I_an = K2 I_bn - I_ap of the two cascode currents, which the sink mirror holds equal, and is zero in the clean design.
   * - Slewing limit, ``sr_limit``
     - K Itail / Cm1, the most that the first stage can drive into Cm1 when one side of the pair is cut off, with Cm1 at its cap corner and its wiring allowance
   * - Slew bench slope, ``sr_vus``
     - The 10 to 90% slope of the ``slew`` bench's 500 mV output step, from both phases: the output slews at the limit until its error falls to the limit over 2 pi fu, then settles linearly with the time constant 1/(2 pi fu), where fu is the predicted first crossing
   * - Headroom, ``headroom_v``
     - The least of \|VDS\| less vdsat over the devices of every stack, with the output at the benches' common mode, and the device that sets it. The levels come from the tables' VGS, with body effect on the cascodes and the inputs, and from the diode-connected VGS for every diode: ``pcas`` from mb4, the folding nodes one cascode drop above it, ``ncas`` from its diode, the sink drains one cascode drop below it, ``n1`` at the VGS of m17 and ``n2`` at the VGS of m21.

``make sizes`` exits 1, naming the corner and the row, when a predicted figure misses its row in the specification, when the common mode of the benches (half the supply) or either level of the ``slew`` bench's step (0.62 of the supply, plus and minus 250 mV) lies within 50 mV of an edge of the window, or when a device has less than 50 mV of headroom. A predicted slope under the 2 V/us of the slew stretch row is printed as ``MISS (stretch)`` and doesn't make it exit 1. The step's centre and height are ``slew_cm`` and ``slew_step`` in the design choices, and ``benches/irnmc/slew.sp`` uses the same values.

The figures below were printed by ``make sizes`` at commit 9f948ae:

.. code-block:: console

   corner         gain_db  ugf_mhz  pm_deg  idd_ua cm_low_v cm_high_v   cm_v  vos_mv   headroom_v sr_limit  sr_vus  crossings_mhz
   tt               155.2    3.465    64.5   280.0    0.623    1.784  0.900    5.60  0.081 m15      2.886   2.584  3.46
   tt_1v62_m40      157.1    3.995    65.1   280.0    0.639    1.522  0.810    5.68  0.070 m15      2.886   2.680  3.99
   tt_1v62_125      151.3    2.829    65.3   280.0    0.598    1.675  0.810    5.78  0.091 m15      2.886   2.411  2.83
   tt_1v80_m40      157.1    3.995    65.1   280.0    0.639    1.725  0.900    5.68  0.070 m15      2.886   2.680  3.99
   tt_1v80_125      151.3    2.829    65.3   280.0    0.598    1.878  0.900    5.78  0.091 m15      2.886   2.411  2.83
   ss_1v62_m40      157.1    3.513    67.4   280.0    0.664    1.450  0.810    5.80  0.081 m15      2.536   2.355  3.51
   ss_1v62_125      151.4    2.487    67.3   280.0    0.625    1.604  0.810    5.86  0.111 m15      2.536   2.119  2.49
   ss_1v80_m40      157.1    3.513    67.4   280.0    0.664    1.653  0.900    5.80  0.081 m15      2.536   2.355  3.51
   ss_1v80_125      151.4    2.487    67.3   280.0    0.625    1.806  0.900    5.86  0.111 m15      2.536   2.119  2.49
   ff_1v62_m40      157.0    4.558    62.4   280.0    0.615    1.593  0.810    5.56  0.060 m15      3.308   3.068  4.56
   ff_1v62_125      151.2    3.235    62.8   280.0    0.571    1.745  0.810    5.69  0.075 m15      3.308   2.760  3.23
   ff_1v80_m40      157.0    4.558    62.4   280.0    0.615    1.795  0.900    5.56  0.060 m15      3.308   3.068  4.56
   ff_1v80_125      151.2    3.235    62.8   280.0    0.571    1.947  0.900    5.69  0.075 m15      3.308   2.760  3.23
   sf_1v62_m40      156.7    4.034    66.3   280.0    0.611    1.342  0.810    5.92  0.071 m15      2.886   2.686  4.03
   sf_1v62_125      151.3    2.850    66.1   280.0    0.568    1.497  0.810    5.96  0.091 m15      2.886   2.418  2.85
   sf_1v80_m40      156.7    4.034    66.3   280.0    0.611    1.546  0.900    5.92  0.071 m15      2.886   2.686  4.03
   sf_1v80_125      151.3    2.850    66.1   280.0    0.568    1.700  0.900    5.96  0.091 m15      2.886   2.418  2.85
   fs_1v62_m40      157.3    3.943    63.6   280.0    0.668    1.704  0.810    5.42  0.069 m15      2.886   2.672  3.94
   fs_1v62_125      151.3    2.805    64.2   280.0    0.628    1.853  0.810    5.58  0.090 m8       2.886   2.403  2.80
   fs_1v80_m40      157.3    3.943    63.6   280.0    0.668    1.905  0.900    5.42  0.069 m15      2.886   2.672  3.94
   fs_1v80_125      151.3    2.805    64.2   280.0    0.628    2.054  0.900    5.58  0.090 m8       2.886   2.403  2.80
   worst dc_gain                   151.218 at ff_1v62_125   (min 95)
   worst unity_gain_frequency        2.487 at ss_1v62_125   (min 2)
   worst phase_margin               62.356 at ff_1v62_m40   (min 50)
   worst supply_current            280.000 at tt            (max 350)
   worst input_offset                5.965 at sf_1v62_125   (max 8)
   worst slew_rate                   2.119 at ss_1v62_125   (min 2)
   worst window bottom               0.668 at fs_1v62_m40  
   worst window top                  1.342 at sf_1v62_m40  
   worst headroom                    0.060 at ff_1v62_m40  
   least step distance from the bottom    0.087 at fs_1v62_m40   (at least 0.05)
   least step distance from the top       0.087 at sf_1v62_m40   (at least 0.05)
   offset shares at tt, mV at 3 sigma each: m8 2.43, m9 2.43, m3 2.16, m4 2.16, m15 1.62, m16 1.62, m7 1.40, m10 1.40, m1 0.72, m2 0.72
   MOS instances: 177 of a ceiling of 200
   sizes: every binding row, the window and the slew step predicted met at 21 corners

``make sizes`` also prints each device's share of the offset at tt, 3 sigma each, largest first. At commit a9cdd6f it printed:

.. code-block:: console

   offset shares at tt, mV at 3 sigma each: m8 2.43, m9 2.43, m3 2.16, m4 2.16, m15 1.62, m16 1.62, m7 1.40, m10 1.40, m1 0.72, m2 0.72

The recycling mirror diodes m8 and m9 are the largest terms (design review R3): a diode's gate error reaches the folding node through the output side's gm, K times its own, while it has a third of the output side's area. The input a-halves m3 and m4 follow, then the sinks.

Every binding row is predicted met at every corner. The tightest are the crossing at ss_1v62_125 (2.49 MHz against 2 MHz, because gm1 falls with temperature while the ss corners load the high MiM capacitance), the phase margin at the ff corners (62.4 deg against 50 deg, with the allowances read from the extracted role cells) and the offset (5.96 mV against 8 mV). The least headroom is that of the sinks m15 and m16 at the cold corners (60 mV at ff_1v62_m40), where ``ncas`` leaves them little drain voltage, and of the mirror diode at fs 125 C (90 mV). The window leaves 0.14 V below and 0.53 V above the 0.81 V common mode at 1.62 V. A window top above the supply means that the input halves stay saturated up to the supply rail. The model has no supply dependence apart from the window, so the 1.62 V and 1.8 V rows differ only there.

The slewing limit is 2.89 V/us at the tt, sf and fs corners, 2.54 V/us at the ss corners, where Cm1 is high, and 3.31 V/us at ff. The predicted slope of the ``slew`` bench is least at ss_1v62_125, 2.12 V/us, where the low crossing stretches the linear phase. The step is centred at 0.62 of the supply, not at half, because at 1.62 V a step centred at half would begin at 0.56 V, below the window's bottom of 0.668 V at fs_1v62_m40. At 0.62 it keeps 87 mV from the bottom there and 87 mV from the top at sf_1v62_m40.

With regular-threshold devices the window closes, as the single-finger operating points in the amplifier section of the kemrak architecture say. With pfet_01v8 recycling mirrors the top at sf_1v62_m40 falls to 0.83 V, less than 50 mV above the common mode, and with nfet_01v8 inputs the bottom at fs_1v62_m40 rises to 0.78 V (``tests/sizing_sim_test.tcl``, which builds both variants).

Cm2 at a quarter
~~~~~~~~~~~~~~~~

The ``cm2_quarter`` fault (``tests/faults/cm2_quarter.patch``) cuts Cm2 to a quarter of its units in the sizing script's output step, 2 units of 6 with the present sizes (3 units of 10 at the first sizing). The copy still builds its sizes, and ``make sizes`` on it predicts no miss. The loop crosses unity once, at 2.46 MHz with 74.2 deg at ss_1v62_125, because a smaller Cm2 raises the second and third stages' pole pair further above the crossing than it lowers its damping. This is the case that finding L3 of the design review predicted, and the transistor-level probe of the first sizing agreed (68.2 to 74.6 deg, one crossing at every corner, in `the probe report <reports/sizing_probe.rst>`__). The prediction at all 21 corners is recorded in ``tests/faults/cm2_quarter.prediction``, written by ``tests/faults/prediction.tcl``, and the sizing tests check that it is current. One run of the schematic's ``loop`` bench on a patched copy of the first sizing at all 21 corners, written by ``tests/faults/schematic.tcl`` to ``tests/faults/cm2_quarter.schematic``, agrees: one crossing at every corner, and a least margin of 67.3 deg at ff_1v80_125, where the clean schematic reads 54.0 deg. The test that asks for a negative last crossing with Cm2 at a quarter is a listed miss in ``tests/misses.txt``. How signoff's faults check treats this fault before the layout exists, and the second attempt with the ``yield`` bench, are told under `Planted faults on the schematic`_.

What the prediction leaves out
------------------------------

The model takes gds at a drain-source voltage of 0.5 V, where several devices run nearer 0.2 V, and leaves out body effect in the cascodes' gm. It leaves out junction capacitance, the folding nodes ``x1`` and ``x2``, the cascode source nodes and the gate-drain capacitance of the output device across Cm2. The wiring allowances hold the capacitance that extraction gives each model node in the role cells, 30 fF more on every inner node for the top-level wiring, and the two couplings across Cm1 and Cm2 (see `Margin for the layout`_); they don't hold the junctions, so the model still reads the margin a few degrees high. The input's gm comes from a table with its source at the body. The offset counts mismatch and the systematic offset of unequal recycling ratios only, and uses the tt sigmas at every corner.

The tests hold the pieces that can be checked before the schematic exists:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Held within
   * - Cm1, Cm2 and GBW of the hand case (gm1a 25 uS, K 3, gm2 50 uS, gm3 1 mS, CL 20 pF give 8 pF, 2 pF and 1.99 MHz)
     - 0.01%
   * - Offset against a hand calculation at tt
     - 0.1%
   * - Gate-voltage sigma of every low-threshold device in the mismatch table against the kit's threshold coefficient over the square root of the gate area
     - 35%
   * - Supply current against the hand sum of the branches, and the MOS instance count against a hand count
     - exact
   * - gm and current of m1 and m21 against an ngspice operating point at tt and ss_1v62_125
     - 15%
   * - Loop model against an ngspice AC run of the same elements, Cm2 as sized and at a quarter, at tt, ff_1v80_m40 and ss_1v62_125
     - 5% in frequency, 3 deg
   * - The same on the model of `the crossing study <reports/nmc_crossings.rst>`__ with Cm2 at 0.25 pF, whose three crossings must all be found and whose last, negative, margin must be the one reported
     - 5% in frequency, 3 deg
   * - Window at ss_1v62_m40 and fs_1v62_m40 against a DC sweep of one input half, a quarter of the tail and one mirror diode
     - 30 mV
   * - Stack levels behind the headroom (``pcas``, the folding node, the mirror diode, ``ncas``, the sink drain and gate) against an ngspice operating point of mb4, m11, m8, mb6, m13 and m15 at ff_1v62_m40 and fs_1v62_125
     - 20 mV
   * - Committed tt, 27 C, MiM and mismatch tables against a fresh run
     - identical text

A transistor-level probe of the whole sized amplifier, outside CI, agrees with the prediction at all 21 corners within 14% in crossing, 2.7 deg in phase margin and 3.5 dB in gain (`the probe report <reports/sizing_probe.rst>`__). The schematic's benches are held against the prediction under `Prediction against the schematic`_.

Schematic
---------

The schematic holds every device of the amplifier in a library cell, one cell for each role, built by ``make`` beside the showcase cells from the parameters in ``build/irnmc/sizes.tcl``. The sizing script plans the cells, and ``design/irnmc/roles.tcl`` lists their names for the build, which ``design/irnmc/build_roles.tcl`` runs through Magic. You change a size in the design choices; ``make`` then writes new sizes, redraws every role cell and netlists the schematic again.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Role cell
     - Primitive
     - What it holds
   * - ``irnmc_input``
     - ``pair``
     - The four input halves (a and b of each input), four fingers each, with the tail node in common
   * - ``irnmc_m7m8``, ``irnmc_m10m9``
     - ``mirror``
     - The recycling mirrors, K = 3: the diode on the b-half's drain, the output into the other side's folding node
   * - ``irnmc_m11``, ``irnmc_m12``
     - ``row``
     - The PMOS cascodes from the folding nodes, gates on ``pcas``
   * - ``irnmc_m13``, ``irnmc_m14``
     - ``row``
     - The NMOS cascodes over the sinks, gates on ``ncas``
   * - ``irnmc_m15m16``
     - ``mirror``
     - The sink mirror, its gate on the diode side's cascode drain (``y1``), which turns the two sides into one output ``n1``
   * - ``irnmc_m17``, ``irnmc_m18m19``
     - ``row``, ``mirror``
     - The second stage: m17 from ``n1`` into the 1:1 PMOS mirror, whose output is ``n2``
   * - ``irnmc_m21``
     - ``row``
     - The output device, an NMOS common source from ``n2``
   * - ``irnmc_bias_n``
     - ``mirror``
     - The NMOS bias mirror from ``ibias``: the tail (2:1), the sink on ``n2`` (1:1), the PMOS bias diode (4:1) and ``pcas`` (1:1)
   * - ``irnmc_bias_p``
     - ``row``
     - The PMOS bias on ``pbias``: the diode (mb2), the source of the ``ncas`` branch (mb5, 1:1) and the output stage's current source (m22, 10:1), on one strip with the diode and mb5 side by side in its middle
   * - ``irnmc_mb4``, ``irnmc_mb6``
     - ``row``
     - The ``pcas`` diode and the ``ncas`` diode
   * - ``irnmc_caps``
     - ``caps``
     - The MiM array: Cm1 from ``out`` to ``n1`` (97 units), Cm2 from ``out`` to ``n2`` (6 units) and its dummy ring, with both top-plate buses and a 4 um stub of every port at its left, where the MOS cells stand

The schematic has two levels. The first stage (the input pair, both recycling mirrors, both cascodes and the sinks) is a subcircuit of its own, ``irnmc_core`` in ``design/irnmc/irnmc_core.sch``, which holds the role cells ``xinput``, ``xm7m8``, ``xm10m9``, ``xm11``, ``xm12``, ``xm13``, ``xm14`` and ``xm15m16``. It is laid out and signed off as a cell of its own before the rest of the block. The top schematic, ``design/irnmc/irnmc.sch``, places it once as ``xcore`` beside the other eight role cells, and its ports are ``vdd vss inp inn out ibias``. Every pin's net is named with a label. Both schematics and their symbols are written by ``design/irnmc/schematic.tcl``, which is committed beside them and refuses a first-stage net that a cell outside the stage uses unless that net is a port of ``irnmc_core``. ``make`` netlists the core on its own as ``build/spice/irnmc_core.spice``, the schematic of the cell ``irnmc_core`` in sign-off, and ``build/spice/irnmc.spice`` holds it as a subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - ``irnmc_core`` port
     - Net
   * - ``vdd``, ``vss``
     - Supplies, and the bodies of the PMOS and NMOS cells
   * - ``inp``, ``inn``
     - The amplifier's inputs
   * - ``tail``
     - The tail current from ``irnmc_bias_n``
   * - ``n1``
     - The first stage's output, Cm1's top plate and the gate of ``m17``
   * - ``pcas``, ``ncas``
     - The PMOS and NMOS cascode gates

The folding nodes ``x1`` and ``x2``, the mirror diodes ``d1`` and ``d2``, the sink gate ``y1`` and the sink drains ``z1`` and ``z2`` stay inside the core. A probe on one of them reads ``v(xamp.xcore.y1)``, and the devices of the first stage are named ``xamp.xcore.CELL.FINGER``, one field deeper than those of the other role cells. There is no ideal element in the amplifier: every element of ``build/spice/irnmc.spice`` is a kit device in a role cell, which the amplifier's test checks. The picture below is xschem's own export of the top schematic (``make figures``, through ``doc/figures/export_schematic.sh``).

.. image:: figures/irnmc_schematic.svg
   :alt: The IRNMC top schematic: the first stage and nine role-cell symbols, each pin named by its net

The table below gives every device group at tt with the inputs at half the supply in unity-gain feedback, one finger of each group. Vdsat is the kit model's own; gm/Id above 20 marks weak inversion, where Vds less Vdsat understates the headroom. The dummies carry no current.

.. include:: reports/irnmc_devices.rst

Benches
~~~~~~~

``signoff/irnmc.toml`` lists the ``loop``, ``dc``, ``slew``, ``psrr``, ``noise``, ``offset`` and ``yield`` benches. It names no layout yet, so signoff holds the schematic netlist to each row as the item ``ROW/schematic`` at every corner, and each row stays open under its row in ``signoff/pending`` until the extracted amplifier meets it.

``loop`` (``benches/irnmc/loop.sp``) closes the amplifier as a unity-gain follower at half the supply into CL = 20 pF, with a double-injection probe (Middlebrook) in the wire from ``out`` to ``inn``: a voltage source in series and a current source into ``out``, one at a time. From the two ratios Tv = -v(out)/v(inn) and Ti = -(1 + i)/i of the probe's current it forms the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2). It sweeps from 1 mHz to 1 GHz at 10 points a decade, which the amplifier section of the kemrak architecture asks for: the dominant pole lies near 0.07 to 0.1 Hz, so a sweep that started at 0.1 Hz would read the gain already 3 to 5 dB down and the two gains could not agree within 1 dB. The phase is counted from the first point in whole turns, and the bench walks every unity crossing, falling or rising, with the frequency and phase interpolated in log frequency. ``ugf_mhz`` is the first crossing, ``pm_deg`` the least margin over all of them (design review S1), ``gain_db`` the loop gain at 1 mHz and ``crossings`` their count. A loop that never crosses unity prints no ``ugf_mhz`` and no ``pm_deg``, and signoff then holds both rows as not measured.

``dc`` (``benches/irnmc/dc.sp``) holds three set-ups:

* the supply current ``idd_ua`` from ``vdd`` at the operating point, with the 5 uA reference included;
* the open-loop gain ``gain_db`` at 1 mHz between the two inputs, with the output held at mid-supply by a 1 GOhm, 1 MF servo from ``out`` to ``inn``, whose corner lies near 1e-16 Hz. The figure carries the gain's sense: it is negative when the real part of v(out)/(v(inp) - v(inn)) is, so an amplifier whose ``inp`` inverts at DC misses the gain row however large its gain. At DC the servo makes a follower, whose output must follow its input, so the bench takes a point whose output lies more than 50 mV from its input for a failed search. It then searches again with dynamic gmin steps of 2 rather than 10, and if the output is still that far it prints no figure, so the gain and current rows go unmeasured;
* the input window ``cm_low_v`` to ``cm_high_v`` of a second amplifier on its own supply as a follower, its input ramped from 0 V to the supply over 10 ms: the window is the stretch around mid-supply where the follower's error stays within 1 mV of its error at mid-supply. A DC sweep would read nearly the same (a bottom of 0.20 V at tt against the ramp's 0.24 V, in a sweep run without hsa mode), but with the kit's models in ngspice's hsa mode, which signoff sets, every point of a DC sweep fell back to gmin stepping (27 s for 101 points of the follower alone, against 2 s without hsa mode), so the slow ramp stands in for it.

``slew`` (``benches/irnmc/slew.sp``) closes the amplifier as a unity-gain follower into 20 pF and steps its input by 500 mV, centred at 0.62 of the supply, up at 1 us and down at 5 us. It reads the output's settled level just before each edge and prints ``rise_vus`` and ``fall_vus``, the 10 to 90% slope of each output edge, and ``sr_vus``, the slower of the two, which the slew row judges. It also writes the input, the output and ``n1`` to ``slew_wave.txt`` in its run folder, which the bench test reads. A follower is used because an inverting stage (feedback factor one half) spends most of a 500 mV edge settling linearly and so measures the closed-loop bandwidth rather than the slew rate (design review R8, and `Follower and inverting stage`_ below).

``psrr`` (``benches/irnmc/psrr.sp``) holds the follower at half the supply with an AC source of 1 V on ``vdd`` alone and prints ``psrr_10k_db``, the output's attenuation at 10 kHz in dB. As the follower's own gain is 1, that is the supply rejection referred to the input.

``noise`` (``benches/irnmc/noise.sp``) runs ngspice's noise analysis of the follower at 1 kHz with the input source as the reference and prints ``vn_1k_nv``, the input-referred density in nV/rtHz. It writes every device's contribution to ``noise_1k.txt``, and its post step, ``benches/irnmc/noise_groups.tcl``, sums them by device group in power and refers each group to the input through the follower's gain. It prints ``noise_GROUP_nv`` and ``devices_GROUP`` for each group of the table below.

The step finds each device's group from its nets in ``cells.spice``, the netlist that the run used, so the same rules serve the schematic and the extracted amplifier, whose devices are renumbered. A MOS device is placed by its gate net and the unordered pair of its diffusion nets, because Magic lists a finger's drain and source in no fixed order. Every resistor goes to ``wiring``. In the table, ``x1``, ``x2``, ``d1``, ``d2``, ``y1``, ``z1`` and ``z2`` are the first stage's own nets, which the step names from the top as ``xcore_x1`` and so on. The other nets are the amplifier's.

.. list-table::
   :header-rows: 1
   :widths: 18 22 15 45

   * - Group
     - Devices
     - Gate
     - Diffusions
   * - ``input_a``
     - m1
     - ``inp``
     - ``tail`` and ``x2``
   * - ``input_a``
     - m2
     - ``inn``
     - ``tail`` and ``x1``
   * - ``input_b``
     - m3
     - ``inp``
     - ``tail`` and ``d1``
   * - ``input_b``
     - m4
     - ``inn``
     - ``tail`` and ``d2``
   * - ``mirror_diode``
     - m8
     - ``d1``
     - ``vdd`` and ``d1``
   * - ``mirror_diode``
     - m9
     - ``d2``
     - ``vdd`` and ``d2``
   * - ``mirror_out``
     - m7
     - ``d1``
     - ``vdd`` and ``x1``
   * - ``mirror_out``
     - m10
     - ``d2``
     - ``vdd`` and ``x2``
   * - ``cascode``
     - m11, m12
     - ``pcas``
     - ``x1`` and ``y1``, ``x2`` and ``n1``
   * - ``cascode``
     - m13, m14
     - ``ncas``
     - ``y1`` and ``z1``, ``n1`` and ``z2``
   * - ``sink``
     - m15, m16
     - ``y1``
     - ``z1`` and ``vss``, ``z2`` and ``vss``
   * - ``second``
     - m17
     - ``n1``
     - ``m`` and ``vss``
   * - ``second``
     - m18, m19
     - ``m``
     - ``vdd`` and ``m``, ``vdd`` and ``n2``
   * - ``second``
     - m20
     - ``ibias``
     - ``n2`` and ``vss``
   * - ``output``
     - m21
     - ``n2``
     - ``out`` and ``vss``
   * - ``output``
     - m22
     - ``pbias``
     - ``out`` and ``vdd``
   * - ``bias``
     - mb0, m0, mb1, mb3
     - ``ibias``
     - ``vss`` with ``ibias``, ``tail``, ``pbias`` or ``pcas``
   * - ``bias``
     - mb2, mb5
     - ``pbias``
     - ``vdd`` with ``pbias`` or ``ncas``
   * - ``bias``
     - mb4
     - ``pcas``
     - ``pcas`` and ``vdd``
   * - ``bias``
     - mb6
     - ``ncas``
     - ``ncas`` and ``vss``
   * - ``dummy``
     - every dummy
     - any net
     - both on the gate's net
   * - ``wiring``
     - every resistor
     -
     -

The step reads either netlist that signoff can give it. On the schematic, ``cells.spice`` holds ``irnmc`` and the role cells under it down to the kit's devices, and the step flattens it from ``irnmc``, naming each device by its instance path (``xcore.xinput.xmap_3``) and each inner net of ``xcore`` as ``xcore_x1``, which is how signoff names a net of a flattened extraction. The extracted amplifier will come as one flat ``irnmc`` of renumbered devices (``x0``, ``x1`` and so on), wire resistors and capacitors, whose nets are split into rc pieces. A piece ``NET__ANYTHING`` is read as ``NET``, on either netlist. A MiM capacitor is no noise source, so it is left out.

ngspice names a MOS total ``onoise.m.xamp.PATH.msky130_fd_pr__MODEL`` and lists its sources (``id``, ``1overf``, the gate currents and the resistances) one name field after it. The step tells a total from a source by the model field that ends a total, not by counting fields, because the schematic's levels add fields. A resistor's total reads ``onoise_r.xamp.PATH``, and ngspice 45 names its two sources ``PATH_thermal`` and ``PATH_1overf``.

The step stops, and the run then has no noise figures, on any of these:

* a missing file, or a line of either file that it can't read;
* a device in no group or in two, named with its nets and its line in ``cells.spice``;
* a total that names no device of the netlist, or a device under another model, and a device of the netlist without a total;
* a name listed twice, a name without its model field, or an unknown source after it;
* a group without a device, where only ``wiring`` may be empty, and only on a netlist that is a hierarchy of cells, as the schematic is (a flat netlist without wire resistors was not extracted with ``rc``);
* groups whose power differs from the square of ``onoise_spectrum`` by more than 0.1%.

On the schematic ``wiring`` holds no device and prints 0, and at tt every other group reads what the step printed when it grouped by instance path and finger name, to the last printed digit. Each of the 179 devices of the schematic falls in exactly one group. The first stage's rc extraction (``signoff extract signoff/irnmc.toml irnmc_core``, 80 devices and 1,205 resistors) was also run in place of its schematic at tt, on the tree of commit 1e9b254, once as a level under ``irnmc`` and once flattened into one ``irnmc`` cell with renumbered devices. Both runs read the same figures. The core's devices fall in the same groups in the same numbers, its wiring gives 1.56 nV/rtHz, the five first-stage groups that carry the noise move by at most 0.11%, and the total reads 71.35 nV/rtHz against 71.38 on the schematic.

The window that ``dc`` reads is wider than the one ``make sizes`` predicts. The prediction keeps every input half saturated; the follower keeps tracking within 1 mV well beyond that, because the loop gain stays high with the inputs in weak inversion or with the tail or the folding nodes squeezed. Read the predicted window for where the input stage works at its full speed, and the measured one for where the follower still follows at DC.

Measured rows at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below holds the figures of ``signoff run signoff/irnmc.toml`` on the schematic, run on the tree of commit 6a85b79 before it was committed, read from the logs of its spec check by ``benches/studies/irnmc_corners.tcl``, beside the crossing and margin that ``make sizes`` predicts for the same sizes. Each corner crosses unity once.

.. include:: reports/irnmc_corners.rst

Every binding row is met on the schematic at all 21 corners. The least DC gain is 151.12 dB at ff_1v62_125 (against at least 95 dB), the least crossing 2.471 MHz at ss_1v62_125 (against at least 2 MHz), the least margin 62.09 deg at ff_1v80_125 (against at least 50 deg) and the greatest supply current 283.2 uA at ff_1v80_125 (against at most 350 uA). The DC gain and the loop gain at 1 mHz agree within 0.01 dB at every corner. The crossing has the least room, 24%, at the slow, hot corner, and the margin keeps 12 deg on the schematic, which the role cells' parasitics and the top-level wiring will take part of (`Margin for the layout`_). The window bottom falls as low as 0.06 V at tt_1v62_125: with the inputs at 0.06 V the input halves carry almost nothing, yet the loop gain at DC still holds the follower within 1 mV, which is why the measured window says little about speed.

Prediction against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/irnmc_test.tcl`` runs both benches on the schematic at tt, ss_1v62_125, ff_1v80_m40 and ff_1v80_125 and holds them to the sizing script's prediction within 15% (design review O2 and R5), and the two gains to each other within 1 dB at tt. A run of the test on the tree of commit 6a85b79 printed:

.. code-block:: console

   irnmc: phase margin at tt             predicted     64.57, schematic     65.22, +1.0%
   irnmc: first crossing at tt           predicted     3.463, schematic     3.405, -1.7%
   irnmc: dc gain in dB at tt            predicted     155.2, schematic     158.8, +2.3%
   irnmc: phase margin at ss_1v62_125    predicted     67.28, schematic     67.78, +0.7%
   irnmc: first crossing at ss_1v62_125  predicted     2.487, schematic     2.471, -0.6%
   irnmc: dc gain in dB at ss_1v62_125   predicted     151.4, schematic     155.6, +2.8%
   irnmc: phase margin at ff_1v80_m40    predicted     62.38, schematic     63.26, +1.4%
   irnmc: phase margin at ff_1v80_125    predicted     62.83, schematic     62.09, -1.2%

Every comparison lies well inside 15%. The close agreement in margin is partly a cancellation: the allowances now hold the extracted role cells' capacitance and 30 fF of top-level wiring, which the schematic lacks, and they offset the model's own optimism, which read 3.8 deg high at ff_1v80_125 with the first sizing's small allowances (57.83 against 54.02 deg at commit 8284ec4). The gain is compared in decibels, as the rows give it; the model's gain is 3.7 to 4.4 dB low, a factor of 1.5 to 1.7, most likely because the model takes gds at 0.5 V where several devices run nearer 0.2 V (see `What the prediction leaves out`_); this was not traced device by device. The schematic's margin is lowest at ff_1v80_125, as design review R5 expects of the fast corners.

The loop bench itself is held against hand values in ``tests/loop_bench_test.tcl``, on stand-in amplifiers of known gm, R and C in ``tests/cases/``:

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Stand-in
     - Hand value or second calculation
     - Bench, held within
   * - Two poles: gm1 = 10 uS into 20 pF and 1 GOhm, gm2 = 1 mS into 10 kOhm and CL
     - 0.6256 MHz and 51.83 deg from x^2 (1 + x^2) = 1 at x = f/p2; 100 dB
     - 0.6254 MHz and 51.83 deg, within 3%; 100.00 dB, within 0.1 dB
   * - Three crossings, least margin at the first (gm1 = 40 uS, a direct path through a tank at 6 MHz)
     - 1.240 MHz, margins 34.3, 141.9 and 59.6 deg, from the same stand-in in the sizing script's nodal model (an inductor element added for the tank), swept at 100 points a decade with each crossing bisected
     - 1.238 MHz and 34.37 deg; 3% on the crossing, 10% on the margin
   * - Three crossings, least margin at the last (gm1 = 10 uS, a tank at 4 MHz)
     - 0.459 MHz, margins 61.2, 189.4 and 34.9 deg
     - 0.4545 MHz and 36.61 deg; 3% on the crossing, 10% on the margin
   * - A loop gain of -6 dB at every frequency
     - no crossing
     - gain printed, no ``ugf_mhz`` or ``pm_deg``, both rows not measured
   * - A garbled netlist
     - no figure
     - no figure, both rows not measured

Two planted copies of the bench, made by ``tests/faults/loop_first_margin.patch`` and ``tests/faults/loop_last_margin.patch``, keep the margin of the first or of the last crossing in place of the least. The test runs each on the stand-in that tells it apart, and each reads more than 10% away from the least margin there, so a bench that picked either crossing would fail.

The margin of the last stand-in is read 5% high because its tank's phase turns steeply between two points of the bench's 10-a-decade grid; the same loop gain sampled on that grid reads the same 36.6 deg, so the 10% band on the margin is the grid's and not the bench's arithmetic. A stand-in needs 1 fF on ``inn``: with an input of no admittance at all, the probe's current injection divides by zero.

The sense of the DC gain is held in ``tests/dc_sense_test.tcl``, which runs ``dc`` and ``yield`` on stand-ins of one flat gain each. A gain of -56,500 must read -95.04 dB in both benches and miss the gain row, though its magnitude would meet it. Gains of +56,000 and +56,500 read 94.96 and 95.04 dB, within 0.01 dB of the hand value, and miss and meet the row. A stand-in whose output sits 40 mV from its input still reads its gain, one at 60 mV leaves the row unmeasured, and so does a garbled netlist.

Slew, supply rejection and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three stretch rows are met on the schematic at all 21 corners. The table below holds the figures of ``signoff run signoff/irnmc.toml`` on the tree of commit 6a85b79 before it was committed, read from the logs of its spec check by ``benches/studies/irnmc_stretch.tcl``, beside the slope and the slewing limit that ``make sizes`` predicts.

.. include:: reports/irnmc_stretch.rst

The least slew rate is 2.106 V/us at ss_1v62_125 (against at least 2 V/us), the least supply rejection at 10 kHz 85.20 dB at ss_1v62_125 (against at least 60 dB), and the greatest noise at 1 kHz 86.64 nV/rtHz at ss_1v62_125 (against at most 100 nV/rtHz). The slew rate has the least room, 5% at ss_1v62_125. The falling edge is the slower at every corner, by 0.6 to 4.4%. Each slope lies within 1.6% of its two-phase prediction at 125 C, 5.3% under it at tt, and 8.4 to 10.2% under it at -40 C. With the first sizing the cold corners read 11.4 to 14.0% under, and part of that error was the crossing, which the model put 8 to 13% too high at -40 C; the cause of the rest, which lies in the slewing phase, was not traced further. The noise rises by about a third from -40 C to 125 C at every process corner; the cause was not traced device by device.

The slope has the least margin. The re-sizing for the layout (`Margin for the layout`_) left Cm1 almost as it was (97 units for 96) and raised gm3, so the slewing limit fell by 5% and the linear part grew faster: the least slope moved from 2.161 V/us at ss_1v62_m40 to 2.106 V/us at ss_1v62_125. Only gm3, that is the output stage's current, raises its linear part, and a lower input gm/Id raises the slewing limit, as the architecture's slew paragraph gives.

Noise by device group
^^^^^^^^^^^^^^^^^^^^^

The noise bench's groups at tt and at the noisiest corner, from the same run, as input-referred density and as share of the total power:

.. include:: reports/irnmc_noise.rst

Three groups carry most of the noise at tt: the input b-halves (34% of the power), the sinks (29%) and the recycling mirror diodes (25%), ahead of the mirror outputs (8%) and the input a-halves (4%). In density the b-halves give nearly K = 3 times what the a-halves give, because the recycling mirror multiplies their current. The mirror diodes weigh more than the mirror outputs although they have a third of the area: a diode's gate noise drives the shared gate, so it reaches the folding node through the output side's gm, K times the diode's own, and in power the diodes give K times what the outputs give (design review R6). The cascodes, the second and output stages and the bias add almost nothing. No group holds more than a third of the power, so lowering the noise takes more gate area in the input halves, the sinks and the mirror diodes together.

``tests/irnmc_benches_test.tcl`` checks the groups against a second simulation: one finger of the input, the recycling mirror and the sink at its own current in ngspice's noise analysis, whose noise current is scaled by the finger count and referred to the input through gm1 = (1 + K) times the input half's gm, with the mirror diode referred through the output side's gm. At tt the five first-stage groups agree within 3.2% (input a-halves 14.67 against 14.28 nV/rtHz, b-halves 41.50 against 42.85, mirror diodes 35.33 against 35.39, mirror outputs 20.35 against 20.43, sinks 38.59 against 39.87, at commit a645367), and the total equals the root sum of squares of the groups.

Follower and inverting stage
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The report below runs the ``slew`` bench beside ``benches/studies/irnmc_inverting.sp``, an inverting stage of gain -1 with the same step and load, at tt and ss_1v62_125 in one run, so that you can see what the choice of bench changes.

.. include:: reports/irnmc_slew.rst

The picture below shows the rising output edge of both stages at ss_1v62_125 from the same run, drawn by ``doc/figures/plot_steps.tcl`` (``make figures`` runs the study and the plot). The follower's edge is straight for most of its rise, which is slewing, and overshoots by about 5%; the inverting stage's edge bends over early, which is linear settling.

.. image:: figures/irnmc_steps.svg

The inverting stage reads 1.64 V/us at ss_1v62_125, under the 2 V/us of the row, where the follower reads 2.11 V/us (the run of the working tree at commit 6583acf in the report's header). Its two-phase prediction, with half the follower's crossing, lies 12 to 16% under what the stage reads (1.840 against 2.101 V/us at tt, 1.385 against 1.640 V/us at ss_1v62_125); that was not traced further.

How the benches are held
^^^^^^^^^^^^^^^^^^^^^^^^

``tests/irnmc_benches_test.tcl`` runs the three benches at tt and ss_1v62_125 and checks:

* that the printed rise and fall slopes agree within 1% with its own reading of ``slew_wave.txt``, where each edge is timed from the input's own edge, and that ``sr_vus`` is the slower one; planted outputs in ``tests/cases/slew/`` with the rise and fall swapped, and with the rise taken on the input's step, each fail that check;
* the slope against the two-phase prediction within 15% at both corners (-8.3% at tt, -2.4% at ss_1v62_125);
* the peak current through Cm1 at tt, taken from Cm1 times the slope of its voltage, against K Itail: 25.9 uA on the rising edge and 25.6 uA on the falling one against 30 uA. The band is 0.75 to 1.25, because the cut-off side's folding node takes part of the edge to collapse and ``n1``'s own capacitance takes a share, and it leaves out a factor of 2 either way;
* the ``slew`` bench on two stand-ins in ``tests/cases/`` with known slopes of 1 and 2 V/us, one with the rise and one with the fall the slower, so that the choice of the slower edge is tried in both orders;
* the noise groups as above;
* ``psrr_10k_db`` against a transient with a 100 mV, 10 kHz sine on ``vdd`` (``tests/cases/irnmc_psrr_tran.sp``), whose output's 10 kHz part is read over one period: 88.10 dB against 88.09 dB at tt;
* every reader on a garbled line, a missing figure and a missing file;
* the noise groups' post step on run folders in ``tests/cases/noise_groups/``. A planted flat extraction (renumbered devices on rc pieces, a recycling mirror diode with drain and source swapped, a MiM capacitor, three wire resistors and sources listed under devices and resistors) is held to hand sums and device counts of every group, ``wiring`` among them. A real run of the schematic at tt must print the figures that the step printed before it read the nets. The groups just inside 0.1% of the output total pass and just past it fail, either way. Every reason to stop that `Benches`_ lists is planted once and must stop the step with its message, a device in no group both on the schematic and on the extraction. The old planted case of 15 schematic devices stays in as a listed miss, because its output total was never the root sum of its devices' totals.

Offset and yield by Monte Carlo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two benches draw the kit's mismatch, 30 samples with signoff's fixed seeds 1 to 30 at each corner that their row names: ``input_offset`` at all 21 corners and the stretch row ``yield_1v62`` at the ten 1.62 V corners.

``offset`` (``benches/irnmc/offset.sp``) is a unity-gain buffer at half the supply into 20 pF. It runs one operating point and prints ``vos_mv``, the output less the input. The row holds the mean plus and minus three sigma of the samples within 8 mV.

``yield`` (``benches/irnmc/yield.sp``) measures every binding row of one sample from one operating point and one AC sweep, from 1 mHz to 1 GHz at 10 points a decade. The output reaches ``inn`` through a 1 GH inductor with 1 MF from ``inn`` to ground. At DC the inductor is a short, so the operating point is the ``offset`` bench's buffer, and it gives ``vos_mv`` and ``idd_ua``. Above 1 mHz the inductor and the capacitor leave ``inn`` nearly still, and v(out)/(v(inp) - v(inn)) is the follower's loop gain, because closing the loop loads ``out`` only by the gate of ``inn``. The bench reads ``gain_db`` at 1 mHz, negative where the gain is, as ``dc`` does, ``ugf_mhz`` at the first unity crossing and ``pm_deg`` as the least margin over every crossing, as ``loop`` does, and prints ``pass = 1`` when every binding row holds: gain at least 95 dB, crossing at least 2 MHz, margin at least 50 deg, supply current at most 350 uA and offset within 8 mV. Every figure is preset to a failing value before the analyses (a crossing of 0, a margin of -1000 deg), so a sample whose loop never crosses unity prints ``pass = 0`` with its other figures, and its run is never voided (design review L5). The figures are also listed under ``may_fail`` in ``signoff/irnmc.toml``.

Convergence
^^^^^^^^^^^

On the schematic, ngspice's own operating-point search with its default settings (Newton iteration, then dynamic gmin stepping, then true gmin stepping) and signoff's hsa mode serves both decks. The settings were tried over all 30 seeds at every corner where the benches run, 630 ``offset`` and 300 ``yield`` samples, first with ``signoff sim signoff/irnmc.toml offset yield --schematic --samples 30`` in the work tree of commit 7ac8625 with the first version of the ``yield`` deck, whose servo was a resistor: no sample was voided. Every operating point needed gmin stepping. With a 1 GOhm resistor in place of the inductor, as in the ``dc`` bench, 54 of the 300 ``yield`` samples, all at -40 C, fell back from dynamic to true gmin stepping; more Newton iterations (``itl1=500``) and a ``.nodeset`` of ``out`` and ``inn`` at half the supply changed none of them. With the inductor the ``yield`` deck's operating point is that of ``offset``, and all 60 samples of ss_1v62_m40 and tt_1v62_m40 converged by dynamic gmin stepping alone with the same figures. The final decks then ran all 930 samples in the sign-off run of commit 843af1f below: none was voided, and every operating point converged by dynamic gmin stepping, with no fallback to true gmin stepping.

The extracted amplifier is harder to solve. In ``signoff run signoff/irnmc.toml --only spec`` on commit 9f948ae, 362 of the 630 ``offset`` samples and 9 to 14 of the 21 corners of each of ``dc``, ``loop``, ``slew``, ``psrr`` and ``noise`` fell back from dynamic to true gmin stepping, which steps the devices' own gmin. In some ``yield`` samples the point that it leaves reads the supply current up to 170 uA wrong, where the output agrees within a microvolt with the point that source stepping finds. The ``yield`` deck therefore steps gmin in ten fixed steps on the node diagonal (``.option gminsteps=10``). That fails on the extraction, and source stepping then finds all 300 points, at 247 to 290 uA. On the schematic, source stepping ends some samples in a failed search (`Rows after extraction`_), so an output more than 50 mV from its input is searched again with ngspice's default, and all 300 schematic samples pass. The ``dc`` deck keeps the default search, whose supply current at two of its true-gmin corners (tt_1v62_m40 and ff_1v80_m40) lies within 0.4% of a source-stepped point. On the schematic that search fails at ss_1v80_m40, ff_1v62_m40 and sf_1v80_m40, with the output far from the input, and the deck searches again with dynamic gmin steps of 2, which finds the operating point there. Steps of 2 from the start, ten fixed steps, an inductor servo and a ``.nodeset`` of ``out`` and ``inn`` were each tried in the ``dc`` deck on both netlists at all 21 corners, and each ended some corners of one of them in a failed search.

Offset and yield at every corner
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The tables below hold the samples of ``signoff run signoff/irnmc.toml`` on the schematic, run on the tree of commit 6a85b79 before it was committed, read from the logs of its spec check by ``benches/studies/irnmc_mc.tcl``, beside the 3 sigma that ``make sizes`` predicts for the same sizes.

.. include:: reports/irnmc_offset.rst

.. include:: reports/irnmc_yield.rst

The offset row is met at every corner. The mean plus and minus three sigma reaches at most 5.44 mV, at sf_1v62_125 (against 8 mV), and the measured 3 sigma lies 11 to 14% under the prediction at every corner. With the first sizing the same benches read at most 5.88 mV, 4 to 7% under the prediction (commit 843af1f), although the first stage is unchanged: the re-sizing added fingers to ``irnmc_bias_p``, which comes first in the netlist, so every later device takes another draw at the same seed, and 30 samples give a sigma only to about 13%. The mean of the 30 samples is -0.17 to -0.19 mV at every corner: the same seeds draw the same mismatch at each corner, and with a sigma near 1.7 mV the mean of 30 samples has a standard error of about 0.31 mV, so it is no systematic offset. The clean design has none without mismatch (4.5 uV at tt).

Every ``yield`` sample passes at each of the ten 1.62 V corners, so the stretch row reads 1 everywhere. The least margin over the 300 samples is 61.7 deg at ff_1v62_125, 11.7 deg above the row, and the least crossing 2.34 MHz at ss_1v62_125. The figures of a sample lie as close to those of the ``loop`` and ``dc`` benches as the tests below show.

Five hundred samples
^^^^^^^^^^^^^^^^^^^^

``make mc-full`` runs both benches with 500 samples at the corners that ``MC_CORNERS`` names (tt, ss_1v62_125, ss_1v62_m40 and ff_1v62_125 unless you give others), with ``MC_JOBS`` parallel runs, and writes `the Monte Carlo report <reports/irnmc_mc_full.rst>`__. It reads every sample's log, counts a voided sample as a failure and names it with its seed, and stops without a report when a corner or a sample is missing, a figure line can't be read, or its count of voided samples differs from signoff's. A run at the four default corners takes about 80 minutes of one core, so it is not part of ``make test``.

At commit ed4be1b, with the present sizes, ``make mc-full MC_JOBS=6`` ran the same 2,000 ``offset`` and 2,000 ``yield`` samples on six cores of this machine, and `the Monte Carlo report <reports/irnmc_mc_full.rst>`__ holds its figures. No run was voided. Every offset sample lies within 8 mV: the mean plus and minus three sigma reaches at most 5.95 mV (ss_1v62_125), and the largest single sample is 7.24 mV (seed 434, ss_1v62_125). Every ``yield`` sample passes, and the least margin now lies in the offset, 9.5% inside its row for seed 434 at ss_1v62_125, since the phase margin has room to spare. The 500-sample sigma is 13 to 14% above the 30-sample one at the same corners, and its 3 sigma lies within 2% of the prediction (5.55 against 5.60 mV at tt).

The sigma is also 9% above that of the first sizing's 500 samples below, about twice the standard error of the difference, although the first stage is unchanged. Both runs draw the same seeds, but the re-sizing moved every device's draw (see `Offset and yield at every corner`_). The cause was not traced further.

At commit 843af1f, with the first sizing, ``make mc-full MC_JOBS=4`` ran 2,000 ``offset`` and 2,000 ``yield`` samples in 1222 s of wall time and 4749 s of CPU time on four cores of this machine; the ``yield`` bench ran at tt too, because signoff runs every named bench at every named corner, and the report marks tt as outside the yield row. No run was voided. Every offset sample lies within 8 mV: the mean plus and minus three sigma reaches at most 5.47 mV (ss_1v62_125), and the largest single sample is 6.44 mV (seed 45, ss_1v62_125). Every ``yield`` sample passes. The sample with the least margin is seed 187 at every corner, and at ff_1v62_125 it reads 52.3 deg, 4.6% above the 50 deg of the phase margin row. The 500-sample sigma is 3 to 4% under the 30-sample one at the same corners, which lies well within the spread that 30 samples allow.

How the Monte Carlo benches are held
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``tests/irnmc_mc_test.tcl`` checks:

* that each limit in the ``yield`` deck's pass test equals its row in ``signoff/irnmc.limits.toml``;
* ``yield`` against ``loop``, ``dc`` and ``offset`` at tt without mismatch: gain within 0.1 dB of ``dc``, crossing within 1% and margin within 0.5 deg of the probe, supply current within 0.1% and offset within 1 uV (3.4884 against 3.4932 MHz, 57.615 against 57.582 deg at commit a9cdd6f);
* two planted netlists, made from the built one by patches in ``tests/cases/``: ``yield_no_cm1.patch`` puts both plates of Cm1 on ``out``, and the loop crosses at about 35 MHz with a margin near -178 deg; ``yield_no_crossing.patch`` ties the output device's gate to ``vss``, and the loop never reaches 0 dB. Both print ``pass = 0`` in every sample with no voided run, and signoff reports ``yield_1v62`` as missed with the value 0, not as unmeasured;
* the ``offset`` bench's 3 sigma at tt over 30 samples against the sizing prediction within 25% (design review R3): 5.272 mV against 5.602 mV, -5.9%, at commit a9cdd6f;
* the ``mirror_ratio`` fault's offset at tt on the schematic against the hand value within 30% (`Planted faults on the schematic`_).

Rows across the first-stage level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Putting the first stage into ``irnmc_core`` changes no device, size or net, so every deterministic row must read as before and the Monte Carlo rows must agree within their sampling error. The level does change the order in which ngspice expands the devices, and the mismatch draw that a device gets at a seed follows that order (design review R14). ``benches/studies/irnmc_core_level.tcl`` reads two run folders of

.. code-block:: console

   signoff sim signoff/irnmc.toml loop dc slew psrr noise offset yield --schematic -j 4 --out FOLDER

one made on the tree of the commit before the level and one on the commit that adds it, and writes the report below with

.. code-block:: console

   tclsh benches/studies/irnmc_core_level.tcl BEFORE_COMMIT BEFORE_FOLDER AFTER_COMMIT AFTER_FOLDER doc/reports/irnmc_core_level.rst

.. include:: reports/irnmc_core_level.rst

Every figure of ``loop``, ``dc`` and ``slew`` and eight of the ten noise groups read the same to the last printed digit at all 21 corners. ``psrr_10k_db`` moves by at most 3e-9 dB (3.4e-11 of its value) at 9 corners and ``vn_1k_nv`` by at most 1e-9 nV/rtHz at 6 corners. The two smallest noise groups move by up to 1e-5 of their value (``bias``, 0.1 nV/rtHz) and 1.2e-4 (``dummy``, 1e-6 nV/rtHz), which is the last digit that signoff prints for ``noise_bias_nv`` at ff_1v80_125.

These moves come from the order of the devices and not from the level. A third run on the netlist of commit 0e5f253, with its top-level instance lines put in the order that the level gives them and no level added, read every ``psrr`` and ``noise`` figure of the new netlist to the last digit, and all 630 of its ``offset`` samples as well. Another order of the devices gives the linear solve another pivot order and so other rounding, which shows where a figure is a small difference of large terms: the supply rejection is an output 88 dB below its input, the bias devices' noise reaches the output at about a thousandth of the total, and the dummies are off with drain and source at one potential. In the noise file the ``rd`` and ``rs`` sources of the dummies in ``irnmc_m11`` and ``irnmc_m12`` trade values between the runs, as the model takes such a device's orientation from the sign of a rounding error.

Every offset sample moved, as design review R14 expects. The sigma is 7 to 11% lower at every corner, at most 0.61 of the sampling error of the change, and the mean moves by at most 0.75 of its error. The corners draw the same 30 seeds, so their changes are not independent: the table shows one comparison of two sets of draws at 21 corners. The offset row reads at most 4.98 mV (sf_1v62_125) against 5.44 mV before, and every ``yield`` sample passes before and after at the ten 1.62 V corners.

Planted faults on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every amplifier fault changes the sizes in the sizing script's output step, ``design/irnmc/size.tcl``, after the capacitors are sized and before the role cells are planned, so the schematic and a later layout agree and the benches, not the sizing script, must catch it. The recycling mirrors' ratios are read from the device table, so a fault that changes a device's fingers changes its cell too. Before the layout exists signoff judges a fault's copy by the aimed row's ``ROW/schematic`` item. Where that item fails on the copy, the fault is caught, as ``mirror_ratio_offset`` is. Where it passes, signoff reports that the row fails without the fault too (it has no extracted figure) and that the entry can catch nothing, and the entry stays under its row in ``signoff/pending`` with its analysis. The copies build, as design review R4 requires. Beside each patch in ``tests/faults/`` lie ``make sizes`` on the copy (``FAULT.prediction``, written by ``tests/faults/prediction.tcl``, which the sizing test keeps current) and one schematic run of the benches on the copy (``FAULT.schematic``, written by ``tests/faults/schematic.tcl``).

.. list-table::
   :header-rows: 1
   :widths: 16 22 20 22 20

   * - Fault and entry
     - Patch
     - Aimed row
     - Predicted by ``make sizes`` at commit 6a85b79
     - Schematic, first sizing at commit a9cdd6f
   * - ``mirror_ratio_offset``
     - m7 of ``irnmc_m7m8`` one unit short (8 fingers for 12, ratio 2 for 3)
     - ``input_offset``
     - 16.3 to 21.2 mV (systematic -12.5 mV at tt plus 5.6 mV)
     - -12.78 mV at tt without mismatch, -10.6 to -16.6 mV over the corners
   * - ``mirror_ratio_gain``
     - the same patch
     - ``dc_gain``
     - 150.2 dB least
     - 154.2 dB least, 1.3 dB above the clean design at tt
   * - ``output_halved``
     - m21 at half its fingers at the same current (3 for 6 at 200 uA; 2 for 4 at 160 uA at the first sizing)
     - ``dc_gain``
     - 149.7 dB least; phase margin 62.1 deg least
     - 150.0 dB least; phase margin 53.4 deg least (54.0 clean)
   * - ``cm2_quarter``
     - Cm2 at a quarter of its units (2 of 6; 3 of 10 at the first sizing)
     - ``phase_margin``
     - 69.5 deg least
     - 67.3 deg least; over 30 samples of ``yield`` at ss_1v62_125 and ss_1v62_m40, 72.3 deg least

The sign-off run on the tree of commit 6a85b79 catches ``mirror_ratio_offset`` on the schematic with -21.67 mV (mean less 3 sigma) at fs_1v62_125, and the other three entries stay open as before.

The three sections below tell the runs of the first sizing (commits a9cdd6f and 843af1f). The patches act on the present sizes in the same way, and their predictions stand in the table above.

K one unit short
^^^^^^^^^^^^^^^^

With m7 one unit short the cascode on its side carries 2 I_bp - I_an and the other 3 I_bn - I_ap, where I is one input half's current. The sink mirror holds the two equal, so the pair settles with a difference of 2 I / (7 gm1a), out below inp in the follower. The hand value that the architecture gives is the current of one mirror unit over gm1, -2.5 uA / 222.4 uS = -11.24 mV. The balance above gives -12.85 mV with the sizing gm1a of 55.6 uS, ``make sizes`` -12.49 mV with the tt table's gm1a, and the schematic reads -12.78 mV at tt without mismatch, 14% beyond the hand value; ``tests/irnmc_mc_test.tcl`` holds it within 30%. The offset grows with temperature, to -16.6 mV at fs_1v62_125, as gm1a falls. With 30 samples the mean less 3 sigma lies past -8 mV at every corner, so ``mirror_ratio_offset`` is expected to be caught once the layout exists. signoff's faults check already catches it on the schematic: in the sign-off run of commit 843af1f, ``input_offset/schematic`` on the copy reads -20.22 mV (mean less 3 sigma) at fs_1v62_125, and 32 of its 42 values lie outside 8 mV. The entry is therefore not listed in ``signoff/pending``.

The same patch cannot fail ``dc_gain``: the schematic reads at least 154.2 dB against 95 dB, 1.3 dB more than the clean design at tt, because at balance the folded branches carry about 3.6 uA rather than 5 uA. The entry is kept, as the architecture asks, and stays under its row in ``signoff/pending`` with this analysis. The crossing falls by 14%, to 2.16 MHz at ss_1v62_125, which is still above the row's 2 MHz; ``make sizes`` puts it at 1.96 MHz because its loop model has one recycling mirror for both sides and so takes the shorter one twice.

Output device at half its width
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Halving m21 at the same current doubles its current density, and its gm/Id falls from 15.9 to 12.8, so gm3 falls by 20%. The DC gain falls by 1.0 dB on the schematic (150.0 dB least) and by 1.8 dB in ``make sizes``, against a margin of 55 dB, as design review L3 expects. The phase margin falls by only 0.6 deg on the schematic (53.4 deg least at ff_1v80_125, against 54.0 deg clean) and by 0.9 deg in ``make sizes``, because the first crossing hardly moves while the second and third stages' poles stay well above it. Since neither the prediction nor the schematic fails ``phase_margin``, no second entry is aimed there; the ``dc_gain`` entry stays under its row in ``signoff/pending`` with this analysis.

Cm2 at a quarter on the schematic
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first recorded attempt is the ``loop`` bench on the copy at all 21 corners: one crossing everywhere and at least 67.3 deg, where the clean schematic reads 54.0 deg (`Cm2 at a quarter`_). The second is the ``yield`` bench on the copy at ss_1v62_125 and ss_1v62_m40, where the specification expects the miss, with 30 samples each (``tests/faults/cm2_quarter.yield``): every sample passes, and the least margin over the 60 samples is 72.3 deg at ss_1v62_125. The model predicts 74.6 and 75.0 deg at those corners. The third attempt comes after extraction. Until one fails, the row ``irnmc:faults:cm2_quarter`` in ``signoff/pending`` gives the least margin found and this analysis (design review L3).

Margin for the layout
---------------------

The schematic has no parasitics, and the role cells are drawn before the block is laid out, so the sizing is also held against the schematic with each role cell replaced by its own rc extraction. At the first sizing (commit 43563b7) that netlist lost 3.5 deg of margin at ff_1v80_125 (54.0 to 50.5 deg) and fell to 48.6 deg with 30 fF more on every inner node, which the top-level wiring will add at least. The amplifier was therefore re-sized before any block is drawn, so that the cell-extracted netlist with 30 fF more on every inner node keeps at least 3 deg of margin and 10% of crossing above the specification's rows, that is 53 deg and 2.2 MHz, at every corner.

Cell extraction study
~~~~~~~~~~~~~~~~~~~~~

``benches/studies/irnmc_cells_rc.tcl`` runs the study outside CI:

.. code-block:: console

   tclsh benches/studies/irnmc_cells_rc.tcl doc/reports/irnmc_cells_rc.rst 6

It netlists every role cell's schematic, extracts every role cell with ``signoff extract`` on ``benches/studies/irnmc_cells_rc_extract.toml`` (rc parasitics, the netlists keep the schematic's port order), and composes the top schematic's netlist with the extracted cells in place of the schematic ones (``benches/studies/compose.tcl``). The composition stops when an extracted cell's ports differ from the schematic's, or when a cell, an instance or a net is missing. signoff's extraction ties the substrate of a cell without a p-tap to node 0, which is the amplifier's ``vss`` in every bench, so the cells are taken as they are. A second netlist adds 30 fF from each of ``d1 d2 x1 x2 y1 m n1 n2 tail`` to ``vss``. ``signoff sim`` then runs ``loop`` and ``dc`` at all 21 corners on the schematic and on both netlists (``benches/studies/irnmc_cells_rc.toml``), ``loop`` at the worst corner with one group of cells extracted at a time, ``offset`` at tt with 30 samples, and the extracted cells once more with the default solver at two corners.

The report below was written by that command. The columns give the first crossing and the least margin.

.. include:: reports/irnmc_cells_rc.rst

With the present sizes the cell-extracted amplifier with 30 fF more on every inner node keeps at least 57.0 deg (ff_1v80_125) and 2.372 MHz (ss_1v62_125) at every corner, 4.0 deg and 8% above the targets. The role cells alone take 3.4 deg of margin at ff_1v80_125, 1.26 deg of it in the input pair and 1.43 deg in the recycling mirrors, whose diode nodes ``d1`` and ``d2`` carry 42 fF of the cells' own capacitance each. The MiM array takes 0.19 deg but 4.5% of the crossing, through the 476 fF of wiring that lies across Cm1. The other groups cost 0.1 to 0.3 deg each.

The offset's sigma at tt reads 1.95 mV on the extracted cells against 1.63 mV on the schematic. Extraction renumbers the devices, so each finger takes another mismatch draw at the same seed, and with 30 samples the sigma is known only to about 13%; the two agree within about 1.4 standard errors. This was not traced further, and the offset row after extraction is the layout's to show.

Levers
~~~~~~

Each lever below was tried on the cell-extracted netlist with 30 fF more on every inner node, with ``loop`` at all 21 corners, in the work tree of commit 43563b7 before the guard ring's contacts were grouped. The study above, run again with the grouped contacts, reads the chosen sizes at the same figures to the printed digits.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 12 18

   * - Choices
     - Least margin (deg)
     - Least crossing (MHz)
     - Supply (uA)
     - Kept
   * - First sizing: factor_cm1 1.4, factor_cm2 0.8, output 160 uA
     - 48.6
     - 2.423
     - 240
     - no, under 53 deg
   * - factor_cm1 1.7
     - 51.6
     - 2.424
     - 240
     - no, under 53 deg
   * - factor_cm1 2.0
     - none
     - none
     - 240
     - refused: m21 takes 66 fingers at gm/Id 22.6, 235 MOS instances against the ceiling of 200
   * - Recycling mirrors at gm/Id 8 for 10
     - 48.6
     - 2.423
     - 240
     - no, each unit rounds to the same 4 fingers, so nothing moves
   * - Crossing of 3.4 MHz for 3.6
     - 48.6
     - 2.423
     - 240
     - no, m21 rounds to the same 4 fingers, so nothing moves
   * - factor_cm1 2.0, output 200 uA
     - 55.4
     - 2.345
     - 280
     - no, factor_cm1 at the top of its band
   * - factor_cm1 2.0, factor_cm2 1.0, output 200 uA
     - 52.0
     - 2.333
     - 280
     - no, a larger Cm2 costs margin
   * - factor_cm1 1.7, output 200 uA
     - 54.3
     - 2.326
     - 280
     - no, 1.3 deg to spare
   * - factor_cm1 2.0, factor_cm2 0.6, output 200 uA
     - 58.9
     - 2.348
     - 280
     - no, factor_cm1 at the top of its band
   * - factor_cm1 1.85, factor_cm2 0.7, output 200 uA
     - 54.8
     - 2.395
     - 280
     - no, 1.8 deg to spare
   * - factor_cm1 1.7, factor_cm2 0.6, output 180 uA
     - 56.4
     - 2.408
     - 260
     - no, 199 MOS instances, one under the ceiling
   * - factor_cm1 1.85, factor_cm2 0.6, output 200 uA
     - 57.0
     - 2.372
     - 280
     - yes

Raising gm3 is the lever that works. A larger factor_cm1 asks for more gm3 at the same crossing, which at 160 uA drives the output device into weak inversion and past the instance ceiling, so the output current rises to 200 uA with it. Cutting Cm2 raises the second and third stages' pole pair above the crossing, and its damping stays high enough at 0.6 of the formula value. The channel lengths and areas of the recycling mirrors were left as they are, because the offset row and the noise stretch row rest on them (the mirror diodes are the largest terms of both). The supply current grows by 40 uA, to 283 uA at ff_1v80_125 on the schematic, against at most 350 uA.

Wiring allowances
~~~~~~~~~~~~~~~~~

The loop model's allowances in ``design/irnmc/choices.tcl`` are read from the extracted role cells by ``design/irnmc/allowances.tcl``, which the study runs. For each net it sums every capacitor of every extracted cell instance on that net, at either level, reading an rc piece ``NET__N`` as ``NET``. A net inside the first stage is named from the top, as ``xcore.d1``, and a port of the core takes the name of the top-level net that it joins. A capacitor to a net of the cell that is no port (its untied substrate) counts as ground. The node allowance is a net's capacitance to ground and to every other net, the couplings that the model holds apart excepted: ``cm1`` is the coupling from ``n1`` to ``out`` and ``cm2`` that from ``n2`` to ``out``, beside Cm1 and Cm2. A coupling to a net that the model doesn't hold counts as capacitance to ground, which is how the 151 fF from ``n1`` to ``n2`` inside the MiM array is counted on both nodes. The choices add 30 fF to each node allowance for the top-level wiring, ``out`` excepted. Junction capacitance is a device parameter, not a capacitor, so the allowances leave it out.

``tests/compose_test.tcl`` holds the reader to hand sums of a planted extracted netlist (rc pieces, a coupling to another node, a capacitor to the untied substrate) and of the same cells placed on two levels, with the inner level's own name for its ground, and ``tests/cells_rc_test.tcl`` extracts the role cells, checks that the allowances in the choices are current, and holds ``make sizes`` to the ``loop`` bench on the cell-extracted netlist with 30 fF more on every inner node at tt and ff_1v80_125. A run of that test on the tree of commit 6a85b79 printed:

.. code-block:: console

   cells_rc: tt ugf_mhz bench 3.242, predicted 3.463, +6.8%
   cells_rc: tt pm_deg bench 60.450, predicted 64.567, +6.8%
   cells_rc: ff_1v80_125 ugf_mhz bench 3.195, predicted 3.234, +1.2%
   cells_rc: ff_1v80_125 pm_deg bench 57.002, predicted 62.833, +10.2%

Both lie inside the 15% that the test holds, as the schematic test does. The model reads the margin 4 to 6 deg high on the extracted cells, about 2 deg more than on the schematic with the first sizing's allowances, because the junctions and the folding nodes ``x1`` and ``x2`` are not in it (see `What the prediction leaves out`_). Read ``make sizes`` as an upper bound on the margin by that much.

Layout
~~~~~~

The first stage is laid out as its own cell, ``irnmc_core``, before the rest of the block is drawn, because it is the densest and most symmetric part. ``design/irnmc/layout.tcl`` builds ``build/mag/irnmc_core.mag`` with the library's placer and router (`Placing and routing a block <blocks.rst>`__) from two data files, ``design/irnmc/floorplan_core.tcl`` and ``design/irnmc/routes_core.tcl``, and from the role cells that ``make`` draws from ``build/irnmc/sizes.tcl``. Its Make target depends on the sizes, the role cells, the schematic netlist, the two data files and the library, so a change of any of them places and routes the core afresh.

.. figure:: figures/irnmc_core.png
   :width: 100%

   ``irnmc_core`` as KLayout draws it. Made by ``make figures``.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Row
     - Cells, left to right
     - Orientation
   * - 1
     - ``xm13`` (NMOS cascode), ``xm15m16`` (sinks), ``xm14`` (NMOS cascode)
     - ``S``, ``N``, ``FS``: the cascodes are mirror images, turned over
   * - 2
     - ``xinput`` (split input pair)
     - ``N``, its diffusion strips on the axis
   * - 3
     - ``xm11``, ``xm12`` (PMOS cascodes)
     - ``N``, ``FN``
   * - 4
     - ``xm7m8``, ``xm10m9`` (recycling mirrors)
     - ``N``, ``FN``

The axis of symmetry runs through the input pair's diffusion strips, not through its outline, which the pair's straps widen by 1.4 um on the right (design review P1). The recycling mirrors, the PMOS cascodes and the NMOS cascodes are mirror images about it, and the sinks, one common-centroid cell, are centred on it. The NMOS cascodes sit beside the sinks and are turned over, so their drain tracks (``y1`` and ``n1``) lie at their bottom, away from the pair (P6), and the input lanes pass down over the sinks alone. ``n1`` and ``y1`` go round the pair on lanes in slots 28 and -28, outside its outline, with metal4 runs above the PMOS cascodes and at the NMOS cascodes' drain tracks, because the architecture keeps ``n1`` from running over or beside the input pair. ``inp`` and ``inn`` run in the slots either side of ``tail``, from the pair's first-row gate tracks down to the bottom edge. Their tracks lie 0.46 um apart in height, so ``inn``'s lane reaches up to ``inp``'s height and both lanes are 8.54 um long, with the same neighbours.

The core is framed like a role cell, so the top level can place it like one (design review R12). A p-tap ring around the NMOS rows and n-well over the PMOS rows reach the same straight left and right edges, the bottom edge is tap and the top edge n-well. Each port leaves the outline as a metal2 stub 0.7 um long:

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Port
     - Side
     - Slot from the axis
   * - ``vss``, ``ncas``, ``inp``, ``tail``, ``inn``
     - bottom
     - -6, -23, -1, 0, 1
   * - ``vdd``, ``pcas``
     - top
     - -9, -7
   * - ``n1``
     - right
     - 28, at the height of ``xm14``'s ``n1`` track

Every guard ring is tied by a via stack from a lane of its supply, the frame's ring to ``vss``. ``signoff/irnmc.toml`` lists ``irnmc_core`` as a cell of its own with its layout, ``build/spice/irnmc_core.spice`` as its schematic and ``parasitics = "rc"``, so ``signoff run`` reports its DRC, LVS and extraction apart from the whole amplifier's. The structure check (``make check-structure``) finds 9 closed rings around 80 gates and off dummies at both ends of all 9 strips.

The report below is written by ``benches/studies/irnmc_core_layout.sh doc/reports/irnmc_core_layout.rst``, which extracts the core and each of its eight cells alone with ``signoff extract`` and reads ``build/irnmc/irnmc_core.layout``, the summary that the layout script writes. "Cells alone" is a node's capacitance in the eight role cells extracted one by one, and "Added by the core" is what the core's own wiring adds to it.

.. include:: reports/irnmc_core_layout.rst

The core adds 4 to 8 fF to every inner node, well under the 30 fF of top-level wiring that the sizing assumes on each (`Wiring allowances`_), and ``d1`` and ``y1`` stay 26 and 22 fF under their allowances. ``n1``'s allowance is set by the MiM array and the second stage, which the core doesn't hold. The largest couplings are the recycling mirrors' own, ``d1`` to ``x1`` and ``d2`` to ``x2`` (13.3 fF each, between neighbouring tracks of one cell), and ``tail`` to ``inp`` in the pair (7.2 fF), all in the cells alone as well. The core is 86.46 um wide, set by the two recycling mirrors side by side, and its role cells cover 35% of its outline; the rest is the frame's empty NMOS band beside the pair, which the top floorplan can't use, since the core's outline is a keep-out.

The extracted core holds 80 devices, 1,205 resistors and 331 capacitors. Its run cost, with the amplifier's other cells on the schematic, is in ``doc/budget.rst``.

How the layout is held:

* ``tests/core_layout_test.tcl`` runs the layout twice in a row in a scratch folder and gets the same cell, timestamps apart, with each instance placed once (design review P5). It extracts the core with ``signoff extract`` and checks that ``n1``, ``inp``, ``inn``, ``tail``, ``vss`` and ``vdd`` each join exactly the schematic's device terminals (model, terminal, width and length, the diffusion terminals read as one kind, rc pieces joined through their resistors). It holds the extracted ``n1`` wiring to a hand sum of its drawn layers, area and perimeter of each times the kit's area and fringe capacitance: 11.47 fF by hand against 14.23 fF extracted at commit c0a0e88, within the test's factor of 1.5.
* ``tests/core_frame_test.tcl`` places the core between an NMOS and a PMOS stand-in cell, runs a lane to each of its ports, with its outline as a keep-out, and passes signoff's DRC and LVS (R12).
* ``tests/place_test.tcl`` and ``tests/route_test.tcl`` hold the library's placer and router (`Placing and routing a block <blocks.rst>`__).

Whole amplifier
~~~~~~~~~~~~~~~

The same script lays out the whole amplifier, ``build/mag/irnmc.mag``, from ``design/irnmc/floorplan.tcl`` and ``design/irnmc/routes.tcl``, and places ``irnmc_core`` like a role cell from the geometry file that its own run writes (``build/mag/irnmc_core.block``). Its Make target depends on every placed cell's view, the core's geometry, the schematic netlist, the sizes, both data files and the library, and every amplifier fault in ``signoff/irnmc.toml`` builds ``build/mag/irnmc.mag``, ``build/gds/irnmc.gds`` and ``build/spice/irnmc.spice``, so a sizing fault's copy is placed and routed afresh (design review R11).

.. figure:: figures/irnmc.png
   :width: 100%

   The whole amplifier as KLayout draws it, the MiM array on the right. Made by ``make figures``.

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - Row
     - Cells, left to right
     - Placement
   * - 1
     - ``xmb6`` (NMOS cascode bias), ``xbias_n`` (NMOS bias mirror)
     - centred on the axis
   * - 2
     - ``xcore`` (the first stage), ``xm17`` (second-stage input), ``xm21`` (output device)
     - the first stage on the axis
   * - 3
     - ``xmb4`` (cascode bias), ``xbias_p`` (PMOS bias and output current source), ``xm18m19`` (second-stage mirror)
     - centred on the axis
   * - beside
     - ``xcaps`` (the MiM array)
     - right of every row, its bottom level with row 1

The second and output stages stand at the first stage's right, away from the input pair, and the MiM array beside them, so ``n1``, ``n2`` and ``out`` never run over or beside the input lanes, which go straight down from the core's stubs to the block's bottom edge at slots -1 and 1. Nothing crosses the first stage, which is a keep-out on every layer for the top router with its own metal3 and metal4 held at the spacing, so nets that join cells above and below it (``pcas``, ``pbias``, ``n2``, ``m``, ``out``) climb on lanes at its right, and their metal4 runs cross the upper row in a channel one pitch apart above it. The lanes over ``xm17`` and ``xm21`` and beside the array count their slots from those cells' edges, and the recycling mirrors in the core's floorplan are placed with the gap between them on the axis, so a fault that resizes a mirror or the output device keeps its routes (``mirror_ratio`` and ``output_halved`` below).

The MiM array is drawn with both top-plate buses on its left, facing the rest of the block (``buses {left left}``, design review P2), and every port leaves its left edge on a metal2 stub 4 um long (``stubs 4``), the ``dummy`` port on a tab of its own (R10), which the routing table ties to ``vss``. Its outline is a keep-out: the router stops on any shape over it, and holds metal3 and metal4 at their spacing from it (P3). Four lanes in the gap between the stacked rows and the array join the stubs: ``out`` (both bottom plates), ``n2``, ``vss`` and ``n1``. The block's ports (``vdd`` at the top, ``vss inp inn out ibias`` at the bottom) are labelled on metal4 at its edge.

The output stage's current returns to the supplies apart from the rest of the block. The sources of the output device (``xm21``) reach the ``vss`` port, and the source track of the PMOS bias row (``xbias_p``), which holds the output current source, reaches the ``vdd`` port, each on a lane and a run of their own that cross no ring. The rest of each supply, with every ring's taps, joins the port on a metal4 run at the height of the port's via, so only the port's short stub carries both currents. In the PMOS bias row the ``pbias`` diode and mb5, the source of the ``ncas`` branch, stand side by side in the middle of the strip, between the two halves of the output current source, and the return lane meets the source track there. Keep these arrangements when you change the floorplan or the routing table. An output-dependent drop along the taps moves the bodies of the sink mirror (m15 and m16) apart, and one between the diode's source and mb5's moves ``ncas``, the gate of the NMOS cascodes. Either drop feeds back positively round the amplifier, the second through the devices' mismatch, and after extraction each is strong enough to reverse the amplifier's sense at DC.

The tables below are written by ``tclsh benches/studies/irnmc_area.tcl build/irnmc/irnmc.layout RUN_NAME doc/reports/irnmc_area.rst``, from the summary that the layout script writes.

.. include:: reports/irnmc_area.rst

The array alone takes half of the block, and its height sets the block's: the stacked rows reach 78 um of its 117 um, which leaves the block's upper left corner empty. The parts cover 72% of the outline. ``n1`` joins the array on 12.6 um of lane, and ``n2`` and ``out`` climb past the upper row to reach ``xm18m19`` and ``xbias_p``, which gives them the longer lanes.

The whole amplifier passes DRC, LVS and extraction in ``signoff run signoff/irnmc.toml``, and the structure check finds 16 closed rings around 177 gates, off dummies at both ends of all 16 strips, 66 dummy MiM units around 103 active ones, and 9 p-tap rings tied by metal to ``vss`` and 7 n-tap rings to ``vdd`` (design review P4). The extracted amplifier holds 177 MOS devices, 169 MiM units, 4,302 resistors and 567 capacitors at commit 9f948ae. Of the resistors, 2,023 lie on ``vss`` and 852 on ``vdd``, and 1,549 of those end on a device's body terminal: Magic ties each device's body to the taps of its substrate or well through resistors, and at the top level the substrate spans the whole block.

How the whole layout is held:

* ``tests/top_layout_test.tcl`` runs the layout twice in a scratch folder and gets the same cell, each instance placed once, equal to the built one. It extracts the amplifier with ``signoff extract`` and checks that ``out``, ``n1``, ``n2``, ``vdd``, ``vss``, ``ibias``, ``inp`` and ``inn`` each join exactly the device terminals that the schematic gives them through both levels, MiM plates included.
* ``tests/route_test.tcl`` holds a lane over a MiM array placed as a block (``array_crossed``), which must stop, and the same table beside it at the spacing (``array_beside``), which must plan.
* The ``output_short`` fault patches the layout script to paint one metal3 shape from the ``n2`` lane to the nearest lane of another net after the router's checks, and LVS must fail on it. The ``ring_tie`` fault leaves out the via stacks of ``xm21``'s ring, and the structure check must fail on that ring alone.
* Each sizing fault's copy, placed and routed afresh, passes DRC and LVS: ``tests/faults/cm2_quarter.layout``, ``mirror_ratio.layout`` and ``output_halved.layout``, written by ``tclsh tests/faults/layout.tcl FAULT WORK OUT`` on commit 5d889d9.

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

Every row of the specification now runs on the extracted amplifier at every corner. The tables below set the schematic and the extraction side by side. They are written by ``tclsh benches/studies/irnmc_extracted.tcl SCHEMATIC EXTRACTED SCHEMATIC_RUN EXTRACTED_RUN doc/reports/irnmc_extracted.rst`` from the run folders of ``signoff sim signoff/irnmc.toml loop dc slew psrr noise offset yield --schematic`` and of ``signoff run signoff/irnmc.toml --only spec``, both on commit 9f948ae.

.. include:: reports/irnmc_extracted.rst

Every binding row holds after extraction at all 21 corners:

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Row
     - Schematic
     - Extracted
     - Limit
   * - DC gain, least
     - 151.12 dB (ff_1v62_125)
     - 151.03 dB (ff_1v62_125)
     - at least 95 dB
   * - Crossing, least
     - 2.471 MHz (ss_1v62_125)
     - 2.380 MHz (ss_1v62_125)
     - at least 2 MHz
   * - Phase margin, least
     - 62.09 deg (ff_1v80_125)
     - 58.27 deg (ff_1v80_125)
     - at least 50 deg
   * - Supply current, greatest
     - 283.2 uA (ff_1v80_125)
     - 282.5 uA (ff_1v80_125)
     - at most 350 uA
   * - Offset, mean plus or minus 3 sigma, greatest
     - 4.937 mV (sf_1v62_125)
     - 5.674 mV (sf_1v62_125)
     - at most 8 mV

The DC gain, with its sense, stays within 0.3 dB of the schematic's at every corner, and the loop gain at 1 mHz agrees with it. The margin loses 3.8 deg at its least corner and the crossing 3.7%, about what the role cells' own parasitics and the 30 fF allowances led the sizing to expect (`Margin for the layout`_). At tt the offset's mean moves from 0.06 to -0.30 mV, within about one standard error of 30 samples (0.30 mV), so no systematic part is shown: without mismatch the extracted follower reads within 0.009 mV of its input at every corner (-0.004 mV at tt, the ``offset`` deck of the sign-off run of commit 9f948ae, run again with mismatch switched off). Its sigma grows from 1.50 to 1.67 mV, within the 13% sampling error of a sigma over 30 samples. Extraction renumbers the devices, so each seed draws its mismatch onto other devices. The offset keeps 2.33 mV of room at sf_1v62_125.

With mismatch the extracted amplifier's gain spreads more than the schematic's. Over the ``yield`` samples its sigma is 1.4 to 5.0 dB at the 1.62 V corners against 0.3 to 0.6 dB, and the greatest sample reads 171.0 dB at ff_1v62_m40, where no schematic sample exceeds 158.1 dB. Some positive feedback through the supply wiring is left, and each sample's mismatch sets how much of it reaches ``n1``. The gain keeps its sense in all 300 samples, and its least is 146.6 dB (ff_1v62_125).

Of the stretch rows, supply rejection (least 84.79 dB), noise (greatest 86.64 nV/rtHz) and yield (30 of 30 at every 1.62 V corner) hold. The slew rate misses its 2 V/us at the four ss corners, 1.935 V/us least at ss_1v62_125 against 2.106 on the schematic. The cause is not separated yet. The crossing is 3.7% lower there, and the slope at ss_1v62_125 is mostly linear settling (`Slew, supply rejection and noise`_), so a slower loop lowers it, but the 8% drop is larger than that alone. It stands in ``signoff/pending`` as an open stretch row.

Some operating-point searches end with the output some 800 mV above the input and 50 to 110 uA of supply current: source stepping in some schematic samples of the ``yield`` deck, and dynamic gmin steps of 2, as a first search, at some corners of the extraction in the ``dc`` deck. At such a point ``inn`` has not followed ``out`` through the servo, whose inductor or resistor carries no current into a gate at DC, so it is no DC solution of the deck and not an operating point of the amplifier. Both decks search again when the output lies more than 50 mV from the input (`Benches`_, `Convergence`_). A start-up study in a transient from a supply ramp is still to be made.

The noise groups are found from the extracted netlist's nets (`Benches`_); the wire resistors add 1.64 nV/rtHz at tt as their own group, and the input-referred total moves by less than 0.1%.
