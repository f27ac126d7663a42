VM benches
==========

The weights, mismatch, noise and twotone benches are plain ngspice decks in ``benches/``, each with a post script that turns what the deck wrote into figures. ``herds benches`` writes the four decks from the segment count and LO frequency of ``build/vm/sizing.json``, and signoff's rebuilt check holds the committed decks equal to that build. signoff runs them on the schematic of the whole VM (``cells/vm.spice``) while its layout is missing, and judges each row there as the item ROW/schematic.

The weights, mismatch and noise decks hold the LO phases, code bits and RF inputs at DC, with the virtual grounds as ideal sources at the design's VCM (0.15 V) and the supplies at the corner's vdd. The settings are the steps of one DC sweep of an index source, which drives every input through a piecewise-linear source. Each operating point therefore starts from the last one, which took about 0.2 s a setting on the 31-slice VM against 0.6 s or more for a fresh operating point. Ramps between settings that stopped near the logic threshold each needed gmin stepping, so the sweep jumps from setting to setting.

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

Twotone bench
-------------

The VM runs at full code in select 0 with its own LO drivers, clocked by ideal 50% quadrature clocks at 2.4 GHz with 20 ps edges, and en high. Two tones at f_LO + 2δ and f_LO + 3δ (δ = f_LO/16) come from a 100 Ω differential source, each with -20 dBm of available power. The virtual grounds are ideal sources at VCM. The transient runs three settling LO cycles and one period of δ, 19 LO cycles. The clocks are piecewise-linear sources whose corners all lie on one quarter-period grid, because PULSE sources put the fall of lo_270 and the rise of lo_90 a rounding apart, where ngspice stopped with a time step too small. ngspice steps up to four samples of T/256, and the record is linearized onto that grid.

The post script takes the complex baseband current (i_ip - i_in) + j (i_qp - i_qn) over the period of δ and reads the bins at multiples of δ. With lo_90 lagging lo_0 the wanted tones land at -2δ and -3δ, their third-order products at -δ and -4δ, and the images at +2δ and +3δ (finding D6). It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``iip3_dbm``
     - input power of one tone plus half the ratio of each product to its neighbouring wanted tone, the worse side, referred to the available power of the source
   * - ``gain_db``
     - the wanted tone's baseband current over the source's short-circuit current at that tone
   * - ``image_rejection_db``
     - the smaller ratio of a wanted tone to its image
   * - ``lo_current_ma``
     - the vdd_lo current, averaged over the same 16 whole LO cycles
   * - ``lo_duty_pct``
     - the share of those cycles that the narrowest of ph_0 to ph_3 spends above half the supply; a phase that never crosses reads 0%
   * - ``lo_overlap_ps``
     - the longest time within one LO period that two adjacent phases (ph_3 with ph_0 too) stand above half the supply together

The deck probes the mixer gates inside the VM as ``v(xdut.ph_0)`` to ``v(xdut.ph_3)``, the nets that the LO drivers drive, and records ``v(vdd_lo)``, whose mean over the cycles halved is the level. The name is the instance ``xdut`` and the net as the top cell names it, so the same deck reads the schematic and the extracted netlist, where ph_0 to ph_3 are labelled on metal in the top cell and keep their names. Each crossing of the level is interpolated between the samples, and a stretch of overlap is counted whole in the period that holds its middle, so a period boundary never splits it.

The tones were first at -10 dBm, about 28 dB below the result. With the 25% pulses the products then moved by only 16.9 dB for 6 dB less input at tt 27 °C, so the fifth order still pulled them off the slope of 3 and the IIP3 read about 0.8 dB high. From -20 to -26 dBm they moved by 18.4 and 18.5 dB, and the bench now takes -20 dBm.

The script refuses a record whose wanted tones do not stand 20 dB above their images, an input less than 15 dB below the result, and a product within 20 dB of the numerical floor. The floor is read at bins that neither the tones, their products up to the fifth order nor their images reach (-8, -7, -6, +1 and +4 δ). The bins at +5 to +8 δ held -127 to -155 dB components in a tt run at 27 °C and are left out of it.

On a deck of ideal switches behind the VM's ports (``tests/cases/vm_ideal_switches.spice``) the wanted bins stand at least 40 dB above their images, and the gain lies within 1 dB of the hand value, 0.9003 × 50/96, while the same deck with lo_90 and lo_270 exchanged puts the tones in the image bins and the post script fails. On the whole VM's schematic at tt 27 °C, 6 dB less input moved the wanted tones by 6.00 dB and the products by 18.41 and 18.51 dB, a run of ``make reference`` (``doc/vm_sizing.rst``) that ``tests/test_reference.py`` holds to 6 ± 0.2 and 18 ± 1 dB for the committed netlist. ``tests/test_twotone.py`` runs the same check on the 3-slice VM of the same slice at a tenth of the cost, with the tones 10 dB lower because its resistance is ten times the whole VM's.

Results on the schematic
------------------------

