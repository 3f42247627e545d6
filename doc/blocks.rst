Placing and routing a block
===========================

A block is built from cells that the primitives have already written: ``kemrak::place`` (``lib/place.tcl``) places them in rows, and ``kemrak::route`` (``lib/route.tcl``) wires them with explicit lanes. Both read plain Tcl data, a floorplan and a routing table, and take every coordinate from the placed cells, so a change of sizes moves the cells and their wires with it. The amplifier's first stage, ``irnmc_core``, is the first block built this way (see the Layout section of the amplifier notes).

.. figure:: figures/irnmc_core.png
   :width: 100%

   ``irnmc_core`` as KLayout draws it: the recycling mirrors at the top, the PMOS cascodes under them, the input pair in the middle, and the NMOS cascodes beside the sinks at the bottom, inside the frame's p-tap ring. Vertical lanes are metal3 and the short horizontal runs metal4. Made by ``make figures``.

Building a block
----------------

Your block's script runs in Magic through ``lib/magic.sh``, after the cells are built into one folder:

.. code-block:: tcl

   # myblock.tcl
   source floorplan.tcl
   source routes.tcl
   set placed [kemrak::place::run $floorplan build/mag]
   lassign [kemrak::route::connections build/spice/myblock.spice myblock] ports connections
   set routed [kemrak::route::plan $placed $routes $connections $ports]
   kemrak::route::draw $routed $ports
   kemrak::draw::save_to myblock build/mag/myblock.mag

``kemrak::route::connections`` reads the block's schematic netlist, so the router knows the net of every instance's port and the block's ports in their order. ``kemrak::place::run`` deletes the block's saved ``.mag`` before it loads anything, because Magic would otherwise load the saved cell from its path and place every instance a second time. The amplifier's ``design/irnmc/layout.tcl`` is a complete example.

Floorplan
---------

The floorplan names the new cell and lists rows from bottom to top, each a list of instances from left to right with the cell and the orientation of each.

.. code-block:: tcl

   set floorplan {
       cell irnmc_core
       frame 1
       rows {
           {{xm13 irnmc_m13 S} {xm15m16 irnmc_m15m16 N} {xm14 irnmc_m14 FS}}
           {{xinput irnmc_input N}}
       }
   }

``N`` places a cell as drawn, ``FN`` mirrors it left to right, ``FS`` top to bottom and ``S`` both. The floorplan holds no number. Cells in a row and rows above each other are spaced by the kinds of the edges that face each other, from ``tech/sky130.tcl``:

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Facing edges
     - Spacing
     - Rule
   * - NMOS and NMOS
     - 0.27 um
     - tap to tap (difftap.3)
   * - NMOS and PMOS
     - 0.13 um
     - p-tap to n-well (difftap.9)
   * - PMOS and PMOS
     - 0
     - abutted, so the n-wells merge; any gap under 1.27 um fails nwell.2a
   * - NMOS and a framed block's side
     - 0.27 um
     - tap to tap with the block's frame
   * - PMOS and a framed block's side
     - refused
     - the side holds both a p-tap and an n-well

A row rises clear of every cell below it. Each row is centred on the block's axis, x = 0, by the device extents of its outermost cells, not by their outlines, so a single cell such as the input pair puts its diffusion strips on the axis even though its straps widen it on one side. Two mirror images in one row (``S`` and ``FS`` of the same cell, say) then lie symmetric about the axis.

Three more keys shape a floorplan. ``axis INSTANCE`` centres the row that holds that instance on the instance's own devices, so the amplifier keeps its first stage on the axis with the second and output stages beside it. A bar (``|``) between two cells of a row puts the middle of the gap between them on the axis; the first stage's mirror images use it, so a mirror resized by a fault leaves its twin in place. ``beside {INSTANCE CELL ORIENTATION left|right}`` places one cell beside every row, its bottom level with the lowest row's, at the spacing of its kind from each row's outer cell counted from its stubs, so the stubs lie in the gap; the amplifier's MiM array stands there.

.. code-block:: tcl

   set floorplan {
       cell irnmc
       axis xcore
       rows {
           {{xmb6 irnmc_mb6 N} {xbias_n irnmc_bias_n N}}
           {{xcore irnmc_core N} {xm17 irnmc_m17 N} {xm21 irnmc_m21 N}}
       }
       beside {xcaps irnmc_caps N right}
   }

``frame 1`` draws a p-tap ring around the NMOS rows and paints n-well over the PMOS rows, both out to the block's widest row. The NMOS rows must come first and the PMOS rows after them. The frame gives the block straight edges: the taps at the bottom and up the NMOS part of each side, the n-well at the top and up the PMOS part, so a cell placed beside it keeps the spacing of its own kind. The frame's ring needs a lane of its own net, like any other ring.

Routing table
-------------

Every net is drawn as vertical metal3 lanes, 0.33 um wide, in slots of 0.63 um counted from the axis (negative to the left), with metal4 runs where a net crosses from one lane to another. Metal4 carries nothing else.

