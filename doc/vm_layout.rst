VM layout
=========

The VM is laid out from a few cells, each drawn by a KLayout script in ``herds/vm/`` from ``build/vm/sizing.json`` with the kit's SG13_dev PCells, and from the top cell vm that places them. ``herds layout vm`` draws all of them in one KLayout session (``layout_vm.py``, which calls each cell's own script and ``layout_array.py`` for the top cell), runs the layout check on the result, writes ``build/vm/CELL.gds`` for every cell and ``build/vm/layout.json``, and prints the check, the resistance of each virtual-ground bus and the area of the VM beside the area row. A failed check fails the command and leaves none of its outputs. ``herds layout CELL`` runs one cell's script alone.

Every figure below comes from ``herds layout vm`` on the sizing of ``make build``, unless another run is named.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Contents
   * - vm_slice
     - 6.20 x 14.60
     - two rppd and eight mixer switches, see the slice's script
   * - vm_rotator
     - 9.14 x 22.77
     - the sixteen rotator switches in four groups, their select stubs, the branch and virtual-ground hubs, and a ptap strip on vss along its right side
   * - vm_unit
     - 15.34 x 22.77
     - vm_slice at the left and vm_rotator at the right of one site, the lanes that join them, the joined rails and tracks, the virtual-ground taps, and the four vias of one segment's selects
   * - vm_dummy
     - 15.34 x 22.77
     - the slice's resistors and mixer switches at their places in the unit, every terminal on vss, the ptap strip, and the unit's joined metal
   * - vm_decoder
     - 12.31 x 7.175
     - two inverters and four NOR2 in one row, nmos over a ptap rail on vss, pmos in an n-well under an ntap rail on vdd
   * - vm_tile
     - 61.36 x 91.08
     - four units of segments 1 to 4 inside a ring of twelve dummies, for the DRC of abutment
   * - vm_lo_driver
     - 23.16 x 14.205
     - the LO driver of one phase: gate NAND2, clock inverter, pulse NAND2 and three inverters in one row, nmos over a ptap rail on vss, pmos in an n-well under an ntap rail on vdd_lo
   * - vm
     - 261.72 x 203.415
     - the whole VM: 31 units and 29 dummies on 6 rows of 10 sites, the guard ring, five decoders, four LO drivers and the buses

Site
----

The site is 15.34 µm by 22.77 µm (349.3 µm²), which is also the least pitch that the script can draw. Its height is set by the rotator. Its four groups of 4.38 µm stand one under and three over the phase rails of the slice, and the top group keeps the wide-metal space of 0.22 µm to the vss rail of the site above. Its width is the slice's 6.20 µm and the rotator's 9.14 µm side by side. A pitch given with ``-rd pitch=WIDTH,HEIGHT`` may be larger, and the script refuses one that is smaller in either direction. Extra width goes between the slice and the rotator, and extra height above the top group.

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
     - the slice's rails of 0.22 µm, from the bottom ph_0, ph_2, ph_1 and ph_3 with spaces of 0.60, 1.00 and 0.60 µm (y 5.76 to 8.84), carried across the rotator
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

vm_dummy places the switches and resistors of the slice at the same places and ties them to vss. Drains and sources go to Metal1 bars beside their rows, gates go through a contact to a bar between the rows, and the resistor heads go to the nearer bar. The bars run to the ptap strip. The dummy carries the unit's vss rail, select tracks and rf strips unconnected to its devices, so that a row or a column of sites stays joined through a dummy. It carries no phase rails, because a row of units ends at its last unit and a rail through the dummy would only add wire to its phase; the array draws the rails across the inner dummy, which stands within a unit row. It has no rotator. signoff's LVS drops shorted devices, so it cannot judge a cell whose every device is shorted. A schematic with one switch fewer, or with a longer resistor, passed as well (``signoff run signoff/vm.toml --only lvs``). ``tests/test_vm_layout.py`` therefore extracts the dummy's nets in KLayout and requires every Activ and poly piece to lie on the net of the vss label. The resistor bodies under the salicide block are left out of that check, so each head is a piece of its own.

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

LO driver
---------

