VM layout cells
===============

The VM is laid out from a few cells, each drawn by a KLayout script in ``herds/vm/`` from ``build/vm/sizing.json`` with the kit's SG13_dev PCells. ``herds layout vm`` draws all of them in one KLayout session (``layout_vm.py``, which calls each cell's own script), writes ``build/vm/CELL.gds`` for every cell and ``build/vm/layout.json``, and prints the predicted area of the VM beside the area row. ``herds layout CELL`` runs one cell's script alone. The array, which is not drawn yet, only places these cells and routes between them.

Every figure below comes from ``herds layout vm`` on the sizing of ``make build``, unless another run is named.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Contents
   * - vm_slice
     - 6.20 x 13.62
     - two rppd and eight mixer switches, see the slice's script
   * - vm_rotator
     - 9.14 x 21.785
     - the sixteen rotator switches in four groups, their select stubs, the branch and virtual-ground hubs, and a ptap strip on vss along its right side
   * - vm_unit
     - 15.34 x 21.785
     - vm_slice at the left and vm_rotator at the right of one site, the lanes that join them, the joined rails and tracks, the virtual-ground taps, and the four vias of one segment's selects
   * - vm_dummy
     - 15.34 x 21.785
     - the slice's resistors and mixer switches at their places in the unit, every terminal on vss, the ptap strip, and the unit's joined metal
   * - vm_decoder
     - 12.31 x 7.175
     - two inverters and four NOR2 in one row, nmos over a ptap rail on vss, pmos in an n-well under an ntap rail on vdd
   * - vm_tile
     - 61.36 x 87.14
     - four units of segments 1 to 4 inside a ring of twelve dummies, for the DRC of abutment

The LO driver (vm_lo_driver) is not drawn, because its circuit is being redesigned. ``signoff/vm.toml`` lists it with no layout, and its script will join ``herds layout vm`` as one more cell.

Site
----

The site is 15.34 µm by 21.785 µm (334.2 µm²), which is also the least pitch that the script can draw. Its height is set by the rotator. Its four groups of 4.38 µm stand one under and three over the phase rails of the slice, and the top group keeps the wide-metal space of 0.22 µm to the vss rail of the site above. Its width is the slice's 6.20 µm and the rotator's 9.14 µm side by side. A pitch given with ``-rd pitch=WIDTH,HEIGHT`` may be larger, and the script refuses one that is smaller in either direction. Extra width goes between the slice and the rotator, and extra height above the top group.

Rows of sites abut left to right and bottom to top without flips. The metal that crosses a side joins the neighbour's.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Place in the site
   * - vss
     - Metal1
     - rail along the bottom (y 0.15 to 0.51) and the ptap strip along the right side, full height
   * - ph_0 to ph_3
     - Metal2
     - the slice's rails (0.30 µm at 0.60 µm pitch, y 5.76 to 7.86), carried across the rotator
   * - select tracks
     - Metal4
     - 20 tracks of 0.20 µm at 0.41 µm pitch, across the site, segment by segment, select by select
   * - rf_p, rf_n
     - Metal3
     - the slice's strips at x 5.10 to 5.40 and 5.70 to 6.00, over the full height, so a column of sites forms one bus of each
   * - vg_0 to vg_3
     - Metal5
     - taps of 1.46 µm across the site, 0.15 µm short of each side, at y = (2k + 1) H/8 for vg_k; they are not joined, and straps on TopMetal1 and TopMetal2 land on them with TopVia1

With taps at a pitch of H/4 (5.45 µm), straps along the row may be 3.4 µm wide with TopMetal2's 2 µm space.

Rotator
-------

