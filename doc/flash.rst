Flash ADC
=========

The flash ADC converts the differential TIA output at 500 MS/s with 4 bits. This release builds it at schematic level: fifteen comparators, one rppd ladder of 16 equal segments, the mirror input of the comparators' tails and a bubble-tolerant encoder of static CMOS gates, with the offset bench of three comparators and the transfer bench of the whole ADC. Its layout is not drawn (``unbuilt:next:flash-layout``).

Design point
------------

``specs/flash.toml`` sets the design point. Every flash limit is in LSB, so the full scale is a design choice.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - bits
     - 4
     - 15 comparators; ``--bits`` overrides it, from 2 to 6
   * - fs_hz
     - 500e6
     - sample rate; ``--fs`` overrides it
   * - full_scale_v
     - 0.8
     - differential full scale, peak to peak, so one LSB is 50 mV
   * - vcm_v
     - 0.7
     - common mode of the input and the ladder
   * - vdd_v
     - 1.2
     - supply

Comparator
----------

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Connection
   * - preamplifier
     - two pairs of sg13_lv_nmos with their own tails, two rppd loads
     - one pair takes vin_p against vref_p, the other vin_n against vref_n, and their drains are crossed, so the loads carry gm R ((vin_p - vref_p) - (vin_n - vref_n))
   * - StrongARM latch
     - input pair, cross-coupled inverters, clocked tail, four reset pmos
     - x falls when the preamp's pre_p stands above pre_n; both outputs are reset high while clk is low
   * - holding latch
     - two inverters and two NOR2
     - q rises when x falls and holds while the StrongARM latch resets

The inverters load x and y alike whatever the held decision. A latch of NAND2 on x and y directly loaded them according to its state, which gave a systematic offset of 3 mV in a tt run at 27 °C. The tails mirror the port vbias. The flash cell holds the mirror's diode-connected input, a tail's size, and a bench puts the bias current into vbias; the benches of a comparator alone carry the same device in the deck. Comparator k of the flash cell compares vin_p - vin_n with tap_k - tap_(16-k), so a ladder of 16 equal segments between vrefp and vrefn gives thresholds at (k - 8) times (vrefp - vrefn)/8.

The plan's preamplifier has one pair for the signal and one for the ladder taps. With that pairing the outer comparators meet their thresholds with both pairs steered hard: in a DC sweep of the whole ADC at tt the preamp's gain at the threshold of comparators 1 and 15 was 0.096, against 2.88 at comparator 8, and at ff 27 °C the transfer bench never reached code 15. The latch's offset of 19.5 mV over such a gain is several LSB. Each pair now takes one input against the reference of the same side; at every threshold both pairs stand balanced, and the same DC sweep read a gain of 2.74 to 2.77 at tt, 2.60 to 2.62 at ff and 2.87 to 2.90 at ss over all fifteen comparators. The tails were first driven by a fixed vbias voltage, which at ff pulled the preamp outputs down to 0.44 V; on a bias current their common mode stayed within 0.71 to 0.77 V at the three corners.

The comparator holds 31 devices, the encoder 280 and the flash cell 762: 15 comparators, 16 ladder segments, the mirror input and the encoder.

Sizing
------

``herds size flash`` reads the design point, the device tables and the Pelgrom fits of ``herds gmid``.

The input-referred offset sigma must stay a margin of 1.5 below LSB/4, so 8.33 mV. The latch's offset is taken from the Pelgrom coefficients at its input pair and both cross-coupled pairs, summed in power, and divided by the preamp's gain. What remains is split between the two input pairs. Each listed size of the Pelgrom fits is scaled in width to that budget at its own length, and the size with the least area is taken, because the plan's offset budget uses the per-size sigmas. The budget first takes the design gain, gm/ID times half the load drop. If the worst of the three comparators below then misses the target, the budget is taken again over the lowest gain they show, up to four times.

