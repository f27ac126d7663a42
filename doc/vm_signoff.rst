VM sign-off after extraction
============================

``signoff run signoff/vm.toml`` (``herds signoff vm``, ``make signoff``) runs DRC and LVS on every cell of the VM, extracts the whole VM from ``build/vm/vm.gds`` and runs the four benches of the specification on the extracted netlist: weights, twotone and noise at the nine points (tt, ss and ff at -40, 27 and 85 °C) and mismatch on 40 fixed-seed samples at each of the three temperatures at tt. The decks are the same as on the schematic. They probe the mixer gates as ``v(xdut.ph_0)`` to ``v(xdut.ph_3)``, which the top cell labels on Metal2, so the same names reach the extracted netlist.

Every figure below comes from ``signoff run signoff/vm.toml`` at the commit that added this manual, unless another run is named.

Extraction
----------

The vm cell is extracted with ``parasitics = "c"``: every wire's capacitance to the substrate and to its neighbours, and no wire resistance. ``signoff extract signoff/vm.toml vm`` wrote a netlist of 1,864 devices (1,590 sg13_lv_nmos, 154 sg13_lv_pmos and 120 rppd, the dummies included), 8,962 capacitors and 497 nodes, with 204 resistors of 1e15 Ω that tie floating nets to ground (the rppd bodies and the high-value resistors that Magic ties to floating nets) and took 24 s of CPU.

The RC extraction (``signoff extract signoff/vm.toml vm -D parasitics=rc``) gave 16,397 resistors and 33,757 capacitors. On it, ``signoff sim signoff/vm.toml weights --corner tt --at temp=27 -D parasitics=rc`` had not finished after signoff's 30 minutes, with 14.4 minutes of CPU spent on a loaded machine, where the same bench on the capacitance-only netlist takes about two minutes. The coupling capacitors make every DC iteration slow, although they carry no current at DC. The nine points, the 120 mismatch samples and the nine twotone transients on that netlist would take many hours, so CI runs the capacitance-only netlist. ``make reference`` runs the weights bench once on the RC extraction at tt 27 °C, with the capacitors left out (``herds reference rc-weights``), where the resistance of the virtual-ground buses shows. signoff/pending holds this as herds:extraction:vm-rc.

Results at the nine points
--------------------------

.. list-table::
   :header-rows: 1

   * - Point
     - IIP3 (dBm)
     - Gain (dB)
     - Image rejection (dB)
     - LO current (mA)
     - Duty (%)
     - Overlap (ps)
   * - tt -40 °C
     - 16.12
     - -8.06
     - 44.6
     - 8.54
     - 24.00
     - 0
   * - tt 27 °C
     - 16.59
     - -8.11
     - 43.9
     - 8.46
     - 24.04
     - 0
   * - tt 85 °C
     - 16.46
     - -8.29
     - 42.5
     - 8.41
     - 23.81
     - 0
   * - ss -40 °C
     - 13.43
     - -9.02
     - 37.0
     - 8.10
     - 24.23
     - 0
   * - ss 27 °C
     - 13.17
     - -9.24
     - 35.6
     - 7.94
     - 23.84
     - 0
   * - ss 85 °C
     - 12.64
     - -9.67
     - 34.2
     - 7.77
     - 22.96
     - 0
   * - ff -40 °C
     - 18.73
     - -7.29
     - 49.9
     - 8.87
     - 23.69
     - 0
   * - ff 27 °C
     - 19.00
     - -7.37
     - 49.2
     - 8.83
     - 23.62
     - 0
   * - ff 85 °C
     - 18.68
     - -7.55
     - 48.3
     - 8.81
     - 23.43
     - 0

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - ``weights.sic_db``
     - 27.092 dB (ff 85 °C)
     - 27.093 dB
   * - ``weights.gain_spread_db``
     - below 0.0001 dB
     - below 0.0001 dB
   * - ``weights.superposition_error_lsb``
     - below 0.0001 LSB
     - 0.00013 LSB (tt 27 °C)
   * - ``noise.added_nf_db``
     - 3.32 dB (ss 85 °C)
     - 3.63 dB (ff -40 °C)

