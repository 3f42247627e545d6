CI time budget
==============

CI must end within 60 minutes on a machine of two cores. The budget is kept in three terms, each measured with ``.ci/run`` held to two cores by ``taskset -c 0,1``: the build and the project's tests, the main sign-off checks, and the fault tail. The fault tail is a term of its own because signoff plants the faults only after every other check has ended, and gives each planted copy its share of the cores.

Renew this page whenever a bench, a row, a cell or a fault is added.

Two-core run
------------

The latest two-core run is that of commit ce24f81, the first with the whole amplifier laid out: every row of the specification runs on its rc extraction at all 21 corners, and every amplifier fault on an extracted copy that is placed and routed afresh. It was cloned afresh with the shared folder beside it and run as ``env -u HOME CI=true taskset -c 0,1 bash .ci/run`` under GNU ``time`` on this 8-core machine, while other work of this project (the layout tests and one fault copy's DRC and LVS) ran on its other cores for part of the time. The whole run took 3677 s (61 min 17 s) of wall time and 6978.7 s of CPU time (6696.4 s user, 282.3 s system), and passed with 1613 test cases. The checks' seconds, as each run printed them:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - ``irnmc`` (s)
     - ``primitives`` (s)
     - At commit 6406093, ``irnmc`` (s)
   * - drc
     - 10 (both cells)
     - 29
     - 8.9 (the first stage alone)
   * - lvs
     - 2
     - 22
     - 5.4
   * - pex
     - 7
     - 24
     - 12.9
   * - spec
     - 2217
     - 36
     - 447.3
   * - faults
     - 1131
     - 64
     - 396.7

The run misses the 60 minutes of the architecture by 77 s. It stays well inside the 120 minutes after which CI doesn't land. Against the projection made before the layout (below), the whole run came in under both ends (64 and 78 minutes), the spec check above them (1614 to 2017 s projected) and the fault tail under them (1407 to 1730 s). The extracted amplifier holds 179 MOS devices, 169 MiM units, 4,431 resistors and 576 capacitors, 1,529 resistors more than the projection's composed role cells, 1,631 of them on device body terminals, because at the top level the substrate spans the whole block (amplifier notes, section "Whole amplifier"). The spec check's 1035 runs took 4.3 s of one core each on average.

The ``offset`` deck spends most of its time in the operating point. One sample at tt on this netlist took 2525 Newton iterations, because the direct iteration fails and ngspice steps gmin down; with gmin stepping switched off (``gminsteps=0``) it falls to source stepping and takes 1205, at the same offset to 0.2 uV. The netlist's own setup, about 1.5 s of one core, stays. Both Monte Carlo decks were tried that way at every corner of their rows, 30 samples each, on the tree of commit ce24f81 (``signoff sim signoff/irnmc.toml offset yield``, 2750 s of CPU time for the 930 samples). The 630 ``offset`` samples read the same figures to 3.3 uV, but source stepping ended every ``yield`` sample at ff_1v62_m40 with the output 809 mV above the input and 53 to 110 uA of supply current, and two corners failed the yield row. The decks therefore keep gmin stepping. Points of that kind are discussed in the amplifier notes, section "Rows after extraction".

What can still bring the run under 60 minutes, none of it applied yet:

* fewer nodes on the body terminals' substrate and well resistors, which the extraction draws from every device's body to the taps around it;
* fewer nodes in the MiM array's extraction, 800 of the 4,431 resistors;
* a ceiling on the extracted netlist's elements in place of the MOS instance count, renewed from this run, as design review R13 asks.

Commit 6406093
--------------

The two-core run of commit 6406093, which adds the library's placer and router, the first stage's schematic level and its layout, ``irnmc_core``, signed off as a cell of its own, and the tests of all four. It was cloned afresh with the shared folder beside it and run as ``env -u HOME CI=true taskset -c 0,1 bash .ci/run`` under GNU ``time`` on this 8-core machine, with nothing else of this project running. The whole run took 1104.8 s of wall time and 1861.5 s of CPU time (1629.4 s user, 232.1 s system), and passed with 1399 test cases. The amplifier's rows still run on its schematic. ``report.json`` of that run gives each check's seconds:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - ``irnmc`` (s)
     - ``primitives`` (s)
     - At commit 6583acf, ``irnmc`` (s)
   * - drc
     - 8.9 (the first stage alone)
     - 22.6
     - none
   * - lvs
     - 5.4 (the first stage alone)
     - 20.9
     - none
   * - pex
     - 12.9 (the first stage alone)
     - 22.9
     - none
   * - spec
     - 447.3
     - 32.1
     - 431.1
   * - faults
     - 396.7
     - 50.6
     - 378.8

The first stage's DRC, LVS and extraction add about 27 s. The run took 51 s more than at commit 6583acf, which is within this machine's spread from one run to the next.

The run of commit 6583acf, which re-sizes the amplifier against its role cells' own extraction, groups the guard rings' tap contacts and sets the KLU solver in both sign-off configurations. It was cloned afresh with the shared folder beside it and run as ``env -u HOME CI=true taskset -c 0,1 bash .ci/run`` under GNU ``time`` on this 8-core machine, while the cell extraction study, ``make figures`` and ``make mc-full`` ran on six of its other cores. The whole run took 1053.9 s of wall time and 1791.5 s of CPU time (1563.8 s user, 227.7 s system), and passed with 1255 test cases. The amplifier still runs on its schematic. Its spec check took 431.1 s against 715.9 s at commit 843af1f, and its faults check 378.8 s against 552.3 s, so KLU took about 40% and 31% off them. The primitives' checks took 23.5 s (drc), 16.0 s (lvs), 20.1 s (pex), 32.7 s (spec) and 47.3 s (faults), as ``report.json`` gives them. The terms of that run were not timed apart.

Commit 843af1f
--------------

The figures below come from commit 843af1f, which adds the ``offset`` and ``yield`` Monte Carlo benches (630 and 300 samples), the ``mirror_ratio_offset``, ``mirror_ratio_gain`` and ``output_halved`` faults, ``tests/irnmc_mc_test.tcl`` and ``tests/mc_full_test.tcl``. It was cloned afresh with the shared folder beside it and run as ``env -u HOME CI=true taskset -c 0,1 bash .ci/run`` under GNU ``time`` on this 8-core machine, while ``make mc-full`` ran on four of its other cores. The whole run took 1686.3 s of wall time and 2954.8 s of CPU time (2757.2 s user, 197.6 s system), and passed with 1181 test cases. That is 1013 s more than at commit 296ddce, and it leaves about 32 minutes of the 60. The same command on fresh clones of the two later commits, which change only the notes and the study scripts, took 1846.5 s (commit 4f6198e, 3213.8 s of CPU time) and 2429.7 s (commit 257c0b2, 4295.0 s of CPU time), with nothing else of this project running. The CPU time grew with the wall time, so this shared machine ran slower, and you should read every figure on this page as good to about 45%.

The amplifier's checks run one after another, since it has no layout yet, so their seconds come from ``report.json`` of that run. The tests and the primitives' sign-off were timed again on their own in the same clone afterwards, under ``taskset -c 0,1`` and GNU ``time``.

.. list-table::
   :header-rows: 1
   :widths: 34 36 15 15

   * - Term
     - What it holds
     - Wall (s)
     - CPU (s)
   * - Build and tests
     - ``make -j2``, ``tclsh tests/run.tcl`` (1181 cases, 209.5 s wall and 264.0 s CPU alone) and the structure check; the whole run less the two sign-offs
     - about 280
     - not timed apart
   * - Main checks, primitives
     - ``signoff run signoff/primitives.toml``, timed alone, its faults included
     - 139.2
     - 235.9
   * - Main checks, amplifier
     - the spec check of ``signoff run signoff/irnmc.toml``: ``loop``, ``dc``, ``slew``, ``psrr`` and ``noise`` at 21 corners (105 runs), ``offset`` at 21 corners and ``yield`` at 10 corners with 30 samples each (930 runs)
     - 715.9
     - not timed apart
   * - Fault tail, amplifier
     - the faults check of the same run: four copies built with ``make build/spice/irnmc.spice`` and run on the schematic
     - 552.3
     - not timed apart

The amplifier's spec check grew from 246 s to 716 s of wall time with the two Monte Carlo benches, so their 930 runs cost about 470 s of two cores, or about 1 s of one core a run. Each fault copy's own log gives its spec time:

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Fault
     - Runs
     - Spec (s)
   * - ``mirror_ratio_offset``
     - ``offset`` at 21 corners, 30 samples each: 630 runs on one core, 0.86 s each
     - 541
   * - ``mirror_ratio_gain``
     - ``dc`` at 21 corners
     - 171
   * - ``output_halved``
     - ``dc`` at 21 corners
     - 153
   * - ``cm2_quarter``
     - ``loop`` at 21 corners
     - 30

signoff gives each copy its share of the cores, so ``mirror_ratio_offset`` runs its 630 samples one after another on one core while the other three copies share the other (design review R2). Its lane, 541 s of simulation plus its build, sets the fault tail of 552 s; the other three lanes add up to 354 s.

Run cost with the role cells extracted
--------------------------------------

Before any block is drawn, the cost of an extracted run is measured on the amplifier with every role cell replaced by its own rc extraction (design review R13). ``benches/studies/irnmc_cells_cost.sh`` times ``offset`` (30 samples), ``loop`` and ``dc`` at tt with ``signoff sim -j 1`` on one core (core 7 of this machine), each run twice and the second timed, on the netlists that ``benches/studies/irnmc_cells_rc.tcl`` composes. Both runs below use the sizes of commit 6a85b79; the first was made before the guard ring's tap contacts were grouped (its netlists from the work tree of commit 43563b7 with those sizes), the second on the tree of commit 6a85b79. The schematic was timed in both, and its two timings differ by up to 14%, which is how far this shared machine moved between them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 14 14 14

   * - Netlist
     - Solver
     - Resistors
     - ``offset``, 30 samples (s)
     - ``loop`` (s)
     - ``dc`` (s)
   * - Schematic
     - KLU
     - 0
     - 20.77 and 17.95
     - 1.42 and 1.33
     - 4.54 and 4.28
   * - Role cells extracted, tap contacts all along the rings
     - Sparse
     - 4,912
     - 145.22
     - 11.03
     - 36.35
   * - Role cells extracted, tap contacts all along the rings
     - KLU
     - 4,912
     - 74.05
     - 6.03
     - 17.53
   * - Role cells extracted, tap contacts in groups at 10 um
     - Sparse
     - 2,902
     - 118.69
     - 8.77
     - 29.20
   * - Role cells extracted, tap contacts in groups at 10 um
     - KLU
     - 2,902
     - 62.13
     - 4.93
     - 10.78

KLU halves the cost of every extracted run and reads the same figures as the default solver (to nine digits in crossing and margin at tt and ff_1v80_125, in `the cell extraction report <reports/irnmc_cells_rc.rst>`__), so both sign-off configurations set it. The ``noise`` deck takes the Sparse solver back, because ngspice's noise analysis refuses KLU. The grouped tap contacts take another 16% off ``offset``, 18% off ``loop`` and 39% off ``dc``. The resistor counts are those of the whole composed netlist; the role cells' own extractions hold 4,582 and 2,782 of them at the sizes of commit 43563b7 (guard ring section of ``doc/primitives.rst``). The design review's run with every ring's body nodes merged by hand read 43, 3.7 and 7.8 s, so the rings still hold part of the cost.

Against the schematic on the same run, the extracted cells with grouped contacts and KLU cost 3.46 times as much for ``offset``, 3.71 times for ``loop`` and 2.52 times for ``dc``. The noise runs stay on the Sparse solver, at about 6.6 times (the ratio of ``offset`` with Sparse).

Run cost with the first stage extracted
---------------------------------------

The first stage is the first block laid out, with the KLU solver and the grouped tap contacts settled above. ``signoff extract`` of ``irnmc_core`` gives 80 devices, 1,205 resistors and 331 capacitors. ``benches/studies/irnmc_core_cost.sh`` composes the amplifier's schematic with that extraction in place of the core's subcircuit, the other role cells left on the schematic, and times ``offset`` (30 samples), ``loop`` and ``dc`` at tt with KLU on one core (core 7), each run twice and the second timed, beside the schematic on the same run (commit 0d6381d):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist
     - ``offset``, 30 samples (s)
     - ``loop`` (s)
     - ``dc`` (s)
   * - Schematic
     - 18.24
     - 1.57
     - 4.53
   * - First stage extracted, the rest on the schematic
     - 45.63
     - 3.24
     - 11.37
   * - Ratio to the schematic
     - 2.50
     - 2.06
     - 2.51
   * - Every role cell extracted, from the section above, for comparison
     - 3.46
     - 3.71
     - 2.52

The first stage alone, 1,205 resistors against the 2,902 of every cell extracted, already costs ``offset`` and ``dc`` 2.5 times the schematic, about as much as the seventeen cells together cost ``dc`` and two thirds of what they cost ``offset``. Its eight cells alone hold 982 of those resistors, so the core's own wiring adds 223. The cost is not in proportion to the resistors, and the schematic's own times on this run (18.24, 1.57 and 4.53 s) lie within the spread of the two earlier runs, so the machine ran as before. Read the projection below as a lower end: the whole block adds its top-level wiring and the MiM array's to what the cells alone hold, and its first two-core run will show by how much.

Projection for the extracted amplifier
--------------------------------------

This projection is an estimate from the ratios above, applied to the two-core run of commit 6583acf, in which every amplifier run loaded the schematic with the KLU solver, as the ratios' own base did. The Monte Carlo benches are taken as two thirds of the spec check, their share at commit 843af1f. The whole layout adds the top-level wiring to the role cells' own, which the projection covers by a factor between 1.0 (none) and 1.25 (a quarter more, the share that wire resistance added to a run at amplifier size in the run cost report). The sensor's 320 or so runs are priced as extracted ``offset`` samples of the amplifier, 2.1 s of one core each, since each loads the whole amplifier; that is a guess until the sensor has benches.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - Schematic, measured at commit 6583acf (s)
     - Extracted, factor 1.0 (s)
     - Extracted, factor 1.25 (s)
   * - Build, tests, structure check and the primitives' sign-off: the whole run less the amplifier's two checks, with 2 minutes more for the layout and its tests
     - 244
     - 364
     - 364
   * - Amplifier's spec check: the Monte Carlo benches at 3.46 times, the others at 3.71 times, the noise runs at 6.6 times
     - 431
     - 1614
     - 2017
   * - Amplifier's DRC, LVS and extraction
     - none yet
     - 120
     - 120
   * - Fault tail: the ``mirror_ratio_offset`` lane at 3.46 times, with its copy's rebuild and extraction
     - 379
     - 1407
     - 1730
   * - Sensor, about 320 runs on two cores
     - none yet
     - 340
     - 420
   * - Whole run
     - 1054
     - about 3850 (64 minutes)
     - about 4650 (78 minutes)

The projection misses the 60 minutes of the architecture on two cores at both ends, by 4 to 18 minutes, though it stays well inside the 120 minutes after which CI doesn't land. Two terms carry it: the 930 Monte Carlo runs of the spec check and the 630 offset samples that the ``mirror_ratio_offset`` copy runs one after another at the end. Each extracted offset sample costs about 2.1 s of one core against 0.6 s on the schematic. On this 8-core machine the same work takes about a quarter of the wall time. What can still bring it down, none of it tried yet:

* fewer nodes on the rings' body nets, towards the 43 s that merged nodes gave (a pitch of 20 um leaves 528 body resistors in the role cells against 973, with twice the tap resistance);
* fewer nodes in the MiM array's extraction, which holds 774 of the composed netlist's 2,902 resistors at these sizes;
* a ceiling on the extracted netlist's elements in place of the MOS instance count, renewed from the whole block's first two-core run, as design review R13 asks.

The ceiling stays at 200 MOS instances until then; the amplifier has 177.

Commit 296ddce
--------------

The figures below come from commit 296ddce, which adds the ``slew``, ``psrr`` and ``noise`` benches to ``signoff run signoff/irnmc.toml`` and ``tests/irnmc_benches_test.tcl``. It was cloned afresh with the shared folder beside it and run as ``env -u HOME CI=true taskset -c 0,1 bash .ci/run`` under GNU ``time`` on this 8-core machine while other work ran on its remaining cores. The whole run took 673.6 s of wall time and 1143.4 s of CPU time (1075.1 s user, 68.3 s system), and passed with 1033 test cases. That is 168 s more than at commit 8284ec4, and it leaves about 49 minutes of the 60 for the Monte Carlo benches, the amplifier's layout and its faults.

Only the terms that changed were timed again, each on its own in the same clone after the whole run, under ``taskset -c 0,1`` and GNU ``time``:

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Term
     - Command
     - Wall (s)
     - CPU (s)
   * - Amplifier's sign-off on the schematic
     - ``signoff run signoff/irnmc.toml``, the ``loop``, ``dc``, ``slew``, ``psrr`` and ``noise`` benches at 21 corners and the ``cm2_quarter`` fault
     - 269.0
     - 515.6
   * - ``tests/irnmc_benches_test.tcl``
     - the three benches on the schematic at tt and ss_1v62_125 on two cores, two slew stand-ins, single-finger noise runs and the transient supply rejection
     - 19.1
     - 27.1

The amplifier's run spent 235 s in its spec check (105 runs, about 4.5 s of one core each on average) and 33 s in its faults check. Within the whole CI run the same checks took 246 s and 26 s. Against 124.5 s of wall time at commit 8284ec4, the three new benches add about 145 s, which is most of the growth of the whole run. The same run in the work tree, on the same code before it was committed, took 218.5 s of wall time and 420.7 s of CPU time, so read these figures as good to about 20% on this shared machine.

Commit 8284ec4
--------------

The figures below come from commit 8284ec4, which adds the amplifier's schematic from its role cells, the ``loop`` and ``dc`` benches and ``signoff run signoff/irnmc.toml``. It was cloned afresh with the shared folder beside it and run as ``env -u HOME CI=true taskset -c 0,1 bash .ci/run`` under GNU ``time`` on this 8-core machine while other work ran on its remaining cores. The whole run took 506.1 s of wall time and 835.9 s of CPU time (779.6 s user, 56.3 s system), and passed. Each term was then timed again on its own in the same clone, from an empty ``build/``, under ``taskset -c 0,1`` and GNU ``time``, with ``HOME`` set to an empty folder as ``.ci/run`` sets it. This time each design's sign-off is timed whole, its faults included, so that the amplifier's new run stands as a term of its own. The terms add up to more than the whole run, 548 s against 506 s, because this shared machine ran slower while they were timed; read each figure as good to about 20%.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Term
     - Command
     - Wall (s)
     - CPU (s)
   * - Build
     - ``make -j2``, 29 cells with their symbols, schematics, netlists and GDS, the amplifier's sizes, its 17 role cells and its schematic netlist
     - 24.1
     - 47.3
   * - Tests
     - ``tclsh tests/run.tcl``, 959 cases
     - 222.0
     - 252.6
   * - Structure check
     - ``make check-structure`` on the 29 cells
     - 2.6
     - 2.6
   * - Primitives' sign-off
     - ``signoff run signoff/primitives.toml``, every check with the ``wide_schematic``, ``ring_side`` and ``dummy_missing`` faults
     - 175.1
     - 304.2
   * - Amplifier's sign-off on the schematic
     - ``signoff run signoff/irnmc.toml``, the ``loop`` and ``dc`` benches at 21 corners and the ``cm2_quarter`` fault
     - 124.5
     - 237.0

The amplifier's run is new with this commit. Its spec check took 101 s (42 runs: ``loop`` about 2.4 s and ``dc`` about 8 s at tt, each on one core) and its faults check 23 s: signoff copies the project, builds ``build/spice/irnmc.spice`` with Cm2 at a quarter and runs the ``loop`` bench for the phase margin row at 21 corners. Run alone in the work tree at the same commit, it took 171.3 s of wall time and 329.3 s of CPU time, so its share of a CI run lies between about 2 and 3 minutes. The two tests that come with it:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Test
     - Wall (s)
     - CPU (s)
   * - ``tests/irnmc_test.tcl`` (the role cells, the schematic writer, and ``loop`` and ``dc`` on the schematic at four corners on two cores)
     - 25.0
     - 43.1
   * - ``tests/loop_bench_test.tcl`` (five stand-ins)
     - 6.8
     - 7.4

The section below keeps the measurement of commit 13fda11, which came before the amplifier's schematic.

Commit 13fda11
--------------

The whole run of commit 13fda11 took 201.6 s of wall time and 307.3 s of CPU time (261.1 s user, 46.2 s system), and passed. Its terms:

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Term
     - Command
     - Wall (s)
     - CPU (s)
   * - Build
     - ``make -j2``, 29 cells with their symbols, schematics, netlists and GDS, and the amplifier's sizes
     - 13.1
     - 25.8
   * - Tests
     - ``tclsh tests/run.tcl``, 884 cases
     - 95.8
     - 99.5
   * - Structure check
     - ``make check-structure`` on the 29 cells
     - 1.1
     - 1.1
   * - Main sign-off checks
     - ``signoff run signoff/primitives.toml --only lock,drc,lvs,pex,spec``
     - 44.7
     - 87.5
   * - Fault tail
     - ``signoff run signoff/primitives.toml --only faults``, the ``wide_schematic``, ``ring_side`` and ``dummy_missing`` faults
     - 61.4
     - 99.2

Against commit c2e2cff, the whole run grew by 68 s of wall time. The two sizing tests account for 24 s of it. The rest came from every term at once (the refusal test, with 90 cases against 81, from 22.2 to 39.2 s, the pair test from 7.2 to 10.7 s, the fault tail from 43.2 to 61.4 s), which points to a slower share of this machine rather than new work, since the primitives, their benches and their faults are unchanged. Each test below was timed on its own in the same clone.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Test
     - Wall (s)
     - CPU (s)
   * - ``tests/refusal_test.tcl`` (one Magic run for each of 90 cases)
     - 39.2
     - 39.4
   * - ``tests/sizing_sim_test.tcl`` (the tt tables again, operating points, the loop model in AC, the window, the stack levels and the regular-device variants, with ngspice)
     - 17.3
     - 17.3
   * - ``tests/pair_test.tcl`` (the ``pair`` bench extracted at tt, and four schematic simulations)
     - 10.7
     - 10.7
   * - ``tests/caps_test.tcl`` (the ``caps`` bench extracted at tt, and one extraction)
     - 8.5
     - 8.3
   * - ``tests/structure_test.tcl`` (29 cells, 15 planted copies and one Magic build)
     - 7.5
     - 7.5
   * - ``tests/sizing_test.tcl`` (the sizing script on the clean choices and on planted copies)
     - 6.5
     - 6.5
   * - ``tests/schematic_test.tcl`` (the mirror bench on the schematics at 21 corners)
     - 5.3
     - 9.2
   * - ``tests/ring_nets_test.tcl``
     - 4.4
     - 4.4
   * - ``tests/caps_layout_test.tcl`` (six Magic extractions)
     - 3.3
     - 3.3
   * - ``tests/pair_layout_test.tcl`` (five Magic extractions)
     - 2.1
     - 2.1
   * - ``tests/kit_notes_test.tcl`` (the ``mim_mf`` case at tt)
     - 1.1
     - 1.2
   * - ``tests/repeat_test.tcl``, ``tests/caps_plan_test.tcl``
     - 1.5
     - 1.5
   * - ``tests/views_test.tcl``, ``tests/ports_test.tcl``, ``tests/check_test.tcl``, ``tests/pair_plan_test.tcl``
     - 0.3
     - 0.3

In the whole run, signoff printed these seconds for each check, rounded to the second. The checks overlap, so their sum is more than the wall time of the run.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Check
     - Seconds
     - Items
   * - lock
     - 0
     - 3 locked files
   * - drc
     - 28
     - 29 cells, KLayout and Magic
   * - lvs
     - 26
     - 29 cells, of which the 6 rings stand open as a ``tool:`` row
   * - pex
     - 34
     - 29 cells, rc
   * - spec
     - 45
     - the ``mirror``, ``pair`` and ``caps`` benches at 21 corners each
   * - faults
     - 49
     - ``wide_schematic`` (a copy, ``make`` and the schematic test), ``ring_side`` and ``dummy_missing`` (a copy, ``make`` and ``make check-structure`` each)

Cost of one ngspice run
-----------------------

The amplifier's Monte Carlo rows will load its extracted netlist about 2,000 times, so its share of the budget is set by the cost of one run against the netlist's MOS instance count. The study in `the run cost report <reports/run_cost.rst>`__ measured it on rows of 50, 200 and 400 instances extracted with rc, on one core, running an operating point and an AC sweep of 10 points a decade from 0.1 Hz to 1 GHz.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - MOS instances
     - Sparse solver (s)
     - KLU solver (s)
     - Capacitance only, Sparse (s)
   * - 50
     - 0.45
     - 0.44
     -
   * - 200
     - 1.65
     - 1.34
     -
   * - 400
     - 3.76
     - 2.41
     - 1.18

These are CPU seconds of one run, means of 10, made by ``benches/studies/run_cost.sh`` at commit 188890b. Read them as good to about 15%, because three whole runs of the study on this shared machine gave means up to 24% apart. Setup grows by about 4 ms an instance with either solver. The analysis with the default Sparse solver grows faster than the instance count, so use the measured point nearest the amplifier's size rather than a straight line (a fit over the three rc points gives 9.5 ms an instance with the Sparse solver and 0.18 s plus 5.6 ms an instance with KLU).

Outlook for the amplifier
-------------------------

This outlook is an estimate from the figures above, not a measurement. The sizing script counts 173 MOS instances in the amplifier at commit 13fda11 (see the `amplifier notes <amplifier.rst>`__). Between the measured points of 50 and 200 instances, a run then costs about 1.4 s, and the amplifier's 2,070 or so runs need about 49 minutes of one core, or 25 minutes of two. The ``mirror_ratio_offset`` fault runs its 630 offset samples one after another at the end, which adds about 15 minutes, and the sensor and the primitives add a few more. That is close to the architecture's estimate of 47 minutes for the whole of CI, and leaves little margin.

Two findings of the study bear on it. Wire resistance costs far more than the quarter that the architecture allows: at 400 instances the rc netlist runs 3.2 times as long as the capacitance-only one, and most of its resistors lie on the guard ring's body strap. The KLU solver takes 19% off a run at 200 instances and 36% at 400, and printed the same figures to every digit. The amplifier's configuration should therefore be timed with both solvers once it is extracted, and the MOS instance ceiling of the sizing script renewed from that two-core run, as finding R1 of the design review asks.
