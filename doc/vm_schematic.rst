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

Phase k is high while lo_(90k) and the LO 90° before it are both high, so driver k takes the nlo of driver k - 1. In its NOR the pmos gated by the previous phase sits at the supply, because that clock is already high when the pulse starts, and the pmos of its own clock switches at the output. With en low every chain holds nlo high, so every phase stays low. The generators take the slice count, so a VM of 3, 7, 15, 31 or 63 slices builds. The tests simulate a 3-slice VM whose slice is the 31-slice VM's own (``tests/cases/spec_three_slices.toml``, at the same design point), because a 3-slice VM of 50 Ω needs switches wider than one finger of the kit's nmos.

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

``--slices`` and ``--lo`` override the file, and sizing.json records the overrides. ``herds size vm --sweep`` chose VCM and the switch share (``doc/vm_sizing.rst``).

Sizing rules
------------

The slice resistance per side is the slice count times r_total_ohm, 1,550 Ω. The mixer switch and the rotator switch are sized so that their on-resistance at gate 1.2 V and channel VCM meets their share at the corner and temperature where the ron table is highest, which is ss 85 °C. The rotator's ron is looked up at its finger width, because ron·W of a single finger falls with width. The rppd (w 1 µm) takes the rest at the typical sheet resistance, with its length from the kit's own model, R = rsh l/(w + 0.012 µm) + 2 × 35 Ω·µm/w, read from the kit's resistor library. Widths and lengths sit on a 10 nm grid.

The NOR of each LO driver has an nmos that gives a pull-down time constant of a twelfth of the LO period into the phase load at the worst corner. Its two series pmos are a P to N ratio times that width, and the chain is tapered from the two NOR inputs that each chain output drives, with a P to N ratio of 2 in the chain. The phase load is the 62 mixer gates in the on state and 0.1 pF of LO wire. The driver bench chooses the taper and the ratio (next section).

The decoders are static logic (inverters of 0.5 and 1 µm, NOR2 of 0.5 µm nmos and 2 µm pmos). Their output resistance and the rotator gates of the largest segment give the select time constant behind finding D3, which only matters for the transient reference run, since the signed-off weights come from static operating points.

Driver bench
------------

``benches/driver.sp`` drives the four LO drivers from ideal 50% quadrature clocks at 2.4 GHz with 20 ps edges and en high, each phase into a capacitor of its gate and wire load. ``herds size vm`` sets its first ``.param`` line, includes the candidate driver, and reads the linearized waveforms of the five LO cycles. Over the third and fourth cycles it measures, for each phase, the peak, the time above VCM + Vth of the mixer switch (Vth from the table at the point's corner and temperature, with the source at VCM), the time the next phase is above that level too, and the lag of the pulse centre behind its ideal place, taken modulo the period. The vdd_lo current is averaged over the same two whole cycles.

The search runs every pair of taper (2.5, 3 and 3.5) and P to N ratio (6, 8 and 10) at three points, 27 runs in all.

.. list-table::
   :header-rows: 1

   * - Point
     - Corner
     - Mark
   * - ss_cold
     - ss, -40 °C, worst-case capacitance
     - peak of at least 1.1 V, time above the level within 104.2 ps ± 10%
   * - ss_hot
     - ss, 85 °C, worst-case capacitance
     - the same
   * - ff_cold
     - ff, -40 °C, best-case capacitance
     - vdd_lo current of the four phases of at most 9 mA

A candidate that meets every mark with the least current is taken. Where none does, the one with the least shortfall is taken, the sum of each mark's relative miss, and its misses are printed and listed as ``herds:accuracy:lo_driver``. A phase that never crosses the level has no width, and counts as a whole miss of its width.

The run ``herds size vm --lo 2.4e9 --slices 31 --spec specs/vm.toml`` at the chosen design point found no candidate that meets every mark, and took taper 3.5 and ratio 8:

.. list-table::
   :header-rows: 1

   * - Point
     - Level (V)
     - Peak (V)
     - Time above (ps)
     - Overlap (ps)
     - Lag (ps)
     - Current (mA)
   * - ss_cold
     - 0.669
     - 0.939
     - 126.4
     - 22.2
     - 279.2
     - 7.86
   * - ss_hot
     - 0.625
     - 0.894
     - 139.6
     - 35.4
     - 293.7
     - 7.61
   * - ff_cold
     - 0.572
     - 1.143
     - 160.7
     - 56.5
     - 217.6
     - 9.43

Both ss points miss the 1.1 V peak and are 21% and 34% wide, and the current at ff -40 °C is 5% above its mark. The peaks still pass the switch level by 0.27 V, so the VM mixes at every point. The four phases lag alike within 0.2 ps. The candidates with ratio 10 reach 1.03 to 1.07 V at ss 85 °C, but they draw 10.9 to 11.9 mA at ff -40 °C and stay above the level for 177 to 190 ps, and those with ratio 6 peak below 0.79 V. ``build/vm/sizing.json`` keeps the misses of every candidate. One bench run took 1.3 to 1.9 s of CPU, and the 27 runs of the search about 45 s. The chosen driver drew 8.64 mA at tt 27 °C with typical capacitance, the prediction that the twotone bench is held to.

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
     - NAND 1.54 and 1.54 µm, inverters 3.69 and 7.38 µm and 12.91 and 25.82 µm, NOR 7.79 and 62.32 µm
   * - LO current at 2.4 GHz
     - 9.43 mA from the driver bench at ff -40 °C, against 7.36 mA of C V f of the switched gates (0.639 pF a phase)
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
