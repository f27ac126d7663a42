VM sign-off after extraction
============================

``signoff run signoff/vm.toml`` (``herds signoff vm``, ``make signoff``) runs DRC and LVS on every cell of the VM, extracts the whole VM from ``build/vm/vm.gds`` and runs the four benches of the specification on the extracted netlist: weights, twotone and noise at the nine points (tt, ss and ff at -40, 27 and 85 °C) and mismatch on 40 fixed-seed samples at each of the three temperatures at tt. The decks are the same as on the schematic. They probe the mixer gates as ``v(xdut.ph_0)`` to ``v(xdut.ph_3)``, which the top cell labels on Metal2, so the same names reach the extracted netlist.

Every figure below comes from ``signoff run signoff/vm.toml`` at the commit that added this manual, unless another run is named.

Extraction
----------

The vm cell is extracted with ``parasitics = "c"``: every wire's capacitance to the substrate and to its neighbours, and no wire resistance. ``signoff extract signoff/vm.toml vm`` wrote a netlist of 1,864 devices (1,590 sg13_lv_nmos, 154 sg13_lv_pmos and 120 rppd, the dummies included), 8,962 capacitors and 497 nodes, with 204 resistors of 1e15 Ω that tie floating nets to ground (the rppd bodies and the high-value resistors that Magic ties to floating nets) and took 24 s of CPU.

The RC extraction (``signoff extract signoff/vm.toml vm -D parasitics=rc``) gave 16,205 wire resistors and 33,737 capacitors. On it, ``signoff sim signoff/vm.toml weights --corner tt --at temp=27 -D parasitics=rc`` had not finished after signoff's 30 minutes, with 14.4 minutes of CPU spent on a loaded machine, where the same bench on the capacitance-only netlist takes about two minutes. The coupling capacitors make every DC iteration slow, although they carry no current at DC. The nine points, the 120 mismatch samples and the nine twotone transients on that netlist would take many hours, so CI runs the capacitance-only netlist. ``make reference`` runs the weights bench once on the RC extraction at tt 27 °C, with the capacitors left out (``herds reference rc-weights``), where the resistance of the virtual-ground buses shows. signoff/pending holds this as herds:extraction:vm-rc.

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

Every binding row is met after extraction. The IIP3 holds by 2.64 dB at ss 85 °C, the LO current by 1.13 mA at ff -40 °C, the narrowest phase by 2.96 points at ss 85 °C and the image rejection by 7.2 dB at ss 85 °C, and no two phases overlap. The +20 dBm stretch row is missed at every point, by 1.0 dB at ff 27 °C and by 7.4 dB at ss 85 °C.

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
   * - image_rejection
     - 110.8 dB
     - 34.2 dB (ss 85 °C)
     - the four pulses differ in width and spacing by a few ps, see Image rejection below
   * - area
     - none
     - 53,238 µm² (vm.area_um2)
     - 261.72 µm by 203.415 µm, against 33,937 µm² predicted by ``herds layout vm``

Phase rails
^^^^^^^^^^^

The first drawn VM had each phase rail 0.21 µm from its anti-phase through every unit. Its extracted phases carried 234 to 245 fF of wire each, half of it to the anti-phase, and the signoff run of that layout (the commit before this manual) read an IIP3 of 9.84 dBm at ss 85 °C, below the binding 10 dBm, with 20.57% of duty and 8.12 mA there and 9.63 mA at ff -40 °C. The anti-phase rails now lie 0.60 µm apart and the middle space is 1.00 µm, which adds 0.98 µm to the site's height and 1,258 µm² to the VM. The wire fell to 159 to 176 fF a phase, and at ss 85 °C the IIP3 rose by 2.80 dB to 12.64 dBm, the duty to 22.96% and the LO current fell to 7.77 mA.

Image rejection
^^^^^^^^^^^^^^^

The image_rejection row holds the wanted tone at least 27 dB above its image at the nine points, the level above which the image does not limit the analog cancellation (reference paper, Section IV-G). It is the figure that extraction moved most: 34.2 to 49.9 dB against 110.8 to 148.6 dB on the schematic, whose four phases are exact copies. The twotone bench refuses less than 20 dB.