Each group of the rotator serves one virtual ground, group k vg_k. Its four switches of two fingers share their outer contact rows, which are vg_k, and switch p of every group sits on branch bb_p, so its middle row is bb_p and its gate is select (k - p) mod 4. The fingers run along the row of sites. Every contact row reaches its hub through its own Via1 and Via2, two on a branch row and three on a virtual-ground row. Each branch hub is a Metal3 line from its lane at the bottom up through all four groups. Each virtual-ground hub stays within its group and goes up to Metal5 on the group's middle row through three Via3 and three Via4, and a Metal5 riser joins it to its tap. The lanes are Metal4 with two Via3 at each end, and they join the slice's bb strips to the branch hubs along the bottom of the site. Every path from a branch to a virtual ground therefore crosses the same number of vias, and its wiring is a part that belongs to the branch (the slice's strip, the lane, the hub up to the branch's row in the lowest group and the place of that row in a group) plus a part that belongs to the ground (the hub's rise to the ground's group and the riser). No part depends on the select alone, which would change the weights with the code. The gates are joined by a poly bar at the left end of each switch, and a Metal2 jog takes each bar's contact to one of four Metal3 select stubs. The stubs run over the whole height, so a via to any track can be placed on them.

Select vias and LVS
-------------------

All 20 tracks are drawn in vm_unit_base, the part of the unit common to every segment. The four Via3 from the select stubs to the tracks of segment s are the cell vm_unit_select_s, and a unit of segment s is vm_unit_base with vm_unit_select_s. The tracks lie at y 1.84 + 0.41 n µm (bottom edges), except where the Metal4 pads of the virtual-ground stacks lie, and ``layout.json`` lists each with its segment and select.

The unit's own GDS (``vm_unit.gds``) is the unit of segment 0. It labels only the four tracks of segment 0, as sel_0 to sel_3, and leaves the other 16 unlabelled, because they are no port of the vm_unit schematic and only the array names them. signoff's LVS then holds the unit's selects to the tracks that its vias reach. In a trial on a copy of vm_unit.gds with the 16 unused tracks labelled by their own names, signoff passed as well, so floating labelled tracks do not fail it, but they would be ports that the schematic lacks. The tile holds the units of segments 1 to 4, and its schematic gives each its own select nets (sel1_0 to sel4_3), so between them the unit and the tile take every select cell through LVS.

Dummy
-----

vm_dummy places the switches and resistors of the slice at the same places and ties them to vss. Drains and sources go to Metal1 bars beside their rows, gates go through a contact to a bar between the rows, and the resistor heads go to the nearer bar. The bars run to the ptap strip. The dummy carries the unit's vss rail, phase rails, select tracks and rf strips unconnected to its devices, so that a row or a column of sites stays joined through a dummy. It has no rotator. signoff's LVS drops shorted devices, so it cannot judge a cell whose every device is shorted. A schematic with one switch fewer, or with a longer resistor, passed as well (``signoff run signoff/vm.toml --only lvs``). ``tests/test_vm_layout.py`` therefore extracts the dummy's nets in KLayout and requires every Activ and poly piece to lie on the net of the vss label. The resistor bodies under the salicide block are left out of that check, so each head is a piece of its own.

Substrate ties
--------------

The kit's rule LU.b allows no part of an nmos active farther than 20 µm from a substrate tie. The unit has the slice's ptap along its bottom and the ptap strip along the right side of the rotator, and the dummy has the strip alone. ``tests/klayout_site_checks.py`` reads the GDS and measures the distance from every point of every nmos active to the nearest tie, and ``tests/test_vm_layout.py`` holds it below 20 µm. On the GDS of ``herds layout vm`` the largest are 10.2 µm in the unit and 14.5 µm in the dummy. With the strip's tie removed (``tests/cases/strip_without_tie.patch``), the dummy has no tie, and the far corner of the rotator lies 22.9 µm from the slice's tap. The kit's deck flags an active only when no part of it comes within 20 µm, and it found no violation in that unit (the kit's ``run_drc.py`` on the patched copy's vm_unit.gds), so the test measures from every point.

Decoder
-------

vm_decoder draws the decoder of ``cells/vm.spice`` from the decoder sizes of sizing.json. Each inverter and NOR2 input has its gate line from nmos to pmos with a contact between the rows. The contact is shifted 0.2 µm away from the output's column, so that the output can pass between the rows on Metal1. The code bits i and q and their complements run on four Metal2 tracks between the rows, and the first nmos of each NOR2 joins the second over the nmos row on Metal2. One pSD covers the pmos row, because the PCells' own pSD leave less than the rule's 0.31 µm between neighbours.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (µm)
   * - i, q
     - Metal2
     - tracks across the cell at y 1.99 and 2.81 (bottom edges)
   * - sel_0 to sel_3
     - Metal1
     - the output column of each NOR2 between the rows
   * - vss, vdd
     - Metal1
     - rails along the bottom and the top

