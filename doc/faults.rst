Planted faults
==============

Each fault that the specification names is a patch in ``tests/faults/``, and each fault that signoff catches is a ``[[fault]]`` entry of ``signoff/vm.toml``. signoff's faults check copies the project with its build, applies the patch with ``patch -p1``, runs the entry's build in the copy and then the named check on the copy alone. The fault is caught when an item that passes on the clean project fails in the copy. A build that fails, or a check that judges nothing, is no catch.

Every build calls ``.venv/bin/python -m herds`` from the copy's root. The ``herds`` command of the venv is an editable install, which imports the sources it was installed from and not the copy's patched ones. Each build redraws only what its patch touches: the layout for a layout patch, and the VM netlist, written straight to ``cells/vm.spice``, for a patch of the schematic generators. The schematic of the vm cell is the committed netlist, so a copy's rebuilt schematic must land there for LVS and extraction to see it.

.. list-table::
   :header-rows: 1

   * - Fault
     - The patch
     - Build
     - Fails
   * - slice_pitch_below_minimum
     - the least site width 0.3 µm below the slice and the rotator side by side, so the rotator's Metal2, Via2 and Metal3 come too close to the slice's
     - ``herds layout vm``
     - drc
   * - open_slice_resistor_lvs
     - the unit of the 1-slice segment drawn from a copy of the slice without the two Via1 under the rf head of its rf_p resistor
     - ``herds layout vm``
     - lvs
   * - open_slice_resistor_sic
     - the same cut, and the same resistor's rf head on a net of its own in both schematic generators
     - ``herds netlist vm``, ``herds layout vm``
     - spec:sic
   * - crossed_iq_select_sic, crossed_iq_select_spread
     - the code_i and code_q inputs of the 16-slice segment's decoder exchanged in both schematic generators and in the layout's labels
     - ``herds netlist vm``, ``herds layout vm``
     - spec:sic, spec:gain_spread

   * - switch_w_quarter
     - the mixer switch at a quarter of its width in the sizing result, after the LO drivers were sized for the full width
     - ``herds size vm``, the copy of its netlist to ``cells/vm.spice``, ``herds layout vm``
     - spec:iip3

The four entries on spec rows carry ``release = true`` and run only with ``signoff run signoff/vm.toml --release``. Each repeats the weights or twotone bench at the nine points on its copy after the whole spec check, and in the .ci/run that still ran crossed_iq_select_sic the faults took CI past its 30 minutes on eight cores. signoff/pending lists them under herds:budget:fault:, and the entries on DRC and LVS run in every signoff run.

signoff extracts only a layout that matches its schematic. On the copy with the resistor cut in the layout alone, ``signoff extract signoff/vm.toml vm`` printed ``the layout does not match the schematic: 293 nets in the layout, 292 in the schematic; in the layout, port rf_p lacks 1 rppd end`` and wrote no netlist, so no bench could run on it. open_slice_resistor_sic therefore opens the resistor in the schematic as well, and its copy passes LVS.

