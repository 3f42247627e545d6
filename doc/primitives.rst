Primitives
==========

Each kemrak primitive is a Tcl procedure that takes one parameter dictionary and writes three views from it: a Magic cell (``build/mag/CELL.mag``), an xschem symbol (``build/xschem/CELL.sym``) and an xschem schematic (``build/xschem/CELL.sch``). Because all three come from one dictionary, their ports and devices agree. ``make`` netlists each schematic to ``build/spice/CELL.spice``, which sign-off reads as the schematic for LVS.

.. figure:: figures/mirror_medium.png
   :width: 100%

   ``mirror_medium`` as KLayout draws it: an input unit and a K = 3 output, interdigitated on one pdiff strip, with an off dummy at each end, drain and source tracks on metal2 above the strip, gate tracks below it, and the n-tap guard ring around everything. Made by ``make figures``, which runs ``doc/figures/write_gds.tcl`` and ``doc/figures/render_cell.py``.

Building a cell
---------------

Every Magic script runs through ``lib/magic.sh``, which starts Magic with the kit's rc file and no display, and ``lib/run.tcl``, which ends with exit status 1 on any Tcl error. To build a cell from your own parameters, write a short script and run it:

.. code-block:: tcl

   # mymirror.tcl
   kemrak::build mirror {name bias_mirror device nfet_01v8 w 2 l 1 fingers 4 ratios {2 2}} build

.. code-block:: console

   lib/magic.sh mymirror.tcl
   lib/netlist.sh build/xschem/bias_mirror.sch build/spice/bias_mirror.spice

The three views are written under temporary names and renamed together, so a refused parameter stops the build with a message that names the parameter, and no view is left behind.

Write every size in plain decimal notation (``0.42``, ``4.2e-1`` and ``010`` are 0.42, 0.42 and 10). Tcl itself would read ``0x10`` as 16 and ``010`` as an octal 8, and would accept ``NaN`` and ``Inf``, so the library refuses every such spelling. Lengths go up to 10000 um and counts up to 10000. A length must lie on the kit's 5 nm grid and at or above the device's minimum.

K:1 mirror
----------

``kemrak::mirror`` draws an input of one unit and one output of K units for each entry of ``ratios``, interdigitated on one diffusion strip, with an off dummy at each end and its own guard ring. Units are placed in pairs of fingers around a shared drain, mirrored about the centre of the strip, so every device has its centroid at the middle of the row.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Parameter
     - Meaning
   * - ``name``
     - cell name
   * - ``device``
     - ``nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8`` or ``pfet_01v8_lvt``
   * - ``w``, ``l``
     - width and length of one finger, in um
   * - ``fingers``
     - fingers of one unit, even
   * - ``ratios``
     - K of each output, whole numbers of at least 1
   * - ``gate``
     - 1 for an external gate port, 0 (the default) for a diode-connected input

The ports are ``in``, then ``out`` (or ``out1``, ``out2`` and so on for several outputs), ``source``, ``body``, and ``gate`` when it is external. The gate tracks run below the strip, the drain and source tracks above it, all on metal2, and ``body`` is the guard ring's metal1.

A finger count that cannot be placed in common centroid is refused. With K = 3, for example, a unit needs four fingers.

MOS row
-------