The preamplifier runs at a gm/ID of 15, and its loads drop 0.45 V, which keeps the latch's input pair on. The bias comes from the tables with the pairs' sources one VGS below the common mode. The current must also let the loads settle within a fifth of the tracking half period against the latch's input gates. The tails have the pairs' length and twice their width. A bench puts one tail's current into vbias, and the table gives the gate voltage at which a tail carries it.

Comparator k meets its threshold with pair s at tap k and pair r at tap 16 - k, so the outer comparators hold their pairs at 0.525 and 0.875 V. For the comparators at the lowest, middle and highest taps, the sizing solves each pair's source from its tail, mirrored from the bias current, and the outputs' level from both pairs' currents. The gain at the threshold is the mean gm of the two pairs times the load in parallel with the pairs' gds. Both pairs' Vth mismatch refers to the input as 2 sqrt(gm_s² + gm_r²)/(gm_s + gm_r) times the pair sigma, which is the square root of 2 where the pairs are equal. The predicted sigma of each comparator adds the latch's offset over that comparator's gain. The offset_sigma row takes the comparator with the largest prediction. The outer two are equal by symmetry, and the lower tap is then taken.

The StrongARM latch and the holding latch are a first cut. The regeneration time constant is the growth rate of the latch's differential half circuit at its DC metastable point, with the clock high and the preamp outputs at their level at the threshold. There one current flows through a cross pmos, a cross nmos, an input device and half the tail, and the tables give x, the side node and the tail node. The half circuit has three nodes: x, the side node below it and the holding inverter's output. Every device with a drain, gate or source on them takes gm, gds, its gate, drain and source capacitances and its gate-drain overlap from the tables, and gmb from the slope of the drain current between the table's VSB points. The nodes of the other half move the opposite way, so a capacitance between x and y counts twice.

``herds size flash`` printed:

.. list-table::
   :header-rows: 1

   * - Prediction
     - Value
   * - input pairs
     - 3.73 µm by 2 µm, scaled from the listed 10 by 2 µm (1.11 mV), 1.82 mV of pair sigma
   * - latch offset sigma
     - 19.5 mV
   * - offset sigma, comparator 1 (lowest tap)
     - 0.150 LSB, pair gm of 51.5 and 56.7 µS, gain 2.76
   * - offset sigma, comparator 8 (middle tap)
     - 0.149 LSB, pair gm of 54.3 µS, gain 2.79
   * - offset sigma, comparator 15 (highest tap)
     - 0.150 LSB, the mirror of comparator 1
   * - drain current of each pair device
     - 3.58 µA at VGS 0.345 V
   * - vbias
     - 0.306 V, on a bias current of 7.15 µA, one tail's
   * - loads
     - 62.9 kΩ, rppd w 0.5 µm, l 123.67 µm
   * - preamp gain at the middle threshold
     - 2.79, with the outputs at 0.740 V (3.38 from gm/ID times the load alone)
   * - preamp time constant
     - 200 ps against the latch's input gates
   * - regeneration time constant
     - 39.6 ps at x 0.618 V, side node 0.030 V and 22.1 µA, with 12.9 fF at x, 4.38 fF at the side node and 3.36 fF at the holding inverter
   * - resolve time of 1 mV
     - 213 ps, against 500 ps

The preamp gain was 3.38 in the first build, from gm/ID times the load. The DC sweep of the whole ADC read 2.74 to 2.77 at tt, and the pairs' gds and the outputs' level account for the difference. With the lower gain the latch's share of the offset rose, so the predicted sigma went from 0.127 to 0.149 LSB at the middle comparator, and the pairs kept their size.

The loads are long in rppd. The high-resistance poly of the kit would shorten them when the flash is laid out.

Offset bench
------------

``benches/offset.sp``, written by ``herds size flash``, holds the comparators at the lowest, middle and highest taps (1, 8 and 15), each between ideal references at its own two tap levels, and the tails' mirror input on the bias current. Each of ten decisions starts from its own operating point with the holding latches low, which is the settled tracking phase, so the rising clock edge comes 0.1 ns in, and q is read 0.45 of a period after it. For each comparator the input moves to the middle of the interval that holds its trip point, which starts at ±2 LSB around its threshold, so the trip point is found to 0.004 LSB. All three bisect in the same transient runs.

