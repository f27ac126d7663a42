# HERDS

HERDS sizes the baseband of a mixer-first receiver that cancels its own transmit leakage, on IHP SG13G2 with 1.2 V sg13_lv devices. Its first block is the vector-modulator downmixer (VM), a 31-slice switched-resistor passive mixer whose slices are steered by static rotators into the virtual grounds of the transimpedance amplifier. The second is the 4-bit 500 MS/s flash ADC that follows the amplifier.

## Set-up

```
make run     # installs, builds the netlists and layouts, and runs signoff on the VM and the flash ADC
make test    # installs and runs the tests
```

Both install what they need into `.venv` on a fresh machine, and the Hdl21 generators into `.venv-hdl21` with the versions pinned in `requirements-hdl21.txt` (hdl21 7.0.0 and ihp-hdl21 7.0.0). The kit is read from `$PDK_ROOT/ihp-sg13g2`.

`herds size vm` builds the netlists with the Hdl21 generator (`herds/netlist/hdl21_vm.py`) in `.venv-hdl21`, or in `$HERDS_HDL21_VENV` where that is set. When the venv is missing or the generator fails or prints what cannot be read, the plain generator (`herds/vm/cells.py`) builds the same circuit. Both hand one device list to one SPICE writer, so the netlists are equal byte for byte. `build/vm/sizing.json` and the printed report say which path ran and why.

The project needs these tools on the PATH: Python 3.11, KLayout, Magic, Netgen, ngspice, OpenVAF and `signoff`. `signoff` is the project's sign-off command. It runs DRC, LVS, extraction and the specification's rows, and its last line is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items, `signoff/pending`.

## What is built

| Part | State |
| --- | --- |
| vm_slice, one slice of the VM (two rppd resistors, eight mixer switches) | schematic and layout, DRC, LVS and RC extraction clean |
| vm_rotator, vm_unit, vm_dummy, vm_decoder, vm_tile and vm_lo_driver, the cells of the VM (a unit is a slice and its rotator in one site of 15.34 by 22.77 µm) | layout from `herds layout vm`, DRC and LVS clean, see `doc/vm_layout.rst` |
| vm, the whole VM (31 units of a slice and its rotator, five decoders, four LO drivers) | schematic from `herds size vm`, LO drivers chosen by the driver bench, see `doc/vm_schematic.rst`; layout from `herds layout vm` with its layout check, DRC, LVS and RC extraction clean, see `doc/vm_layout.rst` |
| flash_comparator, flash_encoder and flash, the flash ADC (15 comparators, rppd ladder, bubble-tolerant encoder) | schematic from `herds size flash` with the offset and transfer benches, see `doc/flash.rst`; no layout |
| `doc/vm_datasheet.rst`, the VM's datasheet | written by `herds datasheet vm` with its four figures in `doc/figures/` from the inputs of one signoff run in `doc/signoff/vm/`; a test holds it equal to a fresh build of those inputs |
| `views/vm.sym`, the VM's xschem symbol | written by `herds symbol vm` from the port table below, pins in the order of the subcircuit of `cells/vm.spice`; signoff's rebuilt check holds it equal to the build |
| `views/vm.lef`, the VM's LEF abstract | written by `herds lef vm` from the GDS and `layout.json`, every port a pin on its label's metal and all other metal under OBS; signoff's lef and rebuilt checks pass, see `doc/vm_views.rst` |
| `views/vm.va`, the VM's Verilog-A model | written by `herds model vm` from the characterisation of the extracted VM in `doc/reference/vm_model.json`, compiled by OpenVAF; its static currents at three codes lie within 0.04% of the extracted VM's and its conversion gain within 0.24 dB (twotone bench, tt 27 °C), see `doc/vm_views.rst` |
| receiver study: cancellation, group delay, switch IIP3, noise model, cancellation loop | built, see `doc/receiver_study.rst` |
| device tables and Pelgrom fits | built by `make build`, see `doc/gmid.rst` |
| everything else in the plan | open, one row each in `signoff/pending` |

## Commands