vm_lo_driver draws the driver of ``cells/vm.spice`` from the sizes of ``devices["lo_driver"]`` in sizing.json: the gate NAND2 of lo and en, the clock inverter, the pulse NAND2 of clock and clock_prev, and the three buffers, left to right in signal order. The nmos of every stage stand over the vss rail aligned at their top, and the pmos stand under the vdd_lo rail in an n-well tied by the ntap rail, aligned at their bottom, so the gate bars of all devices lie on two lines along the channel between the rows. A device has the fingers that ``ng`` gives it, at most 5 µm each. Every finger has a gate contact on a poly bar on the channel side, and a Metal1 strap joins the nmos and pmos bars of one input. Sources run on Metal1 to their rail. Drains and the NAND2's stack node join on Metal2 buses over the rows, and a Metal3 line at the right of each stage joins its nmos and pmos buses. The next stage takes its input from that line on a Metal2 jog across the channel, so every net of the chain stays between its two stages. In the pulse NAND2 the nmos of clock sits next to the output and that of clock_prev at vss, as in the schematic. The output of the last inverter is taken at each of its four nmos drains. The vss and vdd_lo rails are 0.8 µm wide on Metal1 and again on Metal2, joined by two rows of Via1 along their length, because the last inverter draws its peak currents from them.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - lo, en, clock_prev
     - Metal3
     - stubs from their straps to the top edge
   * - clock
     - Metal3
     - a stub from the clock inverter's output to the top edge
   * - clock, clock_prev
     - Metal4
     - bars along the top edge that end 0.5 µm and 1.5 µm from the right side, beside ph
   * - ph
     - Metal3
     - a bar along the top edge over the last inverter
   * - vdd_lo, vss
     - Metal1
     - rails along the top and the bottom, doubled on Metal2

signoff runs DRC and LVS on the driver alone as well as in the VM.

Tile
----

vm_tile is four sites by four. The middle two by two are units of segments 1 and 2 (lower row) and 3 and 4, and twelve dummies surround them. Its schematic is in ``cells/vm_layout.spice``, written with the dummy's by ``herds size vm`` through the project's SPICE writer from ``herds/vm/cells.py``. The dummies are left out of it because signoff's LVS drops shorted devices. Each row's rails and tracks and each column's rf strips are labelled once, every unit's taps are labelled, and signoff takes the pieces of rf_p, rf_n, ph_0 to ph_3 and vg_0 to vg_3 as joined by the level above.

Array
-----

The top cell vm (``layout_array.py``) places 31 units and the inner dummy on 4 rows of 8 sites, surrounds them with a ring of dummies to 6 rows of 10 sites, and surrounds the sites with a ptap guard ring on vss. Sites abut as in the tile, except that a gap of 6 µm between site columns 4 and 5 holds the LO spine, so the units beside it face their neighbour across the gap. The array's centre lies in the middle of that gap, at the corner of four sites.

The units are taken in 16 pairs that are point-symmetric about the centre, (r, c) and (3 - r, 7 - c) in unit rows and columns. The 16-slice segment takes 8 pairs, the 8-slice segment 4, the 4-slice segment 2 and the 2-slice segment 1, and the 1-slice unit shares the last pair with the inner dummy. Every segment of four or more slices has as many units in the inner rows (1 and 2) as in the outer ones, and as many in the inner columns (2 to 5) as in the outer ones. The 16- and 8-slice segments also hold their pairs at every distance from the spine equally often, so that the mean distance of their units from the spine is the same. The floor plan, unit row 3 at the top (D is the inner dummy):

.. list-table::
   :header-rows: 1

   * - Unit row
     - Column 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - 3
     - 3
     - 1
     - 2
     - 3
     - 4
     - 4
     - 4
     - 4
   * - 2
     - 4
     - 4
     - 4
     - 4
     - D
     - 3
     - 3
     - 2
   * - 1
     - 2
     - 3
     - 3
     - 0
     - 4
     - 4
     - 4
     - 4
   * - 0
     - 4
     - 4
     - 4
     - 4
     - 3
     - 2
     - 1
     - 3

The numbers are segments: segment b has 2^b slices and takes bit b of the codes. ``layout.json`` gives the row, column, place, cell and segment of every site.

Routing
^^^^^^^