The pulses set it. In the twotone run at tt 27 °C of the .ci/run of commit 775fdf5 (43.9 dB), the four gates cross half the supply for 100.5, 102.3, 100.2 and 100.8 ps (ph_0 to ph_3), and the centres of the pulses lie 104.2, 104.1, 105.0 and 103.4 ps apart against a quarter period of 104.17 ps. Rectangular windows of these widths and centres, with nothing else of the VM, give 45.1 dB. The phases' wire to ground was ruled out: a copy of that run's extracted netlist with 8, 17 and 15 fF added from ph_0, ph_1 and ph_2 to vss, so that each phase carries the 176 fF of ph_3, read 42.6 dB, and ph_1 stayed the widest at 101.5 ps (windows alone 44.9 dB). Why ph_1 is wider, in its driver's layout or in its coupling, was not found.

Reference runs on the extracted netlist
---------------------------------------

``make reference`` repeats at tt 27 °C, on ``build/extracted/vm.spice`` of ``signoff extract signoff/vm.toml vm``, what the static benches cannot see, and on the RC extraction what the capacitance-only netlist leaves out. The results are committed in ``doc/reference/`` with the netlist's, the schematic's and the layout record's SHA-256, and ``tests/test_reference.py`` holds them to the layout that ``make build`` draws.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - Tolerance
     - CPU
   * - transient weights against the static weights (``herds reference weights``)
     - 0.030 LSB at most over 24 settings (8-slice segment in select 3, the others in select 2), above 0.02 LSB in 17
     - 0.02 LSB, missed
     - 70 min
   * - fifth against sixth LO cycle of the same runs
     - 0.0042 LSB
     - 0.01 LSB
     -
   * - in-band IIP3 against the twotone bench's (``herds reference iip3``)
     - no figure: the product at -δ, 1.2e-08 A, lay within 20 dB of the numerical floor, 3.0e-09 A; the twotone bench reads 16.59 dBm
     - 1 dB
     - 69 min
   * - driver bench on each phase's extracted wire against the twotone bench (``herds reference driver``)
     - 8.73 mA and 22.66% against 8.46 mA and 24.04%, 3.2% and 1.38 points apart
     - 25% and 1.5 points
     - 12 s
   * - weights bench on the RC extraction (``herds reference rc-weights``)
     - sic 26.920 dB (27.093 dB without wire resistance), superposition error 0.062 LSB, gain spread below 0.0001 dB
     - sic at least 25 dB
     - 8.4 min

The transient runs clock the LO drivers with ideal quadrature clocks and carry one RF tone at f_LO, and every setting starts from its own operating point. On the schematic the fifth and sixth cycles agreed within 0.00001 LSB.

The first run on the extracted VM stopped at the end of the sixth cycle and read 0.028 LSB between the fifth and sixth cycles and 0.011 LSB against the static weights. Two of its settings (the worst, and the full code in select 2) were run again for 14 cycles: their totals moved by 0.17 and 0.20 LSB from the fourth cycle to the fifth and by at most 0.004 LSB a cycle from then on, but the sixth cycle of the 6-cycle run, which ended at the stop time, read 0.16 and 0.19 LSB off the sixth cycle of the 14-cycle run. With a seventh cycle the fifth and sixth match the 14-cycle run's, so the runs now go one cycle beyond the cycles they compare. The table gives that run (``doc/reference/weights_transient.json``, with 4,196 s of CPU on a shared machine): the cycles agree within 0.0042 LSB, and the transient totals lie 0.013 to 0.030 LSB from the static ones after one common gain, above the 0.02 LSB of the tool-accuracy table in 17 of the 24 settings. The static bench sees no charge on the baseband nodes, and a difference spread over nearly every setting may come from there; that was not simulated apart. signoff/pending holds the miss as herds:accuracy:weights_static. Against the weight_error row's 0.5 LSB it is small.

