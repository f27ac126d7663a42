VM schematic and sizing
=======================

The VM is built from one unit cell, a slice with its own rotator, repeated 31 times in five binary segments. Each segment has a decoder that turns its two code bits into four one-hot selects, shared by the segment's units, and each of the four LO phases has its own driver. ``herds size vm`` computes every device size from the design point in ``specs/vm.toml`` and the device tables of ``herds gmid build``, writes them to ``build/vm/sizing.json`` with the basis of every number, and writes the netlists through the project's one SPICE writer. The committed ``cells/vm.spice`` and ``cells/vm_slice.spice`` are that output.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Connection
   * - vm_slice
     - two rppd, eight sg13_lv_nmos
     - rf_p to m_p and rf_n to m_n through the resistors; phase k closes m_p onto bb_k and m_n onto bb_(k+2)
   * - vm_rotator
     - sixteen sg13_lv_nmos of two fingers
     - select r closes bb_k onto vg_(k+r), which multiplies the slice's current by j^r
   * - vm_unit
     - vm_slice and vm_rotator
     - the unit of the array, so that no wire carries the current of one segment alone
   * - vm_decoder
     - two inverters and four NOR2, from vdd
     - code bits (i, q) of (1, 1), (0, 1), (0, 0) and (1, 0) raise sel_0 to sel_3
   * - vm_lo_driver
     - NAND2 with en, an inverter, a pulse-forming NAND2 and three tapered inverters, from vdd_lo
     - buffers the 50% clock lo as clock, forms the 25% pulse of its phase as the NAND of clock and the previous phase's clock, and drives the 62 mixer gates of its phase through the inverters
   * - vm
     - 970 devices for 31 slices
     - the port table of the README; the units of segment b share sel{b}_0 to sel{b}_3

Phase k is high while lo_(90k) and the LO 90° before it are both high, so driver k takes the clock of driver k - 1. In its pulse NAND the nmos gated by the previous phase's clock sits at vss, because that clock is already high when the pulse starts, and the nmos of its own clock switches at the output. The pulse is formed at a node that carries only the first inverter's gate, and the three inverters after it are sized so that the delays of the two edges' paths stay matched at every corner (next sections). With en low every clock stays low, so every phase stays low. The generators take the slice count, so a VM of 3, 7, 15, 31 or 63 slices sizes at the design point of ``specs/vm.toml``: a switch wider than a finger of the kit's nmos (10 µm) or of the switch table is folded into equal fingers, and a slice of few ohms widens its resistor rather than shortening it below 3 µm. The tests simulate a 3-slice VM whose slice is the 31-slice VM's own (``tests/cases/spec_three_slices.toml``, at the same design point), which keeps the netlist small.

Design point
------------

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - slices
     - 31
     - 2^k - 1 slices in k binary segments, k from 2 to 6
   * - lo_hz
     - 2.4e9
     - LO frequency
   * - vcm_v
     - 0.15
     - common mode of the virtual grounds and so the switches' channel level
   * - r_total_ohm
     - 50
     - resistance of the whole VM per side at full code
   * - switch_share
     - 0.3
     - share of the slice resistance in the mixer switch at its worst corner
   * - rotator_share
     - 0.05
     - share of the slice resistance in the rotator switch at its worst corner
   * - lo_driver
     - nand2_3
     - the LO driver, one of the candidates of the driver search

``--slices`` and ``--lo`` override the file, and sizing.json records the overrides. ``herds size vm --sweep`` chose VCM, the switch share and the LO driver (``doc/vm_sizing.rst``).

Sizing rules
------------

The slice resistance per side is the slice count times r_total_ohm, 1,550 Ω. The mixer switch and the rotator switch are sized so that their on-resistance at gate 1.2 V and channel VCM meets their share at the corner and temperature where the ron table is highest, which is ss 85 °C. Their ron is looked up at the finger width, because ron·W of a single finger falls with width. The rotator takes at least two fingers, and either switch as many more as keep each finger within 10 µm. The rppd (w 1 µm) takes the rest at the typical sheet resistance, with its length from the kit's own model, R = rsh l/(w + 0.012 µm) + 2 × 35 Ω·µm/w, read from the kit's resistor library. Widths and lengths sit on a 10 nm grid.

