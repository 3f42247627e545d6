Primitives
==========

Each kemrak primitive is a Tcl procedure that takes one parameter dictionary and writes three views from it: a Magic cell (``build/mag/CELL.mag``), an xschem symbol (``build/xschem/CELL.sym``) and an xschem schematic (``build/xschem/CELL.sch``). Because all three come from one dictionary, their ports and devices agree. ``make`` netlists each schematic to ``build/spice/CELL.spice``, which sign-off reads as the schematic for LVS.

.. figure:: figures/mirror_medium.png
   :width: 100%

   ``mirror_medium`` as KLayout draws it: an input unit and a K = 3 output, interdigitated on one pdiff strip, with an off dummy at each end, drain and source tracks on metal2 above the strip, gate tracks below it, and the n-tap guard ring around everything. Made by ``make figures``, which runs ``lib/write_gds.tcl`` and ``doc/figures/render_cell.py``.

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

A cell name must begin with a letter and hold only letters, digits and underscores. A name that begins with ``sky130_``, in any case, is refused, because a cell named like a kit device (``sky130_fd_pr__nfet_01v8_lvt``, say) would write a subcircuit that takes the kit device's place, or calls itself, in every netlist that includes both. The prefix further in is fine (``my_sky130_pair``).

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

Split input pair
----------------

``kemrak::pair`` draws the four halves of the amplifier's two input transistors, M1 to M4 of the recycling first stage, on two diffusion strips inside one guard ring. The halves ``ap`` and ``bp`` take their gate from ``inp``, and ``an`` and ``bn`` from ``inn``. Every source is on ``tail``, and each half has a drain port of its own.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Parameter
     - Meaning
   * - ``name``, ``device``, ``w``, ``l``
     - as for the mirror
   * - ``fingers``
     - fingers of each half, a multiple of 4. You may also give two counts, for the a halves and the b halves, but they must be equal

A pair of four halves of eight 4 um fingers each, for example, is built with

.. code-block:: tcl

   kemrak::build pair {name input_pair device nfet_01v8_lvt w 4 l 0.5 fingers 8} build

The ports are ``inp``, ``inn``, ``dap``, ``dan``, ``dbp``, ``dbn``, ``tail`` and ``body``, in that order. ``dap`` is the drain of the a half on ``inp``, ``dan`` that of the a half on ``inn``, and so on. The gate tracks, the drain tracks and ``tail`` are on metal2, and ``body`` is the guard ring's metal1.

.. figure:: figures/pair_medium.png
   :width: 100%

   ``pair_medium`` as KLayout draws it. The first row is at the bottom, with its gate tracks below it and its drain and ``tail`` tracks above. The second row is the first turned by 180 degrees, so the two rows face each other with their drain tracks. The metal1 straps on the right join each net's two tracks. Made by ``make figures``.

The arrangement
~~~~~~~~~~~~~~~

Each half is placed in units of two fingers around a drain of its own, with ``tail`` on both outer sides, so no two drains share a diffusion and the strip begins and ends on ``tail``. The dummy at each end has its gate, source and drain on ``tail``. With four fingers for each half, the units lie like this, left to right:

.. code-block:: text

   row 2:  an  bp  bn  ap
   row 1:  ap  bn  bp  an

With eight fingers for each half, row 1 is ``ap bn an bp bn ap bp an``, and row 2 is the same read from the right. The arrangement was chosen for three reasons:

- The second row is the first turned by 180 degrees about the centre of the array, with its contacts and tracks. Only the metal1 straps that join the two rows lie on one side. Every finger therefore has a twin of the same half at the point mirrored through the centre, and all four halves have their centroid at that centre. A linear gradient in any direction moves each half by the same amount, so it cancels between ``ap`` and ``an``, between ``bp`` and ``bn``, and between the a and b halves.
- Each row reads the same from the right as from the left once ``inp`` and ``inn`` are swapped. Partners therefore have the same neighbours and the same share of row ends, so edge effects fall on both sides of the pair alike.
- A point-mirrored twin puts half of each half's fingers in each row, and units of two fingers around one drain need an even number of them in each row. Together these make the finger count a multiple of 4, which is why 5 and 6 are refused.

The halves of one input must be equal, because the recycling stage's gm1 = gm1a(1 + K) takes them so, and two unequal counts are refused. ``tests/pair_plan_test.tcl`` computes every half's centroid from the planned order for 4 to 40 fingers, and checks that each row is its own mirror image with the inputs swapped. ``tests/pair_layout_test.tcl`` extracts the three showcase pairs and the two extreme ones with Magic and checks the drawn layout itself: each half has its fingers, on its own input, with all four centroids at one point, and each row begins and ends with a dummy. Copies of the small pair's extraction with two fingers traded between ``ap`` and ``an``, or with one dummy deleted, must fail it.

The ``pair`` bench
~~~~~~~~~~~~~~~~~~

``benches/primitives/pair.sp`` biases each pair size from an ideal tail current of 20 uA, holds the drains of the a halves at ``vdd`` - 0.6 V and those of the b halves at ``vdd`` - 0.3 V, and puts the inputs' common mode at half the supply. A DC sweep of the differential input ``v(inp) - v(inn)`` from -1 to 1 mV in steps of 20 uV finds the input at which the ``inp`` halves carry as much current as the ``inn`` halves. That input is ``offset_SIZE_uv``, without mismatch. An offset beyond 1 mV lies outside the sweep, so the measure fails, and sign-off then counts the row as failed.

