Cost of one ngspice run
=======================

The amplifier's Monte Carlo rows load its extracted netlist about 2,000 times in CI, so the CI budget rests on the cost of one ngspice run of an extracted netlist. This study measures that cost on three MOS rows of 50, 200 and 400 instances, extracted with parasitics "rc" as every sign-off configuration is, and fits it as a fixed part plus a part for each instance. It also gives the 400-instance row extracted with capacitance only, and the same rc runs with ngspice's KLU solver in place of the default Sparse 1.3.

Method
------

Each row is one ``kemrak::row`` cell of nfet_01v8 fingers, W = 1 um and L = 0.5 um, with two devices that share the gate ``g`` and the source ``s``. Device ``a`` drains to ``x`` and device ``b`` to ``y``, and their fingers are placed in pairs around a shared drain (``a a b b a a ...``). The row adds its two end dummies and its own guard ring, so the MOS instance counts are as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Cell
     - Active fingers
     - Dummies
     - MOS instances
   * - ``cost_row_50``
     - 48
     - 2
     - 50
   * - ``cost_row_200``
     - 198
     - 2
     - 200
   * - ``cost_row_400``
     - 398
     - 2
     - 400

The testbench is shaped like the amplifier's own. The gate is held at 0.9 V with an AC source on it, both drains are held at ``{vdd}`` through zero-volt sources, and source and body are grounded. The deck runs an operating point and then an AC sweep of 10 points a decade from 0.1 Hz to 1 GHz, prints ``idd_ua`` and ``gm_ms``, and ends with ngspice's ``rusage all``.

Every row is matched to its schematic with ``signoff extract``. ``signoff sim`` at the typical corner then writes the run deck (``run.sp``, ``cells.spice`` and the ``.spiceinit`` that holds ``set num_threads=1``) and runs it once. The study times that exact deck again with ``ngspice -b``, started in its own folder and with the same start-up file, as signoff starts it. Each case runs once untimed to warm the page cache. The cases then run in turn for 10 repeats, so that a busy spell of the shared machine is spread over all of them. Wall and CPU (user plus system) seconds come from GNU ``time``, and the split into setup and analysis comes from ngspice's own figures. Setup is the netlist loading time plus the subcircuit and parameter expansion time, which in ngspice 45 already contains the parsing time. Analysis is the total analysis time. The remaining 10 to 60 ms go to start-up and exit.

Results
-------

The table gives the mean of 10 runs of each case.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 12 14 12 14

   * - MOS instances
     - Parasitics
     - Solver
     - Wall (s)
     - CPU (s)
     - Wall range (s)
     - Setup (s)
     - Analysis (s)
   * - 50
     - rc
     - Sparse
     - 0.451
     - 0.443
     - 0.37 to 0.64
     - 0.369
     - 0.069
   * - 200
     - rc
     - Sparse
     - 1.653
     - 1.647
     - 1.44 to 2.05
     - 0.994
     - 0.629
   * - 400
     - rc
     - Sparse
     - 3.763
     - 3.758
     - 3.35 to 4.28
     - 1.790
     - 1.917
   * - 400
     - c
     - Sparse
     - 1.176
     - 1.168
     - 1.01 to 1.58
     - 0.996
     - 0.133
   * - 50
     - rc
     - KLU
     - 0.442
     - 0.437
     - 0.37 to 0.65
     - 0.377
     - 0.054
   * - 200
     - rc
     - KLU
     - 1.343
     - 1.336
     - 1.13 to 1.92
     - 1.046
     - 0.266
   * - 400
     - rc
     - KLU
     - 2.411
     - 2.406
     - 2.09 to 2.81
     - 1.730
     - 0.631

A least-squares fit of seconds = a + b * instances over the three rc rows gives the following.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Solver
     - Time
     - a (s)
     - b (ms an instance)
     - Largest residual (s)
   * - Sparse
     - Wall
     - -0.107
     - 9.52
     - 0.144
   * - Sparse
     - CPU
     - -0.116
     - 9.53
     - 0.144
   * - KLU
     - Wall
     - 0.183
     - 5.61
     - 0.038
   * - KLU
     - CPU
     - 0.177
     - 5.61
     - 0.037

