VM benches
==========

The weights, mismatch and noise benches are plain ngspice decks in ``benches/``, each with a post script that turns what the deck wrote into figures. ``herds benches`` writes the three decks from the segment count of ``build/vm/sizing.json``, and signoff's rebuilt check holds the committed decks equal to that build. signoff runs them on the schematic of the whole VM (``cells/vm.spice``) while its layout is missing, and judges each row there as the item ROW/schematic.

Every deck holds the LO phases, code bits and RF inputs at DC, with the virtual grounds as ideal sources at VCM (0.2 V) and the supplies at the corner's vdd. The settings are the steps of one DC sweep of an index source, which drives every input through a piecewise-linear source. Each operating point therefore starts from the last one, which took about 0.2 s a setting on the 31-slice VM against 0.6 s or more for a fresh operating point. Ramps between settings that stopped near the logic threshold each needed gmin stepping, so the sweep jumps from setting to setting.

Weights bench
-------------

Phase k is held on by holding lo_k and the LO 90° before it high. With one segment at select r and all others at select r - 1, phase k sends that segment's rf_p current to vg_(k+r) and its rf_n current to vg_(k+r+2), and the rest of the VM's to the other two grounds (finding D7). With 10 mV between rf_p and rf_n, the deck takes 80 such settings (four phases, five segments, four selects) and the four phases of twelve codes: the four full codes and the eight codes next to the constellation's axes.

The post script forms each segment's complex weight in each select as the sum over the phases of the conjugated Fourier coefficient of the phase's 25% window, j^k (1 + j)/(2π), times j^m times the currents into the grounds vg_m that the segment reached. The conjugate follows the sideband convention of the plan, in which the wanted tone lands at -δ. It prints ``sic_db`` and ``nearest_sic_db`` from ``herds.constellation``, ``gain_spread_db``, the nominal ``weight_error_lsb``, the twenty weights, and ``superposition_error_lsb``, the largest difference between a measured code point and the sum of its segments' weights.

Mismatch bench
--------------

One run is one Monte Carlo sample. It measures only what identifies the twenty weights, with each side of the input driven alone (5 mV on rf_p, then -5 mV on rf_n), so that each ground sees one side. In five states of the codes every select holds at least one segment, and for each select the segments found there over the five states identify each segment's conductance alone. The post script solves for them in each phase and prints ``weight_error_lsb``. Without mismatch, both benches gave the same weights within 1e-3 LSB on the 3-slice VM (``tests/test_weights_bench.py``), and the states were drawn once with a fixed seed and are checked for full rank.

Noise bench
-----------

Phase 0 is held on at full code, and the deck prints the resistance of each side of the VM. The post script puts the larger into the noise model of the receiver study as Rm2 + Rsw2, with the paper's own values for the rest, and prints ``added_nf_db``.

Results on the schematic
------------------------

``signoff run signoff/vm.toml``, at the nine points of the specification:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - ``weights.sic_db``
     - 27.092 dB
     - 27.093 dB
   * - ``weights.gain_spread_db``
     - below 0.0001 dB
     - 0.00002 dB
   * - ``weights.superposition_error_lsb``
     - below 0.0001 LSB
     - 0.0023 LSB (tt -40 °C)
   * - ``mismatch.weight_error_lsb``, 120 samples
     - 0.0021 LSB
     - 0.030 LSB (tt -40 °C, sample 9)
   * - ``noise.added_nf_db``
     - 3.33 dB (ss 85 °C, 52.8 Ω a side)
     - 3.65 dB (ff -40 °C, 41.4 Ω a side)

The schematic has no wiring, so the weights are exact copies of one slice and the cancellation is that of ideal weights, 27.09 dB. The layout's buses and the extracted benches will show what the weight accuracy budget of the plan is about.

On eight cores the whole spec check took 28 core-minutes of CPU. A weights run took 25 to 30 s, a mismatch sample 8 to 12 s and a noise run about 3 s, so the 120 samples of the mismatch row are about 16 core-minutes, against the 12 that the plan aimed at.

Transient reference of the weights
----------------------------------

``make reference`` runs ``herds reference weights`` outside CI. At tt 27 °C on ``cells/vm.spice`` it runs each identifying code setting (one segment at select r, the others at r - 1) and the four full codes as a transient with the LO drivers clocked by ideal quadrature clocks (20 ps edges) and one RF tone of 10 mV at exactly f_LO. Every setting starts from its own operating point, so the selects have settled before the LO starts (finding D3). Twice the complex baseband current over the tone's amplitude is the code's total, which the static weights predict as the sum of the segments' weights. One common complex gain between the transient and static totals is divided out, as the cancellation loop does.

From a fresh operating point the LO chains and the slices took four LO cycles to settle in a scratch run of one setting, with the first two cycles 1.2 LSB apart, so the run compares the fifth and sixth cycles instead of the second and third. Their common gain drifted by 0.2% between the two cycles, and that drift is divided out too.

The run of ``make reference`` (``doc/reference/weights_transient.json``, written by ``herds reference weights``) gave:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Limit
   * - common gain of the transient totals over the static ones
     - 0.949 at 174.4°
     -
   * - fifth against sixth LO cycle
     - below 0.00001 LSB
     - 0.01 LSB
   * - transient against static total, worst of 24 settings
     - 0.00002 LSB
     - 0.02 LSB
   * - CPU time
     - 634 s
     -

The transient totals of the schematic are the static ones times one gain, because every slice sees the same LO and the same paths. What the static method leaves out, skew and buses across the array, needs the extracted layout.
