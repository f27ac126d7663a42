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
     - NAND2 with en, two inverters and a NOR2, from vdd_lo
     - carries the 50% clock lo as its complement nlo, and forms the 25% pulse of its phase as the NOR of nlo and the previous phase's nlo
   * - vm
     - 954 devices for 31 slices
     - the port table of the README; the units of segment b share sel{b}_0 to sel{b}_3

Phase k is high while lo_(90k) and the LO 90° before it are both high, so driver k takes the nlo of driver k - 1. In its NOR the pmos gated by the previous phase sits at the supply, because that clock is already high when the pulse starts, and the pmos of its own clock switches at the output. With en low every chain holds nlo high, so every phase stays low. The generators take the slice count, so a VM of 3, 7, 15, 31 or 63 slices builds. The tests simulate a 3-slice VM whose slice is the 31-slice VM's own (``tests/cases/spec_three_slices.toml``), because a 3-slice VM of 50 Ω needs switches wider than one finger of the kit's nmos.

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
     - 0.2
     - common mode of the virtual grounds and so the switches' channel level
   * - r_total_ohm
     - 50
     - resistance of the whole VM per side at full code
   * - switch_share
     - 0.4
     - share of the slice resistance in the mixer switch at its worst corner
   * - rotator_share
     - 0.05
     - share of the slice resistance in the rotator switch at its worst corner

``--slices`` and ``--lo`` override the file, and sizing.json records the overrides.

Sizing rules
------------

The slice resistance per side is the slice count times r_total_ohm, 1,550 Ω. The mixer switch and the rotator switch are sized so that their on-resistance at gate 1.2 V and channel VCM meets their share at the corner and temperature where the ron table is highest, which is ss 85 °C. The rotator's ron is looked up at its finger width, because ron·W of a single finger falls with width. The rppd (w 1 µm) takes the rest at the typical sheet resistance, with its length from the kit's own model, R = rsh l/(w + 0.012 µm) + 2 × 35 Ω·µm/w, read from the kit's resistor library. Widths and lengths sit on a 10 nm grid.

The LO drivers are a first cut. The NOR's nmos gives a pull-down time constant of a twelfth of the LO period into the phase load, and each pmos of its stack half that resistance, both at the worst corner. The chain is tapered by 3 from the two NOR inputs that each chain output drives, with a P to N ratio of 2. The phase load is the 62 mixer gates in the on state and 0.1 pF of LO wire. The LO-current prediction is C V f of the four phase loads, NOR inputs and chain gates, without junctions and crowbar current. The driver bench that sizes these chains and checks the pulse is not built, so these sizes are not yet checked against the pulse marks.

The decoders are static logic (inverters of 0.5 and 1 µm, NOR2 of 0.5 µm nmos and 2 µm pmos). Their output resistance and the rotator gates of the largest segment give the select time constant behind finding D3, which only matters for the transient reference run, since the signed-off weights come from static operating points.

Predictions
-----------

``herds size vm --lo 2.4e9 --slices 31 --spec specs/vm.toml``, with the tables of ``make build``, printed:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - rppd l at w 1 µm
     - 3.05 µm, 853.6 Ω
   * - mixer switch W, ron at ss 85 °C and tt 27 °C
     - 1.87 µm, 621.6 Ω and 520.5 Ω
   * - rotator switch W, ron at ss 85 °C and tt 27 °C
     - 13.24 µm in two fingers, 77.5 Ω and 65.3 Ω
   * - slice resistance per side at tt 27 °C
     - 1,439 Ω, so 46.4 Ω for the whole VM
   * - gate load of one LO phase
     - 327.8 fF (62 gates of 3.674 fF and 0.1 pF of wire)
   * - LO-driver widths (nmos, pmos)
     - NAND 1.89 and 1.89 µm, inverters 3.87 and 7.73 µm and 11.6 and 23.2 µm, NOR 7.02 and 46.82 µm
   * - LO current at 2.4 GHz
     - 6.33 mA (0.549 pF a phase)
   * - decoder output resistance at ss 85 °C
     - 2.43 kΩ
   * - rotator gates on the 16-slice segment's select
     - 1.665 pF
   * - select time constant
     - 4.04 ns

Checks
------

``tests/test_vm_schematic.py`` simulates the schematic at tt 27 °C for 3 and 31 slices. With one LO phase held on at DC, full code and 10 mV between rf_p and rf_n, the currents into the four virtual grounds are the second source of the slice-resistance prediction of the tool-accuracy table, with a tolerance of 5%. For every phase the measured current differed from the prediction by -0.07% on the rf_p side and +0.13% on the rf_n side, at both slice counts, so there is no ``herds:accuracy:slice_resistance`` row. The codes (0, 31) and (31, 0) move the current to vg_qp and vg_qn in the senses that selects 1 and 3 name. The decoder gives exactly the select of the table for all four input pairs at tt 27 °C and ss 85 °C, with levels within 10% of the rails, and the rotator sends a current into bb_k to vg_(k+r) alone for every select and branch.

The other predictions each have a second source at one point. An AC run of one mixer switch at its on bias gave 3.679 fF against the table's 3.674 fF, and a 10 µA load on a decoder output at ss 85 °C gave 2.47 kΩ against the predicted 2.43 kΩ. The rppd model is compared with an operating point of the kit's rppd at the typical and worst-case corners.