The post script prints ``offset_lsb`` for the comparator of the offset_sigma row and the other two as ``offset_mid_lsb`` and ``offset_high_lsb`` (or ``offset_low_lsb``), so signoff judges only the row's comparator and prints the others beside it. The deck prints the Pelgrom prediction of each as ``predicted_low_lsb``, ``predicted_mid_lsb`` and ``predicted_high_lsb``, and ``offset_comparator`` names the row's comparator. The post script refuses a search in which every decision fell one way, because then the trip point lies outside the range. signoff runs the bench for the 40 fixed-seed samples of the offset_sigma row, about 8 s of one core a sample.

Ladder
------

Every comparator kicks its two reference gates at both clock edges, all in step, and the ladder must bring every tap back to a sixteenth of an LSB, the transfer bench's resolution, within a quarter of the sample period. ``herds size flash`` takes the kick from two tt runs of ngspice of one comparator between ideal references at the common mode (``build/flash/kick_1`` and ``kick_0``), its input half an LSB above and below the threshold. Each run records the current of both reference sources over four periods at 1 ps steps, and an ac point at 125 MHz gives the capacitance of the two reference gates to a common-mode move. The last period is the periodic kick.

The ladder is a chain of 16 equal segments between two ideal references, each of its 15 taps loaded by that capacitance. Tap k carries the positive reference of comparator k and the negative one of comparator 16 - k, each kicking as it decides at the input code in question. The chain is solved mode by mode over one period in its periodic steady state, and the settling is the longest time, over taps and over both half periods, from a clock edge to the last moment a tap stands more than LSB/16 from its level at the next edge. A scan of the segment resistance from 1 Ω upward in steps of 10% finds the first that fails at any of the 16 codes, and bisection between it and the last that passed gives the largest; a far slower ladder holds its taps near their mean, so the settling is not monotonic in the resistance and the scan stops before that. The length is then floored to the grid.

The model is optimistic against a transient of the whole ADC, four periods at 2 ps steps with the input half an LSB above the middle threshold, read over the last full period as in the prediction. The model is therefore held to the 500 ps allowed divided by 1.3. The three sizings were:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model held to
     - Segment
     - Predicted
     - Transient
   * - 1
     - 500 ps
     - 186.2 Ω
     - 499 ps
     - 598 ps
   * - 2
     - 417 ps (over 1.2)
     - 135.8 Ω
     - 415 ps
     - 508 ps
   * - 3
     - 385 ps (over 1.3)
     - 120.3 Ω
     - 382 ps
     - 468 ps

The ratio of transient to prediction grew from 1.20 to 1.22 as the segment shrank. The third ladder settles within the 500 ps and stands 18% from its prediction, inside the 25% of the tool-accuracy table. ``herds size flash`` printed:

.. list-table::
   :header-rows: 1

   * - Prediction
     - Value
   * - kick charge, the larger half period and decision
     - 0.519 fC
   * - reference gates of one comparator
     - 62.7 fF
   * - segment
     - 120.3 Ω, rppd w 2 µm, l 0.66 µm (the largest that meets 385 ps is 121.4 Ω)
   * - ladder current
     - 208 µA across a span of 0.4 V
   * - predicted settling
     - 382 ps, against 385 ps

Encoder
-------

``flash_encoder`` takes the fifteen comparator outputs d_1 to d_15. A majority of three neighbours, with the supply below d_1 and ground above d_15, removes any single bubble: a mirror majority gate gives the inverted corrected bit and an inverter the true one. Bit j of the output is then the OR, over odd m, of the runs c(m 2^j) and not c((m + 1) 2^j), where a run that reaches past c_15 is c(m 2^j) alone. Each term is a NOR2 of the inverted low bit and the true high bit, and the OR is a tree of alternating NOR2 and NAND2 with an inverter where the count is odd. All gates are static CMOS with nmos 0.5 µm and pmos 1 µm at 0.13 µm.

