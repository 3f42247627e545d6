Design review
=============

The kemrak architecture went through a design review before any design work began. Each finding comes with a concrete case worked through the architecture at a real load, corner or budget, and the architecture was corrected for every one of them without easing a requirement or a limit of the specification. Findings are lettered by the kind of fault that was hunted: O in ordinary operation, L at limits, errors and mode changes, and B against the budgets. An ID that lists several letters covers one fault that was found from several sides. Its later changes went through the same review (R). The cases S1 to S4 were raised afterwards by reading the architecture against the specification, and S5 while the amplifier was sized.

A finding is closed only when the test or run in its row exists and passes in ``make test``. With the gm/Id tables and the sizing script in place, R7 is closed. With the amplifier's schematic and its ``loop`` and ``dc`` benches, O2, L2 and B4 and R5 are closed, and so is the window part of O3, L1 and B1. The ``slew``, ``psrr`` and ``noise`` benches close R8 and show R6 on the schematic. The ``offset`` and ``yield`` benches and the amplifier faults do the schematic part of L3 and B3, L5 and R3. The schematic part of R4 and S1 is done too, and each of those waits for the layout, as its status says, as do R1, R2 and R10. R13 and R16 are answered before the layout, as far as the role cells allow. The first stage's layout closes R9 for the router, R12, P1, P5 and P6, and the whole amplifier's layout closes R10, R11, R14, P2, P3 and P4. Severity is high where a binding row, an acceptance check or a sign-off check would be missed or passed wrongly, medium where a stretch row, the CI time or a test of the project's own code would come out wrong, and low where only the way the work is split is affected.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 28 7 27 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - O1
     - No primitive can draw the amplifier's PMOS cascodes M11 and M12, its output transistor and bias devices, or the sensor's PMOS sources and start-up devices, because the mirror has no gate port and the pair ties every source to ``tail``.
     - High
     - ``kemrak::row`` places any list of devices of one type, each with its own drain, gate and source nets and finger count, on one strip with end dummies and a guard ring. The mirror is built on it and takes an optional external gate and a list of output ratios.
     - ``row_small``, ``row_medium`` and ``row_large`` in ``signoff/primitives.toml``, and amplifier and sensor layouts with no device outside a library cell.
     - Started. ``kemrak::row`` exists, and the mirrors and the split pair are built on it. ``row_small`` (an nfet source-follower pair), ``row_medium`` (a cascoded pfet current source) and ``row_large`` (a pfet cascode pair sharing its gate, fed by one source) pass DRC, LVS and extraction in ``signoff/primitives.toml`` since commit 1ef4947. The amplifier and sensor layouts are still to come.
   * - O2, L2, B4
     - With a fixed bias, gm1 falls to about 0.75 of its typical value at 125 C while the ss corners use the high MiM capacitance (2.231 against 2.00 fF/um2), so an amplifier sized for 2 MHz at tt crosses at 1.4 to 1.8 MHz at ss_1v62_125. At ff and -40 C with low MiM capacitance, the phase margin falls towards 54 deg before any further pole is counted.
     - High
     - gm/Id tables are made at tt, ss, ff, sf and fs and at -40, 27 and 125 C. The sizing script predicts gm1/Cm1 (with Cm1 at its cap corner plus a wiring allowance) and the phase margin at every corner, prints them and stops on a predicted miss.
     - The sizing test, which compares the predicted crossing at tt and at ss_1v62_125 with ngspice on the schematic and fails beyond 15%.
     - Closed. ``make tables`` writes gm/Id tables at every process corner at -40, 27 and 125 C, and ``make sizes`` predicts the crossing and the least phase margin at all 21 corners with Cm1 and Cm2 at their cap corner and a wiring allowance (worst 2.63 MHz at ss_1v62_125 and 57.3 deg at ff_1v62_m40, commit bd94098, in the `amplifier notes <amplifier.rst>`__). Following R4, the build writes the sizes whatever they predict and only ``make sizes`` exits 1 on a predicted miss. ``tests/sizing_sim_test.tcl`` holds the predicted gm and current of an input half and the output device against ngspice operating points at tt and ss_1v62_125 within 15%, and a transistor-level probe of the sized amplifier reads crossings within 14% of the prediction at all 21 corners (`the probe report <reports/sizing_probe.rst>`__). The schematic part is held by ``tests/irnmc_test.tcl``, which runs the ``loop`` and ``dc`` benches on the schematic and holds the predicted crossing, margin and DC gain to them within 15% at tt and ss_1v62_125: at commit 8284ec4 the crossing reads 3.493 MHz against 3.695 predicted at tt and 2.526 MHz against 2.628 at ss_1v62_125, 5.5% and 3.9% under. ``signoff run signoff/irnmc.toml`` at that commit meets the crossing on the schematic at all 21 corners, least 2.526 MHz at ss_1v62_125 (`amplifier notes <amplifier.rst>`__, measured rows).
   * - O3, L1, B1
     - A follower stepped from 0.56 to 1.06 V at 1.62 V starves the input pair's tail below about 0.7 V at -40 C (0.8 of its 20 uA at ss). With standard devices the diode side of the recycling mirrors drops 1.2 V at ss and sf, -40 C, which leaves an input window of only about 0.8 to 1.0 V.
     - High
     - The sizing script computes the input window at all 21 corners and stops when a bench level lies within 50 mV of its edge. Slew and the model comparison are measured in an inverting unity-gain stage whose inputs stay at mid-supply, and the ``dc`` bench measures the follower's window as figures of its own.
     - The sizing test on the window, and ``dc.cm_low_v`` and ``dc.cm_high_v`` printed at every corner.
     - Closed for the window. ``make sizes`` predicts the window at all 21 corners and exits 1 when the benches' common mode lies within 50 mV of an edge. The worst edges are 0.668 V at fs_1v62_m40 and 1.339 V at sf_1v62_m40 around 0.81 V. ``tests/sizing_sim_test.tcl`` compares both edges with an ngspice DC sweep at ss_1v62_m40 and fs_1v62_m40 within 30 mV, and shows the window closing with pfet_01v8 mirrors or nfet_01v8 inputs. ``dc.cm_low_v`` and ``dc.cm_high_v`` are printed at every corner by ``signoff run signoff/irnmc.toml`` (commit 8284ec4, table in the `amplifier notes <amplifier.rst>`__), which closes this finding for the window. The follower's DC tracking keeps within 1 mV far beyond the predicted window (down to 0.06 V at tt_1v62_125), because the loop gain stays high with the inputs in weak inversion, so it bounds the window only loosely. ``make sizes`` also judges the ``slew`` bench's step against the window at every corner (finding R8).
   * - O4, L1
     - The sensor holds the amplifier's inputs at the VBE of the single pnp, 0.50 to 0.52 V at 2 uA and 125 C, where an nfet_01v8 input needs 0.48 to 0.52 V of VGS. The tail is left 0 to 30 mV, so the loop can neither start nor regulate.
     - High
     - Both sense nodes are lifted into the amplifier's window at every corner (by one common base resistor, see S3). The ``ptat`` bench prints the sense-node level and the tail headroom.
     - The ``startup`` row at every corner, and the corner crossing study of the sensor at 125 C.
     - Comes with the sensor.
   * - O5
     - Both end dummies tie their gates to the source rail, so read through metal they share one net and a clean cell fails the dummy rule. When active fingers are joined in li1, every finger's poly stands alone and a deleted dummy goes unseen, and dummy MiM units and resistor segments are not checked at all.
     - High
     - A dummy is found from KLayout's netlist extraction: the end gate of each strip must be an off device that shares diffusion with the first active finger. The MiM dummy units must form a complete ring with both plates of each unit on one net, and every resistor run must begin and end with a dummy segment.
     - Planted copies with one ring side, one end dummy, one dummy MiM unit and one dummy resistor segment deleted, each of which must fail, and every clean showcase cell, which must pass.
     - Done for the guard ring, the MOS row and the MiM array. ``check/structure.py`` runs in ``make test`` and passes all 29 cells. ``tests/structure_test.tcl`` plants each ring side, a corner, a ring in two pieces, the left and the right end dummy, one dummy MiM unit and one dummy unit's tie, and each copy fails. signoff's faults check catches ``ring_side`` and ``dummy_missing``. The resistor rule comes with the resistor primitive.
   * - L3, B3
     - Cutting Cm2 to a quarter doubles the frequency of the complex pole pair and halves its damping, which raises the phase margin at the first crossing from 55 to 81 deg in a three-node model. Halving an output device or one mirror unit moves the DC gain by 1 to 3 dB against a design margin of 10 to 30 dB.
     - High
     - Every fault patch changes the sizing table, so the schematic and the layout agree and only the benches can catch it. A fault's effect is predicted with the sizing model and one schematic run before it is written. Every required entry is kept, and one that misses stays listed with that analysis beside a second entry aimed at a figure that does move (phase margin for the halved output device, offset for K).
     - The prediction beside each patch in ``tests/faults/``, and signoff's faults check.
     - Done on the schematic; the third attempt at ``cm2_quarter`` comes after extraction. Every amplifier fault (``cm2_quarter``, ``mirror_ratio``, ``output_halved``) changes the sizes in the sizing script's output step, and ``make sizes`` on each copy and one schematic run of its benches are recorded beside its patch in ``tests/faults/``. ``signoff/irnmc.toml`` lists ``cm2_quarter``, ``mirror_ratio_offset``, ``mirror_ratio_gain`` and ``output_halved``. ``mirror_ratio_offset`` is caught on the schematic (-20.2 mV at fs_1v62_125 against 8 mV). As this finding predicts, the others don't move their rows: K one unit short raises the gain by 1.3 dB, the halved output device lowers it by 1.0 dB and the phase margin by 0.6 deg, and Cm2 at a quarter raises the least margin to 67.3 deg in the ``loop`` bench and to 72.3 deg over 60 ``yield`` samples at the slow 1.62 V corners. Each stays in ``signoff/pending`` with its analysis. No second entry was aimed at phase margin for the halved output device, because neither the prediction (56.4 deg) nor the schematic (53.4 deg) misses 50 deg.
   * - L4
     - A generator that stops with a Tcl ``error`` prints its message, but Magic in batch mode then exits 0. Make carries on, and a fault copy whose generator refused the patch is judged on the clean layout.
     - High
     - Every Magic script runs through ``lib/run.tcl``, which catches the error and exits 1. Views are written under temporary names and renamed only when all three are complete, and the Makefile has ``.DELETE_ON_ERROR``.
     - ``tests/refusal_test.tcl`` runs refused cases (missing and unknown keys, non-numeric, NaN, infinite, hexadecimal, negative and below-minimum sizes, fractional and zero finger counts, K below 1, a wrong kit name, a cell name beginning with the kit's prefix ``sky130_`` in each family, an order that can't share diffusions, a mirror that can't be placed in common centroid, MiM plates just outside the kit's 2 to 30 um, zero unit counts, and two odd unit counts that can't share a centroid). Each must end with a non-zero status, name the parameter and write no view. Cases that must build run beside them.
     - Done.
   * - L5
     - A Monte Carlo sample whose loop gain never crosses 0 dB fails its crossing measure, signoff voids the run and the row gets no value. One operating point that does not converge turns ``input_offset`` into an error, and an error is no evidence that the ``mirror_ratio_offset`` fault was caught.
     - High
     - The ``yield`` deck lists its measures under ``may_fail``, presets each to a failing value and prints ``pass = 0`` when any is missing. The ``offset`` and ``yield`` decks carry convergence settings tried over all 30 seeds at their corners, and ``make mc-full`` counts a voided sample as a failure.
     - A test patch that breaks one sample and checks that ``pass`` is 0, not void.
     - Done on the schematic. ``benches/irnmc/yield.sp`` presets every figure to a failing value and lists them under ``may_fail``. ``tests/irnmc_mc_test.tcl`` applies two patches in ``tests/cases/`` to a copy of the netlist, one without Cm1 (a crossing near 35 MHz with a margin near -178 deg) and one whose output device has no gain (no crossing); both print ``pass = 0`` in every sample, no run is voided, and signoff reports ``yield_1v62`` as missed with the value 0. The decks' convergence settings were tried over all 30 seeds at every corner where they run, with no sample voided, and ``make mc-full`` counts a voided sample as a failure and names it (``tests/mc_full_test.tcl``). The ``mirror_ratio_offset`` entry is caught on the schematic with a value, not an error.
   * - B2
     - At the 5 s of model parsing first assumed for each ngspice run, about 616 runs need 26 minutes of two cores before any simulation. A whole CI run was estimated at 50 minutes, and the NMC variant would add 20.
     - Medium
     - Measured seconds for each step go into ``doc/budget.rst`` from the first whole run. The configurations run under ``make -j2``, AC sweeps use about 10 points a decade, and the NMC variant joins CI only when the measured total shows that it fits.
     - ``doc/budget.rst``, renewed when a bench is added, and CI within 60 minutes.
     - Done for what is built. ``doc/budget.rst`` holds the two-core measurement and is renewed when a bench is added.
   * - B5
     - The first step of the order of work alone holds the skeleton, CI, the kit data, the drawing layer, the mirror and both rings at three sizes, the view writers and a 21-corner bench, which is several three-hour items.
     - Low
     - The order of work is split into about twenty items, each with one deliverable and its sign-off or test.
     - The issues as filed.
     - Done. The order of work has about twenty items, each filed as an issue.

Review of the architecture's later changes
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 28 7 27 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The 0.17 s a run behind the restored Monte Carlo corners came from eight parallel runs of a 54-instance deck on eight cores, whereas a run costs about 0.25 s plus 7.5 ms for each MOS instance. About 2,070 of the 2,130 runs load the whole amplifier, so at 250 instances ngspice alone needs 41 minutes of two cores and CI lands near 61 minutes (timings on the shared machine vary by up to three times).
     - Medium
     - The budget is kept in CPU seconds on two cores, in three terms: build and tests, main checks and fault tail. The sizing script counts MOS instances and stops above a ceiling, 200 to begin with, which is renewed from the measured budget once the amplifier is extracted. The ``offset`` deck is one operating point.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone after the amplifier is extracted and again after its faults land, with each term in ``doc/budget.rst``, and a sizing test one instance past the ceiling, which must stop.
     - Started. ``doc/budget.rst`` gives the three two-core terms, and `the run cost report <reports/run_cost.rst>`__ gives the cost of one ngspice run against its MOS instance count. The sizing script counts the MOS instances from the primitives' own plans (173 at commit 843af1f, 179 with the sizes of commit 6a85b79) and stops above the ceiling of 200, and ``tests/sizing_test.tcl`` builds at the ceiling and stops one past it. The two-core run of commit 843af1f, with the Monte Carlo rows and the amplifier's faults on the schematic, took 28 minutes, and ``doc/budget.rst`` projects the extracted amplifier at its 173 instances to between about 50 and 79 minutes, from the rc and capacitance-only runs of the run cost report; with ngspice's KLU solver the high end falls to about 55 minutes. The ceiling is renewed from the two-core run after extraction, which comes with the amplifier layout.
   * - R2
     - ``signoff`` starts the faults after every other check and gives each copy at least one core, so on two cores the ``mirror_ratio_offset`` copy runs its 630 offset samples in series at the end. That is about 22 minutes at 2.1 s a run, plus a rebuild and an rc extraction.
     - Medium
     - The fault tail is a term of its own in the budget, and the instance ceiling is set so that the main checks and the fault tail together fit with margin.
     - The fault's seconds from ``report.json`` of the two-core run, on a line of their own in ``doc/budget.rst``.
     - Measured on the schematic; the extracted run comes with the layout. In the two-core run of commit 843af1f the ``mirror_ratio_offset`` copy ran its 630 offset samples on one core in 541 s (0.86 s each) and set the amplifier's fault tail of 552 s, which ``doc/budget.rst`` gives on lines of its own with each fault's seconds. Projected for the extracted amplifier, that lane grows to between about 17 and 30 minutes.

Review of the third turn's changes
----------------------------------

The third turn added a paragraph on input noise, named factors on the sizing formulas, and kit notes from single-device runs. One reviewer read them against the rest of the architecture, with a few ngspice runs on sign-off's typical corner.

.. list-table::
   :header-rows: 1
   :widths: 7 28 7 27 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R3
     - nfet_01v8_lvt and pfet_01v8_lvt match 1.9 and 1.8 times worse than the figures behind the 4.3 mV offset budget, so the low-threshold inputs of 40 um2 and mirrors of 10 um2 that the input window needs give 7.9 to 8.2 mV at 3 sigma, and 8.7 to 9.4 mV with the finger-width factor, before the current sinks are counted.
     - High
     - The sizing script predicts the offset at 3 sigma from mismatch tables of every device that refers to the input, both sides of each recycling mirror and the sinks included, and ``make sizes`` fails on a predicted miss.
     - The sizing test on the clean choices, and the schematic's offset Monte Carlo against the prediction.
     - Done on the schematic; the extracted run comes with the layout. ``make tables`` writes the gate-voltage sigma of one finger of every device at its sized density, and ``make sizes`` predicts the offset at 3 sigma at all 21 corners from the input halves, both sides of each recycling mirror and the sinks (worst 5.96 mV at sf_1v62_125), and prints each device's share. The largest terms are the recycling mirror diodes m8 and m9, 2.43 mV each at tt. ``tests/sizing_test.tcl`` holds the prediction against a hand calculation, and ``tests/irnmc_mc_test.tcl`` holds the ``offset`` bench's 3 sigma at tt over 30 samples within 25% of it (5.27 against 5.60 mV). On the schematic the row is met at all 21 corners, at most 5.88 mV at sf_1v62_125.
   * - R4
     - The ``cm2_quarter`` fault sets the Cm2 factor to a quarter. Once the loop model holds the mirror doublet, the sizing script predicts the miss at ss_1v62_125 and exits 1, so the fault's copy fails to build and signoff counts no catch. An ``output_halved`` fault aimed at phase margin would fall into the same trap.
     - High
     - Writing the sizes and judging them are two steps. The build always writes ``build/irnmc/sizes.tcl``, and only ``make sizes`` exits 1 on a predicted miss.
     - signoff's faults check on ``cm2_quarter``, and a sizing test that builds the quarter choices and sees ``make sizes`` fail.
     - Started. ``make`` writes ``build/irnmc/sizes.tcl`` and never stops on a predicted miss, and ``tests/sizing_test.tcl`` builds the ``cm2_quarter`` copy and runs ``make sizes`` on it. ``signoff/irnmc.toml`` lists ``cm2_quarter`` as a ``[[fault]]``; signoff builds its copy with ``make build/spice/irnmc.spice``, but before the layout exists ``spec:phase_margin`` fails on the clean copy too, so the entry can catch nothing and stays under its row in ``signoff/pending`` until the layout (run of commit 8284ec4).
   * - R5
     - A script that codes Cm1 = 2(gm1/gm3)CL, with a factor of 2 in the choices, prints the same chosen Cm1 and crossing as a correct one, so a comparison of crossings passes, and the predicted phase margin is never held against a simulation.
     - High
     - The factors lie between 0.5 and 2 and are refused outside. The hand case is worked with every factor at 1 (gm1a 25 uS, K 3, gm2 50 uS, gm3 1 mS and CL 20 pF give Cm1 8 pF, Cm2 2 pF and GBW 1.99 MHz). The predicted phase margin is compared with the ``loop`` bench at ff_1v80_m40 and ff_1v80_125.
     - The sizing test's hand case, a factor just past each bound, and the margin comparison at the two fast corners.
     - Closed. The factors are refused outside 0.5 to 2, and ``tests/sizing_test.tcl`` holds the hand case and a factor just past each bound. The schematic part is held by ``tests/irnmc_test.tcl``, which holds the predicted margin to the schematic's ``loop`` bench within 15% at tt, ss_1v62_125, ff_1v80_m40 and ff_1v80_125: at commit 8284ec4, 55.70 deg against 57.28 predicted at ff_1v80_m40 and 54.02 against 57.83 at ff_1v80_125, where the schematic's margin is lowest of all 21 corners.
   * - R6
     - The diode side of each recycling mirror drives the shared gate, so its gate noise refers to the input through the output side's gm, K times its own. At K = 3 the old rule gave the diode a third of its noise power, and the whole mirror 1.7 times too little noise.
     - Medium
     - The architecture refers the diode side through the output side's gm, in noise and in offset.
     - The ``noise`` bench's group shares against the sizing script's prediction.
     - Shown on the schematic. The ``noise`` bench prints the share of every device group at 1 kHz, and at tt (commit a645367) the recycling mirror diodes give 35.33 nV/rtHz against 20.35 nV/rtHz for the mirror outputs, whose three times larger area gives them a third of the diodes' gate noise power, so the diodes weigh K times the outputs in power, as the fix says. ``tests/irnmc_benches_test.tcl`` refers one simulated finger of each kind through the output side's gm and holds each first-stage group to it within 20% (35.39 nV/rtHz for the diodes, -0.2%). The sizing script itself predicts no noise, so the comparison is with that single-finger run rather than with ``make sizes``. The offset prediction counts the diode side through the output side's gm, and its hand calculation in ``tests/sizing_test.tcl`` does too.
   * - R7
     - Two kit notes described sign-off wrongly. sign-off runs ``sky130A_mr.drc``, whose capm rules are on metal3 and via3, not the older ``sky130A.lydrc``, and it writes each Monte Carlo sample's own seed at the top of the run. A designer who trusted the first note could have booked a real capm error as a ``tool:`` row.
     - Medium
     - Both notes are reworded in the architecture.
     - None needed beyond the notes.
     - Done. The kit notes of ``doc/primitives.rst`` give the capm note, and the tables section of the `amplifier notes <amplifier.rst>`__ gives the seed note. The mismatch tables' deck carries its own seed line first and no other.

Review of the fourth turn's changes
-----------------------------------

The fourth turn added a layout section for the amplifier, a paragraph on the slew rate and a loop sweep from 1 mHz, after a transistor-level run of the sizes at commit 83b28e0 had read the inverting stage's 500 mV slope under 2 V/us at the slow 1.62 V corners. One reviewer read the changes against the built cells, in ordinary operation, at limits and against the budgets.

.. list-table::
   :header-rows: 1
   :widths: 7 28 7 27 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R8
     - At ss_1v62_125 the slewing limit K Itail / Cm1 is 2.66 V/us, but with a feedback factor of one half and fu 2.63 MHz the inverting stage stops slewing once the error falls to 0.32 V, so two thirds of the 500 mV step settles linearly. Even an infinite slewing limit gives a 10 to 90% slope of 1.5 V/us, against 1.69 V/us measured, so a predicted limit passes while the row fails, and a lower input gm/Id does not help.
     - Medium
     - The ``slew`` bench is a unity-gain follower whose 500 mV step is centred at least 50 mV inside the input window at every corner. The sizing script predicts the bench's slope from the slewing and the linear phase, beside the limit.
     - The sizing prediction against the ``slew`` bench at tt and at ss_1v62_125, and the window margin of the step judged at every corner.
     - Closed. ``benches/irnmc/slew.sp`` is a follower with its step centred at 0.62 of the supply, and ``make sizes`` prints the limit and the two-phase slope at every corner and fails when either level of the step comes within 50 mV of a window edge (least 87 mV, at fs_1v62_m40 and sf_1v62_m40). ``tests/irnmc_benches_test.tcl`` holds the bench's slope to the prediction within 15% (-8.3% at tt and -2.4% at ss_1v62_125 at commit a645367), and ``tests/sizing_test.tcl`` holds hand cases of both figures and a step 1 mV past each edge. ``signoff run signoff/irnmc.toml`` at that commit meets the slew row on the schematic at all 21 corners, least 2.161 V/us at ss_1v62_m40. One run of both benches (`the slew report <reports/irnmc_slew.rst>`__) reads the inverting stage at 1.72 V/us at ss_1v62_125, where the follower reads 2.18 V/us.
   * - R9
     - Metal4 supply straps that tie every ring run across the rows, over the pair and the mirrors, while ``pcas``, ``n1`` and ``n2`` need horizontal metal4 runs between lanes on both sides of the axis, and the MiM array's top-plate comb is metal4 too. The routing script's overlap stop covered only lanes, so the shorts would first show in LVS.
     - High
     - ``vdd`` and ``vss`` are metal3 lanes like every other net, reaching the rings through via stacks. Metal4 carries only crossing runs and ports, and the routing script stops on any overlap of two nets on metal3 or metal4, the MiM outline included.
     - The routing script's own tests with an overlapping run and a run over the array.
     - Closed for the router and the first stage; the whole block passes the MiM array's outline as a keep-out. ``kemrak::route`` draws every net, the supplies included, as metal3 lanes with via stacks to the rings, and metal4 only as runs between lanes. It stops on any two shapes of different nets that overlap or come closer than the spacing on metal2, metal3 or metal4, and on any shape inside a keep-out. ``tests/route_test.tcl`` holds overlapping lanes, lanes and runs too close, a stub too close and a lane and a stub over a keep-out pad, each stopping with a message that names its nets. ``irnmc_core`` is routed this way and passes DRC and LVS in ``signoff run signoff/irnmc.toml``.
   * - R10
     - The caps cell labels ``dummy`` only on metal3 over its corner dummy unit, inside its own port strips, and nothing may be wired over the array, so the routing finds no way in, or the dummy plates float.
     - High
     - The caps primitive brings ``dummy`` out past its edge on a tab, and the routing table ties it to ``vss``.
     - The caps primitive's layout test, and LVS of the amplifier.
     - Closed. The caps primitive brings ``dummy`` out past the array's outline on a metal2 tab of its own, on the side of the ``c1top`` bus, for every caps cell; ``tests/caps_layout_test.tcl`` holds the tab past the outline. In the amplifier the routing table ties it to ``vss`` by a lane beside the array, and LVS of the whole amplifier passes in ``signoff run signoff/irnmc.toml`` (commit 5d889d9, `amplifier notes <amplifier.rst>`__, section "Whole amplifier").

Placement prototype
-------------------

A placement prototype of the role cells at the same sizes (all 17 cells placed, three nets routed, Magic's full DRC and extraction) found six more faults after that review.

.. list-table::
   :header-rows: 1
   :widths: 7 28 7 27 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - NMOS cells abutted give 162 errors (met1.2, li.3) and 0.13 um gives tap-to-tap errors, PMOS cells 0.5 um apart give nwell.2a, the pair's outline is 1.40 um wider on one side than its strips, and its ``inp`` and ``inn`` tracks lie 0.46 um apart in height.
     - High
     - Spacing from ``tech/``: 0.27 um NMOS to NMOS, 0.13 um NMOS to PMOS, PMOS abutted. The axis runs through the strips, and the two input lanes are equal in length and neighbours rather than mirror images.
     - The placed block clean in DRC; the design notes' lane lengths.
     - Closed. The spacings are in ``tech/sky130.tcl`` with their rules, and ``kemrak::place`` centres each row on the device extents of its outer cells. ``irnmc_core`` passes DRC, and ``tests/place_test.tcl`` shows two NMOS cells 5 nm under the spacing failing Magic's DRC (5 diff/tap.3 errors) and clean at it. The ``inp`` and ``inn`` lanes are 8.54 um each (Layout section of the amplifier notes).
   * - P2
     - The MiM array's top-plate buses run on opposite edges, 117 um apart, and nothing may cross the array, so ``n1`` or ``n2`` must go round it.
     - Medium
     - The array is rotated, or its buses are drawn on the sides the amplifier asks for.
     - The routed block, with the ``n1`` and ``n2`` lengths in the notes.
     - Closed. The caps primitive takes a ``buses`` parameter that names each top-plate bus's side; with ``buses {left left}`` the ``c1top`` bus is drawn on metal3 1.34 um from the MiM layer and the ``c2top`` bus on metal4 outside it, and every port leaves on a metal2 stub (``tests/caps_layout_test.tcl``, ``extreme_caps_facing`` in ``signoff/primitives.toml``). In the routed amplifier ``n1`` joins the array on 12.6 um of lane and 18.9 um of run, and ``n2`` on 95.4 um and 35.9 um, most of it to reach the upper row (`amplifier notes <amplifier.rst>`__, section "Whole amplifier", commit 5d889d9).
   * - P3
     - A lane across the array gave no DRC error, and extraction merged c1bot, c2bot and ``dummy`` into one net; metal3 within 1.34 um of the MiM layer fails capm.11.
     - High
     - Nothing crosses the array. Plate buses are reached by metal2 stubs out past its outline, and the routing script stops on any shape over the array's outline.
     - The routing script's test with a lane over the array.
     - Closed. The amplifier's layout script makes every placed block's outline a keep-out, the MiM array's among them, and the router also holds metal3 and metal4 at their spacing from a block that lists no wiring of its own. ``tests/route_test.tcl`` stops on a lane over a MiM array placed as a block (``array_crossed``) and plans the same table beside it at the spacing (``array_beside``). The array's ports are reached by lanes over its metal2 stubs, in the gap beside it.
   * - P4
     - Every p-tap ring reaches ``vss`` through the substrate, so a ring with no metal tie still extracts on ``vss``.
     - High
     - The structure check gains a rule: every guard ring of the amplifier is tied by metal to its supply port.
     - The structure check on a copy with one ring's tie removed.
     - Closed. ``kemrak::route`` stops when a ring gets no via stack from a lane of its net, and the structure check's ``ring-ties`` rule follows every ring of a block through metal alone to its supply label: 9 p-tap rings on ``vss`` and 8 n-tap rings on ``vdd`` in the amplifier. ``tests/structure_test.tcl`` fails two unequal rings, one tied and one not, in both orders, and ``irnmc_core`` with one ring's vias lifted; the ``ring_tie`` fault in ``signoff/irnmc.toml`` leaves out the stacks of the output device's ring in a copy of the amplifier, and ``make check-structure`` must fail on that ring.
   * - P5
     - ``load`` reads the saved top cell from the search path and ``getcell`` adds a second set of instances: 0 errors in one run, 8,948 in the next.
     - Medium
     - The layout script deletes the old top ``.mag`` first.
     - Running the layout twice in a row gives the same cell.
     - Closed. ``kemrak::place::run`` deletes the saved cell before it loads anything and stops if Magic still finds a saved copy with instances. ``tests/core_layout_test.tcl`` runs the layout twice in a row and gets the same cell, timestamps apart, with each of the 8 instances once.
   * - P6
     - The NMOS cascode's ``n1`` drain track is 0.95 um under the pair's outline.
     - Medium
     - The NMOS cascodes are oriented with ``n1`` away from the pair.
     - The design notes' spacing of ``n1`` from the input tracks.
     - Closed. The NMOS cascodes sit beside the sinks, turned over, with their drain tracks at the bottom, and ``n1`` goes round the pair. The design notes give ``n1``'s nearest approach: 3.50 um to ``inp`` or ``inn`` and 2.04 um to the pair's outline, in plan view (`the first stage layout report <reports/irnmc_core_layout.rst>`__).

Review of the fifth turn's changes
----------------------------------

The fifth turn put placing and routing in the library, switched the amplifier's layout on in one step, renewed the sizing's wiring allowances from the extraction and renumbered the order of work. One reviewer read the requirements, the architecture and the next four work items against signoff's manual and the project as built (the schematic rows met at 21 corners, no layout). R16 was found afterwards, by a run of the schematic with every role cell replaced by its own rc extraction.

.. list-table::
   :header-rows: 1
   :widths: 7 28 7 27 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R11
     - signoff copies the project with its build, and ``make build/spice/irnmc.spice`` remakes the sizes and role cells but not the layout, so a sizing fault's copy would load resized cells under the old wires and be caught by opens, or crash. An ``output_short`` patch to the routing table is the very overlap the router stops on, so its copy would not build.
     - High
     - The layout's Make target depends on the sizes, the role cells' views, the floorplans and the routing tables, and every fault's build remakes the layout, its GDS and the netlist. Each sizing fault's copy is shown once to pass DRC and LVS. ``output_short`` patches the layout script to paint its shape after the routes are checked.
     - signoff's faults check, and one recorded DRC and LVS run of each sizing fault's copy.
     - Closed. The layout's Make target depends on every placed cell's views, the first stage's geometry, the sizes, the netlist, both floorplans and routing tables and the library, and every amplifier fault builds ``build/mag/irnmc.mag``, ``build/gds/irnmc.gds`` and ``build/spice/irnmc.spice``. The first recorded runs showed the point of it: the ``mirror_ratio`` copy failed to route, its narrower recycling mirror shifting its row, and the ``output_halved`` copy too, its narrower output device moving the array. The core's floorplan now puts the gap between the mirror images on the axis, and the lanes over the second and output stages and beside the array count from those cells' edges, after which each sizing fault's copy passes DRC and LVS (``tests/faults/*.layout``, commit 5d889d9). ``output_short`` patches the layout script to paint its shape after the routes are checked.
   * - R12
     - ``irnmc_core`` as first planned ends in its own lanes and stepped rings, so the top level's lanes find no track or run over its metal3 and metal4, and a PMOS cell beside its stepped n-well lands 0 to 1.27 um away (nwell.2a).
     - High
     - The core is framed like a role cell: ports as metal2 stubs past its outline on the sides that the top floorplan needs, its outline a keep-out on metal3 and metal4, and its n-well and taps brought to a straight edge on each side.
     - The core placed between an NMOS and a PMOS stand-in with a lane to each port, clean in DRC and LVS.
     - Closed. ``kemrak::place`` draws a frame around a block (a p-tap ring around its NMOS rows, n-well over its PMOS rows, both to one straight edge on each side), and ``irnmc_core`` leaves each port as a metal2 stub 0.7 um past its outline, ``tail``, ``ncas`` and ``vss`` at the bottom, ``pcas`` and ``vdd`` at the top and ``n1`` on the right. The block's geometry file lets the level above place it like a cell, and a lane of that level lands on a stub's far end. ``tests/core_frame_test.tcl`` places the core between an NMOS and a PMOS stand-in, runs a lane to every port with the core's outline as a keep-out, and passes signoff's DRC and LVS.
   * - R13
     - The cost of a run was priced in MOS instances, one layout too late. An rc extraction of a 400-instance row held 10,281 of its 13,174 resistors on the guard ring's strap, and the offset deck is one operating point whose cost is netlist setup, so the ``mirror_ratio_offset`` fault's 630 runs on one core could take 20 to 25 minutes.
     - Medium
     - Measure the run cost on extracted role cells at once, settle the solver and the rings' strap drawing before any block is drawn, and renew the ceiling in the unit that predicts the cost.
     - The run cost of the amplifier with its role cells extracted, with each solver and ring drawing, in ``doc/budget.rst``.
     - Done for the solver and the rings; the ceiling's unit is renewed from the whole block's two-core run. ``benches/studies/irnmc_cells_cost.sh`` timed ``offset`` (30 samples), ``loop`` and ``dc`` at tt on one core with the role cells extracted (sizes of commit 6a85b79): 62.1, 4.9 and 10.8 s with KLU and grouped tap contacts, against 145.2, 11.0 and 36.4 s with the default solver and contacts all along the rings, and 18.0, 1.3 and 4.3 s on the schematic. ngspice's KLU solver is adopted in ``signoff/irnmc.toml`` and ``signoff/primitives.toml``, since it reads the same figures as the default solver at two corners of each (`the cell extraction report <reports/irnmc_cells_rc.rst>`__ for the amplifier, and the guard ring section of ``doc/primitives.rst`` for the primitives). The ``noise`` deck takes the default solver back, because ngspice's noise analysis refuses KLU. The guard ring's tap contacts now lie in groups at a 10 um pitch, which cuts the body-net resistors of the role cells from 2,773 to 973 at the same sizes. ``doc/budget.rst`` projects the whole run from these figures to 64 to 78 minutes on two cores, which misses the 60 minutes of the architecture; the terms that carry it and what can still bring it down are listed there.
   * - R14
     - The core level adds a field to every device name, which the noise groups' reader can't place. After rc extraction thousands of wire resistors are noise sources in no group, Magic lists diffusion terminals in no fixed order, and the new level changes which mismatch draw each device gets at a seed.
     - High
     - Groups are keyed on the gate net and the unordered pair of diffusion nets, with ``NET__N`` read as ``NET``, and the wire resistors form a wiring group inside the sum. The deterministic rows are held identical across the core level and the Monte Carlo rows within their sampling error.
     - The noise post step on a planted extracted netlist, and the 21-corner table before and after the core level.
     - Closed. The schematic has the core level, and the noise groups' reader tells a device's total from its sources by the model field, not by the field count, on planted outputs of both levels. The deterministic rows read the same at 21 corners but for rounding at the last printed digit of ``psrr_10k_db`` and the noise figures, which the old netlist shows too once its devices take the new order, and the offset's sigma moved by at most 0.61 of its sampling error (`the core level report <reports/irnmc_core_level.rst>`__, ``doc/amplifier.rst``). The post step now keys each device on its gate net and the unordered pair of its diffusion nets in the run's own netlist, reads ``NET__N`` as ``NET``, puts the wire resistors in a ``wiring`` group and stops when the groups miss the output total by 0.1% or a device falls in no group; ``tests/irnmc_benches_test.tcl`` holds it on a planted flat extraction with a swapped diode finger and wire resistors against hand sums. On the extracted amplifier every device falls in its group at all 21 corners, and the wiring group reads 1.64 nV/rtHz at tt (commit 5d889d9).
   * - R15
     - At ff_1v80_125 the model already predicted 57.8 deg against 54.0 deg on the schematic. Allowances of tens of fF can't close that gap, so a test held within 3 deg after extraction would fail or make the allowances hide the model's error, and the reader's node list also missed the model's Cm1 and Cm2 couplings.
     - Medium
     - Hold the change: the predicted move from old to new allowances against the bench's move from schematic to extraction, within about 1 deg and 3%, with the absolute comparison kept at 15%. Allowances are read as ground capacitance of each node and the ``n1`` to ``out`` and ``n2`` to ``out`` couplings.
     - The sizing test after extraction.
     - Started. ``design/irnmc/allowances.tcl`` reads each node's ground capacitance and the two couplings from extracted netlists, and ``tests/compose_test.tcl`` holds it to hand sums. The comparison of moves comes with the whole block's extraction.
   * - R16
     - At ff_1v80_125 the schematic's 54.0 deg falls to 50.5 deg with the role cells' own parasitics (input pair 1.2 deg, recycling mirrors 1.4 deg, the rest 0.9 deg) and under 50 deg with 10 fF of wiring on every inner node, so the whole block's wiring would miss the phase margin row.
     - High
     - Re-size against the schematic with every role cell replaced by its own rc extraction and 30 fF more on every inner node, keeping at least 3 deg of margin and 10% of crossing to spare, before the layout, and renew the wiring allowances from the cells' extraction.
     - The cell extraction study at 21 corners, and the rows after extraction.
     - Done for the role cells; the rows after extraction come with the layout. The amplifier is re-sized with factor_cm1 1.85, factor_cm2 0.6 and a 200 uA output stage (commit 6a85b79). `The cell extraction report <reports/irnmc_cells_rc.rst>`__, whose header names its commit, reads at least 57.0 deg (ff_1v80_125) and 2.372 MHz (ss_1v62_125) at every corner with 30 fF more on every inner node, where the old sizes read 48.6 deg. ``make sizes`` reads its allowances from that extraction, and ``tests/cells_rc_test.tcl`` holds its crossing and margin within 15% of the extracted cells' ``loop`` bench at tt and ff_1v80_125. Every binding and stretch row stays met on the schematic at 21 corners (`amplifier notes <amplifier.rst>`__, measured rows).

Cases from the architecture and the specification
-------------------------------------------------

Each fix is written into the open row of its part in ``signoff/pending`` where that part is not built yet, and must hold when it is built.

.. list-table::
   :header-rows: 1
   :widths: 7 28 7 27 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - A phase margin read at the first unity crossing passes a nested Miller loop whose gain rises above unity again. With Cm2 cut to a quarter, a small-signal model reads 79 deg at the first crossing (3.66 MHz) and -7.4 deg at the last (9.34 MHz), and its closed loop oscillates.
     - High
     - ``pm_deg`` is the least margin over every unity crossing up to 1 GHz and ``ugf_mhz`` is the first crossing, in the ``loop`` and ``yield`` benches and in the sizing script, which also counts the second-stage load capacitance.
     - The ``cm2_quarter`` fault, which must fail ``spec:phase_margin``.
     - Started. `The crossing study <reports/nmc_crossings.rst>`__ shows the case on a small-signal model. ``make sizes`` takes the least margin over every unity crossing up to 1 GHz and counts the second-stage load capacitance, and ``tests/sizing_sim_test.tcl`` holds its crossings and margins against an ngspice AC run of the same model. The ``loop`` bench walks every unity crossing up to 1 GHz, prints the first as ``ugf_mhz`` and the least margin as ``pm_deg``, and ``tests/loop_bench_test.tcl`` holds it to stand-ins with three crossings whose least margin lies first in one and last in the other, and to one with no crossing, which prints neither figure. The ``cm2_quarter`` entry can't fail ``spec:phase_margin`` before the layout, and the schematic run with Cm2 at a quarter reads 67.3 deg at the least corner (commit 8284ec4). The ``yield`` bench is not written yet.
   * - S2
     - A sensor that comes up with a supply ramp can still rest at zero current when it starts from that state, so a ramp alone does not prove that the start-up path works.
     - High
     - ``started`` is 1 only when the loop starts from a forced zero-current state (full supply, mirror gate at ``vdd``, sense nodes at 0 V, then released) and from both a fast and a slow ramp.
     - The ``startup`` row at every corner.
     - Not built yet.
   * - S3
     - Separate lift resistors in the two sensor branches multiply the mirror mismatch into the PTAT current.
     - Medium
     - The pnp array's shared base is lifted by one common resistor that carries a mirrored current, with no series lift resistors. The spread budget counts mirror mismatch beside the amplifier's offset.
     - The ``ptat_spread`` row at the ten 1.62 V corners.
     - Not built yet.
   * - S4
     - Source and drain are interchangeable in an extracted netlist, so the structure check takes a diode-connected end finger for an off device with its gate on its source. A mirror whose input-side dummy is deleted then passes.
     - High
     - An end finger counts as a dummy only when its gate is on the body net, or when its gate, source and drain share one net.
     - A 1:1 mirror with the input-side dummy deleted, as a planted case that must fail.
     - Done. ``tests/structure_test.tcl`` builds a 1:1 row in the order dummy, diode-connected input, output, dummy, which passes, and fails it once the input-side dummy is deleted. ``tests/cases/structure_rules.py`` decides a diode-connected finger with its drain listed first and second, and both are active.
   * - S5
     - A cascode between each recycling-mirror diode and its gate node (M5 and M6 of the paper) needs the diode's VSG to exceed the vdsat of both devices. With the low-threshold mirrors that the input window needs, the diode drops 0.30 V at fs, 125 C, against 0.22 V and 0.13 V of vdsat, so the diode-side cascode can't be saturated, and the sizing predicted -0.16 V of headroom for it at fs_1v62_125 even with a low-threshold bias diode.
     - High
     - M5 and M6 are left out, and ``pcas`` comes from one low-threshold diode at a high density, so the mirror outputs keep 0.23 V or more above their vdsat. A replica of the diode under a replica of the cascode was tried first and needs 1.61 V at sf_1v62_m40, which leaves its current source none. The mirror outputs' drain voltage then differs from the diode's, which moves both mirrors alike and reaches the sinks as common mode. ``make sizes`` predicts the headroom of every device in a stack and exits 1 below 50 mV.
     - ``make sizes`` on the clean choices (least headroom 60 mV, m15 at ff_1v62_m40), the stack levels against an ngspice operating point at ff_1v62_m40 and fs_1v62_125 within 20 mV in ``tests/sizing_sim_test.tcl``, and the transistor-level probe in ``doc/reports/sizing_probe.rst``.
     - Done for the sizing. The schematic's operating point comes with the schematic.
   * - S6
     - Output current through the taps and the ``pbias`` diode's source inverted the extracted amplifier at DC.
     - High
     - It returns apart from the taps; mb5 shares the diode's source.
     - Signed ``dc`` gain at 21 corners; ``tests/dc_sense_test.tcl``.
     - Done.

Changes already in place
------------------------

Three of the architecture's later changes are already in place. Schematic views list one device for each finger, and ``tests/schematic_test.tcl`` runs the mirror bench on the schematics alone at all 21 corners. Every sign-off configuration extracts with rc parasitics. The Monte Carlo rows are drawn at every corner that the specification names.