The slice script places its phase rails above the switches, so a quarter-width switch lowers them. On the quarter-width sizing alone, ``herds layout vm`` refused the copy (the phase rails at 4.125 µm cross the rotator's first group, which needs 5.23 µm), so the patch keeps the gates, rails and outline of the slice where the full width puts them.

Results
-------

Every figure comes from a run on the extracted VM (``parasitics = "c"``) of a configuration that includes or copies ``signoff/vm.toml`` and holds the entries named. slice_pitch_below_minimum, open_slice_resistor_lvs and crossed_iq_select_sic each ran alone with ``signoff run CONFIG --only faults``, which ran the clean check itself. open_slice_resistor_sic, crossed_iq_select_spread and the two trial entries of switch_w_quarter ran together with ``signoff run CONFIG --only spec,faults``, where the faults check takes the run's own spec results as the clean ones. Those runs were on the first drawn VM, whose phase rails lay 0.21 µm from their anti-phase. switch_w_quarter's entry on spec:iip3 ran on the VM as it is drawn now, on a clean clone of commit 775fdf5 with ``signoff run CONFIG --only spec,faults -j 6``, where CONFIG includes ``signoff/vm.toml`` and adds the entry without ``release``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Clean project
     - Copy
     - Verdict
   * - slice_pitch_below_minimum
     - no DRC violation in any cell
     - one violation each of M2.b, M3.b and V2.b in every unit: 31 each in vm, 4 each in vm_tile, 1 each in vm_unit
     - caught by drc
   * - open_slice_resistor_lvs
     - vm matches its schematic
     - 293 nets in the layout against 292, port rf_p lacks 1 rppd end
     - caught by lvs
   * - open_slice_resistor_sic
     - sic 27.092 to 27.093 dB at the nine points
     - sic 23.375 dB at every point
     - caught by spec:sic
   * - crossed_iq_select_sic
     - sic 27.092 to 27.093 dB
     - sic -14.94 dB at every point
     - caught by spec:sic
   * - crossed_iq_select_spread
     - gain spread at most 1.03e-06 dB
     - gain spread 29.827 to 29.828 dB at every point
     - caught by spec:gain_spread
   * - switch_w_quarter, first drawn VM, trial entries
     - IIP3 9.84 dBm (ss 85 °C) to 17.52 dBm, below +20 dBm at every point
     - IIP3 6.88 dBm (ss 85 °C) to 11.11 dBm, six points below +10 dBm
     - not caught
   * - switch_w_quarter, entry on spec:iip3
     - IIP3 12.64 dBm (ss 85 °C) to 19.00 dBm
     - IIP3 7.995 dBm (ss 85 °C) to 11.76 dBm, the three ss points and tt -40 °C below +10 dBm
     - caught by spec:iip3

With 20 log10(31) = 29.83 dB the crossed spread is the full-code sum of select 1 (15j from the other segments and -16j from the crossed one) against that of select 0. The open resistor halves the weight of the 1-slice segment in every select, which gives 23.37 dB with ideal weights and leaves the gain spread at zero.

A stretch row gates nothing, and for the entry with ``fails = "spec:iip3_stretch"`` signoff printed ``no item of spec:iip3_stretch went from pass to fail (error run: the check judged nothing)``. The trial entry switch_w_quarter_iip3 with ``fails = "spec:iip3"`` fails in the copy, but the clean VM already misses +10 dBm at ss 85 °C, and signoff printed ``spec:iip3 fails without the fault too, so it can catch nothing``. Neither trial entry is in ``signoff/vm.toml``. On the wider phase rails the clean VM meets +10 dBm at every point, and the entry on spec:iip3 catches the copy: signoff printed ``caught by spec:iip3: 7.995 dBm (at least 10) at ss temp=85; 9 values from 7.995 to 11.759, 4 outside``. In the copy the LO drivers, sized for the full switch, see a quarter of its gate load, so the LO current falls to 6.88 to 7.39 mA and the narrowest pulse widens to 23.57%, while the switch's resistance rises fourfold.

Cost
----

A fault costs its copy's build, extraction and benches. The spec faults rerun their row's bench at the nine points on the extracted copy, nine weights runs of about 200 s of CPU or nine twotone runs of about 165 s each. The CPU time below is the sum over the processes of each copy, sampled from ``/proc`` during the ``--only spec,faults`` run above, on a machine that other work shared. For the DRC and LVS faults it is the CPU time of a run with the one entry less that of its clean check, from ``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - Fault
     - CPU
     - Wall
   * - slice_pitch_below_minimum
     - 1.5 min
     - 54 s
   * - open_slice_resistor_lvs
     - 0.8 min
     - 40 s
   * - open_slice_resistor_sic
     - 31.4 min
     - 16 min, beside two other faults
   * - crossed_iq_select_sic
     - not sampled, the same build and nine weights runs as crossed_iq_select_spread
     - 10 min, alone
   * - crossed_iq_select_spread
     - 31.3 min
     - 16 min, beside two other faults
   * - switch_w_quarter (both trial entries, not in CI)
     - 1.8 and 26.9 min
     - 16 min together with two other faults
   * - switch_w_quarter (the entry, --release only)
     - not sampled apart; the whole run of the spec check and the three entries took 143 core-minutes
     - 29 min for the faults check, beside the DRC and LVS faults, on six cores shared with another run

The faults check runs its copies side by side. It takes the clean results from the same run only where the run holds the named check. ``signoff run ... --only faults`` first runs the clean check itself, for a spec fault the whole spec with its 120 Monte Carlo samples (about 112 CPU-minutes), and in one such run under load that clean run stopped at signoff's time-out of 60 minutes and every fault failed with it.

Second sources
--------------

``tests/test_faults.py`` holds that every patch applies to a clean checkout of HEAD with ``patch -p1 --dry-run`` and says that it is a deliberate test bug in its first line, and that a garbled copy does not apply. It also feeds the weights bench's post script with the currents of a VM whose segments conduct 2^b mS a side, worked out with the select table of the plan. With the largest segment's code inputs exchanged, the post script reads sic -14.94 dB and a gain spread of 29.83 dB, and with the rf_p side of the 1-slice segment open, sic 23.37 dB and no spread. On the 3-slice VM the patched generators give the same netlist through the Hdl21 path and the plain one, and the weights bench at tt 27 °C finds the crossed segment's weights of selects 1 and 3 exchanged and the opened segment at half its weight.