``tests/test_flash_transfer.py`` evaluates the encoder cell at switch level on the sixteen thermometer codes and on every code one comparator away from them where that comparator's two neighbours agree, an isolated bubble, 212 codes in all. A node is high where conducting pmos reach the supply and low where conducting nmos reach ground. Every code gives its thermometer code's count. ngspice then drives the cell at tt with the sixteen thermometer codes and the fourteen bubbles that lie one flip from two codes, and reads each output after 0.95 ns. The transistor-level run is held to those 30 codes because all 212 cost 100 s of one core.

Transfer bench
--------------

``benches/transfer.sp``, written by ``herds size flash``, drives the whole ADC with its ladder between ideal vrefp and vrefn at the common mode plus and minus 0.2 V and a bias current into vbias. A differential ramp covers the full scale at one sixteenth of an LSB a sample, 256 samples half a step off the multiples of the step, after two samples for the latches to start, and the clock runs at 500 MS/s; sample n is taken at rising edge n. The deck prints the ramp's start and step, the period, the number of samples and the supply.

The post script, ``benches/transfer.py``, reads the four output bits 0.9 of a period after each rising edge against half the supply. The transition level into code k is the first input plus one step times the count of samples whose code is below k, less half a step, so a sample one code off moves one level by one step. It refuses a ramp that does not read both code 0 and code 15, inputs that do not rise, a record that ends before the last sample, and a garbled or missing line. DNL is each code width over the mean width between the first and last transition, less one, and INL is each level against the line through the first and last levels. It prints ``dnl_lsb``, ``inl_lsb`` and ``missing_codes``.

Results
-------

``signoff run signoff/flash.toml`` (signoff 1.6c, in the .ci/run of commit 4900f2a) measured, on the schematic:

.. list-table::
   :header-rows: 1

   * - Point
     - missing_codes
     - dnl
     - inl
   * - tt -40 °C
     - 0
     - 0.058 LSB
     - 0.049 LSB
   * - tt 27 °C
     - 0
     - 0.058 LSB
     - 0.031 LSB
   * - tt 85 °C
     - 0
     - 0.058 LSB
     - 0.031 LSB
   * - ss -40 °C
     - 0
     - 0
     - 0
   * - ss 27 °C
     - 0
     - 0.058 LSB
     - 0.040 LSB
   * - ss 85 °C
     - 0
     - 0.058 LSB
     - 0.031 LSB
   * - ff -40 °C
     - 0
     - 0.067 LSB
     - 0.049 LSB
   * - ff 27 °C
     - 0
     - 0.058 LSB
     - 0.031 LSB
   * - ff 85 °C
     - 0
     - 0.058 LSB
     - 0.031 LSB
   * - limit
     - none
     - 0.5 LSB
     - 0.5 LSB

At ss -40 °C every code spanned the same count of ramp steps, so DNL and INL read zero at the bench's resolution. The offset_sigma row, comparator 1 with 40 samples at tt 27 °C, read 0.095 LSB against 0.25 LSB.

The bench's resolution is a sixteenth of an LSB, 0.0625, so the DNL and INL read are one step of the ramp. The binding row missing_codes is judged and met on the schematic, and it stands open as ``flash:spec:missing_codes`` only because the flash has no layout to extract. At the nine points the flash signoff took 80.8 core-minutes (4,845 s of user and system time, 26 min 1 s of wall time beside a signoff run of the VM on eight cores, at commit 4900f2a), against 30.7 core-minutes at the three corners at 27 °C. The nine transfer runs took 91% of the summed run time, 10 to 18 minutes each with two processes to a core.

``herds reference flash``, run by ``make reference`` outside CI, keeps its result in ``doc/reference/flash.json`` with the netlist's hash and the predictions it was run against. It took 14.2 core-minutes and gave, at tt 27 °C:

.. list-table::
   :header-rows: 1

   * - Comparator
     - Predicted sigma
     - Sigma of 40 samples
     - Preamp gain, predicted
     - Preamp gain, DC sweep
   * - 1, lowest tap (offset_lsb)
     - 0.150 LSB
     - 0.095 LSB
     - 2.76
     - 2.74
   * - 8, middle tap
     - 0.149 LSB
     - 0.110 LSB
     - 2.79
     - 2.77
   * - 15, highest tap
     - 0.150 LSB
     - 0.123 LSB
     - 2.76
     - 2.74