The mismatch bench's ``weight_error_lsb`` over the 40 samples at each temperature at tt:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Mean (LSB)
     - Sigma (LSB)
     - Worst (LSB)
     - Worst sample
   * - -40 °C
     - 0.0152
     - 0.0055
     - 0.0292
     - 27
   * - 27 °C
     - 0.0149
     - 0.0055
     - 0.0283
     - 27
   * - 85 °C
     - 0.0148
     - 0.0055
     - 0.0277
     - 27
   * - all 120
     - 0.0150
     - 0.0054
     - 0.0292
     - tt -40 °C, 27

Each sample number draws the same mismatch at the three temperatures, and sample 27 is the worst at each.

Every binding row is met after extraction. The IIP3 holds by 2.64 dB at ss 85 °C, the LO current by 1.13 mA at ff -40 °C, the narrowest phase by 2.96 points at ss 85 °C, and no two phases overlap. The +20 dBm stretch row is missed at every point, by 1.0 dB at ff 27 °C and by 7.4 dB at ss 85 °C.

What extraction changed
-----------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic, worst
     - Extracted, worst
     - Cause
   * - sic
     - 27.092 dB
     - 27.092 dB
     - none: without wire resistance every unit's weight is the schematic's
   * - iip3
     - 13.60 dBm (ss 85 °C)
     - 12.64 dBm (ss 85 °C)
     - the LO wire slows the pulses' edges, so the switches spend less of the period fully on
   * - weight_error
     - 0.036 LSB
     - 0.029 LSB (tt -40 °C, sample 27)
     - the extraction renumbers the devices, so the samples draw other mismatch
   * - gain_spread
     - below 0.0001 dB
     - below 0.0001 dB
     - none
   * - lo_current
     - 7.71 mA (ff -40 °C)
     - 8.87 mA (ff -40 °C)
     - 160 to 176 fF of wire on each phase
   * - lo_duty
     - 23.01% (ss 85 °C)
     - 22.96% (ss 85 °C)
     - the wire slows the edges
   * - lo_overlap
     - 0 ps
     - 0 ps
     -
   * - area
     - none
     - 53,238 µm² (vm.area_um2)
     - 261.72 µm by 203.415 µm, against 33,937 µm² predicted by ``herds layout vm``

Phase rails
^^^^^^^^^^^

The first drawn VM had each phase rail 0.21 µm from its anti-phase through every unit. Its extracted phases carried 234 to 245 fF of wire each, half of it to the anti-phase, and the signoff run of that layout (the commit before this manual) read an IIP3 of 9.84 dBm at ss 85 °C, below the binding 10 dBm, with 20.57% of duty and 8.12 mA there and 9.63 mA at ff -40 °C. The anti-phase rails now lie 0.60 µm apart and the middle space is 1.00 µm, which adds 0.98 µm to the site's height and 1,258 µm² to the VM. The wire fell to 159 to 176 fF a phase, and at ss 85 °C the IIP3 rose by 2.80 dB to 12.64 dBm, the duty to 22.96% and the LO current fell to 7.77 mA.

Image rejection
^^^^^^^^^^^^^^^

No row of the specification holds the image rejection, but it is the figure that extraction moved most: 34.2 to 49.9 dB against 110.8 to 148.6 dB on the schematic, whose four phases are exact copies. The extracted phases carry different wire (ph_3 176 fF, ph_1 159 fF) and different coupling to the phases they hand over to, so their pulses differ in width and timing, which leaves a quadrature error. The twotone bench refuses less than 20 dB. How much image rejection the receiver needs is a question for its study.

Reference runs on the extracted netlist
---------------------------------------

PLACEHOLDER_REFERENCE

Bench cost
----------

PLACEHOLDER_COST
