Flash ADC
=========

The flash ADC converts the differential TIA output at 500 MS/s with 4 bits. This release builds its comparators at schematic level with their offset bench. The ladder, the encoder and the transfer bench are not built yet, and the flash cell holds the fifteen comparators alone, with the ladder's taps as ports.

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
     - a signal pair and a reference pair of sg13_lv_nmos with their own tails, two rppd loads
     - the reference pair is crossed, so the loads carry gm R ((vin_p - vin_n) - (vref_p - vref_n))
   * - StrongARM latch
     - input pair, cross-coupled inverters, clocked tail, four reset pmos
     - x falls when the preamp's pre_p stands above pre_n; both outputs are reset high while clk is low
   * - holding latch
     - two inverters and two NOR2
     - q rises when x falls and holds while the StrongARM latch resets

The inverters load x and y alike whatever the held decision. A latch of NAND2 on x and y directly loaded them according to its state, which gave a systematic offset of 3 mV in a tt run at 27 °C. The tails take the port vbias, which the bench drives. Comparator k of the flash cell compares vin_p - vin_n with tap_k - tap_(16-k), so a ladder of 16 equal segments between vrefp and vrefn gives thresholds at (k - 8) times (vrefp - vrefn)/8. The comparator holds 31 devices and the flash cell 465.

Sizing
------

``herds size flash`` reads the design point, the device tables and the Pelgrom fits of ``herds gmid``.

The input-referred offset sigma must stay a margin of 1.5 below LSB/4, so 8.33 mV. The latch's offset is taken from the Pelgrom coefficients at its input pair and both cross-coupled pairs, summed in power, and divided by the preamp's gain. What remains is split between the two input pairs. Each listed size of the Pelgrom fits is scaled in width to that budget at its own length, and the size with the least area is taken, because the plan's offset budget uses the per-size sigmas.

The preamplifier runs at a gm/ID of 15, and its loads drop 0.45 V, which keeps the latch's input pair on and gives a gain of gm/ID times half the drop. The bias comes from the tables with the pairs' sources one VGS below the common mode. The current must also let the loads settle within a fifth of the tracking half period against the latch's input gates. The tails have the pairs' length and twice their width, and vbias is the gate voltage at which they carry the pairs' current density. The StrongARM latch and the holding latch are a first cut, and the regeneration time constant is predicted as the gate capacitance at a latch node over the gm of the cross-coupled inverters at mid swing.

``herds size flash`` printed:

.. list-table::
   :header-rows: 1

   * - Prediction
     - Value
   * - input pairs
     - 3.73 µm by 2 µm, scaled from the listed 10 by 2 µm (1.11 mV), 1.82 mV of pair sigma
   * - latch offset sigma
     - 19.5 mV
   * - input-referred offset sigma
     - 6.33 mV, 0.127 LSB
   * - drain current of each pair device
     - 3.58 µA at VGS 0.345 V
   * - vbias
     - 0.306 V
   * - loads
     - 62.9 kΩ, rppd w 0.5 µm, l 123.67 µm
   * - preamp gain
     - 3.38
   * - preamp time constant
     - 200 ps against the latch's input gates
   * - regeneration time constant
     - 13.6 ps
   * - resolve time of 1 mV
     - 70.5 ps, against 500 ps

The loads are long in rppd. The high-resistance poly of the kit would shorten them when the flash is laid out.

Offset bench
------------

``benches/offset.sp``, written by ``herds size flash``, holds one comparator with its inputs at the common mode and clocks it at 500 MS/s. Each of twelve decisions starts from its own operating point with the holding latch low, runs one clock period and reads q 0.45 of a period after the rising edge. The input moves to the middle of the interval that holds the trip point, which starts at ±2 LSB, so the trip point is found to 0.001 LSB. The post script prints ``offset_lsb``, and refuses a search in which every decision fell one way, because then the trip point lies outside the range. signoff runs it for the 40 fixed-seed samples of the offset_sigma row.

Results
-------

``signoff run signoff/flash.toml`` measured an offset sigma of 0.114 LSB over the 40 samples at tt, against the row's 0.25 LSB and the predicted 0.127 LSB, within the 25% of the tool-accuracy table. Without mismatch the trip point lay at 0.0005 LSB. Every flash row of the specification is a stretch row, and signoff's spec check errors when no binding row is measured, so ``flash:spec:run`` stands in ``signoff/pending`` with a reason that starts with "tool:", and ``tests/test_flash_offset.py`` holds the figure instead.

``tests/test_flash_offset.py`` also finds a 20 mV offset put in front of the comparator at -0.4 LSB, fails a search whose trip point lies 3 LSB away, decides ±1 mV correctly at tt 27 °C and ss 85 °C, and fits the latch's regeneration. The fit gave 61.4 ps in a tt transient with 1 mV of input, against the predicted 13.6 ps, so ``herds:accuracy:latch_regeneration`` stands in ``signoff/pending``: the gate-only C over gm leaves out the drains and the side nodes, and the resolve time it predicts is optimistic. The 1 mV decisions still settle within the half period.