``signoff run signoff/vm.toml`` at the design point VCM 0.15 V, switch share 0.3 and LO driver nand2_3, at the nine points of the specification, with the twotone bench's tones at -20 dBm:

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
     - below 0.0001 dB
   * - ``weights.superposition_error_lsb``
     - below 0.0001 LSB
     - 0.00013 LSB (tt 27 °C)
   * - ``mismatch.weight_error_lsb``, 120 samples
     - 0.0050 LSB
     - 0.036 LSB (tt 85 °C, sample 27)
   * - ``noise.added_nf_db``
     - 3.32 dB (ss 85 °C, 53.3 Ω a side)
     - 3.63 dB (ff -40 °C, 42.3 Ω a side)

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
     - 17.09
     - -7.51
     - 122.6
     - 7.31
     - 24.45
     - 0
   * - tt 27 °C
     - 17.14
     - -7.57
     - 110.8
     - 7.25
     - 24.50
     - 0
   * - tt 85 °C
     - 16.87
     - -7.79
     - 123.4
     - 7.20
     - 23.99
     - 0
   * - ss -40 °C
     - 14.58
     - -8.30
     - 133.5
     - 6.84
     - 24.39
     - 0
   * - ss 27 °C
     - 14.21
     - -8.46
     - 117.4
     - 6.71
     - 24.12
     - 0
   * - ss 85 °C
     - 13.60
     - -8.96
     - 115.0
     - 6.55
     - 23.01
     - 0
   * - ff -40 °C
     - 18.80
     - -6.93
     - 142.5
     - 7.71
     - 23.93
     - 0
   * - ff 27 °C
     - 19.07
     - -7.02
     - 148.6
     - 7.68
     - 23.83
     - 0
   * - ff 85 °C
     - 18.53
     - -7.22
     - 131.7
     - 7.67
     - 23.48
     - 0

The schematic has no wiring, so the weights are exact copies of one slice and the cancellation is that of ideal weights, 27.09 dB. The layout's buses and the extracted benches will show what the weight accuracy budget of the plan is about. The binding rows hold with margin: the IIP3 by 3.6 dB at ss 85 °C, the LO current by 2.3 mA at ff -40 °C, the narrowest phase by 3.0 points at ss 85 °C, and no two phases overlap at any point. The +20 dBm stretch row is missed at every point, by 0.9 dB at ff 27 °C and by 6.4 dB at ss 85 °C (``doc/vm_sizing.rst`` gives the cause). The mismatch samples differ from the earlier build's, because the drivers' four more devices a phase move the random draws of every device after them.

The driver bench predicted 23.63% of duty and 8.22 mA at tt 27 °C (``doc/vm_schematic.rst``), against the twotone bench's 24.49% and 7.25 mA. Both lie within the tool-accuracy table's tolerances, 0.86 points against 1.5 and 13% against 25%. The bench carries the 0.1 pF of first-cut LO wire that the schematic lacks, which accounts for most of the difference.

The whole spec check took 974 s on eight cores shared with the flash signoff and other work, 67.6 core-minutes of CPU for the whole run (``time signoff run signoff/vm.toml``). The nine twotone runs took 12 core-minutes in ``signoff sim signoff/vm.toml twotone --schematic``, about 80 s a run.

Transient reference of the weights
----------------------------------

``make reference`` runs ``herds reference weights`` outside CI. At tt 27 °C on ``cells/vm.spice`` it runs each identifying code setting (one segment at select r, the others at r - 1) and the four full codes as a transient with the LO drivers clocked by ideal quadrature clocks (20 ps edges) and one RF tone of 10 mV at exactly f_LO. Every setting starts from its own operating point, so the selects have settled before the LO starts (finding D3). Twice the complex baseband current over the tone's amplitude is the code's total, which the static weights predict as the sum of the segments' weights. One common complex gain between the transient and static totals is divided out, as the cancellation loop does.

From a fresh operating point the LO chains and the slices took four LO cycles to settle in a scratch run of one setting at the first design point, with the first two cycles 1.2 LSB apart, so the run compares the fifth and sixth cycles instead of the second and third. Their common gain drifted by 0.3% between the two cycles, and that drift is divided out too. That run stopped at the end of the sixth cycle. On the extracted VM a cycle that ended at the stop time read 0.16 to 0.19 LSB off the same cycle of a longer run (``doc/vm_signoff.rst``), and the 0.3% drift may be the same effect, so the runs now go one cycle beyond the cycles they compare; on the extracted VM the common gain then moved by 0.004% between the two cycles. The schematic was not run again, and the table below is its 6-cycle run.

The run of ``make reference`` at the chosen design point (``doc/reference/weights_transient.json``, written by ``herds reference weights``) gave:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Limit
   * - common gain of the transient totals over the static ones
     - 0.847 at 165.7°
     -
   * - fifth against sixth LO cycle
     - below 0.00001 LSB
     - 0.01 LSB
   * - transient against static total, worst of 24 settings
     - 0.00001 LSB
     - 0.02 LSB
   * - CPU time
     - 1,619 s
     -

The transient totals of the schematic are the static ones times one gain, because every slice sees the same LO and the same paths. What the static method leaves out, skew and buses across the array, needs the extracted layout.