The extracted netlists are sized as follows. Both solvers print the same ``idd_ua`` and ``gm_ms`` to every digit.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - MOS instances
     - Parasitics
     - Resistors
     - Circuit equations
   * - 50
     - rc
     - 1,355
     - 532
   * - 200
     - rc
     - 6,376
     - 2,112
   * - 400
     - rc
     - 13,174
     - 4,265
   * - 400
     - c
     - 0
     - 2,009

Reading the figures
-------------------

One run uses one core, since wall and CPU time agree within 10 ms. Setup grows in a straight line, by about 4 ms an instance, and is the same with either solver within 5%. Analysis with the Sparse solver grows faster than the instance count and overtakes setup at 400 instances, so the three points bend away from a straight line and the fitted fixed part comes out negative. Read a run's cost at the amplifier's size from the measured point nearest to it (1.65 s at 200 instances) rather than from the fit. The KLU solver cuts the analysis at 400 instances to about a third, and its three points lie close to a line. Note that every sign-off configuration runs the Sparse solver today. KLU is chosen with ``options = "klu"`` under ``[spice]`` in a configuration.

The section "CI and budgets" of *kemrak architecture* takes a run of 200 instances as 1.75 s, and says that wire resistance adds about a quarter at amplifier size. The first figure lies 6% above the 1.65 s measured here, which is well within the drift of the machine described below. The second does not hold for these rows. At 400 instances the rc netlist costs 3.2 times as much as the capacitance-only one, because it carries 33 resistors an instance, and 10,281 of the 13,174 resistors lie on the body net of the guard ring. The amplifier's cells are shorter rows, each in its own ring, so their resistor count for each instance will differ. Renew these figures from the amplifier's own extracted netlist once it exists.

The rows are a load for ngspice rather than useful devices. Their long source track drops enough voltage that, with rc, the 400-instance row draws 4.7 mA against 7.1 mA with capacitance only.

The machine is a shared virtual machine, and its speed drifts in CPU time as much as in wall time. The slowest of the 10 runs of a case was up to 76% slower than its fastest, and the standard error of each mean is 3 to 8%. Three whole runs of the study within half an hour gave means of one case up to 24% apart. The tables are the last of the three, so read every figure as good to about 15%.

Repeating the study
-------------------

The figures were made by ``benches/studies/run_cost.sh`` at commit 188890b (the study's own files were not yet committed), with ngspice 45, Magic 8.3.629 and signoff 1.6c, on one core of this 8-core machine with ``taskset -c 7``. Run it from the top of the checkout:

.. code-block:: console

   benches/studies/run_cost.sh

It takes about 3 minutes. It builds the rows and runs signoff on cores 5 and 6 and times on core 7, and everything it writes goes under ``build/studies/run_cost/``. ``summary.txt`` there holds the tables above, ``times.txt`` each run, and ``times/`` and ``logs/`` the ngspice and tool logs. The script stops with exit status 1 and a message on a missing tool, a failed build, extraction or layout match, an ngspice error, or a figure missing from a log.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Variable
     - Default
     - Meaning
   * - ``RUN_COST_REPEATS``
     - 10
     - timed runs of each case
   * - ``RUN_COST_CORE``
     - 7
     - core of the timed runs
   * - ``RUN_COST_BUILD_CORES``
     - 5,6
     - cores of Magic, xschem and signoff

The study's signoff configuration is ``benches/studies/run_cost.toml``. It picks the row, its parasitics and the solver through the entries ``instances``, ``parasitics`` and ``solver`` of its ``[vars]``, which the script sets with ``-D``. The script writes one copy of ``benches/studies/run_cost.sp`` for each row, with the row's cell name in place of ``cost_row_N``. The configuration is only read by ``signoff extract`` and ``signoff sim``, and is no sign-off.