The gains agree within 1%, so the outer comparators lose little gain at tt, and their pairs differ by 10% in gm. The predictions stand 22% to 58% above the samples, so ``herds:accuracy:offset_sigma`` stands in ``signoff/pending`` for comparators 1 and 8. With the gain right, the latch's 19.5 mV is what is too large: the samples imply about 13 mV at the latch, about the input pair's 10.7 mV with the cross-coupled pairs at less than half their weight. The samples were the same 40 seeds as signoff's and gave the same sigmas. The three sigmas differ within the spread that 40 samples leave, about 11%, and the systematic offset of every comparator was below the bisection's resolution in a nominal run.

The transfer bench gave a DNL of 0.058 LSB and an INL of 0.031 LSB at tt. The DC sweep of the whole ADC with its clock low, in steps of LSB/64, put every preamp's zero crossing on its ideal level, and ``herds.flash.reference.level_linearity`` computes DNL and INL of 0.000 LSB from those levels, apart from the post script's code. The two stand within 0.1 LSB, so the transfer bench's figures are its resolution and the dynamic effects of the clocked comparators. The ladder settled in 468 ps in the transient of the whole ADC, against 382 ps predicted and 500 ps allowed.

``tests/test_flash_transfer.py`` holds, at tt 27 °C:

* the encoder at switch level on every thermometer and single-bubble code, and in ngspice on 30 of them (above);
* the reference run against the build: the netlist's hash and the predictions must equal those of ``doc/reference/flash.json``, or ``make reference`` must run again. From the file, the transfer bench's DNL and INL stand within 0.1 LSB of those of the DC thresholds, with no missing code, the predicted preamp gain within 25% of the swept one, the ladder within 500 ps, and ``herds:accuracy:ladder_settling`` listed exactly when prediction and transient part by more than 25%;
* the threshold reader on written sweeps, crossing between points and refusing a preamp that never crosses, and ``level_linearity`` on known levels;
* the reference gates' 62.7 fF from the ac point against a hand figure from the cgg table, two gates each less the third that the pair's common source carries along, within 15%;
* the ladder model against a hand time constant, its sizing stopping at the settling limit, the worst of two kicks taken in both orders, the kick readers refusing a missing or garbled record, and a time grid of one sample refused and one of two taken;
* the post script on written records: an ideal ramp, the wider and the narrower code in both orders, a missing code (a DNL of -1), codes given falling, a ramp short of code 0 or code 15, one sample a code off, bits just above and below half the supply, a record short of the last sample, and a garbled line, a missing figure or a missing record, which must fail.

The full transfer bench, the settling transient and the 40 offset samples ran in the tests before and cost 14.6 core-minutes. They are signoff's own benches or long second-source runs, so they moved to ``herds reference flash``, and the two test files now cost 0.7 core-minutes.

``tests/test_flash_offset.py`` holds the bench's comparators at their taps and the row's comparator on the largest prediction, the post script's names on written logs, and, on the middle comparator alone, a 20 mV offset put in front of it found at -0.4 LSB, a search whose trip point lies 3 LSB away refused, and ±1 mV decided correctly at tt 27 °C and ss 85 °C. It reads the three sigmas from ``doc/reference/flash.json`` and holds ``herds:accuracy:offset_sigma`` to their misses. It fits the latch's regeneration at 53.3 ps in a tt transient with 1 mV of input, against the predicted 39.6 ps, 26% apart, so ``herds:accuracy:latch_regeneration`` stands in ``signoff/pending``. The latch held at its DC metastable point in ngspice grows with 44.7 ps, within 25% of the model, which a test holds. In the transient the latch's kick pulls the preamp outputs down to about 0.62 V, and with them forced there the metastable latch grows with 54 ps, so the remaining miss lies in that drop, which the model does not see. The 1 mV decisions still settle within the half period.