| Command | Does |
| --- | --- |
| `herds size vm --lo 2.4e9 --slices 31 --spec specs/vm.toml` | sizes the VM from its design point and the device tables, writes `build/vm/sizing.json`, `vm.spice`, `vm_slice.spice` and `vm_layout.spice`, and prints the prediction table |
| `herds size vm --sweep [--grid N]` | searches the LO-driver candidates with the driver bench at the nine points, sweeps VCM and the switch share with the twotone bench, and writes the chosen driver and design point into `specs/vm.toml`, see `doc/vm_sizing.rst` |
| `herds size flash --bits 4 --fs 500e6` | sizes the flash comparators from `specs/flash.toml`, the tables and the Pelgrom fits, and the ladder from the kick of one comparator in two tt runs of ngspice; writes `build/flash/sizing.json`, `flash.spice`, `offset.sp` and `transfer.sp`, and prints the prediction table |
| `herds netlist CELL` | writes `build/vm/CELL.spice` (vm, vm_slice, or vm_layout with the dummy and the tile) from `build/vm/sizing.json` |
| `herds layout vm` | draws every cell of the VM and the VM itself in KLayout from `build/vm/sizing.json` into `build/vm/CELL.gds` and `build/vm/vm.gds`, runs the layout check, writes `build/vm/layout.json` and prints the check, the resistance of each virtual-ground bus and the VM's area beside the area row, see `doc/vm_layout.rst` |
| `herds layout CELL` | draws one cell (vm_slice, vm_rotator, vm_unit, vm_dummy, vm_decoder, vm_tile or vm_lo_driver) into `build/vm/CELL.gds` |
| `herds benches` | writes the weights, mismatch, noise and twotone decks into `build/benches/`, see `doc/vm_benches.rst` |
| `herds reference weights` | the transient reference of the weights at tt 27 °C, run by `make reference` outside CI |
| `herds reference iip3` | the twotone bench with both tones inside the band, beside the usual one and the usual one 6 dB lower, at tt 27 °C, run by `make reference` outside CI; `doc/reference/iip3_in_band.json` keeps the result |
| `herds reference flash` | the flash's transfer bench beside the DC thresholds of its preamps, the ladder's settling in a transient of the whole ADC, and 40 offset samples of the three comparators at tt 27 °C, run by `make reference` outside CI; `doc/reference/flash.json` keeps the result |
| `herds symbol vm` | writes the VM's xschem symbol `build/views/vm.sym` from the port table below; `make cells` copies it to `views/vm.sym` |
| `herds lef vm` | writes the VM's LEF abstract `build/views/vm.lef` from `build/vm/vm.gds` and `build/vm/layout.json` and checks it against the GDS; `make cells` copies it to `views/vm.lef` |
| `herds reference model` | the weights and twotone benches on the extracted VM (`build/extracted/vm.spice` of `signoff extract signoff/vm.toml vm`) and a slice's conductance against its gate at tt 27 °C, run by `make reference` outside CI; `doc/reference/vm_model.json` keeps the result |
| `herds model vm` | writes the VM's Verilog-A model `build/views/vm.va` from `doc/reference/vm_model.json`; `make cells` copies it to `views/vm.va`, and `make build` compiles that with OpenVAF into `build/views/vm.osdi` |
| `herds model compare` | compiles `views/vm.va` and holds its static currents at three codes within 1% and its conversion gain within 0.5 dB of the extracted VM's |
| `herds datasheet vm` | writes `doc/vm_datasheet.rst` and its figures in `doc/figures/` from the committed inputs in `doc/signoff/vm/`, and refuses inputs with a row or point missing or a figure that is not a number, leaving no output |
| `herds datasheet vm --collect build/signoff/vm --commit HASH` | first copies `table.md` and `values.csv` of a finished `signoff run signoff/vm.toml` into `doc/signoff/vm/`, with the weights bench's currents, the twotone spectrum and one LO cycle of the phases at the points where their rows come nearest their limits, and the run's command, commit and verdict in `collected.json` |
| `herds signoff vm` (or `flash`) | runs `signoff run signoff/vm.toml` and passes its output and exit status through unchanged, so its last line is the verdict; further options go to `signoff run` |
| `herds sic --slices N` | worst-case cancellation of N slices, equation (2) of the reference paper |
| `herds delay --sic A [B ...] --bw F [--integrated]` | tolerable group delay, equation (1) |
| `herds iip3 --rs R --rtotal R --vod V --sweep-rsw` | square-law switch IIP3 beside one-switch two-tone ngspice runs |
| `herds gmid build --corners tt ff ss` | gm/ID, ft, capacitance and switch tables in `build/gmid/`, with the switch-resistance accuracy table |
| `herds gmid pelgrom` | Pelgrom fits from the kit's mismatch models in `build/gmid/pelgrom.json` |

A command that fails leaves none of its outputs behind, so a later step never reads an old file. The committed schematics `cells/vm.spice`, `cells/vm_slice.spice`, `cells/vm_layout.spice` and `cells/flash.spice` and the generated decks `benches/weights.sp`, `mismatch.sp`, `noise.sp`, `twotone.sp`, `offset.sp` and `transfer.sp` and the views `views/vm.sym`, `vm.lef` and `vm.va` must equal a fresh build, which signoff's rebuilt check holds. After a change of `specs/vm.toml` or of the generators, `make cells` renews them.

## VM ports

| Port | Direction | Description |
| --- | --- | --- |
| rf_p, rf_n | input | RF input, differential, DC level set by the virtual grounds |
| lo_0, lo_90, lo_180, lo_270 | input | quadrature LO, 50% duty, 0 to 1.2 V |
| en | input | LO enable, active high |
| code_i0 to code_i4, code_q0 to code_q4 | input | static codes, 1.2 V logic, bit 0 drives the 1-slice segment |
| vg_ip, vg_qp, vg_in, vg_qn | inout | virtual-ground outputs to the TIA inputs |
| vdd_lo | supply | LO drivers, 1.2 V |
| vdd | supply | decoders, 1.2 V |
| vss | ground | substrate |

## Layout

| Path | Contents |
| --- | --- |
| `specs/` | the user specification of each block |
| `herds/` | the tool: specification reader, SPICE writer, cell generators, layout scripts |
| `cells/` | committed schematic netlists, written by `herds size vm` through `herds/vm/cells.py` |
| `benches/` | ngspice decks and their post scripts: the LO driver bench that `herds size vm` runs, and the weights, mismatch, noise and twotone benches that signoff runs |
| `signoff/` | signoff configuration, the locked limits and the list of open items |
| `views/` | the VM's hand-over views, generated and committed: symbol, LEF abstract and Verilog-A model |
| `tests/` | pytest, with own inputs in `tests/cases/` and the patches of the planted faults in `tests/faults/`, see `doc/faults.rst` |
| `doc/` | reference manual and the design-review table |