The in-band run (δ = f_LO/480, a transient 30 times as long as the usual one) gave a product at -δ of 1.2e-08 A, where the usual run at δ = f_LO/16 gives 7.7e-08 A, and the twotone post script refuses a product within 20 dB of the spectrum's numerical floor, here 3.0e-09 A. A figure would need louder tones and another 69 CPU-minutes. signoff/pending holds the miss as herds:accuracy:iip3_in_band, and ``doc/reference/iip3_in_band.json`` stays the schematic's run.

The driver bench with each phase's extracted wire (168, 159, 161 and 176 fF) reads a narrower pulse than the VM itself, 22.66% against 24.04%, within the 1.5 points of the tool-accuracy table, and a current 3.2% higher. The twotone figures it is held to come from the run of ``herds reference model`` on the same netlist. ``herds size vm`` still sizes with the first cut's 0.1 pF a phase, and ``herds size vm --wire build/extracted/vm.spice`` runs its nine points on the extraction and records which wire it used.

The RC run leaves the capacitors out of the netlist (``herds reference rc-weights`` writes a copy without them), because they carry no current at DC. The weights deck of ``herds reference rc-weights``, run once at tt 27 °C on a copy of the capacitance-only netlist without its capacitors, gave currents within 1.5 nA of the signoff run's 106 µA and the same sic, 27.0925 dB, so leaving the capacitors out changes no figure beyond ngspice's tolerances.

Faults
------

signoff plants each fault of ``signoff/vm.toml`` in a copy of the project, rebuilds what its patch touches and runs the check it names, which must turn from pass to fail. The patches are in ``tests/faults/``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Check
     - Runs
   * - slice_pitch_below_minimum
     - drc
     - every run
   * - open_slice_resistor_lvs
     - lvs
     - every run
   * - crossed_iq_select_sic
     - spec:sic
     - with --release only
   * - open_slice_resistor_sic
     - spec:sic
     - with --release only
   * - crossed_iq_select_spread
     - spec:gain_spread
     - with --release only
   * - switch_w_quarter
     - spec:iip3
     - with --release only

A fault on a spec row runs its bench at the nine points on its copy's extraction after the whole spec check, about 30 core-minutes and 8 minutes of wall time for the weights bench on eight cores, so the three weights faults and the twotone fault run only with --release to keep CI within its 30 minutes (``herds:budget:fault:*`` in signoff/pending). In the .ci/run of commit 775fdf5 on eight cores the two faults on DRC and LVS took 112 s, the spec check 1,128 s and the whole CI 25 min 39 s. In runs of the fault entries on the first drawn VM signoff caught crossed_iq_select_sic at -14.94 dB and open_slice_resistor_sic at 23.37 dB on spec:sic, against the clean 27.09 dB, and crossed_iq_select_spread at 29.83 dB on spec:gain_spread (``doc/faults.rst``). The quarter-width switch copy read +6.88 dBm at ss 85 °C to +11.11 dBm on the first drawn VM, but signoff counts no catch on a stretch row that the clean VM misses as well, and the binding row failed without the fault on that VM. On the wider rails the clean VM meets the binding row, and in a run of the spec check and the fault entries on a clean clone of commit 775fdf5 signoff caught the copy on spec:iip3 at 7.995 dBm at ss 85 °C (``doc/faults.rst``).

Bench cost
----------

The whole run of ``signoff run signoff/vm.toml`` above took 35 min 47 s and 118 core-minutes on eight cores shared with other runs; DRC, LVS and extraction of every cell took 107 s, 38 s and 38 s of it. The cost of each bench on the extracted VM, from a per-process CPU record of a signoff run of the clean copy that the fault entries make (the first drawn VM, with the same devices and bench decks), also on a shared machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU of one run
     - Core-minutes
   * - weights
     - 9
     - 78 s (ff 85 °C) to 385 s (tt -40 °C)
     - 29.7
   * - twotone
     - 9
     - 171 s to 189 s
     - 26.6
   * - mismatch
     - 120
     - 30 s to 47 s
     - about 84
   * - noise
     - 9
     - about 8 s
     - about 1