Tile
----

vm_tile is four sites by four. The middle two by two are units of segments 1 and 2 (lower row) and 3 and 4, and twelve dummies surround them. Its schematic is in ``cells/vm_layout.spice``, written with the dummy's by ``herds size vm`` through the project's SPICE writer from ``herds/vm/cells.py``. The dummies are left out of it because signoff's LVS drops shorted devices. Each row's rails and tracks and each column's rf strips are labelled once, every unit's taps are labelled, and signoff takes the pieces of rf_p, rf_n, ph_0 to ph_3 and vg_0 to vg_3 as joined by the level above.

layout.json
-----------

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - site
     - the site pitch (width_um, height_um) and the least pitch the rules allow
   * - cells.vm_slice, cells.vm_rotator
     - place and size of the slice and the rotator in the site
   * - cells.vm_unit.ports
     - layer and box of every port of the unit of segment 0
   * - cells.vm_unit.tracks
     - segment, select, net name, layer and box of every select track
   * - cells.vm_unit.select_vias
     - x of the Via3 of each select, on its stub
   * - cells.vm_unit.vg_taps
     - y and height of each tap, and the y of its stack
   * - cells.vm_dummy, cells.vm_decoder, cells.vm_tile
     - size and ports of each, and for the tile the cell on each site
   * - prediction
     - the area prediction below, with the figure and limit of the area row

Area prediction
---------------

The area row of the specification (vm.area_um2) allows 80,000 µm². ``herds layout vm`` predicts 33,137 µm², an outline of 205.9 µm by 160.9 µm, from the drawn site and decoder:

.. list-table::
   :header-rows: 1

   * - Term
     - Value
     - Basis
   * - sites
     - 10 x 6 sites of 15.34 µm x 21.785 µm
     - 4 rows of 8 sites and the ring of dummies
   * - spine
     - 6 µm of width
     - four phase lines of about 1 µm and their spaces down the vertical centre line
   * - guard ring
     - 3 µm on each side
     - a 2 µm ptap ring 1 µm from the dummies
   * - decoder column
     - 20.5 µm of width
     - the decoder's 12.31 µm and one 0.41 µm line for each of the 20 select tracks; five decoders of 7.175 µm fit beside the array
   * - LO drivers
     - a row of 18.2 µm under the ring
     - four drivers, each of the decoder's area per µm of gate (88.3 µm² for 23 µm) times the gate width of the driver in sizing.json (196.2 µm), 753 µm²
   * - buses
     - 20 µm of width and 6 µm of height
     - four virtual-ground trunks of 3 µm with 2 µm spaces, and rf_p and rf_n of 2 µm with 1 µm spaces

The outline is the decoder column, the ring and the trunks side by side, over the driver row, the ring and the rf buses. The driver's gate width is that of the driver now in sizing.json, so the prediction follows the driver that replaces it.

Checks
------

signoff runs DRC and LVS on vm_rotator, vm_unit, vm_dummy, vm_decoder and vm_tile. In ``signoff run signoff/vm.toml`` every cell passed DRC without a violation and LVS with 16, 26, 10, 20 and 104 devices matched. The DRC of the six laid-out cells ran as one job of 146 s and their LVS took 11 s. The tile is its check of abutment, since the drawn rules of signoff check abutment only for row cells.

``tests/test_vm_layout.py`` covers what signoff does not: every layout script refuses a missing or garbled sizing.json and a size outside its PCell's range and writes nothing, the unit script refuses a pitch 5 nm below the least in either direction and takes the least, the tie distances above with the patched copy, the dummy's nets with a copy whose lower gates float (``tests/cases/dummy_floating_gates.patch``), the unit's port labels against layout.json for segments 0 and 3, and the arithmetic of the prediction.
