VM views
========

The VM is handed over as an xschem symbol, a LEF abstract of its layout and a Verilog-A model of its conversion. Each is written by the tool into ``build/views/`` and committed in ``views/`` by ``make cells``, and signoff's rebuilt check holds every committed view equal to a fresh build.

LEF abstract
------------

``herds lef vm`` writes ``build/views/vm.lef`` from ``build/vm/vm.gds`` and ``build/vm/layout.json``. The macro vm is of class BLOCK and has the outline of the top cell, 261.72 µm by 203.415 µm. Its shapes keep the coordinates of the GDS, and ORIGIN 51.160 40.510 puts the outline's lower left corner at 0, 0.

Every port of the subcircuit is a pin, in the subcircuit's order. The one shape of a pin is the box of its label in the top cell, as layout.json lists it, on the label's metal, so the pins lie where the layout labels them and not all on the edge. Direction and use follow the port table of the README: the inputs are INPUT, the virtual grounds INOUT, vdd and vdd_lo POWER and vss GROUND, and rf_p, rf_n and the virtual grounds carry USE ANALOG.

.. list-table::
   :header-rows: 1

   * - Pins
     - Layer
     - Place
   * - code_i0 to code_i4, code_q0 to code_q4, vdd
     - Metal2
     - the decoders' input tracks and their supply strap, left of the array
   * - lo_0, lo_90, lo_180, lo_270
     - Metal5
     - under the lower LO drivers
   * - en
     - Metal1
     - the bus that joins the enable inputs of the two sides' drivers
   * - vss, vdd_lo
     - Metal1, Metal2
     - on the array's vertical centre line, vdd_lo on the bar under the spine
   * - rf_p, rf_n
     - Metal4
     - the rf buses above the guard ring, on the array's vertical centre line
   * - vg_ip, vg_qp, vg_in, vg_qn
     - TopMetal2
     - the exits of the virtual-ground arches at the top edge

All other metal from Metal1 to TopMetal2 is under OBS, the rest of each pin's own net included. Gaps narrower than 2 µm are closed before the metal is cut into rectangles, which gives 2,740 rectangles where the drawn metal needs about 10,400. The cuts are not part of the abstract.

Before it writes the file, ``herds lef vm`` reads it back with its own reader and checks it against the GDS in KLayout (``herds/vm/lef_read.py``): the outline and origin, one pin for every port and none other, each pin shape wholly on metal of its layer that carries the pin's own label and no other, and no metal outside a pin or an obstruction. A missing or unreadable GDS or layout.json, a port that layout.json does not label, and a label box off its metal or on another net's metal fail the command, which then writes nothing. The command took 12 s, most of it two starts of KLayout.

In ``signoff run signoff/vm.toml --only lef,rebuilt`` the lef check passed its three items (261.72 by 203.415 µm, 24 pins, no metal under no PIN or OBS) in 4 s, and the rebuilt check held ``views/vm.lef`` equal to the build. ``tests/test_lef.py`` writes the abstract of the VM drawn from the test sizing and holds the reader's check to a copy with rf_p on Metal3 and rf_n on rf_p's bus, a copy without vg_qn, and a copy without its Metal5 obstructions and 1 nm too wide, each of which fails, and to garbled files, which the reader refuses.

Verilog-A model
---------------

``views/vm.va`` is the module vm, with the pins of the subcircuit in its order, written by ``herds model vm`` from the characterisation record ``doc/reference/vm_model.json``. It compiles with OpenVAF (``openvaf views/vm.va -o build/views/vm.osdi`` in ``make build``), and ngspice loads the .osdi with ``osdi`` in ``.spiceinit``. A deck instantiates it as ``nvm PINS vm_model`` with ``.model vm_model vm``.

The model is the switched-conductance network of the slices:

- The code bits and en are logic levels, high above half of vdd for the codes and half of vdd_lo for en. Segment b takes its select from bit b of code_i and code_q by the plan's code table (Codes and constellation).
- Phase k is high while en, lo_k and the LO 90° before it are high at half of vdd_lo, as the pulse former makes it. It drives an internal gate through a first-order lag whose rise and fall match the mean 10% to 90% edges of the extracted VM's mixer gates.
- In phase k a segment in select r conducts from rf_p to vg_(k+r) and from rf_n to vg_(k+r+2). Each of these 160 conductances (five segments, four selects, four phases, two sides) is the extracted VM's in the weights bench, times the share of the phase's gate.
- The share is a slice's conductance at the gate voltage over its conductance at 1.2 V, piecewise linear on a 25 mV grid.

The header comment states its limits: no noise, no IIP3, because no conductance depends on the RF swing, and no LO current, because the LO inputs, en and the supplies draw none. Its conductances hold at tt 27 °C with the virtual grounds at VCM (0.15 V) and a 1.2 V supply, and it has no capacitance and no driver delay.

Characterisation
^^^^^^^^^^^^^^^^

``herds reference model``, run by ``make reference`` outside CI after ``signoff extract signoff/vm.toml vm``, runs three decks at tt 27 °C, one ngspice run each, and writes ``build/reference/vm_model.json``, which ``make reference`` copies to ``doc/reference/``. The extracted VM is the flat netlist with capacitance only (parasitics = "c").