``tests/pair_test.tcl`` reads the bench twice over. At the typical corner it compares the bench's figure on the extracted pairs with a second simulation of each pair's schematic, ``tests/cases/pair_servo.sp``, in which a loop of high gain drives the differential input until the two sides balance. They must agree within 50 uV. It then puts a 0.61 mV source in series with the ``inp`` gates of each schematic, so the hand value of the offset is -610 uV, and both decks must read it within 5 uV. A swapped side, a sign error or a factor of two in the input drive would fail that case.

MiM unit-capacitor array
------------------------

``kemrak::caps`` draws the amplifier's two compensation capacitors, Cm1 and Cm2, as one grid of equal cap_mim_m3_1 units. Each unit is a rectangle of the MiM layer on a metal3 bottom plate that extends 0.2 um beyond it, with a via3 contact array 0.2 um inside the MiM edge up to a metal4 pad. The units are split between the two capacitors by count, so the ratio Cm1/Cm2 is set by ``units1/units2`` and not by any drawn size. A complete ring of dummy units surrounds the active units, and both plates of every dummy unit are tied to the port ``dummy``, so no plate floats.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Parameter
     - Meaning
   * - ``name``
     - cell name
   * - ``w``, ``l``
     - width and length of one unit's MiM layer, in um, from 2 to 30 um (the range of the kit's own MiM device generator)
   * - ``units1``
     - units of the first capacitor (Cm1), at least 1
   * - ``units2``
     - units of the second capacitor (Cm2), at least 1
   * - ``buses``
     - optional, the sides of the ``c1top`` bus and of the ``c2top`` bus, each ``left`` or ``right`` (default ``left right``)
   * - ``stubs``
     - optional, the length in um by which a metal2 stub of every port reaches past the outline, 0 or more (default 0, no stubs)

.. list-table::
   :header-rows: 1
   :widths: 15 20 45

   * - Port
     - Layer without stubs
     - Net
   * - ``c1top``
     - metal4, or metal3 when both top-plate buses share a side
     - top plates of the first capacitor, on their bus
   * - ``c1bot``
     - metal2
     - bottom plates of the first capacitor, on the bus below
   * - ``c2top``
     - metal4
     - top plates of the second capacitor, on their bus
   * - ``c2bot``
     - metal2
     - bottom plates of the second capacitor, on the bus above
   * - ``dummy``
     - metal2
     - both plates of every dummy unit, on a tab past the outline on the side of the ``c1top`` bus

With ``stubs`` above 0, every port is labelled on metal2 instead, on the part of its stub past the outline.

The bottom plate carries more capacitance to ground than the top plate, up to three times as much in ``caps_large`` (see the table of showcase cells), so connect it to the node of lower impedance. In the amplifier, ``c1bot`` and ``c2bot`` both go to the output, ``c1top`` to the first-stage output and ``c2top`` to the second-stage output, and ``dummy`` goes to ground. The amplifier's array, ``irnmc_caps``, takes its unit size, ``buses`` and ``stubs`` from ``set mim`` in ``design/irnmc/choices.tcl`` and its unit counts from the sizing script. To build an array like it by hand:

.. code-block:: tcl

   kemrak::build caps {name irnmc_caps w 7 l 7 units1 97 units2 6 buses {left left} stubs 4} build

.. figure:: figures/caps_medium.png
   :width: 100%

   ``caps_medium`` as KLayout draws it: 12 units of Cm1 and 4 of Cm2 on a 4 by 4 grid inside a ring of 20 dummy units, whose bottom plates are joined into one piece of metal3. Metal4 lanes run between the rows and metal2 lanes between the columns to the four buses at the sides. Made by ``make figures``.

The arrangement
~~~~~~~~~~~~~~~

The active units fill the most nearly square grid that holds ``units1 + units2`` places. Every place is paired with the place that a half turn about the centre of the grid brings it to, and both places of a pair go to the same capacitor, so each capacitor has its centroid at the centre of the grid. When the grid has an odd number of places, the centre place goes to the capacitor with the odd count. Two odd counts would both need the centre, so they are refused. Places left over are filled with dummy units at the start of the bottom row and at the end of the top row, beside the ring, where their bottom plates join it.

The units of the second capacitor are spread over the grid. Its first pair goes next to the centre, and each further pair goes to the free place farthest from the units already placed. On the 4 by 4 grid of ``caps_medium`` the second capacitor lies on a broken diagonal, and on the 9 by 7 grid of ``caps_large`` no two of its ten units touch.

Every unit of one capacitor is wired alike. Its top plate runs up (Cm1) or down (Cm2) on a metal4 stub to a lane between the rows, and its bottom plate reaches a metal2 lane between the columns through a via2 on a metal3 tab at its left (Cm1) or right (Cm2) side. The metal4 lanes run across the array to the top-plate bus of their capacitor, and the metal2 lanes of the first capacitor leave the array at the bottom and those of the second at the top. Each dummy unit joins its top plate to its own bottom plate through a via3 on a tab at its right side. The units are spaced 1.84 um apart: the kit's 1.34 um between the MiM layer and metal3 of another net, plus the 0.5 um tab.