``kemrak::row`` is the general form that the mirror is built on. It places any list of devices of one type, each with its own drain, gate and source nets and finger count, in a given finger order on one strip. It flips each finger so that neighbouring fingers share a diffusion of one net, and refuses an order where that is impossible.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Parameter
     - Meaning
   * - ``name``, ``device``, ``w``, ``l``
     - as for the mirror
   * - ``devices``
     - list of dictionaries with ``name``, ``drain``, ``gate``, ``source`` and ``fingers``
   * - ``order``
     - device name of each finger, left to right (default: each device's fingers in turn)
   * - ``ports``
     - port order (default: nets in order of first use, then ``body``)
   * - ``body``
     - name of the body net (default ``body``)

The end dummies have gate, source and drain on the net of the diffusion they share, so they are off and netgen drops them. A net that is both a gate and a diffusion net is joined by a metal2 strap beside the strip, and at most two nets can be joined that way.

Guard ring
----------

``kemrak::ring`` draws a closed p-tap ring (``kind p``) or an n-tap ring in an n-well (``kind n``) around a box of ``width`` by ``height`` um, with contacts, li1 and a metal1 strap all round. Its one port is ``tap``.

A ring alone holds no device, and sign-off's LVS stops on such a cell with "the schematic holds no device". The six ring items therefore stay open in ``signoff/pending`` as a ``tool:`` row, and ``check/ring_nets.tcl`` extracts each ring with Magic in their place. It passes a ring only when it extracts as one net, the port ``tap``, with no device.

Schematic views
---------------

The schematic lists one device for each finger (W is the finger width, nf = 1), in the order of the strip from left to right, so it looks to the simulator exactly as Magic's extraction does. A finger of device ``out`` is named ``Mout_1``, ``Mout_2`` and so on, and the two end dummies are ``D1`` and ``D2``. LVS merges the parallel fingers on both sides before it compares sizes. Each finger also gets its own mismatch draw in a Monte Carlo run, as it does in the extracted netlist.

Showcase cells
--------------

The showcase cells are listed in ``cells/primitives.tcl``. All three mirrors have K = 3 and four fingers for each unit.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 20

   * - Cell
     - Device
     - Finger W x L (um)
     - Input unit gate area (um2)
     - Cell area (um2)
     - Worst ``mirror_error`` over 21 corners, extracted with rc (%)
   * - ``mirror_small``
     - nfet_01v8
     - 1 x 0.5
     - 2
     - 90.5
     - 0.090 (ff_1v62_m40)
   * - ``mirror_medium``
     - pfet_01v8
     - 2.5 x 1
     - 10
     - 181.7
     - 0.084 (ff_1v62_m40)
   * - ``mirror_large``
     - nfet_01v8
     - 4 x 2
     - 32
     - 368.8
     - 0.068 (ff_1v62_m40)

The rings enclose boxes of 4 x 4, 10 x 10 and 40 x 40 um. The p-tap rings cover 25.7, 122.5 and 1686.7 um2, and the n-tap rings 26.8, 125.0 and 1695.8 um2.

The cells in ``cells/extremes.tcl`` are signed off beside the showcase cells, so that every change to the generators is also drawn at their limits: the kit's shortest gate (0.15 um, where the gate contacts are staggered), the narrowest finger (0.42 um), a low-threshold pfet, a PMOS cascode pair, a mirror with two outputs and one with an external gate.

The areas and errors above come from ``signoff run signoff/primitives.toml`` in the two-core CI run of commit 188890b (``taskset -c 0,1 bash .ci/run`` on a clean clone). The mirror error stays below 0.1% at every corner, against the specification's 1%.

Kit notes
---------

Sign-off simulates with the kit's combined continuous models, not with ``sky130.lib.spice``. In them each MOS instance's corner threshold shift is multiplied by ``0.035*7/w + 0.965`` of the instance's total ``w``, so one instance of W = 12 um and nf = 12 does not behave like twelve 1 um fingers. The mirror bench on the schematics alone shows how much this matters:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Schematic view
     - Worst ``mirror_error_small``
     - Corners outside 1%
   * - One instance for each device (nf = fingers)
     - 3.18% at fs_1v62_m40
     - 16 of 21
   * - One instance for each finger (nf = 1)
     - 7e-10% or less
     - none

Both lines come from ``signoff sim signoff/primitives.toml mirror --schematic``, the first at commit 76ad276 and the second at commit 188890b. The extracted layout read below 0.1% in both cases, because Magic writes each finger as its own device. This is why the schematic writer lists one device for each finger, and why the amplifier's gm/Id tables must sweep one finger of the drawn width. ``tests/schematic_test.tcl`` runs the same command and needs all three rows met at all 21 corners, and the ``wide_schematic`` fault in ``signoff/primitives.toml`` plants the old one-instance schematic in a copy to show that the test then fails.

Wire resistance matters too. Extracted with capacitance only, the three mirrors read at most 8e-10% at every corner. With rc extraction the source and drain wiring gives the 0.05 to 0.09% in the table above, so every sign-off configuration extracts with ``parasitics = "rc"``. Both figures come from sign-off runs of commit 188890b, with and without that setting.

A diffusion contact strip of 0.17 um between fingers spaced 0.29 um apart is legal, but Magic's contact carries li1 of its own size only. The kit deck then reports li.5, which needs 0.08 um of li1 beyond the contact on one of two adjacent edges, so the row lengthens the li1 of every contact by 0.08 um at both ends. A lone metal1 pad of a gate contact is smaller than met1.6 allows (0.083 um2), so every gate pad is joined to a metal1 column.
