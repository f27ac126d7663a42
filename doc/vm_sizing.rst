VM design point
===============

The design point of the VM is its common mode VCM and the share of the slice resistance in the mixer switch. Both pull IIP3, LO current and the quarter-width fault against each other (finding D8). A lower VCM gives the switches more overdrive, and a smaller switch share gives a wider switch with a longer resistor, so IIP3 rises with both, and so does the gate load of every LO phase. ``herds size vm --sweep`` sizes the whole VM at every point of a grid and runs the benches that decide between them, and it writes the chosen point into ``specs/vm.toml``.

Sweep
-----

At each point the sweep sizes the VM with its driver search and runs the twotone bench four times: at ss -40 °C with worst-case capacitance, at tt 27 °C, at ff -40 °C with best-case capacitance, and on a copy with a quarter of the mixer-switch width and the drivers as they were, at ss -40 °C. The quarter-width copy takes its tones 10 dB lower, at -20 dBm, so that its input stays 15 dB below its IIP3. ``--grid N`` sets N values on each axis, VCM from 0.15 to 0.25 V and the switch share from 0.3 to 0.5, with N from 1 to 5. A point takes 27 driver runs, one more at tt 27 °C and four twotone runs.

The choice follows the specification's rows in order:

1. every binding row met with margin, IIP3 at least +11 dBm at ss -40 °C and tt 27 °C and LO current at most 9 mA at ff -40 °C,
2. the least shortfall of the worse IIP3 against the +20 dBm stretch row,
3. the quarter-width copy below +10 dBm, so that the fault switch_w_quarter is caught,
4. the least LO current at ff -40 °C.

The stretch row comes before the fault, because a design is never made weaker so that a fault is caught. A point that gives up stretch IIP3 only so that the quarter-width copy falls below +10 dBm is not taken, and the fault stays open with its figures.

Run
---

``herds size vm --sweep --grid 3`` on 2026-12-19, with the tables of ``make build`` and six cores, took 21.1 core-minutes for 288 ngspice runs:

.. list-table::
   :header-rows: 1

   * - VCM (V)
     - Switch share
     - W (µm)
     - Rm l (µm)
     - IIP3 ss -40 °C (dBm)
     - IIP3 tt (dBm)
     - LO ff -40 °C (mA)
     - Quarter width (dBm)
   * - 0.15
     - 0.3
     - 2.18
     - 3.65
     - 20.25
     - 23.64
     - 8.21
     - 11.33
   * - 0.15
     - 0.4
     - 1.68
     - 3.05
     - 17.51
     - 20.73
     - 6.78
     - 8.89
   * - 0.15
     - 0.5
     - 1.38
     - 2.44
     - 15.65
     - 18.49
     - 6.16
     - 7.27
   * - 0.2
     - 0.3
     - 2.43
     - 3.65
     - 17.73
     - 21.89
     - 8.85
     - 10.36
   * - 0.2
     - 0.4
     - 1.87
     - 3.05
     - 15.57
     - 19.24
     - 7.58
     - 8.00
   * - 0.2
     - 0.5
     - 1.54
     - 2.44
     - 13.65
     - 17.06
     - 6.61
     - 6.53
   * - 0.25
     - 0.3
     - 2.75
     - 3.65
     - 15.76
     - 20.28
     - 10.05
     - 9.32
   * - 0.25
     - 0.4
     - 2.12
     - 3.05
     - 13.69
     - 17.63
     - 8.74
     - 7.13
   * - 0.25
     - 0.5
     - 1.74
     - 2.44
     - 11.97
     - 15.56
     - 7.57
     - 5.76

The point VCM 0.15 V with a switch share of 0.3 was chosen. It is the only one that meets the +20 dBm stretch row at both points, with 20.25 dBm at ss -40 °C and 23.64 dBm at tt, and it draws 8.21 mA at ff -40 °C. Its quarter-width copy reads +11.33 dBm, so the fault switch_w_quarter is not caught by this design. The point with a share of 0.4 would catch it at +8.89 dBm, but only by giving up 2.7 dB of IIP3, and the fault's row in ``signoff/pending`` says so. The point VCM 0.25 V with a share of 0.3 draws 10.05 mA and misses the binding LO-current row. The first-cut point, VCM 0.2 V with a share of 0.4, read the same figures in the sweep as in signoff's twotone runs.

In-band reference
-----------------

The twotone bench sets δ = f_LO/16, so its tones lie 300 and 450 MHz from the LO, far outside the 16.25 MHz band of the receiver. With ideal virtual grounds nothing filters the baseband, so the result should not depend on δ. ``make reference`` runs ``herds reference iip3``, the twotone bench at tt 27 °C with δ = f_LO/480, tones 10 and 15 MHz from the LO over 483 LO cycles, beside the usual bench, and ``doc/reference/iip3_in_band.json`` keeps the result. The run of ``make reference`` at the chosen design point gave +23.80 dBm with both tones inside the band against +23.64 dBm with δ = f_LO/16, 0.15 dB apart, within the 1 dB that the reference asks. It took 8.5 core-minutes.