Buses and stubs
~~~~~~~~~~~~~~~

The buses run 0.9 um outside the ring. By default the ``c1top`` bus is at the left and the ``c2top`` bus at the right, both 1 um wide on metal4, and ``buses`` moves either one to the other side. The ``c1bot`` bus below the array and the ``c2bot`` bus above it are metal2 and do not move.

``dummy`` leaves the array on a tab of its own, on the side of the ``c1top`` bus. A via2 on the metal3 that joins the two lowest ring units of the outer column takes it down to a metal2 strip 0.33 um wide, which runs under the top-plate bus and ends 0.7 um past the outline, where it is labelled. The tab is drawn in every array. The rest of an array with the default ``buses`` and no ``stubs`` is drawn exactly as before the tab.

Both top-plate buses can share one side (``buses {left left}`` or ``buses {right right}``), so that every port faces the cells beside the array. The inner bus then carries ``c1top`` on metal3, 1.34 um from the MiM layer of the outer column (capm.11), and each ``c1top`` lane steps down onto it through a via3. The outer bus carries ``c2top`` on metal4 another 0.4 um further out, and its metal4 lanes pass over the inner bus. A second metal4 bus would have forced the outer lanes onto another layer to cross the inner one, with two more vias on every lane, while a metal3 bus needs one via3 for each ``c1top`` lane and only the distance that the kit already asks of metal3. The crossings add capacitance between the two top plates. In the amplifier's array of 7 x 7 um units, ``c1top`` to ``c2top`` reads 150.6 fF extracted with ``buses {left left}`` against 137.6 fF with the default buses (``signoff extract`` of both layouts, with 97 and 6 units).

.. figure:: figures/extreme_caps_facing.png
   :width: 100%

   ``extreme_caps_facing`` as KLayout draws it: ``buses {left left}`` and ``stubs 2``. The ``c1top`` bus is the inner metal3 strip, the ``c2top`` bus the outer metal4 strip, and the five metal2 stubs leave at the left. Made by ``make figures``.

With ``stubs`` above 0, every port also leaves the array as a horizontal metal2 stub 0.33 um wide, which runs ``stubs`` um past the outline and carries the port's label on that part. ``c1top`` and ``c2top`` leave on the side of their own bus, and ``c1bot``, ``c2bot`` and ``dummy`` on the side of the ``c1top`` bus, where the ``dummy`` tab takes the stub's length. A metal4 bus reaches its stub through a metal3 pad under it, 1.34 um or more from the MiM layer, with a via2 at the stub and a via3 above it. The metal3 bus needs the via2 alone. Every stub lies at a height of its own, at least 0.14 um from any other, so a vertical lane beside the array can land a via2 on any one stub and cross the others:

.. list-table::
   :header-rows: 1
   :widths: 15 65

   * - Stub
     - Height
   * - ``c1bot``
     - along the lower edge of the bottom bus
   * - ``dummy``
     - midway between the two lowest units of the outer column
   * - ``c2top``
     - at the ``c2top`` lane below the first active row
   * - ``c1top``
     - at the ``c1top`` lane above the first active row
   * - ``c2bot``
     - along the upper edge of the top bus

An array with stubs is placed like a block. Its build writes ``CELL.block`` beside ``CELL.mag`` with ``kemrak::place::write_block``, together with the views, and ``kemrak::place::run`` reads it in place of the layout (see the block guide, section "Placing a block at the next level"). Its outline is the array without the stubs and serves the router as a keep-out, its ``bbox`` includes the stubs, every edge is of kind ``n``, and its tracks are the stubs' parts past the outline, in nm in the cell's own coordinates. A build without stubs deletes a stale ``.block``. Nothing of the level above may be drawn over the array, because a metal3 lane there would join its bottom plates, and metal3 of the level above must keep 1.34 um from the MiM layer. The outline lies 1.9 um or more from the MiM layer on the sides of the top-plate buses and at the bottom and top, but only 0.9 um on a side that holds no top-plate bus, so keep a lane there 0.44 um clear of the outline.

The ``caps`` bench
~~~~~~~~~~~~~~~~~~

``benches/primitives/caps.sp`` places each showcase array four times. In each copy one plate is driven with 1 V of AC at 1 MHz on half the supply, and every other port is held at ground by a 0 V source of its own. The imaginary part of the current into the partner plate gives the coupling capacitance of each capacitor alone, ``c1_SIZE_ff`` and ``c2_SIZE_ff``, which is what sets a Miller loop. The current that none of the other three signal ports takes gives the driven plate's capacitance to ground (substrate and ``dummy``), ``c1top_SIZE_ff``, ``c1bot_SIZE_ff``, ``c2top_SIZE_ff`` and ``c2bot_SIZE_ff``. The row figure ``error_SIZE_pct`` is the measured C1/C2 against ``units1/units2``, in percent. The deck is written by ``benches/primitives/caps_deck.tcl`` from the cell table, so the unit counts are never typed twice. Rewrite it after you change a caps cell:

.. code-block:: console

   tclsh benches/primitives/caps_deck.tcl > benches/primitives/caps.sp

``tests/caps_test.tcl`` checks the bench at the typical corner in three ways. Each capacitor of each size must lie within 5% of the hand value from the kit's model card, 2.00 fF/um2 of area and 0.19 fF/um of perimeter for each unit, times the unit count, so a factor of two or a lost row of units shows up. Each bottom plate must have more capacitance to ground than its top plate, so swapped plates show up. And for ``caps_medium``, all six figures must agree within 0.2% with sums taken straight from the extracted netlist: the model value of every unit between the two nets, plus every extracted wiring capacitor between them. ``tests/caps_plan_test.tcl`` plans every pair of counts from 1 to 24 and checks the counts, the common centroid, the full ring and that no spare place is cut off from the ring. ``tests/caps_layout_test.tcl`` extracts every array cell with Magic and checks the drawn layout itself: one unit size, a full grid whose outer ring is all dummy units with both plates on ``dummy``, and both capacitors at the centre of the grid. Copies of the medium array's extraction with one unit moved to the other capacitor, one dummy deleted, or a dummy's top plate on ``c1top`` must fail it.

The same test reads every array cell's paint, together with three arrays that it builds itself from ``tests/cases/caps_sides.tcl`` (``buses {right right}``, ``{right left}`` and ``{left left}``). In each, the ``dummy`` label must lie on metal2 past every other layer on the side of the ``c1top`` bus, both top-plate labels beyond every MiM unit on their own sides, and no metal3 within 1.34 um of a MiM unit whose bottom plate it is not part of. An array with stubs must have every port past the outline, and its ``.block`` must read back with the array's outline, a ``bbox`` equal to the bounds of its paint, one track per port on its own drawn metal2 and at least 0.14 um from every other track in height. An array without stubs must have no ``.block``. ``extreme_caps_min`` and ``caps_small`` are compared with their drawings saved before the tab (``tests/cases/caps_saved/``): every layer must be the same but for one metal2 tab and one via2 on ``dummy``. Planted cases fail each of these checks, among them metal3 at 1.335 um, two tracks 0.135 um apart in both orders, and a ``.block`` with one track moved 5 nm into the outline. ``tests/caps_plan_test.tcl`` refuses a side other than ``left`` and ``right``, a wrong number of sides, a garbled list, and a negative, non-numeric or off-grid ``stubs``.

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

``kemrak::ring`` draws a closed p-tap ring (``kind p``) or an n-tap ring in an n-well (``kind n``) around a box of ``width`` by ``height`` um, with contacts, li1 and a metal1 strap all round. Its one port is ``tap``. Every row, mirror and pair draws its own ring with the same procedure.

A ring alone holds no device, and sign-off's LVS stops on such a cell with "the schematic holds no device". The six ring items therefore stay open in ``signoff/pending`` as a ``tool:`` row, and ``check/ring_nets.tcl`` extracts each ring with Magic in their place. It passes a ring only when it extracts as one net, the port ``tap``, with no device.

Tap contacts
~~~~~~~~~~~~

The tap, its li1 strip and the metal1 strap run unbroken all round, and so does the row of mcon contacts between li1 and metal1. The tap contacts (licon) are drawn in groups instead. Each group is 0.51 um long and holds two contacts, and along each side the groups lie at most 10 um apart, centre to centre, spread evenly between a group at each end of the side. Every corner therefore has contacts. A side too short for two groups (a contact line under 1.19 um) has contacts all along it. The pitch and the group length are ``ring_contact_pitch`` and ``ring_contact_length`` in the layout table of ``tech/sky130.tcl``, and every group lies on the 5 nm grid. ``tests/ring_contacts_test.tcl`` holds the groups to these rules for strips of many lengths and in the six built rings.

The groups keep extraction cheap. Sign-off extracts every cell with wire resistance, and Magic then makes each tap contact a node of the body net's resistor network, joined to nearly every device's body terminal. With contacts all along the strap, the rings' ``body`` nets held 2,773 of the 4,582 resistors in the amplifier's 17 role cells. Those nets carry no current, yet every simulation of an extracted netlist pays for their nodes. The table gives the resistors of each role cell's rc extraction with contacts all along the strap and with groups at 10 um, both on the tree of commit 43563b7, the second with the ring change. To repeat the count, netlist each role cell's schematic, run ``signoff extract`` with ``parasitics = "rc"`` on the role cells, and count the resistors with a node on ``body``.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16 16

   * - Role cell
     - Body, before
     - Body, after
     - All, before
     - All, after
   * - ``irnmc_input``
     - 160
     - 109
     - 275
     - 224
   * - ``irnmc_m7m8``
     - 367
     - 161
     - 483
     - 277
   * - ``irnmc_m10m9``
     - 367
     - 161
     - 483
     - 277
   * - ``irnmc_m11``
     - 36
     - 10
     - 61
     - 35
   * - ``irnmc_m12``
     - 36
     - 10
     - 61
     - 35
   * - ``irnmc_m13``
     - 6
     - 5
     - 29
     - 28
   * - ``irnmc_m14``
     - 6
     - 5
     - 29
     - 28
   * - ``irnmc_m15m16``
     - 111
     - 28
     - 161
     - 78
   * - ``irnmc_bias_n``
     - 782
     - 311
     - 1,035
     - 564
   * - ``irnmc_bias_p``
     - 385
     - 92
     - 520
     - 227
   * - ``irnmc_mb4``
     - 90
     - 12
     - 112
     - 34
   * - ``irnmc_mb5``
     - 36
     - 10
     - 60
     - 34
   * - ``irnmc_mb6``
     - 133
     - 16
     - 181
     - 64
   * - ``irnmc_m17``
     - 10
     - 6
     - 33
     - 29
   * - ``irnmc_m18m19``
     - 227
     - 29
     - 282
     - 84
   * - ``irnmc_m21``
     - 21
     - 8
     - 52
     - 39
   * - ``irnmc_caps``
     - 0
     - 0
     - 725
     - 725
   * - all 17
     - 2,773
     - 973
     - 4,582
     - 2,782