.. list-table::
   :header-rows: 1

   * - Run
     - Gives
   * - the weights bench (``benches/weights.sp``) on the extracted VM
     - the currents of its 128 settings; in each identifying setting a segment alone reaches two grounds, and the current into each over 5 mV is its conductance from rf_p or rf_n
   * - the twotone bench (``benches/twotone.sp``) on the extracted VM
     - the conversion gain that the model is compared with, and the edges of ph_0 to ph_3 between 0.12 V and 1.08 V
   * - a DC sweep of one slice's path (the rppd, mixer switch and rotator switch of the sizing) with rf 5 mV above VCM
     - the slice's conductance against its mixer gate from 0 to 1.2 V in 25 mV steps

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - conductance of the 1-slice segment, select 0, phase 0, from rf_p and rf_n
     - 683.45 µS and 681.94 µS
   * - conductance of the 16-slice segment, select 3, phase 3, from rf_p and rf_n
     - 10.919 mS and 10.928 mS
   * - share of a slice at 0, 0.6, 0.8 and 1.0 V of gate
     - 0.000053, 0.063, 0.527 and 0.853 (1,464.6 Ω at 1.2 V)
   * - rise and fall of the gates from 10% to 90%, the mean of the four phases
     - 61.7 ps and 44.4 ps, time constants of 28.1 ps and 20.2 ps
   * - twotone bench on the extracted VM: gain, narrowest phase, LO current
     - -8.108 dB, 24.04%, 8.46 mA
   * - run time
     - 4 min 44 s, 5.2 core-minutes, the three runs side by side on a loaded machine

The two sides of a segment differ by 0.2% for the 1-slice segment because about 5.5 nA reach every virtual ground whatever the drive, which the code currents show in the grounds that a code does not reach. It raises one side's current and lowers the other's, and their mean scales as 2^b within 0.01%.

Comparison with the extracted VM
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``herds model compare`` compiles ``views/vm.va`` into ``build/views/model/``, runs the weights and twotone decks on it, and holds it to the characterisation. The static currents are those of the weights bench, with one phase held on and 10 mV between rf_p and rf_n, at three codes: the full code in select 0 (31, 31), the corner (0, 0) and the axis code (15, 0), which puts the 1-, 2-, 4- and 8-slice segments in select 3 and the 16-slice segment in select 2. Every current must lie within 1% of the extracted one. The few nA that reach a ground that the code does not reach are held to 1% of the largest current of their setting instead. The conversion gain is the twotone bench's, from the wanted tone at -2δ, and must lie within 0.5 dB of the extracted VM's. The whole comparison took 2 s.

In phase 0 (the other phases give the same currents within 2 nA, each turned on by one ground):

.. list-table::
   :header-rows: 1

   * - Code
     - Ground
     - Extracted VM (µA)
     - Model (µA)
     - Error
   * - (31, 31)
     - vg_ip
     - 105.7694
     - 105.7858
     - +0.016%
   * - (31, 31)
     - vg_in
     - -105.8669
     - -105.8392
     - -0.026%
   * - (31, 31)
     - vg_qp, vg_qn
     - 0.0055
     - 0.0000
     - -0.005% of 105.87 µA
   * - (0, 0)
     - vg_ip
     - -105.8682
     - -105.8392
     - -0.027%
   * - (0, 0)
     - vg_in
     - 105.7707
     - 105.7858
     - +0.014%
   * - (0, 0)
     - vg_qp, vg_qn
     - 0.0055
     - 0.0000
     - -0.005% of 105.87 µA
   * - (15, 0)
     - vg_ip
     - -54.6383
     - -54.6354
     - -0.005%
   * - (15, 0)
     - vg_qp
     - -51.2231
     - -51.2038
     - -0.038%
   * - (15, 0)
     - vg_in
     - 54.5933
     - 54.5904
     - -0.005%
   * - (15, 0)
     - vg_qn
     - 51.1816
     - 51.1954
     - +0.027%

A positive error is a model current larger than the extracted one in its own sense. Over the four phases the largest errors are 0.028% at the full code, 0.027% at the corner and 0.038% at the axis code.

.. list-table::
   :header-rows: 1

   * - Conversion gain at tt 27 °C
     - Value
   * - twotone bench on the extracted VM (``herds reference model``)
     - -8.108 dB
   * - twotone bench on the model (``herds model compare``)
     - -8.347 dB
   * - difference
     - -0.238 dB, within 0.5 dB

The gate's edges carry most of this agreement. On the first drawn VM, whose phase rails lay 0.21 µm from their anti-phases and whose model matched its gain within 0.013 dB, both time constants set to 0.1 ps on the model card (tau_rise=1e-13 tau_fall=1e-13 on its .model line) gave -6.70 dB, 1.9 dB above that extracted VM, because the conductance then follows the LO inputs' 20 ps edges. The edges are taken from the same twotone run whose gain is compared, so the gain comparison checks how the model puts its windows, gate law and conductances together, not a prediction of the pulses.

``tests/test_vm_model.py`` runs the comparison on the committed model and on a copy whose 32 conductances of the 8-slice segment are 1.02 times their values. That copy fails at the axis code, where the 8-slice segment carries 8 of the 15 slices on its grounds, with 1.094% at vg_qn in phase 0; at the full code and the corner it lies 0.53% off and passes. The tests also hold the comparison to currents just past 1% either way, to leakage held to its setting's largest current, to the worst of two errors in either order and to a gain just past 0.5 dB either way, and the generator to a missing or garbled record, which it refuses without writing.
