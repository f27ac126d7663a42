Design review findings
======================

The plan of HERDS was reviewed once before design work, and eight faults were found. After the first landings the change to a rotator in every slice was reviewed once more, and five more were found (D9 to D13), and the landed schematics brought seven more (D14 to D20). The plan was changed for each without easing a limit. This table keeps each finding with the test or run that covers it. Every figure in it comes from the run of ``signoff run signoff/vm.toml`` that ``doc/vm_benches.rst`` names, unless another run is named. A cell that reads *not covered yet* names a finding whose covering test or run does not exist in the project yet. It stays open in ``signoff/pending`` through the part of the plan that it belongs to.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A 25% pulse buffered through a tapered LO chain peaked at 0.54 V (ss 85 °C) and 0.75 V (ss -40 °C), below VCM plus Vth, so the VM stopped mixing. A fan-out-3 chain passed but drew 8.6 to 9.7 mA and widened the pulse to 128 to 144 ps.
     - high
     - The chains carry 50% quadrature clocks and the 25% pulse is formed only in the last stage. VCM drops to 0.2 V, which lowers the switch resistance and the gate load. The driver is sized from a transient driver bench, and the LO-current prediction comes from that bench.
     - Covered on the schematic, and replaced in part by D14 and D18. The LO drivers of ``cells/vm.spice`` carry the 50% clocks, and a small NAND2 forms each pulse ahead of three inverters into the mixer gates. The driver bench (``benches/driver.sp``) loads each phase with the real switches and 0.1 pF of wire and runs at the nine points: the chosen driver keeps the narrowest phase at 21.1% at least (ss 85 °C, a peak of 1.04 V) and draws 8.82 mA at ff -40 °C. The twotone bench on the schematic reads 6.55 to 7.71 mA over the nine points. The extracted load is not drawn yet (``unbuilt:cell:lo_driver``).
   * - D2
     - About 1,600 PSP devices with a twotone run of 67 LO cycles and a weights run of 32 cycles came to about 170 core-minutes against about 120 available on two cores in 60 minutes.
     - high
     - Dummies with resistors and mixer switches only, static operating points for the weights, a shorter twotone bench, and the long runs kept as reference checks at tt. The later review (D9, D11) replaced the segment rotators and set δ = f_LO/16.
     - Partly covered. The signed-off weights come from static operating points, the dummies carry resistors and mixer switches only, the twotone bench runs 19 LO cycles, and the transient weights, the in-band IIP3 and the long flash runs are reference checks of ``make reference``. The whole VM on the schematic costs 68 core-minutes in signoff (``doc/vm_benches.rst``). The benches on the extracted VM run on its capacitance-only extraction, 118 core-minutes for the whole signoff run on a loaded machine (``doc/vm_signoff.rst``). The time of each step of ``.ci/run`` is recorded in the closing note of the change that ran it.
   * - D3
     - A setting held for two LO cycles in a transient weights bench is read before a decoder with 2 to 4 kΩ of drive has charged about 1.4 pF of rotator gates, so the weights are wrong by most of a segment.
     - high
     - The signed-off weights come from static operating points. The transient reference run starts every setting from a fresh operating point and fails if its second and third averaged LO cycles differ by more than 0.01 LSB.
     - Covered on the schematic. The signed-off weights come from the static weights bench (``benches/weights.sp``). ``make reference`` runs the transient reference at tt 27 °C with every setting from its own operating point, and its fifth and sixth LO cycles agree within 0.00001 LSB after their common gains (``doc/vm_benches.rst``). ``herds size vm`` records the select time constant in ``build/vm/sizing.json`` as ``select_time_constant_s``: 2.43 kΩ of decoder output at ss 85 °C against 1.511 pF of rotator gates on a select of the 16-slice segment, 3.67 ns. ``tests/test_vm_schematic.py`` compares the output resistance with an operating point (2.47 kΩ).
   * - D4
     - Crossing the I and Q selects in every slice only relabels the quadrants, so the gain spread keeps its clean value, and the cancellation loop's common gain falls to about 1e-17 and raises.
     - high
     - The planted fault crosses the I and Q select inputs of the 16-slice segment's decoder only, in both the schematic and the layout generator. The cancellation loop prints a failing figure for a degenerate common gain and never raises.
     - Partly covered. ``tests/test_constellation.py`` runs the loop on weights with the 16-slice segment's selects crossed (sic below 25 dB, gain spread 29.8 dB) and on a mirrored constellation (a failing sic of 0 dB, marked degenerate, no exception). The faults crossed_iq_select_sic and crossed_iq_select_spread of ``signoff/vm.toml`` plant ``tests/faults/crossed_iq_select_sic.patch`` and its copy on spec:sic and spec:gain_spread. signoff caught the first at -14.94 dB and the second at 29.83 dB in runs of the fault entries; both run only with --release for CI's budget (``herds:budget:fault:*``).
   * - D5
     - The committed netlist named the generator path in its first line, so in a clone without the Hdl21 venv the fallback changed line 1 and the rebuilt check failed.
     - high
     - One SPICE writer prints both paths' device lists with sorted instances and one number format. The path taken goes into ``sizing.json`` and the log, never into the netlist.
     - Covered. Both paths hand one device list to ``herds.netlist.spice``. ``tests/test_hdl21.py`` holds the Hdl21 and plain paths byte-equal for every cell at 3 and 31 slices. With the Hdl21 venv pointed elsewhere, ``herds size vm`` takes the plain path, names it and its reason in ``build/vm/sizing.json``, and writes netlists equal to ``cells/vm.spice`` and ``cells/vm_slice.spice``. Two deliberate test bugs applied to a copy, a generator that raises and one that prints half its output, fall back to the plain path with the reason. ``make build`` takes the Hdl21 path and prints which path ran, and signoff's rebuilt check holds the committed netlists equal to the build.
   * - D6
     - With lo_90 lagging lo_0 and vg_1 = vg_qp, a tone at f_LO + mδ lands at -mδ in I + jQ. Reading +mδ took the figures from the image sidebands.
     - high
     - The sideband convention is stated once, and the twotone bench reads the bins where the wanted tones and their third-order products land.
     - Covered on the schematic. The twotone bench reads the wanted tones at -2δ and -3δ and their products at -δ and -4δ. On a deck of ideal switches the wanted bins stand at least 40 dB above their images and the gain lies within 1 dB of the hand value, and with lo_90 and lo_270 exchanged the tones land in the image bins and the post script fails (``tests/test_twotone.py``). On the schematic the image rejection is 110.8 to 148.6 dB at the nine points, and after extraction 34.2 to 49.9 dB, which the widths and centres of the four extracted pulses account for (``doc/vm_signoff.rst``, Image rejection).
   * - D7
     - Sixteen readings of the totals cannot identify twenty complex segment weights, so a half slice moved between segments 3 and 4 goes unseen.
     - medium
     - With the LO phases static and one segment at a select one step from the others, that segment's current reaches other virtual grounds than the rest, so each segment is measured alone. Benches report only what their settings identify.
     - Covered. ``tests/test_constellation.py`` holds that two weight sets differing by a null vector of the code points (half a slice moved from segment 4 to segment 3 in every select) give identical code points, sic and gain spread, while the per-segment weight error reads 0.5 LSB. The weights bench measures each segment alone, and in ``tests/test_weights_bench.py`` a deliberate test bug applied to a copy of the generator, half a slice of conductance moved from the largest segment to the next, reads 0.5 LSB of weight error on the 3-slice VM while the four full-code sums stay within 1e-4.
   * - D8
     - The first-cut half circuit met the binding +10 dBm by about 4 dB and missed the +20 dBm stretch by about 6 dB. Sizes that met the stretch row either needed 12 to 14 mA of LO current or left the quarter-width fault uncaught.
     - medium
     - ``herds size vm --sweep`` sweeps VCM, the switch width and Rm together and reports the IIP3 at ss -40 °C, the LO current and the IIP3 of the quarter-width copy. The binding rows come first. An uncaught quarter-width fault stays open with its analysis.
     - Partly covered. ``herds size vm --sweep`` searches the LO driver, then runs the twotone bench at ss -40 °C and tt 27 °C, at ff -40 °C for the LO current, and on the quarter-width copy, over VCM and the switch share (``doc/vm_sizing.rst``). It chose VCM 0.15 V, a switch share of 0.3 and the driver nand2_3, which meet the binding rows with margin. With the 25% pulses no point meets the +20 dBm stretch row, and the quarter-width copy reads +9.06 dBm at ss -40 °C, below the binding +10 dBm row too, so switch_w_quarter is caught without weakening the design. On the extracted first drawn VM the fault's copy (``tests/faults/switch_w_quarter.patch``) read +6.88 to +11.11 dBm, but signoff counts no catch on the stretch row, which the clean VM misses too, and the binding row failed without the fault on that VM. On the wider phase rails the clean VM meets +10 dBm, and the entry switch_w_quarter of ``signoff/vm.toml`` on spec:iip3 caught the copy at 7.995 dBm at ss 85 °C in a run of the spec check and the fault entries; it runs only with --release (``herds:budget:fault:switch_w_quarter``).
   * - D9
     - With one rotator a segment, a wire of several ohms across the array sits in series with the 16-slice segment's 97 Ω, so its weight is about 2.5% low and the cancellation falls to about 24.75 dB.
     - high
     - Every slice has its own rotator, so no wire carries one segment's current alone.
     - Partly covered. ``cells/vm.spice`` builds the VM from vm_unit, a slice with its own rotator, ``tests/test_vm_netlist.py`` counts the units of each segment on its own selects, and vm_unit is drawn as one cell (``doc/vm_layout.rst``). On the capacitance-only extraction of the drawn VM the weights bench reads 27.09 dB at the nine points, and on the RC extraction at tt 27 °C 26.92 dB with a superposition error of 0.062 LSB (``herds reference rc-weights``, ``doc/vm_signoff.rst``). The RC extraction stays out of CI because of its simulation time (``herds:extraction:vm-rc``).
   * - D10
     - A virtual-ground bus of resistance R_b compresses each slice's current by up to R_b/50 Ω depending on the code, so summed segment weights miss it.
     - medium
     - Each bus stays below 0.25 Ω, and the weights bench measures the full-code, corner and axis codes directly and prints superposition_error_lsb.
     - Partly covered. The weights bench prints ``superposition_error_lsb``, at most 0.00013 LSB on the schematic over the nine points. The buses are drawn on TopMetal1 and TopMetal2, and from the farthest unit to the pin they come to 0.42 to 0.69 Ω at the kit's worst-case sheet and via resistances (``herds layout vm``), above the 0.25 Ω of the fix, because the straps cross the trunks of the inner buses on one metal (``doc/vm_layout.rst``). On the RC extraction at tt 27 °C the weights bench reads a superposition error of 0.062 LSB and a cancellation of 26.92 dB, against 27.09 dB without the wire resistance, so the buses take 0.17 dB of the 2.09 dB of margin (``herds reference rc-weights``, ``doc/vm_signoff.rst``). Only that one point is simulated with the buses' resistance (``herds:extraction:vm-rc``).
   * - D11
     - With a rotator in every slice, 976 PSP devices take 2.5 to 3.5 s of CPU a LO cycle, so the benches came to about 110 core-minutes against 90.
     - high
     - δ = f_LO/16 for the twotone bench, a mismatch deck of only the identifying settings, and the superposition codes in the nominal weights run only.
     - Partly covered. The whole-VM schematic holds 970 devices for 31 slices. The benches run their settings as one DC sweep, about 0.2 s a setting, and the mismatch deck measures only the identifying settings. The whole signoff run of the schematic took 68 core-minutes, of which the nine twotone runs took about 12 (``doc/vm_benches.rst``). On the capacitance-only extraction of the drawn VM the whole run took 118 core-minutes on a loaded machine, and the RC extraction is kept out of CI because one weights run on it did not finish in signoff's 30 minutes (``doc/vm_signoff.rst``, ``herds:extraction:vm-rc``).
   * - D12
     - The inner sites of the array lie 30 µm or more from the guard ring, beyond the 20 µm of the latch-up rule LU.b.
     - medium
     - Every unit and dummy cell carries a ptap strip on vss.
     - Covered. vm_unit and vm_dummy carry a ptap strip on vss, ``tests/test_vm_layout.py`` holds every point of every nmos active within 20 µm of a tie in both, and signoff's DRC of the whole VM passes (``signoff run signoff/vm.toml --only drc,lvs,pex``).
   * - D13
     - The centre of a 4 by 8 array is a corner shared by four sites, so the 1-slice segment's centroid lies 12.5 µm from it.
     - medium
     - The 1-slice segment is checked together with the inner dummy, and the four larger segments exactly.
     - Covered. The layout check of ``herds layout vm`` holds segments 1 to 4 on the array centre within 0.003 µm and the 1-slice unit together with the inner dummy; on the drawn VM every offset is 0.0000 µm, and the 1-slice unit alone lies 10.67 µm left of the centre and 10.89 µm below it. ``tests/test_vm_array.py`` runs the check on hand-made plans and on a copy of the layout script with two sites exchanged.
   * - D14
     - The twotone deck of the schematic, probed at ph_0 to ph_3, showed every phase above 0.6 V for 174 to 181 ps of the 417 ps period and adjacent phases overlapping for 70 to 77 ps, because the pulse-forming NOR drove the 62 gates of its phase itself.
     - high
     - Two binding rows hold the pulses, lo_duty (the narrowest phase at least 20% above half the supply) and lo_overlap (at most 4 ps), printed by the twotone bench from the VM's own phases. The pulse is formed at a node with a small load.
     - Covered on the schematic. The twotone bench prints ``lo_duty_pct`` and ``lo_overlap_ps`` from ``v(xdut.ph_0)`` to ``v(xdut.ph_3)`` (``doc/vm_benches.rst``), and signoff judges both rows on the schematic at the nine points: 23.0 to 24.5% and 0 ps (``signoff run signoff/vm.toml``). ``tests/test_lo_phases.py`` holds the two figures on pulses drawn 1 ps either side of each limit, in every order. After extraction signoff judges both rows on the drawn VM and they are met: 22.96 to 24.23% and 0 ps at the nine points (``doc/vm_signoff.rst``). The first drawn VM, with its phase rails 0.21 µm from their anti-phases, gave 20.57% at ss 85 °C, and the wider rails were the fix.
   * - D15
     - The driver bench loaded each phase with a linear capacitor, the same at all three of its points, and gave 0.894 V and 139.6 ps at ss 85 °C where the VM itself with the same wire gave 1.003 V and 168 ps with 64 ps of overlap.
     - high
     - The bench loads each phase with one nmos of the mixer switch's size with m = 62, its channel at VCM, and the phase's wire. Its duty and current at tt 27 °C are held against the twotone bench.
     - Covered on the schematic. ``benches/driver.sp`` drives the real switch load. At ss 85 °C with 0.1 pF of wire on the VM's phases, the bench's peak and duty lie within 0.05 V and 1.5 points of a short run of the twotone deck with its tones at zero (``tests/test_lo_driver.py``). At tt 27 °C the bench predicts 23.63% and 8.22 mA against the twotone bench's 24.49% and 7.25 mA on the schematic, which lacks the wire, within the 1.5 points and 25% of the tool-accuracy table (``tests/test_twotone.py``). On the extracted VM at tt 27 °C the bench with each phase's extracted wire reads 22.66% and 8.73 mA against the twotone bench's 24.04% and 8.46 mA, 1.38 points and 3.2% apart (``herds reference driver``, ``doc/vm_signoff.rst``).
   * - D16
     - The review table gave the image rejection as 114 to 129 dB and the superposition error as at most 0.0023 LSB, where the benches' results gave 94.3 to 130.5 dB and 0.0009 LSB, and it called the LO current and the benches unmeasured or unbuilt after they were built.
     - low
     - Every figure of the review table comes from the signoff run that the benches' document names, and the table is renewed with each such run.
     - Covered. The schematic's figures of this table come from the run of ``signoff run signoff/vm.toml`` that ``doc/vm_benches.rst`` names, the extracted VM's from the run that ``doc/vm_signoff.rst`` names, and the cells name no bench as unbuilt.
   * - D17
     - The flash rows carry no temperature and the transfer bench runs nominal models. The preamp gain at the threshold fell to 2.22 at ff 85 °C against 2.74 at tt and 3.38 predicted, and the outer comparators' offset was not run.
     - medium
     - The offset bench runs the comparators at the lowest, middle and highest taps, and the flash release judges its rows at three temperatures with Monte Carlo transfer runs.
     - Partly covered. The offset bench holds comparators 1, 8 and 15 at their own taps, the offset_sigma row takes the one with the largest predicted sigma, and the sizing predicts each comparator's gain at its threshold within 1% of a DC sweep (``doc/flash.rst``). At tt 27 °C the 40 samples gave 0.095, 0.110 and 0.123 LSB against 0.150, 0.149 and 0.150 LSB predicted (``herds:accuracy:offset_sigma``). The transfer rows are judged at -40, 27 and 85 °C on the schematic, with no missing code, DNL at most 0.067 LSB and INL at most 0.049 LSB at the nine points (``signoff run signoff/flash.toml`` in the .ci/run of commit 4900f2a). The Monte Carlo transfer runs wait for the flash layout (``unbuilt:next:flash-layout``).
   * - D18
     - A NOR and two inverters into the real load spread by 17 to 26 ps over the nine points within 9 mA, and the widest pulse came at a typical point that a three-point bench never saw.
     - high
     - lo_duty is 20%, the driver bench runs all nine points, and the former is chosen by its spread at the nine points before it is sized. A NAND2 of the buffered clocks and three tapered inverters is tried first.
     - Covered on the schematic. ``herds size vm --sweep`` runs five candidates at the nine points (``doc/vm_sizing.rst``, ``doc/vm_schematic.rst``): a NOR2 and two inverters overlapped its phases by up to 3.4 ps at 10.3 mA, a NAND2 and one inverter met the pulse marks only at 9.2 to 10.3 mA, and the NAND2 and three inverters kept 88.0 to 98.9 ps above 0.6 V at 8.82 mA. ``herds size vm`` runs the chosen driver at the nine points in every build.
   * - D19
     - The nine-point benches, the 120 Monte Carlo samples and six faults on the extracted VM came to 101 to 119 core-minutes against a ceiling of 90.
     - high
     - The budget is repriced from measured runs at every landing that adds simulation, CI is held to 30 minutes on eight cores with the two-core time recorded, make test to 10 core-minutes, and each fault's cost is measured before its entry lands.
     - Partly covered. ``make test`` repeats no long signoff run: the long flash runs, the whole VM's second input level and the transient weights are runs of ``make reference`` with committed results, and the D7 planted bug runs on the 3-slice VM. The time of each step of ``.ci/run`` is in the closing note and in ``doc/vm_signoff.rst`` (Bench cost). The weights and mismatch decks now sweep each LO phase once, which took a weights run from 149 s to 93 s and a mismatch sample from 39.7 s to 30.0 s, and make test reads the build's sizing and LEF and came to 9.5 core-minutes pinned to two cores. CI on eight cores took 25 min 39 s and 156 core-minutes; pinned to two cores it took 88 min 57 s, above the 60 minutes (``herds:budget:ci-two-cores``). A fault on a spec row repeats its bench at the nine points on its own copy, so of the six fault entries the two on DRC and LVS run in CI and the four on spec rows only with --release (``herds:budget:fault:*``).
   * - D20
     - TopMetal2 needs 2 µm width and 2 µm space, so a virtual-ground strap from an outer unit and its trunk came to 0.30 to 0.41 Ω, which the cancellation loop prices at 0.3 to 0.4 dB.
     - medium
     - Every virtual-ground strap and trunk runs on TopMetal1 and TopMetal2 in parallel, rf_p and rf_n move to the lower metals, and the buses are judged by the extracted superposition error and sic.
     - Partly covered. The virtual-ground straps and trunks run on TopMetal1 and TopMetal2 in parallel from the taps of vm_unit, and rf_p and rf_n on Metal3 and Metal4 (``doc/vm_layout.rst``). The RC extraction at tt 27 °C gives a superposition error of 0.062 LSB and a cancellation of 26.92 dB (``herds reference rc-weights``). The nine points and the corners of the sheet resistance are not simulated with the buses' resistance, because signoff's runs on the RC extraction do not finish (``herds:extraction:vm-rc``).
