Receiver study
==============

The system study of "An In-Band Full-Duplex Radio Receiver With a Passive Vector Modulator Downmixer for Self-Interference Cancellation" (Sections II and III) is available as commands, and the cancellation loop that judges the VM's measured weights is a library module. The text copy of the paper carries conversion errors in some equations. Each formula below was checked for units, and the corrections are stated where they were made.

Cancellation and group delay
----------------------------

``herds sic --slices N`` prints equation (2), 20 log10(N + 1) - 3.01 dB. It gives 27.1 dB for 31 slices and 9.0 dB for 3.

``herds delay --sic A [B ...] --bw F [--integrated]`` prints the tolerable group delay of equation (1) in the arcsine form and the small-angle form. With ``--integrated`` both are multiplied by the square root of 3 for band-integrated cancellation. For 20 and 30 dB over 16.25 MHz it prints 3.4 and 1.1 ns. These values hold only with ``--integrated``. Without it the band-edge delays are 1.96 and 0.62 ns. A cancellation that is not above 0 dB is refused.

Cancellation loop
-----------------

``herds.constellation.evaluate`` takes the complex weight of every segment in every select, a table of 5 by 4 for the VM, and builds the point of each of the 1024 codes. One common complex gain, fitted by least squares over all codes against the ideal points, is divided out, because the receiver's loop tracks overall gain and phase. The self-interference phasors inside the circle of radius N + 1 (in half constellation steps) are then mapped to the code an ideal VM would use, and the worst residual over the circle gives ``sic_db`` as 20 log10((N + 1) / residual). The worst residual lies at a corner of a code cell, where a cell boundary meets the circle, or on the circle opposite a code's own point, so only those points are evaluated. ``nearest_sic_db`` is the same figure when every phasor takes its best code. Its candidates are the Voronoi vertices and the Voronoi edges met with the circle, built from each point's 16 nearest neighbours.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``gain_spread_db``
     - 20 log10 of the largest over the smallest magnitude of the four full-code sums, one a select
   * - ``weight_error_lsb``
     - largest \|w(b, r) - 2^b j^r w_u S0/\|S0\|\| over every segment and select, in units of w_u = \|S0\|/31, with S0 the full-code sum in select 0

A loop whose common gain falls below 1e-6 of the rms gain of the points cannot lock. It reports ``degenerate`` and a ``sic_db`` of 0 dB, the cancellation of a loop that leaves the interference as it is, and it never raises. Ideal weights give 27.09 dB for 31 slices and 9.03 dB for 3. A 1-slice segment at half weight gives 23.4 dB, and crossing the I and Q selects of the 16-slice segment gives -14.9 dB with a gain spread of 29.8 dB (``tests/test_constellation.py``).

Switch linearity
----------------

``herds iip3 --rs R --rtotal R --vod V (--sweep-rsw | --rsw R)`` evaluates the square-law switch model of Section III-C with a1 = 1/(Rs + Rm + Rsw) and a3 = -Rs Rsw² / (2 VOD² (Rsw + Rs)^4). The text copy prints the fifth power, which does not give a3 the unit A/V³. The fourth power does, and it gives the paper's +20 dBm at Rsw = 25 Ω. Power is referred to Rs as A²/(2 Rs) with A the source amplitude of one tone. Two relations are printed, the paper's sqrt(3/4 \|a1/a3\|) and the textbook two-tone sqrt(4/3 \|a1/a3\|), which reads 2.5 dB higher.

Beside them stands the IIP3 of two-tone ngspice transients of one sg13_lv_nmos switch (L 0.13 µm, bulk at vss) in series with Rm into an ideal virtual ground at VCM. Both tone sources sit at VCM, so no DC flows through the switch. The switch width is sized for each Rsw from its simulated on-resistance at Vds = 0, with the gate at VCM + Vth + VOD. The tones sit at 9 and 10 MHz, the input 35 dB below the two-tone model, and the IIP3 of the worse IM3 side is printed. The columns are compared and never used as a pass mark. Where the applied gate exceeds the 1.2 V rating of sg13_lv_nmos, the command prints a note with each gate voltage. The run ``herds iip3 --rs 50 --rtotal 50 --vod 0.8 --sweep-rsw`` (tt, 27 °C, VCM 0.2 V, 5.1 s of ngspice CPU) printed:

.. list-table::
   :header-rows: 1

   * - Rsw (Ω)
     - W (µm)
     - gate (V)
     - paper (dBm)
     - two-tone (dBm)
     - ngspice (dBm)
   * - 5
     - 113.34
     - 1.380
     - 28.5
     - 31.0
     - 44.4
   * - 15
     - 38.41
     - 1.402
     - 21.8
     - 24.3
     - 30.2
   * - 25
     - 23.29
     - 1.415
     - 19.9
     - 22.4
     - 23.7
   * - 35
     - 16.77
     - 1.424
     - 19.1
     - 21.6
     - 19.4
   * - 45
     - 13.12
     - 1.431
     - 18.9
     - 21.4
     - 16.3

Every gate of this run lies 0.18 to 0.23 V above the device rating, so the sweep shows the model's trend and is no operating point of the VM. The simulated switch is far more linear than the square law at low Rsw and less linear at high Rsw. At Rsw = 25 Ω a second run 6 dB lower in input moved both fundamentals by 6.02 dB and both IM3 products by 17.97 dB (``tests/test_switch_iip3.py``). The mean virtual-ground current is second-order rectification of the switch, 2.05 µA at the sweep's input level and a quarter of that 6 dB lower.

Receiver noise
--------------

``herds.theory.receiver_nf_db`` evaluates equations (3) to (5) of Section III-B for the VM disabled, at full code and at minimum amplitude, and ``added_nf_db`` is the full-code figure minus the disabled one. With the paper's values (Rs = Rs2 = 50 Ω, Rm + Rsw = Rm2 + Rsw2 = 48 Ω, Rf = 1.5 kΩ, gm1 = 2 × 23.4 mS, gm2 = 2 × 12.8 mS) it gives 6.38, 9.84 and 12.28 dB against the analysis column of Table I (6.4, 9.8 and 12.3 dB). Three changes to the printed equation (3) were needed:

- The feedback term is squared, γ (Rf/Rs) (R/(γ Rf))². As printed it reduces to R/Rs and does not depend on Rf.
- The shunt resistance of the main mixer includes Rs, 4γ/(1 - 4γ)(Rs + Rm + Rsw), as Rsh2 of situation 2 does. Only then does a matched mixer with a noiseless amplifier give the 3.9 dB limit of the same section.
- The op-amp noise is taken as 2 × 4kT(gm1 + gm2)/gm1² with the gm of one device each, 4kT times 132 Ω. This reading was chosen because it reproduces Table I, so Table I does not check this term on its own. Half of it, one side of the pair alone, gives 5.68, 8.78 and 10.95 dB, and the printed formula with gm1 = 46.8 mS gives 5.28, 8.14 and 10.09 dB.

The open-loop gain A drops out of the noise factor. A nodal solution of the LTI model gave the same factor for A from 10 to 1e9.