``irnmc_caps`` has no ring.

Pitch
~~~~~

The pitch trades extraction cost against the tap's resistance between groups. The same 17 cells were extracted at three pitches:

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 24

   * - Pitch
     - Body resistors
     - All resistors
     - Tap to strap, p-tap, worst
   * - contacts all along
     - 2,773
     - 4,582
     - a contact within 0.1 um
   * - 5 um
     - 1,901
     - 3,710
     - 0.69 kohm
   * - 10 um
     - 973
     - 2,782
     - 1.3 kohm
   * - 20 um
     - 528
     - 2,337
     - 2.5 kohm

Groups at 10 um remove two thirds of the body resistors. 20 um would remove only another sixth of all resistors and doubles the tap's resistance, so the library uses 10 um. Groups of a single contact saved 139 more body resistors at 10 um, but a group of two halves the contact's resistance and leaves no place that hangs on one contact. Note that the counts do not fall smoothly with the pitch. At 11 um, for example, ``irnmc_m7m8`` and ``irnmc_m10m9`` each read 180 body resistors against 161 at 10 um.

The resistance in the last column is a hand estimate, made from the sheet and contact resistances of the extraction section of the kit's Magic technology. The worst point of the tap lies midway between two groups 10 um apart, 4.745 um from the nearer edge of each. The tap is 0.41 um wide, so each way is 11.6 squares, and the two ways run in parallel, each through the two contacts of its group. li1 sits directly under the mcon row, and the mcon and metal1 add under 10 ohm.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 24

   * - Tap
     - Sheet resistance
     - Contact, each
     - Midway to strap
   * - p-tap (psd)
     - 197 ohm/sq
     - 585 ohm
     - 1.29 kohm
   * - p-tap, high-resistance corner
     - 228 ohm/sq
     - 840 ohm
     - 1.53 kohm
   * - n-tap (nsd)
     - 120 ohm/sq
     - 185 ohm
     - 0.74 kohm
   * - n-tap, high-resistance corner
     - 132 ohm/sq
     - 280 ohm
     - 0.83 kohm

For the p-tap at the typical values, each way is 11.6 x 197 + 585 / 2 = 2,572 ohm, and the two in parallel give 1.29 kohm. The substrate or well under the tap conducts too and is left out, so the real figure is lower.

Structure check
---------------

Sign-off's DRC and LVS cannot see some faults that matter for matching and noise. A guard ring with one side missing still joins through the substrate or the well, and a row without an end dummy is still legal and still matches its schematic once netgen has dropped the shorted dummies. In a block, a p-tap ring whose metal tie is missing still extracts on ``vss`` through the substrate. ``check/structure.py`` finds all three. It reads only the GDS that Magic writes from a cell, never the parameters it was built from, and extracts the nets with KLayout's netlist extractor. Four rules are held:

.. list-table::
   :header-rows: 1
   :widths: 16 64

   * - Rule
     - Holds when
   * - ``ring``
     - Every tap shape is one closed ring with exactly one hole, and every gate of the cell (poly over diffusion) lies inside the hole of such a ring. Shapes that touch only at a corner count as apart, so a ring with one corner cut away is open.
   * - ``mos-dummies``
     - In every diffusion strip, the gate at each end belongs to an off finger, and at least one finger of the strip is active. A finger is off only when its gate is on the body net (any p-tap for an n-channel strip, the n-well for a p-channel strip), or when its gate and both of its diffusions are on one net. A diode-connected finger is active, whichever diffusion the extraction calls its source.
   * - ``mim-dummies``
     - The MiM units are all of one size and lie on an evenly spaced grid with no empty place, every unit on the grid's outer ring has both plates on one net, and at least one unit inside the ring has its plates on two nets.
   * - ``ring-ties``
     - In a block, every p-tap ring (outside every n-well) reaches the net of the ``vss`` label through metal alone, and every n-tap ring (inside an n-well) the net of the ``vdd`` label. The block holds at least one ring, and its top level carries exactly one ``vdd`` and one ``vss`` label, each on a metal shape, on two different nets.

Run it on every built cell with ``make check-structure``, which streams each cell to ``build/gds/CELL.gds`` with ``lib/write_gds.tcl`` first. ``make test`` runs it after the project's tests. It prints one line for each cell and rule:

.. code-block:: text

   structure: reading build/gds/mirror_small.gds
   PASS mirror_small ring: 1 closed ring around 18 gates
   PASS mirror_small mos-dummies: off dummies at both ends of 1 strip
   N/A mirror_small mim-dummies: no MiM unit
   N/A mirror_small ring-ties: no vdd or vss label at the top level

A rule that finds nothing of its kind prints ``N/A``. The check exits with status 1 on a broken rule, and also on a missing or unreadable file, a cell where no rule applies, a shape that it cannot place (a gate without two diffusion sides, a diffusion without a gate, a MiM unit off the grid or of another size), and any error inside the check itself. To check a cell of your own, stream it and run the check on the file with a Python that has the ``klayout`` module (``$PYTHON_EXE`` on the project's machine):

.. code-block:: console

   lib/magic.sh lib/write_gds.tcl build/mag/bias_mirror.mag build/gds/bias_mirror.gds
   $PYTHON_EXE check/structure.py build/gds/bias_mirror.gds

The nets come from the kit's layer stack: diffusion, taps and poly through licon to li1, then mcon, metal1 and the vias up to metal5. A via3 over the MiM top plate joins the top plate to metal4, and a via3 elsewhere joins metal3 to metal4. An n-tap is joined to its n-well. Labels on li1 and metal name the nets in the messages. The ``ring-ties`` rule builds nets of its own, described below.

``tests/structure_test.tcl`` plants faults in copies of built cells with ``tests/cases/plant_structure.py``, and each copy must fail with the expected line. The planted cases are each of the four sides of a ring, one corner, a ring cut into two pieces, a gate outside the ring, the left and the right end dummy, one dummy MiM unit, the via that ties one dummy unit's top plate to its bottom plate, an empty cell, a cell with metal only, and a missing, a truncated and a text file. It also builds a 1:1 row in the order dummy, diode-connected input, output, dummy, deletes the input-side dummy and expects the check to fail, because an end finger with its gate on its drain is not a dummy. In sign-off, the faults ``ring_side`` and ``dummy_missing`` patch a copy of the library so that every ring is drawn without its left side, or every strip without its left end dummy, and ``make check-structure`` must fail on the copy.

The check sees only the shapes named above, so some faults pass it:

* The tap type is not compared with the devices inside, and in a primitive the ring's metal strap and its tie to the ``body`` port are not checked. LVS and ``check/ring_nets.tcl`` see the nets. Note that a p-tap ring cut into two pieces still extracts as one net in Magic, because the pieces join through the substrate, so ``check/ring_nets.tcl`` passes it and only the structure check fails it.
* A dummy's width and length are not compared with the active fingers, so a narrower dummy at the end of a strip passes.
* A dummy MiM unit whose two plates are shorted but tied to no port passes. LVS compares it with the schematic, where every dummy unit is on ``dummy``.
* The resistor's dummy segments are not checked yet, because the resistor primitive has not been built.

Ring ties
~~~~~~~~~

The ``ring-ties`` rule applies to a cell whose top level carries the labels ``vdd`` and ``vss``, which are the supply ports of a laid-out block such as ``irnmc_core``. A guard ring is any closed tap shape with a hole, and a block holds one for each placed cell and one more for its frame. The rule builds nets on a flat copy of the block from the tap, licon, li1, mcon and the metals and vias alone, so a ring is never joined to a net through the substrate, the n-well, poly or diffusion. On ``irnmc_core`` it prints:

.. code-block:: text

   PASS irnmc_core ring-ties: 5 p-tap rings on vss and 4 n-tap rings on vdd

These are the four NMOS cells and the frame, and the four PMOS cells, of the first stage's floorplan. Each ring that misses its supply fails on a line of its own, which gives the ring's box and the labels and the highest layer that its metal does reach:

.. code-block:: text

   FAIL irnmc_core ring-ties: the p-tap ring at (-16.565, 0.000) to (-12.545, 5.755) um is not tied by metal to vss, its metal reaches body in irnmc_m13, up to met1

The rule also fails a block that carries one of the two labels without the other, two labels of one name, a label on no metal, the two labels on one net, a block with no ring, and a tap ring that lies across an n-well edge. A cell that places no other cell and carries only one of the two labels prints ``N/A``, because a row may name one of its nets ``vdd`` (``extreme_row_cascode`` does).

In ``tests/structure_test.tcl``, the built ``irnmc_core`` must pass with as many rings of each kind as its floorplan and the sizes give, and a copy with the vias over one ring lifted must fail on that ring alone. ``tests/cases/ring_ties.py`` draws small blocks of two rings of different sizes, with a ``vss`` rail on metal3 and a ``vdd`` rail on metal2:

.. list-table::
   :header-rows: 1
   :widths: 48 20

   * - Block
     - Result
   * - Both p-tap rings tied to ``vss``, a p-tap and an n-tap ring each tied to its supply, or an n-well that meets a tied p-tap ring's outer edge
     - pass
   * - The small ring untied and drawn first, the large ring untied and drawn second, or both untied
     - fail on each untied ring and no other
   * - An n-tap ring tied to ``vss``, or an untied n-tap ring that shares its n-well with a tied one
     - fail on that ring
   * - An n-well 5 nm over a p-tap ring
     - fail, the ring lies across an n-well edge
   * - No ring, no ``vdd`` label, no ``vss`` label, two ``vss`` labels, a ``vss`` label off its rail, or the two rails joined
     - fail

The rule asks only that a metal path exists, so the number of vias in a ring's stack and the resistance of its tie are not checked. The labels must be spelled ``vdd`` and ``vss`` in lower case. A block that carries neither label prints ``N/A``, and so does a flattened block that carries only one.

Schematic views
---------------

A MiM array's schematic lists one cap_mim_m3_1 for each unit, row by row from the bottom, the dummy units included with both plates on ``dummy``. The MOS schematic lists one device for each finger (W is the finger width, nf = 1), in the order of the strip from left to right, so it looks to the simulator exactly as Magic's extraction does. A finger of device ``out`` is named ``Mout_1``, ``Mout_2`` and so on, and the two end dummies are ``D1`` and ``D2``. The split pair lists its first row, then its second row from left to right, and then its four end dummies, ``D1`` to ``D4``. LVS merges the parallel fingers on both sides before it compares sizes. Each finger also gets its own mismatch draw in a Monte Carlo run, as it does in the extracted netlist.

Showcase cells
--------------

The showcase cells are listed in ``cells/primitives.tcl``. The cell areas, worst figures and wiring figures in the tables below come from ``signoff run signoff/primitives.toml`` in the two-core CI run of commit ae557c2 on a clean clone (``taskset -c 0,1 bash .ci/run``). The corners of the worst figures come from the table that the same sign-off writes (``build/signoff/primitives/spec/table.md``), and the array capacitances at the typical corner from ``signoff sim signoff/primitives.toml caps --corner tt`` on the same sources. Worst means furthest from zero over the 21 corners, on the layout extracted with rc. The wiring figure is the ``wiring_fF`` figure that sign-off's pex check reports for the cell, in fF.

All three mirrors have K = 3 and four fingers for each unit. The mirror error stays below 0.1% at every corner, against the specification's 1%.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 20

   * - Cell
     - Device
     - Finger W x L (um)
     - Input unit gate area (um2)
     - Cell area (um2)
     - Worst ``mirror_error`` (%)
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

The pairs use nfet_01v8_lvt, the device that the amplifier's input window asks for, and ``pair_medium`` has the 4 um by 0.5 um finger for which the architecture gives the input device's operating points. Their offsets stay below 4 uV at every corner, against the specification's 200 uV. On the schematics the same bench reads below 1e-6 uV at all 21 corners (``signoff sim signoff/primitives.toml pair --schematic``), and on the layouts extracted with capacitance only it reads 1.2e-12 uV (``signoff sim`` at tt, with ``parasitics = "c"`` in a copy of ``tests/cases/pair_check.toml``), so the few microvolts come from the wire resistance of the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 12 12 20

   * - Cell
     - Device
     - Finger W x L (um)
     - Fingers of each half
     - Gate area of each half (um2)
     - Cell area (um2)
     - Worst ``pair_offset`` (uV)
   * - ``pair_small``
     - nfet_01v8_lvt
     - 2 x 0.5
     - 4
     - 4
     - 179.2
     - -3.68 (ss_1v62_125)
   * - ``pair_medium``
     - nfet_01v8_lvt
     - 4 x 0.5
     - 4
     - 8
     - 229.6
     - -3.58 (fs_1v62_125)
   * - ``pair_large``
     - nfet_01v8_lvt
     - 4 x 1
     - 8
     - 32
     - 508.7
     - 0.40 (ff_1v62_m40)

The arrays hold the ratios 4, 3 and 5.3, and ``caps_large`` holds what the amplifier needs: 5.30 pF for Cm1 and 1.00 pF for Cm2 at the typical corner. Their total active plate area runs from 60 to 2879 um2. The ratio error stays within 0.7% at every corner, against the specification's 2%. It is largest at the ff corners, where the kit's MiM capacitance is lowest and the wiring counts for most. The four ff corners read alike, because neither the supply nor the temperature enters the MiM model. The capacitances are those of the ``caps`` bench at the typical corner, and the plate-to-ground figures give, in order, ``c1top``, ``c1bot``, ``c2top`` and ``c2bot``.

.. list-table::
   :header-rows: 1
   :widths: 14 11 12 12 14 17 10 10

   * - Cell
     - Unit W x L (um)
     - ``units1``, ``units2``
     - Grid with ring
     - C1, C2 (fF)
     - Plates to ground (fF)
     - Cell area (um2)
     - Worst ``cap_ratio_error`` (%)
   * - ``caps_small``
     - 3 x 4
     - 4, 1
     - 5 x 5, with 4 spare places
     - 110.1, 27.7
     - 10.9, 13.4, 10.1, 11.2
     - 815.1
     - -0.65 (ff_1v62_m40)
   * - ``caps_medium``
     - 5 x 5
     - 12, 4
     - 6 x 6
     - 668.0, 222.9
     - 14.3, 24.5, 13.5, 18.5
     - 1849.0
     - -0.11 (ff_1v62_m40)
   * - ``caps_large``
     - 6.76 x 6.76
     - 53, 10
     - 11 x 9
     - 5301, 1001
     - 35.5, 103.3, 32.1, 63.3
     - 7663.0
     - -0.093 (ff_1v62_m40)

The rows show the general form with devices on different gate nets. No bench measures them. They are held to DRC, LVS with device sizes and extraction, like every cell.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 38 10 14

   * - Cell
     - Device
     - Finger W x L (um)
     - Devices, fingers left to right
     - Gate area (um2)
     - Cell area (um2), wiring (fF)
   * - ``row_small``
     - nfet_01v8
     - 1 x 0.5
     - a source-follower pair: ``f1`` and ``f2`` with gates ``in1`` and ``in2``, a common drain ``d`` and sources ``out1`` and ``out2``, placed ``f1 f2 f2 f1``
     - 2
     - 39.3, 6.9
   * - ``row_medium``
     - pfet_01v8
     - 2 x 1
     - a cascoded current source: ``src`` (gate ``vb``) and its cascode ``cas`` (gate ``vc``), four fingers each, joined at ``mid``
     - 16
     - 104.9, 32.0
   * - ``row_large``
     - pfet_01v8
     - 4 x 1
     - a cascode pair sharing the gate ``vc`` on the source ``x``, fed by ``t`` (gate ``vb``), placed ``c1 c1 t t t t c2 c2``
     - 32
     - 141.6, 42.5

.. figure:: figures/row_large.png
   :width: 100%

   ``row_large`` as KLayout draws it: the cascodes ``c1`` and ``c2`` at the ends of the strip and ``t`` between them, with the end dummies on ``x``. Made by ``make figures``.

The rings enclose boxes of 4 x 4, 10 x 10 and 40 x 40 um. The p-tap rings cover 25.7, 122.5 and 1686.7 um2, and the n-tap rings 26.8, 125.0 and 1695.8 um2.

The cells in ``cells/extremes.tcl`` are signed off beside the showcase cells, so that every change to the generators is also drawn at their limits: the kit's shortest gate (0.15 um, where the gate contacts are staggered), the narrowest finger (0.42 um), a low-threshold pfet, a PMOS cascode pair, a mirror with two outputs, one with an external gate, a pair at the shortest gate and the narrowest finger, a low-threshold pfet pair with three units of each half in each row, and four MiM arrays: 2 x 2 um units in a line of three, 2 x 30 um units with two spare places, 30 x 2 um units whose first capacitor is one unit at the centre, and 3 x 3 um units with both top-plate buses and 2 um stubs on every port at the left.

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

The combined continuous MiM model that sign-off simulates has no perimeter term. It takes 2.00 fF/um2 of the plate widened by 0.15 um at the typical corner, 2.23 fF/um2 of the plate widened by 0.245 um at the ss corners (high capacitance) and 1.78 fF/um2 of the plate widened by 0.055 um at the ff corners (low capacitance). A 5 x 5 um unit is 53.0 fF at the typical corner, against 53.8 fF from the older model card of 2.00 fF/um2 and 0.19 fF/um of perimeter. The extracted ``caps_medium`` adds 31.5 fF of wiring between the plates of its first capacitor to the 636.5 fF of its twelve units, 4.9% more, so its C1 reads 3.5% above the hand value of the older card. Every unit of one capacitor is wired alike, so the wiring adds to both capacitors in proportion and their ratio moves by only 0.1%.

The kit's MiM subcircuit ignores ``MF`` without a warning under sign-off's models. A 10 x 10 um unit reads 206.0 fF alone, 206.0 fF with ``MF=4`` and 824.2 fF with ``m=4`` (``signoff sim tests/cases/mim_mf.toml mim_mf --corner tt --schematic`` at commit 7f3edcc, on the deck ``tests/cases/mim_mf.sp``). The 206.0 fF is the hand value of 2.00 fF/um2 on the plate widened by 0.15 um. ``tests/kit_notes_test.tcl`` runs the same command and fails if ``MF=4`` ever reads more than one unit. ``kemrak::caps`` writes one instance for each unit with ``MF=1``, and so must you when you write a MiM array of your own into a schematic or bench. Never use ``MF``, and never ``m`` on a subcircuit of your own, because ngspice can drop it silently.

Both sign-off configurations set ngspice's KLU solver (``options = "klu"``), which runs an extracted netlist in about half the time of the default Sparse solver. The three primitive benches read the same figures with either solver at tt and ss_1v62_125, to every digit that they print (``signoff sim signoff/primitives.toml mirror pair caps --corner tt,ss_1v62_125`` with and without the option, on the tree of commit 6a85b79 before it was committed), and the amplifier's comparison is in its notes. ngspice's noise analysis refuses KLU ("Noise simulation is not (yet) supported with 'option KLU'") and the run is voided, so a noise deck must take the Sparse solver back with ``.options sparse`` of its own, as the amplifier's ``noise`` bench does.

The kit's older KLayout deck (``sky130A.lydrc``) writes its capm rules on metal2 and via2, but sign-off runs ``sky130A_mr.drc``, whose capm rules are on metal3 and via3, together with Magic's full rules, so every capm rule is checked on the arrays.
