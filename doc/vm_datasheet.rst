.. written by herds datasheet vm from the inputs in doc/signoff/vm; rebuild instead of editing

VM datasheet
============

The vector-modulator downmixer (VM) is a four-phase passive mixer of 31 equal slices on IHP SG13G2 with 1.2 V sg13_lv devices. Each slice holds two rppd resistors, eight mixer switches and its own rotator, which steers the slice's four baseband currents into the virtual grounds vg_ip, vg_qp, vg_in and vg_qn of the transimpedance amplifier that follows. The slices form five binary segments of 1, 2, 4, 8 and 16 slices. Four LO drivers form the 25% pulses at the mixer gates from the 50% quadrature LO, and en low holds every pulse low.

Every measured figure of this sheet comes from one run, ``signoff run signoff/vm.toml`` at commit 4900f2a, whose verdict was ``SIGNOFF PASS``. The benches ran on the netlist that signoff extracted from the layout of the VM, with the capacitance of its wiring and without its resistance (parasitics = "c"). The testbenches are described in VM benches.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Description
   * - rf_p, rf_n
     - input
     - RF input, differential, DC level set by the virtual grounds
   * - lo_0, lo_90, lo_180, lo_270
     - input
     - quadrature LO, 50% duty, 0 to 1.2 V
   * - en
     - input
     - LO enable, active high
   * - code_i0 to code_i4, code_q0 to code_q4
     - input
     - static codes, 1.2 V logic, bit 0 drives the 1-slice segment
   * - vg_ip, vg_qp, vg_in, vg_qn
     - inout
     - virtual-ground outputs to the TIA inputs
   * - vdd_lo
     - supply
     - LO drivers, 1.2 V
   * - vdd
     - supply
     - decoders, 1.2 V
   * - vss
     - ground
     - substrate

Codes
-----

Segment b takes its select from bit b of code_i and code_q. With select r asserted the segment's current is turned by j^r. In the frame turned by 45° the output is (2 code_i - 31) + j (2 code_q - 31) unit weights, a square of 32 by 32 points.

.. list-table::
   :header-rows: 1

   * - code_i[b], code_q[b]
     - Select
     - Factor
   * - 1, 1
     - 0
     - 1
   * - 0, 1
     - 1
     - j
   * - 0, 0
     - 2
     - -1
   * - 1, 0
     - 3
     - -j

Conditions
----------

Every row is judged at each corner below and each of its temperatures, except the area, which is a figure of the layout, and the Monte Carlo row, which is judged at each temperature of the typical corner. In every testbench the virtual grounds are ideal sources at the common-mode level, and the twotone bench drives the LO inputs with ideal 50% quadrature clocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Resistors and capacitors
     - Temperatures (°C)
     - Supply (V)
   * - tt
     - tt
     - typical
     - -40, 27, 85
     - 1.2
   * - ss
     - ss
     - res wcs, cap wcs
     - -40, 27, 85
     - 1.2
   * - ff
     - ff
     - res bcs, cap bcs
     - -40, 27, 85
     - 1.2

Specification
-------------