The LO driver is one of a fixed list of candidates, drawn for the 62 mixer gates of 2.18 µm of the design point, and every width is scaled with the gate width of a phase at another point. ``specs/vm.toml`` names the one that ``herds size vm --sweep`` chose, and ``herds size vm`` runs it through the driver bench at the nine points.

The decoders are static logic (inverters of 0.5 and 1 µm, NOR2 of 0.5 µm nmos and 2 µm pmos). Their output resistance and the rotator gates of the largest segment give the select time constant behind finding D3, which only matters for the transient reference run, since the signed-off weights come from static operating points.

Driver bench
------------

``benches/driver.sp`` drives the four LO drivers from ideal 50% quadrature clocks at 2.4 GHz with 20 ps edges and en high. Each phase drives its real load: one sg13_lv_nmos of the mixer switch's size with m = 62, drain and source held at VCM and bulk at vss, and the phase's wire, 0.1 pF until the extraction gives it. A linear capacitor does not stand for that load, because the on-state gate capacitance is reached only near the pulse's peak, and the kit's capacitor corners act on MIM capacitors, not on a plain capacitor of a deck (findings D15 and D18). ``herds size vm`` sets the first ``.param`` line and the stop time, includes the driver, and runs the bench at the nine points of the specification, tt, ss and ff at -40, 27 and 85 °C, with each corner's passive models from the locked limits.

Over the third and fourth LO cycles it reads, with the twotone bench's own definitions (``herds.vm.phases``), the duty of the narrowest phase above half the supply, the longest time two adjacent phases stand above it together, the least peak of the four phases, and the vdd_lo current averaged over the same two whole cycles.

The search over the candidates belongs to ``herds size vm --sweep``. A candidate must keep every phase's duty at 21% or more and every overlap at 2 ps or less at all nine points, a point of duty and 2 ps inside the rows, and draw at most 9 mA at ff -40 °C. The one that meets every mark with the least current is taken. Where none does, the one with the least shortfall is taken, the sum over the points of each mark's miss as a share of its limit, and its misses are listed as ``herds:accuracy:lo_driver``.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Former and buffers
     - Last stage (nmos, pmos)
   * - nor2_2
     - the NOR2 of the complemented clocks, two inverters
     - 32 and 52 µm
   * - nand2_1
     - the NAND2 of the clocks, one inverter
     - 32 and 52 µm
   * - nand2_1_lean
     - the same, with a smaller NAND2 and clock inverter
     - 30 and 50 µm
   * - nand2_3
     - the NAND2 of the clocks, three inverters
     - 32 and 52 µm
   * - nand2_3_strong
     - the same, with 4 µm more in the last pmos
     - 32 and 56 µm

``herds size vm --sweep --grid 3`` searched the five candidates on the switches of the design point:

.. list-table::
   :header-rows: 1

   * - Candidate
     - Least duty
     - Greatest duty
     - Greatest overlap
     - Least peak
     - vdd_lo at ff -40 °C
     - Marks missed
   * - nor2_2
     - 25.27% (ff 85 °C)
     - 25.80%
     - 3.37 ps (ss 27 °C)
     - 1.145 V (ss 85 °C)
     - 10.30 mA
     - the overlap of 2 ps at five points, and the current
   * - nand2_1
     - 22.05% (ff 85 °C)
     - 24.41%
     - 0.00 ps (tt -40 °C)
     - 1.075 V (ss 85 °C)
     - 10.26 mA
     - the current
   * - nand2_1_lean
     - 21.08% (ss 85 °C)
     - 23.36%
     - 0.00 ps (tt -40 °C)
     - 0.972 V (ss 85 °C)
     - 9.23 mA
     - the current
   * - nand2_3
     - 21.11% (ss 85 °C)
     - 23.73%
     - 0.00 ps (tt -40 °C)
     - 1.038 V (ss 85 °C)
     - 8.82 mA
     - none
   * - nand2_3_strong
     - 21.55% (ss 85 °C)
     - 24.15%
     - 0.00 ps (tt -40 °C)
     - 1.052 V (ss 85 °C)
     - 8.94 mA
     - none

The width that reaches the gates is a quarter of the period plus the difference between the delays of the two edges' paths. In the NAND2 and three inverters every path holds three edges that a pmos drives and three that an nmos drives, so a corner that weakens the pmos against the nmos moves both paths alike. The stages were balanced in pairs, the pulse NAND against the second inverter: the NAND stretches the pulse by 6.5 to 10 ps and the second inverter narrows it by 6 to 13 ps over the nine points, both most at ss 85 °C. What the former cannot hold is the swing of the last stage at ss 85 °C with wire, where the 52 µm pmos brings the gates to 1.04 V within the pulse, and a pulse narrower by a few picoseconds peaks lower and narrows further. That point sets the lower edge of the window.

