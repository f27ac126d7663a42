VM design point
===============

The design point of the VM is its common mode VCM and the share of the slice resistance in the mixer switch. Both pull IIP3, LO current and the quarter-width fault against each other (finding D8). A lower VCM gives the switches more overdrive, and a smaller switch share gives a wider switch with a longer resistor, so IIP3 rises with both, and so does the gate load of every LO phase. ``herds size vm --sweep`` sizes the whole VM at every point of a grid and runs the benches that decide between them, and it writes the chosen point into ``specs/vm.toml``.

Sweep
-----

The sweep first searches the LO driver. Every candidate of the driver search (``doc/vm_schematic.rst``) runs through the driver bench at the nine points of the specification, on the switches of the design point that ``specs/vm.toml`` holds when the sweep starts, and the candidate that meets every mark with the least current is taken. Its widths are then scaled with the gate width of a phase at every point of the grid.

At each point the sweep sizes the VM with that driver, runs it through the driver bench at the nine points, and runs the twotone bench four times: at ss -40 °C with worst-case capacitance, at tt 27 °C, at ff -40 °C with best-case capacitance, and on a copy with a quarter of the mixer-switch width and the driver as it was, at ss -40 °C. The quarter-width copy takes its tones at the bench's own -20 dBm, because 10 dB lower would bring its products near the numerical floor. ``--grid N`` sets N values on each axis, VCM from 0.15 to 0.25 V and the switch share from 0.3 to 0.5, with N from 1 to 5. A point takes nine driver runs and four twotone runs, and the search 45 driver runs.

The choice follows the specification's rows in order:

1. every binding row met on the three full-width twotone runs, with margin where the sweep asks it: IIP3 at least +11 dBm at ss -40 °C and tt 27 °C, LO current at most 9 mA at ff -40 °C, the narrowest phase at least 20% above half the supply and no overlap over 4 ps,
2. the least shortfall of the worse IIP3 against the +20 dBm stretch row,
3. the quarter-width copy below +10 dBm, so that the fault switch_w_quarter is caught,
4. the least LO current at ff -40 °C.

The stretch row comes before the fault, because a design is never made weaker so that a fault is caught. A point that gives up stretch IIP3 only so that the quarter-width copy falls below +10 dBm is not taken, and the fault stays open with its figures.

Run
---

``herds size vm --sweep --grid 3``, with the tables of ``make build``, took 60.6 core-minutes (15 min 3 s on eight shared cores) for 162 ngspice runs, with the twotone bench's tones at -20 dBm. The driver search took nand2_3, the one candidate of the least current that meets every mark (``doc/vm_schematic.rst``). The grid read:

.. list-table::
   :header-rows: 1

   * - VCM (V)
     - Switch share
     - W (µm)
     - Rm l (µm)
     - IIP3 ss -40 °C (dBm)
     - IIP3 tt (dBm)
     - LO ff -40 °C (mA)
     - Least duty (%)
     - Most overlap (ps)
     - Quarter width (dBm)
   * - 0.15
     - 0.3
     - 2.18
     - 3.65
     - 14.58
     - 17.14
     - 7.71
     - 23.93
     - 0.00
     - 9.06
   * - 0.15
     - 0.4
     - 1.68
     - 3.05
     - 13.32
     - 15.80
     - 6.07
     - 24.61
     - 5.15
     - 7.48
   * - 0.15
     - 0.5
     - 1.38
     - 3.01
     - 11.21
     - 13.71
     - 4.99
     - 24.58
     - 4.34
     - 6.41
   * - 0.2
     - 0.3
     - 2.43
     - 3.65
     - 13.69
     - 16.91
     - 8.49
     - 23.78
     - 0.00
     - 8.45
   * - 0.2
     - 0.4
     - 1.87
     - 3.05
     - 12.88
     - 15.43
     - 6.68
     - 24.79
     - 7.33
     - 7.02
   * - 0.2
     - 0.5
     - 1.54
     - 3.01
     - 10.91
     - 13.33
     - 5.52
     - 24.64
     - 5.01
     - 5.84
   * - 0.25
     - 0.3
     - 2.75
     - 3.65
     - 14.28
     - 17.03
     - 9.52
     - 24.31
     - 2.09
     - 7.97
   * - 0.25
     - 0.4
     - 2.12
     - 3.05
     - 10.82
     - 13.96
     - 7.40
     - 23.90
     - 0.00
     - 6.36
   * - 0.25
     - 0.5
     - 1.74
     - 3.01
     - 10.43
     - 12.90
     - 6.19
     - 24.73
     - 6.30
     - 5.26

The point VCM 0.15 V with a switch share of 0.3 was chosen again, with the IIP3 closest to the stretch row, +14.58 dBm at ss -40 °C and +17.14 dBm at tt, and 7.71 mA at ff -40 °C. No point meets the +20 dBm stretch row. The quarter-width copy now reads +9.06 dBm, below the binding +10 dBm row as well, so switch_w_quarter is caught at this point without weakening the design.

The 25% pulses cost IIP3. With the NOR former, whose pulses stood above 0.6 V for 42% of the period, the same point read +20.25 dBm at ss -40 °C and +23.64 dBm at tt with tones of -10 dBm, and a sweep with the 25% pulses at that level read +15.97 and +17.93 dBm, 4.3 and 5.7 dB less. The conversion gain at tt moved from -7.2 to -7.6 dB. The likely cause is that the former's phases overlapped by about 70 ps, so that a switch turned on and off while its neighbour carried the slice's current, whereas with pulses that do not overlap every switch carries the current through its own edges, where its overdrive is small.

At the points with a switch share of 0.4 and 0.5 the scaled driver overlaps its phases by up to 7.3 ps. The candidates are drawn for the 0.1 pF of wire that the driver bench adds, and a driver scaled with the gate width alone drives the lighter schematic load of these points too hard. The search runs at the incumbent point only, so these points would need their own search before they could be chosen.

In-band reference
-----------------

The twotone bench sets δ = f_LO/16, so its tones lie 300 and 450 MHz from the LO, far outside the 16.25 MHz band of the receiver. With ideal virtual grounds nothing filters the baseband, so the result should not depend on δ. ``make reference`` runs ``herds reference iip3``, the twotone bench at tt 27 °C with δ = f_LO/480, tones 10 and 15 MHz from the LO over 483 LO cycles, beside the usual bench and the usual bench 6 dB lower, and ``doc/reference/iip3_in_band.json`` keeps the result with the hash of the netlist it ran on. The run of ``make reference`` at the chosen design point gave +17.24 dBm with both tones inside the band against +17.14 dBm with δ = f_LO/16, 0.10 dB apart, within the 1 dB that the reference asks. 6 dB less input moved the wanted tones by 6.00 dB and the products by 18.41 and 18.51 dB. The three runs took 26.7 core-minutes.