Least and greatest are taken over every point at which the row is judged, and the worst point is the one nearest the limit. A stretch row gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 12 34 10 9 9 6 12 8

   * - Row
     - Figure
     - Limit
     - Least
     - Greatest
     - Unit
     - Worst at
     - Status
   * - sic
     - worst-case resolution-limited self-interference cancellation over every code
     - at least 25
     - 27.092
     - 27.093
     - dB
     - ff 85 °C
     - met
   * - iip3
     - in-band IIP3 at full code, 2.4 GHz LO, ideal virtual grounds
     - at least 10
     - 12.639
     - 19.005
     - dBm
     - ss 85 °C
     - met
   * - weight_error
     - worst slice-weight error, every one of 40 fixed-seed Monte Carlo samples
     - at most 0.5
     - 0.0044048
     - 0.029212
     - LSB
     - tt -40 °C, sample 27
     - met
   * - gain_spread
     - full-code gain spread across the four rotator quadrants
     - at most 0.3
     - 4.02e-12
     - 2.47e-09
     - dB
     - ss -40 °C
     - met
   * - lo_current
     - LO-driver supply current at 2.4 GHz
     - at most 10
     - 7.7717
     - 8.8687
     - mA
     - ff -40 °C
     - met
   * - area
     - VM area, 0.08 mm2
     - at most 80000
     - 53,238
     - 53,238
     - µm²
     - the bounding box of vm
     - met
   * - lo_duty
     - share of the LO period that the narrowest of the four mixer phases spends above half the supply (25%-duty four-phase LO)
     - at least 20
     - 22.956
     - 24.226
     - %
     - ss 85 °C
     - met
   * - lo_overlap
     - longest time that two adjacent mixer phases are both above half the supply in one LO period
     - at most 4
     - 0
     - 0
     - ps
     - tt -40 °C
     - met
   * - image_rejection
     - wanted tone over its image at full code; above 27 dB the image does not limit the analog cancellation
     - at least 27
     - 34.175
     - 49.881
     - dB
     - ss 85 °C
     - met
   * - iip3_stretch
     - in-band IIP3 at full code, 2.4 GHz LO, ideal virtual grounds
     - at least 20
     - 12.639
     - 19.005
     - dBm
     - ss 85 °C
     - missed (stretch)
   * - added_noise
     - noise figure that the VM adds to the receiver at full code
     - no limit
     - 3.3153
     - 3.6254
     - dB
     - no limit
     - measured (stretch)

Monte Carlo
-----------

The weight_error row is judged on 120 Monte Carlo samples with fixed seeds, 40 at each temperature of the typical corner. Sigma is the sample standard deviation.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Samples
     - Mean (LSB)
     - Sigma (LSB)
     - Worst (LSB)
     - Worst sample
   * - all temperatures
     - 120
     - 0.01495
     - 0.005445
     - 0.02921
     - tt -40 °C, sample 27
   * - -40 °C
     - 40
     - 0.01516
     - 0.005482
     - 0.02921
     - tt -40 °C, sample 27
   * - 27 °C
     - 40
     - 0.0149
     - 0.005482
     - 0.02832
     - tt 27 °C, sample 27
   * - 85 °C
     - 40
     - 0.0148
     - 0.005505
     - 0.02765
     - tt 85 °C, sample 27

Views
-----

The VM is handed over with an xschem symbol (``views/vm.sym``), a LEF abstract (``views/vm.lef``) and a Verilog-A model (``views/vm.va``), described in VM views. The model gives the static currents and the conversion gain of the extracted VM. It has no noise, no third-order distortion, so no IIP3, and no LO current.

Figures
-------

The figures below are drawn by ``herds datasheet vm`` from ``signoff run signoff/vm.toml`` at commit 4900f2a. Each shows the point at which its row comes nearest its limit.

.. figure:: figures/vm_constellation.png
   :width: 90%

   Constellation of the 1024 codes at ff 85 °C, from the weights bench's static currents with the common complex gain divided out, in half constellation steps. The cross marks the self-interference phasor with the largest residual, and the thick segment joins it to the point of the code that an ideal VM would use. From the weights bench of ``signoff run signoff/vm.toml`` at commit 4900f2a.

.. figure:: figures/vm_twotone_spectrum.png
   :width: 90%

   Twotone spectrum at ss 85 °C, the bins of the complex baseband current over one period of δ with two tones of -20 dBm at f_LO + 2δ and f_LO + 3δ. The wanted tones land at -2δ and -3δ, their third-order products at -δ and -4δ and their images at +2δ and +3δ. From the twotone bench of ``signoff run signoff/vm.toml`` at commit 4900f2a.

.. figure:: figures/vm_weight_error_histogram.png
   :width: 90%

   weight_error of the 120 Monte Carlo samples, with their mean and the mean plus and minus one sigma. From the mismatch bench of ``signoff run signoff/vm.toml`` at commit 4900f2a.

.. figure:: figures/vm_lo_phases.png
   :width: 90%

   ph_0 to ph_3 at the mixer gates over the last LO cycle of the twotone run at ss 85 °C, with half the mean vdd_lo level, which sets the duty and overlap. From the twotone bench of ``signoff run signoff/vm.toml`` at commit 4900f2a.

