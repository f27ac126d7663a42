Device tables
=============

Sizing reads device tables of sg13_lv_nmos and sg13_lv_pmos instead of hand estimates, and the flash offset budget reads Pelgrom fits taken from the kit's Monte Carlo models. Both are built by ``make build`` into ``build/gmid/`` and are not committed.

gm/ID tables
------------

``herds gmid build --corners tt ff ss`` writes ``build/gmid/CORNER.npz``. Each corner takes the kit's MOS corner library with the passive corners that the locked VM limits give it (tt with typ, ss with wcs, ff with bcs). The whole grid of one corner comes from one ngspice process, which loads the models once and steps temperature and body bias with ``option temp`` and ``alter``.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - temperature
     - -40, 27 and 85 °C
   * - L
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4 and 2.0 µm, at W 5 µm
   * - \|VGS\|
     - 0 to 1.2 V in steps of 25 mV
   * - \|VDS\|
     - 0 to 1.2 V in steps of 50 mV
   * - \|VSB\|
     - 0, 0.2, 0.4 and 0.6 V

The tables hold ID/W, gm/W, gds/W, cgg/W, Vth, gm/ID, gm/gds and ft = gm/(2π cgg). cgg is the whole gate capacitance, the PSP intrinsic ``cgg`` plus the overlap terms ``cgsol`` and ``cgdol``. PSP reports the overlaps apart, and at W 5 µm, L 0.13 µm they are 6.2 fF of the 8.4 fF that an AC measurement of the gate gave (tt, 27 °C, VGS 0.7 V, VDS 0.6 V). gm/ID is not defined where the drain current vanishes (VDS = 0), and a lookup there is refused.

The drain and source capacitances cdd/W and css/W are the PSP intrinsic ``cdd`` and ``css`` with the overlap and the junction of their side (``cgdol`` and ``cjd``, ``cgsol`` and ``cjs``), and cgdol/W is kept apart for the gate-drain coupling. The junctions are those of a single finger of the table's width, with the drain and source areas that the kit's subcircuit gives it (0.34 µm long), so per micron they read a few percent low for a narrower device.

The switch table holds the on-resistance times width at VDS = 0 against gate voltage (0.6 to 1.2 V) and channel level (0 to 0.6 V) for the nmos, and the mirror of both about 1.2 V for the pmos with its bulk at 1.2 V. It has a width axis of 1, 2, 4, 8, 16 and 32 µm and L of 0.13, 0.18 and 0.25 µm, and a lookup interpolates linearly in log W. A single width is not enough, because ron·W of a single-finger switch falls with width: 971, 885 and 811 Ω·µm at 1.9, 5 and 14 µm (tt, 27 °C, gate 1.2 V, channel 0.2 V). A table at W 5 µm alone predicted the 1.9 µm and 14 µm switches 8 to 11% wrong at tt.

``herds.gmid.Tables`` interpolates multilinearly and refuses any point outside the grid with an error that names the variable and the range. Every build also writes plots of gm/ID against ID/W and ft against gm/ID for L of 0.13, 0.35, 1 and 2 µm, and of ron·W against channel level, as ``build/gmid/CORNER_DEVICE_gmid.png`` and ``CORNER_nmos_ron.png``.

Switch on-resistance accuracy
-----------------------------

The build compares the table's on-resistance of sg13_lv_nmos switches of W 1.9 µm (mixer) and 14 µm (rotator unit), L 0.13 µm, gate 1.2 V and channel at the design's VCM of 0.15 V, with a direct operating point of the same device in the same ngspice process, at every corner and temperature. The comparison goes to ``build/gmid/accuracy_ron.json``, and a difference beyond 10% is a miss listed as ``herds:accuracy:switch_ron``. In ``make build`` all 18 points agreed within 0.1%. The direct values ranged from 398.5 Ω (ff, -40 °C) to 540.4 Ω (ss, 85 °C) at 1.9 µm, and from 46.2 to 62.0 Ω at 14 µm. ``tests/test_gmid.py`` holds the check at that bias, the gate on the 1.2 V source and drain and source on the VCM source, because a check with the two exchanged would compare nothing the sizing uses.

Pelgrom fits
------------

``herds gmid pelgrom`` runs each of five sizes of each device type (W × L of 0.5 × 0.13, 1 × 0.26, 2 × 0.5, 4 × 1 and 10 × 2 µm) as 400 mismatch samples in one ngspice run, with the kit's ``mos_tt_mismatch`` library at 27 °C and a fixed seed a run (``.option seed``). Vth is PSP's operating-point value at \|VGS\| 0.6 V and \|VDS\| 50 mV. β comes from the drain current with every gate set 0.3 V above its own Vth, so the Vth shift is removed. The coefficients are pair coefficients, σ(X1 - X2) = A/sqrt(WL), fitted through the origin against 1/sqrt(WL), and ``build/gmid/pelgrom.json`` keeps the per-size sigmas, residuals, seeds, bias and run.

.. list-table::
   :header-rows: 1

   * - Device
     - A_VT (mV·µm)
     - kit delvto × sqrt(2)
     - A_β (%·µm)
     - kit factuo × sqrt(2)
   * - sg13_lv_nmos
     - 5.47
     - 5.52
     - 0.782
     - 0.707
   * - sg13_lv_pmos
     - 3.01
     - 3.11
     - 0.875
     - 0.467

The Vth spread follows the Pelgrom law within 10% at every size. The β spread does not, because the kit's width and length mismatch terms scale with 1/W and 1/L rather than 1/sqrt(WL). The pmos fit misses its sizes by up to 22%, so an offset budget should take β from the per-size sigmas in the JSON file rather than from A_β.

Cost
----

In the build of this release, the three corners of tables took 34.6 s of ngspice CPU and the Pelgrom fits 18.8 s, about one core-minute together against a budget of five.