.. list-table::
   :header-rows: 1

   * - Nets
     - Route
   * - ph_0 to ph_3
     - four Metal3 spine lines of 1 µm at 1.4 µm pitch in the gap, ph_1, ph_0, ph_3 and ph_2 from the left, from the LO drivers up to the top unit row; every unit row's four Metal2 rails, the slice's 0.22 µm rails, cross the gap and land on their line with two Via2, so each row is fed from the spine both ways
   * - select tracks
     - the 20 Metal4 tracks of every unit row run across the row and the gap and out of the array's left side, across the guard ring, to 20 Metal5 lines at 0.45 µm pitch, one for each select, with a Via4 at each row; each decoder output reaches its line on a Metal3 stub and a Metal4 route
   * - rf_p, rf_n
     - the Metal3 strips of every unit column run up through the top dummy row and the guard ring to two Metal4 buses of 2 µm above the ring, one Via3 column on each strip
   * - vg_ip, vg_qp, vg_in, vg_qn
     - straps on TopMetal1 and TopMetal2 along every unit row, trunks beside the array on both sides, arches over the array joining each net's two trunks and an exit from each arch to the top edge (Virtual-ground buses)
   * - vdd
     - the decoders' rails to a Metal2 strap left of the decoders
   * - vdd_lo
     - a Metal2 bus over the doubled rails of each row of drivers, so every driver is fed along its length, the two buses joined by a bar of 4 µm under the spine, where the pin is, and by Metal1 strips at the outer ends
   * - vss
     - every site row's rail and every site column's ptap strip to the guard ring, the decoders' rails through a Metal1 strap, the upper drivers' rails straight up to the ring, and the lower drivers' rails on a bus under them and up strips of 2 µm at the outer ends, both on Metal1 and Metal2

The five decoders stand in a column left of the select lines, below the first unit row's tracks, so that their routes cross no track. The inputs of decoder b are labelled code_ib and code_qb on its Metal2 tracks. The pins of vdd_lo, vss, rf_p and rf_n lie on the array's vertical centre line, where the benches' sources then join the extracted VM, so that the four drivers and the two halves of every row are fed alike.

LO drivers
^^^^^^^^^^

The four drivers stand round the foot of the spine, under the guard ring: phase 0 lower left, phase 1 upper left, phase 2 upper right and phase 3 lower right, each turned so that its phase output and its clock ends face the spine and its pins face the region between the two rows. The spine lines come down between the upper drivers into that region. Each phase output rises or drops on its Metal3 bar into the region and reaches its line on a Metal4 route of 1.5 µm. Phases 0 and 3 land 2 µm lower than phases 1 and 2, because the bars of the drivers one above the other face each other. The clock of each driver goes to the clock_prev of the next: phase 0 to 1 and 2 to 3 on Metal3 along the side, 1 to 2 and 3 to 0 on Metal5 across the spine, the second pair being the first turned by half a revolution. The region is as tall as makes the links of the two kinds equal, 9.89 µm each. The lo inputs leave the region on Metal4 and drop to their pins under the lower drivers on Metal5; lo_0 turns 2 µm farther out than lo_90, which lands 2 µm higher, so the four inputs have one length. en joins the drivers of a side on Metal3 and the two sides on a Metal1 bus.

Virtual-ground buses
^^^^^^^^^^^^^^^^^^^^

Every unit row has one strap of each virtual ground, centred on the units' Metal5 taps: TopMetal1 of 3.80 µm and TopMetal2 of 3.44 µm, which keep the spaces of 1.64 µm and 2.0 µm at the taps' pitch of 5.45 µm. Each tap reaches its strap through 36 TopVia1, and TopVia2 join the two top metals along the strap. The straps run the whole row into a zone of four trunks on each side of the array, vg_ip innermost, then vg_qp, vg_in and vg_qn, 11.6, 18.4, 18.4 and 11.6 µm wide. A strap crosses the trunks of the inner nets on TopMetal1 alone, under their TopMetal2; its TopMetal2 stops 2 µm before the innermost trunk, except for vg_ip, which joins its trunk on both metals. A trunk's TopMetal1 leaves room for the straps of the outer nets and joins its TopMetal2 through the TopVia2 in each piece between them. TopMetal2 is drawn in fingers of at most 4.8 µm, because the kit's recommended rule TM2.bR, which signoff checks, wants 5 µm of space beside a line wider than 5 µm over more than 50 µm. Above the unit rows, each net's arch joins its two trunks across the array, the arches nested with vg_ip lowest, and from the middle of each arch an exit of 5 µm on TopMetal2 runs to the top edge, where the pin is labelled; an exit crosses the arches above its own on TopMetal2, where their TopMetal2 is cut. Every unit row is so fed from both ends, and the four buses are drawn alike, but vg_ip reaches its trunk without a crossing and vg_qn crosses three trunks, and an inner exit crosses the arches above it.