``herds size vm --lo 2.4e9 --slices 31 --spec specs/vm.toml`` ran the chosen driver, nand2_3, at the nine points:

.. list-table::
   :header-rows: 1

   * - Point
     - Peak (V)
     - Duty (%)
     - Above 0.6 V (ps)
     - Overlap (ps)
     - vdd_lo (mA)
   * - tt -40 °C
     - 1.204
     - 23.73
     - 98.9
     - 0.00
     - 8.32
   * - tt 27 °C
     - 1.186
     - 23.63
     - 98.4
     - 0.00
     - 8.22
   * - tt 85 °C
     - 1.162
     - 23.06
     - 96.1
     - 0.00
     - 8.12
   * - ss -40 °C
     - 1.136
     - 23.12
     - 96.3
     - 0.00
     - 7.64
   * - ss 27 °C
     - 1.097
     - 22.58
     - 94.1
     - 0.00
     - 7.43
   * - ss 85 °C
     - 1.038
     - 21.11
     - 88.0
     - 0.00
     - 7.17
   * - ff -40 °C
     - 1.229
     - 23.59
     - 98.3
     - 0.00
     - 8.82
   * - ff 27 °C
     - 1.218
     - 23.45
     - 97.7
     - 0.00
     - 8.76
   * - ff 85 °C
     - 1.204
     - 23.05
     - 96.0
     - 0.00
     - 8.72

The four phases of a point agree within 0.04 ps. ``herds size vm`` took 94 s of CPU in all, most of it in the nine runs.

Predictions
-----------

``herds size vm --lo 2.4e9 --slices 31 --spec specs/vm.toml``, with the tables of ``make build``, printed:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - rppd l at w 1 µm
     - 3.65 µm, 1,008 Ω
   * - mixer switch W, ron at ss 85 °C and tt 27 °C
     - 2.18 µm, 464.9 Ω and 391.8 Ω
   * - rotator switch W, ron at ss 85 °C and tt 27 °C
     - 11.96 µm in two fingers, 77.5 Ω and 65.6 Ω
   * - slice resistance per side at tt 27 °C
     - 1,465 Ω, so 47.3 Ω for the whole VM
   * - gate load of one LO phase
     - 366.7 fF (62 gates of 4.302 fF and 0.1 pF of wire)
   * - LO-driver widths (nmos, pmos)
     - gate NAND2 2.6 and 3.9 µm, clock inverter 2.55 and 6.12 µm, pulse NAND2 5.56 and 5.28 µm, inverters 4.48 and 8.96 µm, 9.33 and 24.27 µm, 32 and 52 µm
   * - LO current at 2.4 GHz
     - 8.82 mA from the driver bench at ff -40 °C, against 4.22 mA of C V f of the four phases' gates and wire
   * - decoder output resistance at ss 85 °C
     - 2.43 kΩ
   * - rotator gates on the 16-slice segment's select
     - 1.511 pF
   * - select time constant
     - 3.67 ns

Checks
------

``tests/test_vm_schematic.py`` simulates the schematic at tt 27 °C for 3 and 31 slices. With one LO phase held on at DC, full code and 10 mV between rf_p and rf_n, the currents into the four virtual grounds are the second source of the slice-resistance prediction of the tool-accuracy table, with a tolerance of 5%. For every phase the measured current differed from the prediction by -0.03% on the rf_p side and +0.07% on the rf_n side, at both slice counts, so there is no ``herds:accuracy:slice_resistance`` row. The codes (0, 31) and (31, 0) move the current to vg_qp and vg_qn in the senses that selects 1 and 3 name. The decoder gives exactly the select of the table for all four input pairs at tt 27 °C and ss 85 °C, with levels within 10% of the rails, and the rotator sends a current into bb_k to vg_(k+r) alone for every select and branch.

The other predictions each have a second source at one point. An AC run of one mixer switch at its on bias gave 4.307 fF against the table's 4.302 fF, and a 10 µA load on a decoder output at ss 85 °C gave 2.47 kΩ against the predicted 2.43 kΩ. The rppd model is compared with an operating point of the kit's rppd at the typical and worst-case corners.