The weights runs differ by five times between the corners because at some steps of the DC sweep Newton's method fails within ngspice's 50 iterations and gmin stepping takes over, 52 times in the run at tt -40 °C and once at ff 85 °C. A mismatch sample spends 12 s of its 41 s reading and expanding the extracted netlist with its mismatch parameters and 4.5 s on the first operating point.

Two cuts were taken. Each was measured on a copy of one run folder of the .ci/run of commit 52a00ed, the old deck and the new one side by side on the same netlist:

.. list-table::
   :header-rows: 1

   * - Cut
     - Before
     - After
   * - weights: the superposition codes taken phase by phase instead of all four phases of each code in turn, which changes the LO phase 7 times in the sweep instead of 51, and one DC sweep for each run of one phase, tt 27 °C
     - 149 s; sic 27.0925 dB, weight error 1.1e-05 LSB, superposition error 0.00013 LSB
     - 93 s; sic 27.0926 dB, weight error 8.6e-06 LSB, superposition error below 1e-07 LSB
   * - the same, ss 85 °C
     - sic 27.0926 dB, weight error 3.8e-06 LSB
     - sic 27.0926 dB, weight error 3.8e-06 LSB
   * - mismatch: one DC sweep for each of the four LO phases, tt -40 °C, sample 1
     - 39.7 s; 1,469 Newton iterations; weight error 0.0100701 LSB
     - 30.0 s; 1,071 iterations; 0.0100701 LSB
   * - the same, 27 °C and -40 °C, sample 27 (the worst)
     - 0.0283083 LSB and 0.0292125 LSB
     - 0.0283235 LSB and 0.0292125 LSB

In the mismatch sample at tt -40 °C a step of the sweep that changed the LO phase took ngspice up to 274 iterations, where a fresh operating point took 76 and a step that changed only the selects about 32. The weights run with only the new order, in one sweep, took 91 s; the sweep for each phase adds nothing there but takes a quarter off each mismatch sample. The superposition error fell from 0.00013 LSB to below 1e-07 LSB; both lie far inside the row's reach, and why the new order lands closer was not studied. Every figure moved by less than its printed precision.

Three cuts were tried on single runs and none was taken:

.. list-table::
   :header-rows: 1

   * - Cut
     - Before
     - After
     - Outcome
   * - twotone maximum time step 6.51 ps to 13.0 ps, tt 27 °C
     - 159 s, IIP3 16.585 dBm, duty 24.04%
     - 114 s, IIP3 16.291 dBm, duty 23.97%
     - not taken, the IIP3 moved by 0.29 dB
   * - weights DC sweep iteration limit 50 to 200, tt -40 °C
     - 343 s
     - 443 s
     - not taken, slower
   * - mismatch sample without the netlist's capacitors, tt -40 °C
     - 41.1 s
     - 43.2 s
     - not taken, the capacitors cost nothing at DC on this netlist

CI
^^

``.ci/run`` runs make test and the two signoff runs side by side after the build. On a clean clone with an empty HOME, timed with ``/usr/bin/time``:

.. list-table::
   :header-rows: 1

   * - Step
     - Eight cores, commit 775fdf5
     - Two cores (``taskset -c 0,1``), commit 183c65d
   * - install
     - 81 s
     - 97 s
   * - build
     - 215 s
     - 294 s
   * - make test
     - 824 s
     - 1,468 s
   * - signoff run signoff/vm.toml
     - 1,243 s (DRC 92 s, LVS 45 s, extraction 45 s, spec 1,128 s, faults 112 s)
     - 4,946 s (DRC 435 s, LVS 98 s, extraction 98 s, spec 4,833 s, faults 111 s)
   * - signoff run signoff/flash.toml
     - 767 s
     - 2,402 s
   * - whole run
     - 25 min 39 s, 156 core-minutes
     - 88 min 57 s, 167 core-minutes

Commit 183c65d differs from 775fdf5 only in a manual. The two-core run had other runs on the other six cores. It misses CI's 60 minutes, which signoff/pending holds as herds:budget:ci-two-cores. At 64 minutes into the two-core run, make test and the flash were done, and of the VM's spec check the weights and twotone runs and 37 of the 120 mismatch samples.