.. code-block:: tcl

   set routes {
       n1 {
           lanes {
               a {slot 5 joins {xm12 n1}}
               b {slot 28}
               c {slot 24 joins {xm14 n1}}
           }
           runs {
               {from a to b at {xm12 n1}}
               {from b to c at {xm14 n1}}
           }
           port {side right lane b at {xm14 n1}}
       }
       vss {
           lanes {a {slot -6 joins {frame body xinput body xm15m16 body xm15m16 source}}}
           port {side bottom lane a}
       }
   }

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ``slot``
     - the lane's place, a whole number in plain decimal, or ``{INSTANCE left|right COUNT}``: COUNT slots from the slot nearest that edge of a placed cell, so a lane over a cell or beside a block follows it when the cell is resized
   * - ``joins``
     - instance and port pairs. A lane joins a metal2 track of the port with a via2 at its centre line; the via's centre keeps 0.185 um from the track's ends. ``body`` means the instance's guard ring, and ``frame body`` the frame's
   * - ``reach``
     - instance and port pairs whose height the lane reaches without joining, to make two lanes equal in length
   * - ``runs``
     - a metal4 run between two lanes of the net at the height of any named track, or ``{INSTANCE top|bottom COUNT}``, COUNT pitches above a cell's top or below its bottom, with a via3 at each end. ``at port`` puts the run at the height of the net's port via, where it meets a metal4 port stub with no via between them: two branches of a supply that must share nothing but the port join there
   * - ``port``
     - the block port's stub: ``bottom`` or ``top`` at the end of its lane, ``left`` or ``right`` at the height of a named track; ``layer metal4`` draws it on metal4 over a via3, as the amplifier's ports are

A lane spans the heights it must reach plus 0.2 um, and a short lane grows to the metal3 minimum area. Every lane of a supply net puts a via1 and via2 stack on each ring of its net that it crosses, unless the stack's metal2 would come within 0.14 um of another net's metal2. Each port stub is metal2, 0.33 um wide, and runs 0.7 um past the outline; the port's label lies on that outer part.

The router stops with a message that names the nets and the place when:

* two shapes of different nets overlap or come closer than the spacing on metal2, metal3 or metal4 (0.14, 0.3 and 0.3 um), or two shapes of one net come that close without touching;
* a lane misses the track it joins, or joins a port that the schematic puts on another net;
* a port of the schematic, or a ring, has no route, or a port of the block has no stub, or a run asks for the height of a port that its net doesn't have;
* any shape enters a keep-out box passed to ``kemrak::route::plan`` (``kemrak::route::block_keepouts`` gives every placed block's outline, a MiM array's among them);
* a shape on metal3 or metal4 comes within the spacing of a placed block's own wiring, which the block's geometry file lists, or of the outline of a block that lists none.

Placing a block at the next level
---------------------------------

A framed block is placed like a cell. Its layout script writes ``kemrak::place::write_block`` beside the ``.mag`` (``build/mag/irnmc_core.block``): the outline, the kind of each edge, the device extent centred on the block's axis, the port stubs' outer parts as its tracks, and its own metal3 and metal4 shapes, which must lie inside the outline. ``kemrak::place::run`` reads that file in place of the ``.mag`` whenever it exists. A block alone in its row then lands with its axis on the level's axis, so the level's slots meet its stubs. A lane of the level above lands its via2 at the stub's far end, which keeps it 0.3 um from the block's own lanes, and passes the block's outline as a keep-out, so nothing of the level above is drawn inside it. ``tests/core_frame_test.tcl`` places ``irnmc_core`` between an NMOS and a PMOS stand-in cell, runs a lane to every port and passes signoff's DRC and LVS.

A MiM array built with ``stubs`` is placed the same way. Its build writes ``CELL.block`` beside the layout, with the array without its stubs as the outline, n-kind edges and each port's stub past the outline as its track (see the user guide to the primitives, section "Buses and stubs"). Its stubs are horizontal, so a lane of the level above lands its via2 at the stub's height, anywhere along the stub but 0.185 um from its ends.

How the library is held
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Test
     - Checks
   * - ``tests/place_test.tcl``
     - outlines of unequal cells in both orders against hand values; refusals; a garbled ``.mag``; two NMOS cells 5 nm under the tech spacing fail Magic's DRC and pass at it
   * - ``tests/route_test.tcl``
     - a clean table against hand boxes, a run at the port's height among them; every stop above on its own table in ``tests/cases/route/``, each naming its nets
   * - ``tests/core_layout_test.tcl``
     - two runs of the amplifier's layout give the same cell; the extracted first stage joins each net's ports and nothing else; the extracted ``n1`` wiring against a hand sum
   * - ``tests/core_frame_test.tcl``
     - the framed block between two stand-ins, clean in DRC and LVS
   * - ``tests/top_layout_test.tcl``
     - two runs of the whole amplifier's layout give the same cell; the extracted amplifier joins each port net's devices and nothing else