``herds layout vm`` works out the resistance of each bus from its farthest unit to its pin from the drawn geometry (``herds/vm/buses.py``). ``layout.json`` describes each bus as resistors: the TopVia1 of every tap, the strap between taps, the stretch on TopMetal1 alone, the TopVia2 where the current must change metal at a trunk, the trunk in sections of both metals and of TopMetal2 alone, the arch and the exit. Within a section of both metals the two are taken in parallel. The kit's worst-case sheet resistances and via resistances come from the high-resistance variant of the kit's Magic extraction rules: TopMetal1 21 mΩ/sq, TopMetal2 15 mΩ/sq, TopVia1 4 Ω and TopVia2 2.2 Ω a cut. The network is solved for every unit, and the farthest unit is the one with the highest resistance to the pin.

.. list-table::
   :header-rows: 1

   * - Bus
     - Farthest unit (site row, column)
     - Resistance to the pin
   * - vg_ip
     - 1, 5
     - 0.424 Ω
   * - vg_qp
     - 1, 4
     - 0.661 Ω
   * - vg_in
     - 1, 3
     - 0.689 Ω
   * - vg_qn
     - 1, 3
     - 0.538 Ω

Each exceeds the plan's 0.25 Ω. The 36 TopVia1 of a unit's own tap give 0.11 Ω of each, the straps from the middle of the bottom row to both zones about 0.2 Ω, and the crossings the rest: the TopVia2 where vg_qp and vg_in change metal at their trunks, the stretches on TopMetal1 alone, and the trunks that are TopMetal2 alone where they are crossed. The buses are judged by the extracted VM's superposition_error_lsb and sic_db in signoff.

Layout check
^^^^^^^^^^^^

The layout check (``herds/vm/layout_check.py``) reads the GDS through KLayout (``layout_read.py``) and layout.json, and fails ``herds layout vm`` when any of three properties fails:

- The centroid of each of segments 1 to 4 lies on the array centre within 0.003 µm, and so does the common centroid of the 1-slice unit and the inner dummy. The centre is the middle of the outline of all 60 sites.
- Every unit has a site of the unit outline on each side, abutting or across the spine gap.
- Exactly one closed loop of Activ under pSD, outside all sites, holds every site.

Before that, every site of layout.json must be an unturned instance of its cell at its place in the GDS, and every site in the GDS must be listed; a missing or unreadable GDS fails the check. On the drawn VM every offset is 0.0000 µm, and the 1-slice unit alone lies 10.67 µm left of the centre and 10.89 µm below it. ``tests/test_vm_array.py`` runs the check on three copies of the layout scripts with a planted bug, a patch of ``tests/cases/``: two sites of the 16- and 8-slice segments exchanged (``array_swapped_sites.patch``), one dummy of the ring left out (``array_missing_dummy.patch``) and the guard ring cut at a corner (``array_cut_ring.patch``). Each fails by its own property alone.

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
   * - cells.vm_dummy, cells.vm_decoder, cells.vm_tile, cells.vm_lo_driver
     - size and ports of each, for the tile the cell on each site and for the driver its stages
   * - cells.vm.array
     - row, column, place, cell, kind and segment of every site, the site size, the spine gap, the x of every site column, the y of every site row and the array centre
   * - cells.vm.guard_ring, spine, decoders, drivers, rf
     - the guard ring's edges, each spine line's x and extent, the decoders' places and the x of each select line, the drivers' places and turns with the length of the clock links, the rf buses' extent
   * - cells.vm.vg_buses
     - each bus as resistors between named nodes, each a wire (length and the width on each metal) or a via group (via and cuts), the units at its taps, and the TopVia2 drawn
   * - cells.vm.ports
     - layer and box of every label of the top cell
   * - check
     - the layout check: every centroid's offset, the units that lack a neighbour, the closed rings and the failures
   * - vg_bus_ohm
     - each bus's farthest unit, its resistance to the pin and the least of any unit
   * - prediction
     - the area prediction below, with the figure and limit of the area row

Area
----

The area row of the specification (vm.area_um2) allows 80,000 µm². The drawn VM is 261.72 µm by 198.61 µm, 51,980 µm², which signoff measures as vm.area_um2 = 51,980 (``signoff run signoff/vm.toml --only drc,lvs,pex``). Before the array was drawn, ``herds layout vm`` predicted 32,720 µm², an outline of 205.9 µm by 158.9 µm, from the drawn site and decoder, and it still prints that prediction beside the drawn area:

.. list-table::
   :header-rows: 1

   * - Term
     - Predicted
     - Drawn
   * - sites
     - 10 x 6 sites of 15.34 µm x 21.785 µm
     - the same
   * - spine
     - 6 µm of width
     - 6 µm, four Metal3 lines of 1 µm
   * - guard ring
     - 3 µm on each side, a 2 µm ptap ring 1 µm from the dummies
     - 2 µm on each side, a 1 µm ring 1 µm from the dummies
   * - decoder column
     - 20.5 µm of width beside the array
     - beside the array, under the zone of the virtual-ground trunks
   * - LO drivers
     - a row of 16.2 µm under the ring, four drivers of the decoder's area per µm of gate (88.3 µm² for 23 µm) times the driver's gate width (174.4 µm), 670 µm² each
     - two rows of 14.205 µm round the spine's foot with an 8 µm region between them, 329 µm² each
   * - buses
     - 20 µm of width for four virtual-ground trunks of 3 µm with 2 µm spaces, 6 µm of height for rf_p and rf_n
     - zones of 66 µm on both sides for the trunks, four arches of 10 µm with 2 µm spaces and the exits above the array, and rf_p and rf_n of 2 µm with a 1 µm space

The drawn VM is larger than predicted mainly because the virtual-ground buses feed every row from both ends and cross one another in the zones, which the prediction's trunks of 3 µm along one side did not.

Checks
------

signoff runs DRC and LVS on vm_rotator, vm_unit, vm_dummy, vm_decoder, vm_tile, vm_lo_driver and vm, and with ``parasitics = "rc"`` the RC extraction of vm_slice and vm. In ``signoff run signoff/vm.toml --only drc,lvs,pex`` on the VM of this manual every cell passed DRC without a violation, vm_lo_driver passed LVS with 23 devices matched and vm with 994, and the extraction passed. The run took 84 s and 155 s of CPU, with DRC 36 s, LVS 23 s and extraction 83 s. ``signoff extract signoff/vm.toml vm`` took 69 s of CPU and wrote a netlist of 1,864 devices (1,590 sg13_lv_nmos, 154 sg13_lv_pmos and 120 rppd, the dummies' included, the drivers' fingers each a device), 17,249 resistors, 34,102 capacitors and about 5,600 nodes. The tile is the check of abutment of the cells, since the drawn rules of signoff check abutment only for row cells.

Phase wire
^^^^^^^^^^

The extracted wire of each phase, the sum of its capacitors to every other net in that netlist, is larger than the driver bench's 0.1 pF. Half of it lies between a phase and its anti-phase, which runs beside it at 0.21 µm through every unit and never switches at the same time. The phases that hand over to each other, and so switch the opposite way at the same time, lie side by side only once each: ph_1 and ph_2 across the middle space of the rails, and the other three pairs in the spine.

.. list-table::
   :header-rows: 1

   * - Net
     - Wire capacitance
     - To vss
     - To the anti-phase
     - To the phases it hands over to
   * - ph_0
     - 238.3 fF
     - 34.1 fF
     - 121.4 fF (ph_2)
     - 17.3 fF (ph_1), 15.6 fF (ph_3)
   * - ph_1
     - 234.4 fF
     - 27.9 fF
     - 121.4 fF (ph_3)
     - 17.3 fF (ph_0), 30.6 fF (ph_2)
   * - ph_2
     - 235.7 fF
     - 26.0 fF
     - 121.4 fF (ph_0)
     - 30.6 fF (ph_1), 20.7 fF (ph_3)
   * - ph_3
     - 245.4 fF
     - 29.3 fF
     - 121.4 fF (ph_1)
     - 20.7 fF (ph_2), 15.6 fF (ph_0)

The rails are the slice's Metal2 lines of 0.22 µm, and no strap was added to them.

``tests/test_vm_layout.py`` covers what signoff does not: every layout script refuses a missing or garbled sizing.json and a size outside its PCell's range and writes nothing, the unit script refuses a pitch 5 nm below the least in either direction and takes the least, the tie distances above with the patched copy, the dummy's nets with a copy whose lower gates float (``tests/cases/dummy_floating_gates.patch``), the unit's port labels against layout.json for segments 0 and 3, and the arithmetic of the prediction. ``tests/test_vm_array.py`` holds the layout check: it passes the drawn VM and fails the three planted copies, its centroid arithmetic on hand-made plans with a segment one site off centre in each direction and just past the tolerance, the 1-slice unit with and without its dummy, the neighbours across the spine gap and just past it, the closed ring, refused GDS and layout.json inputs, and the bus resistance of a hand-made bus of known squares and vias, with the farthest unit found in either order and a missing bus refused.
