import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from herds.errors import HerdsError
from herds.kit import klayout_path
from herds.netlist import paths, spice
from herds.spec import load_flash_spec, load_vm_spec
from herds.spice import PROCESSES
from herds import output, resistor, theory
from herds.constellation import SELECT
from herds.vm import buses, cells as vm_cells, floorplan, layout_check, sizing, twotone, weights

LAYOUT_FOLDER = Path(__file__).parent / "vm"
LAYOUT_SCRIPTS = {
    "vm_slice": LAYOUT_FOLDER / "layout_slice.py",
    "vm_rotator": LAYOUT_FOLDER / "layout_rotator.py",
    "vm_unit": LAYOUT_FOLDER / "layout_unit.py",
    "vm_dummy": LAYOUT_FOLDER / "layout_dummy.py",
    "vm_decoder": LAYOUT_FOLDER / "layout_decoder.py",
    "vm_tile": LAYOUT_FOLDER / "layout_tile.py",
    "vm_lo_driver": LAYOUT_FOLDER / "layout_driver.py",
}
VM_LAYOUT_CELLS = ("vm_slice", "vm_rotator", "vm_unit", "vm_dummy", "vm_decoder", "vm_tile", "vm_lo_driver", "vm")
REPORTING = ("vm_unit", "vm_dummy", "vm_decoder", "vm_tile", "vm_lo_driver")
# the unit's own GDS takes segment 0, and the tile the other four
UNIT_SEGMENT = 0
LIMITS = "signoff/vm.limits.toml"
NETLISTS = ("vm", "vm_slice", "vm_layout")
EXTRACTED_VM = "build/extracted/vm.spice"
BENCH_DECKS = ("weights.sp", "mismatch.sp", "noise.sp", "twotone.sp")


def netlist_texts(record):
    """Both netlists from one device list, taken from the Hdl21 path or, where it fails, the plain one."""
    cells, generator = paths.vm_cells(record, vm_cells.vm_cells)
    by_name = {cell.name: cell for cell in cells}
    source = f"{record['spec']} by herds size vm"
    texts = {"vm_slice": spice.write([by_name["vm_slice"]], source=source), "vm": spice.write(cells, source=source),
             "vm_layout": spice.write(vm_cells.layout_cells(record), source=source)}
    return texts, generator


def command_size_flash(args):
    from herds import spice as ngspice
    from herds.flash import cells as flash_cells
    from herds.flash import ladder, offset, sizing as flash_sizing, transfer

    out = Path(args.out)
    record_path = output.clear(out / "sizing.json")
    netlist_path = output.clear(out / "flash.spice")
    deck_path = output.clear(out / "offset.sp")
    transfer_path = output.clear(out / "transfer.sp")
    spec = load_flash_spec(args.spec, bits=args.bits, fs_hz=args.fs)
    klayout_path(spec.kit)
    tables = sizing.load_tables(args.tables)
    pelgrom = flash_sizing.read_pelgrom(Path(args.tables) / "pelgrom.json")
    rppd = resistor.rppd(spec.kit)
    devices, predictions = flash_sizing.size_flash(spec, tables, pelgrom, rppd)

    # the ladder is sized on the kick of one comparator, simulated at tt between ideal references with its
    # input above and below the threshold
    comparator = flash_sizing.record(spec, devices, predictions, tables, pelgrom)
    cell = [line for line in spice.write([flash_cells.comparator_cell(devices)], source="").splitlines()
            if not line.startswith("*")]
    positive, negative = {}, {}
    for decision, sign in ((1, 1), (0, -1)):
        kick_folder = out / f"kick_{decision}"
        title, *rest = ladder.kick_deck(comparator, sign).split("\n")
        ngspice.run("\n".join([title, *ngspice.model_lines(ngspice.Corner(), kit=spec.kit),
                               f".param vdd={spec.vdd_v:g}", *cell, *rest]),
                    kick_folder, expect=["period", "tap_cap"], kit=spec.kit)
        time, positive[decision], negative[decision] = ladder.kick_current(kick_folder)
    devices["ladder"], ladder_predictions = flash_sizing.size_ladder(spec, rppd, time, positive, negative,
                                                                     ladder.tap_cap(kick_folder))
    predictions.update(ladder_predictions)
    record = flash_sizing.record(spec, devices, predictions, tables, pelgrom)

    # netlist and decks first and the sizing last, so a failed run leaves no sizing
    output.write_text(netlist_path, spice.write(flash_cells.flash_cells(record), source=f"{spec.path} by herds size flash"))
    output.write_text(deck_path, offset.deck(record))
    output.write_text(transfer_path, transfer.deck(record))
    sizing.write(record_path, record)
    print(f"flash sizing: {spec.bits} bits, {spec.comparators} comparators, {spec.fs_hz / 1e6:g} MS/s, "
          f"full scale {spec.full_scale_v:g} V, LSB {spec.lsb_v * 1e3:g} mV")
    width = max(len(name) for name in predictions)
    for name, item in predictions.items():
        print(f"{name:<{width}}  {sizing.scaled(item['value'], item['unit']):>11}  {item['basis']}")
    print(f"written: {netlist_path}, {deck_path}, {transfer_path}, {record_path}")


def command_netlist(args):
    out = output.clear(args.out or f"build/vm/{args.cell}.spice")
    record = sizing.read(args.sizing)
    texts, generator = netlist_texts(record)
    output.write_text(out, texts[args.cell])
    print(f"netlist path: {generator['path']} ({generator['reason']})")
    print(f"{args.cell}: {out}")


def script_settings(cell):
    """The -rd values of a cell's layout script beyond sizing, out and report."""
    order = sorted(SELECT.items(), key=lambda item: item[1])
    settings = {"segment": str(UNIT_SEGMENT),
                "selects": ",".join(f"{bit_i}{bit_q}" for (bit_i, bit_q), _ in order),
                "segments": ",".join(str(segment) for row in vm_cells.TILE_SEGMENTS for segment in row)}
    wanted = {"vm_unit": ("segment",), "vm_decoder": ("selects",), "vm_tile": ("segments",),
              "vm": ("segment", "selects", "segments")}
    return {key: settings[key] for key in wanted.get(cell, ())}


def run_klayout(script, settings, kit):
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_path(kit)))
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in settings.items():
        command += ["-rd", f"{key}={value}"]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
    return result.returncode


def command_layout(args):
    if args.cell == "vm":
        return command_layout_vm(args)
    out = output.clear(args.out or f"build/vm/{args.cell}.gds")
    record = sizing.read(args.sizing)
    drawn = output.partial(out)
    settings = {"sizing": args.sizing, "out": drawn, **script_settings(args.cell)}
    report = output.partial(out.with_suffix(".json")) if args.cell in REPORTING else None
    if report is not None:
        settings["report"] = report
    try:
        status = run_klayout(LAYOUT_SCRIPTS[args.cell], settings, record["design"]["kit"])
        if status != 0 or not drawn.is_file():
            drawn.unlink(missing_ok=True)
            raise HerdsError(f"layout of {args.cell} failed (klayout exit {status})")
    finally:
        if report is not None:
            report.unlink(missing_ok=True)
    drawn.replace(out)
    print(f"{args.cell}: {out}")


def command_layout_vm(args):
    folder = Path(args.out or "build/vm")
    layouts = {cell: output.clear(folder / f"{cell}.gds") for cell in VM_LAYOUT_CELLS}
    layout_path = output.clear(folder / "layout.json")
    record = sizing.read(args.sizing)
    drawn = folder / "layout.partial"
    shutil.rmtree(drawn, ignore_errors=True)
    try:
        status = run_klayout(LAYOUT_FOLDER / "layout_vm.py",
                             {"sizing": args.sizing, "out": drawn, **script_settings("vm")},
                             record["design"]["kit"])
        missing = [cell for cell in VM_LAYOUT_CELLS if not (drawn / f"{cell}.gds").is_file()]
        if status != 0 or missing or not (drawn / "cells.json").is_file():
            raise HerdsError(f"layout of the VM failed (klayout exit {status})")
        reports = json.loads((drawn / "cells.json").read_text())
        unit = reports["vm_unit"]
        layout_record = {
            "written_by": "herds layout vm",
            "sizing": str(args.sizing),
            "site": unit["site"],
            "cells": {"vm_slice": unit["slice"], "vm_rotator": unit["rotator"], **reports},
        }
        prediction = floorplan.predict(layout_record, record)
        figure, limit = floorplan.area_limit(LIMITS)
        layout_record["prediction"] = {"figure": figure, "limit_um2": limit, **prediction}

        # the floor plan's properties and the buses, judged on what was drawn before anything is kept
        kit = record["design"]["kit"]
        facts = layout_check.read_facts(drawn / "vm.gds", klayout_path(kit))
        judged = layout_check.check(facts, layout_record, int(record["design"]["segments"]))
        layout_record["check"] = judged
        layout_record["vg_bus_ohm"] = buses.farthest(reports["vm"]["vg_buses"], buses.worst_case(kit))
        print_check(judged, layout_record["vg_bus_ohm"])
        if judged["failures"]:
            raise HerdsError("layout check failed: " + "; ".join(judged["failures"]))
        for cell, path in layouts.items():
            (drawn / f"{cell}.gds").replace(path)
    finally:
        shutil.rmtree(drawn, ignore_errors=True)
    output.write_text(layout_path, json.dumps(layout_record, indent=1) + "\n")
    print_layout(layout_record)
    print(f"layouts: {', '.join(str(path) for path in layouts.values())}")
    print(f"layout record: {layout_path}")


def print_check(judged, bus_ohm):
    print(f"layout check: {judged['units']} units in {judged['sites']} sites")
    for name, offset in judged["centroids"].items():
        print(f"  segment {name:<24} {offset['sites']:2d} sites, centroid {offset['dx_um']:+.4f}, "
              f"{offset['dy_um']:+.4f} um from the centre")
    print(f"  units without a neighbour on a side: {len(judged['missing_neighbours'])}; closed guard rings round "
          f"all sites: {judged['closed_rings']}")
    for net, entry in bus_ohm.items():
        unit = entry["unit"]
        print(f"  {net:<6} {entry['ohm']:.3f} ohm from its farthest unit (site row {unit['row']}, column "
              f"{unit['column']}) to its pin at the kit's worst-case sheet resistances, against "
              f"{buses.LIMIT_OHM} ohm")


def print_layout(layout_record):
    site = layout_record["site"]
    cells = layout_record["cells"]
    print(f"site {site['width_um']:.3f} x {site['height_um']:.3f} um")
    for cell in ("vm_unit", "vm_dummy", "vm_decoder", "vm_tile", "vm_lo_driver", "vm"):
        entry = cells[cell]
        width = entry.get("width_um", entry.get("site", {}).get("width_um"))
        height = entry.get("height_um", entry.get("site", {}).get("height_um"))
        print(f"{cell:<11} {width:8.3f} x {height:7.3f} um")
    p = layout_record["prediction"]
    print(f"{p['figure']}  predicted {p['area_um2']:,.0f} um2 against the area row's {p['limit_um2']:,.0f} um2: "
          f"{p['sites']} sites of {p['site_um2']:.1f} um2 in a guard ring of {p['ring_um'][0]:.1f} x "
          f"{p['ring_um'][1]:.1f} um, a decoder column of {p['decoder_column_um']:.1f} um, LO drivers in a row of "
          f"{p['driver_row_um']:.1f} um and buses, {p['outline_um'][0]:.1f} x {p['outline_um'][1]:.1f} um")
    vm = cells["vm"]
    print(f"{p['figure']}  drawn {vm['width_um'] * vm['height_um']:,.0f} um2, the outline of the vm cell")


def command_size_vm(args):
    out = Path(args.out)
    record_path = output.clear(out / "sizing.json")
    netlists = {cell: output.clear(out / f"{cell}.spice") for cell in NETLISTS}
    spec = load_vm_spec(args.spec, slices=args.slices, lo_hz=args.lo)
    klayout_path(spec.kit)
    tables = sizing.load_tables(args.tables)
    if args.sweep:
        from herds.vm import sweep

        sweep.command(args, spec, tables, resistor.rppd(spec.kit))
        return
    devices, predictions, bench = sizing.size_with_driver_bench(spec, tables, resistor.rppd(spec.kit), out / "driver",
                                                                args.wire)
    overrides = {key: value for key, value in (("slices", args.slices), ("lo_hz", args.lo)) if value is not None}
    record = sizing.record(spec, devices, predictions, tables, overrides, None, bench)
    texts, record["generator"] = netlist_texts(record)

    # netlists first and the sizing last, so a failed run leaves no sizing
    for cell, path in netlists.items():
        output.write_text(path, texts[cell])
    sizing.write(record_path, record)
    sizing.print_table(record)
    print(f"netlist path: {record['generator']['path']} ({record['generator']['reason']})")
    print(f"netlists: {', '.join(str(path) for path in netlists.values())}")
    print(f"sizing: {record_path}")


def generated_decks(record):
    design = record["design"]
    segments, vcm = design["segments"], design["vcm_v"]
    return {**weights.decks(segments, vcm), "twotone.sp": twotone.deck(segments, design["lo_hz"], vcm)}


def command_benches(args):
    out = Path(args.out)
    written = {name: output.clear(out / name) for name in BENCH_DECKS}
    record = sizing.read(args.sizing)
    for name, text in generated_decks(record).items():
        output.write_text(written[name], text)
        print(f"{name}: {written[name]}")


def command_reference_weights(args):
    from herds.vm import reference

    reference.command(args)


def command_reference_iip3(args):
    from herds.vm import reference

    reference.iip3_command(args)


def command_reference_driver(args):
    from herds.vm import reference

    reference.driver_command(args)


def command_reference_model(args):
    from herds.vm import model

    model.characterise(args)


def command_model(args):
    from herds.vm import model

    model.write_command(args)


def command_model_compare(args):
    from herds.vm import model

    return model.compare_command(args)


def command_reference_rc_weights(args):
    from herds.vm import reference

    reference.rc_weights_command(args)


def command_reference_flash(args):
    from herds.flash import reference

    reference.command(args)


def command_symbol(args):
    from herds.vm import symbol

    out = output.clear(args.out)
    text, _ = symbol.symbol(args.readme, args.netlist)
    output.write_text(out, text)
    print(f"vm symbol: {out}")


def command_lef(args):
    from herds.vm import lef

    out = output.clear(args.out)
    text, facts = lef.generate(args.gds, args.layout, args.readme, args.netlist)
    output.write_text(out, text)
    count = sum(len(boxes) for boxes in facts["obstructions"].values())
    print(f"vm abstract: {len(facts['pins'])} pins, {count} obstruction rectangles on "
          f"{len(facts['obstructions'])} metals, checked against {args.gds}: {out}")


def command_datasheet(args):
    from herds.vm import datasheet

    if args.collect:
        if not args.commit:
            raise HerdsError("--collect needs the --commit of the run")
        written = datasheet.collect(args.collect, args.inputs, args.run_name, args.commit, args.limits, args.config)
        print(f"inputs: {', '.join(str(path) for path in written.values())}")
    sheet, figures = datasheet.write_sheet(args.inputs, args.out, args.figures, args.limits, args.readme)
    print(f"figures: {', '.join(str(path) for path in figures.values())}")
    print(f"datasheet: {sheet}")


def command_signoff(args):
    """signoff run on the block's configuration, its output and exit status passed through unchanged."""
    if shutil.which("signoff") is None:
        raise HerdsError("signoff is not on PATH")
    return subprocess.run(["signoff", "run", f"signoff/{args.block}.toml", *args.options]).returncode


def command_sic(args):
    try:
        slices = int(args.slices)
    except ValueError:
        raise HerdsError(f"--slices must be an integer, not {args.slices!r}") from None
    if str(slices) != args.slices.strip():
        raise HerdsError(f"--slices must be an integer, not {args.slices!r}")
    print(f"worst-case cancellation of {slices} slices, equation (2): {theory.sic_db(slices):.1f} dB")


def command_delay(args):
    rows = [(sic, *theory.group_delay_s(sic, args.bw, args.integrated)) for sic in args.sic]
    kind = "band-integrated, times sqrt(3)" if args.integrated else "at the band edge"
    print(f"tolerable group delay, equation (1), {kind}, BW {args.bw:g} Hz")
    print(f"{'SIC (dB)':>9}  {'arcsine (ns)':>12}  {'small angle (ns)':>16}")
    for sic, exact, small in rows:
        print(f"{sic:9.1f}  {exact * 1e9:12.2g}  {small * 1e9:16.2g}")


def command_iip3(args):
    from herds import switch_iip3

    switch_iip3.command(args)


def command_gmid_build(args):
    from herds import gmid

    gmid.command_build(args)


def command_gmid_pelgrom(args):
    from herds import pelgrom

    pelgrom.command(args)


def parser():
    top = argparse.ArgumentParser(prog="herds")
    commands = top.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size a block from its specification and the device tables")
    blocks = size.add_subparsers(dest="block", required=True)
    vm = blocks.add_parser("vm", help="the VM: sizing.json, its netlists and the prediction table")
    vm.add_argument("--spec", default="specs/vm.toml", help="VM design point (default %(default)s)")
    vm.add_argument("--lo", type=float, metavar="HZ", help="LO frequency, overriding the spec")
    vm.add_argument("--slices", type=int, metavar="N", help="slice count 2^k - 1, overriding the spec")
    vm.add_argument("--tables", default="build/gmid", help="device tables of herds gmid build (default %(default)s)")
    vm.add_argument("--out", default="build/vm", help="folder of sizing.json and the netlists (default %(default)s)")
    vm.add_argument("--wire", metavar="NETLIST",
                    help="extracted VM netlist whose ph_0 to ph_3 give the driver bench its wire, in place of 0.1 pF")
    vm.add_argument("--sweep", action="store_true",
                    help="sweep VCM and the switch share, choose the point and write it into the spec")
    vm.add_argument("--grid", type=int, default=3, metavar="N",
                    help="points a swept axis, N x N in all, 1 to 5 (default %(default)s, about 25 core-minutes)")
    vm.set_defaults(run=command_size_vm)

    flash = blocks.add_parser("flash", help="the flash ADC: sizing.json, its netlist, the offset deck and the prediction table")
    flash.add_argument("--spec", default="specs/flash.toml", help="flash design point (default %(default)s)")
    flash.add_argument("--bits", type=int, metavar="B", help="bit count, overriding the spec")
    flash.add_argument("--fs", type=float, metavar="HZ", help="sample rate, overriding the spec")
    flash.add_argument("--tables", default="build/gmid", help="device tables and Pelgrom fits (default %(default)s)")
    flash.add_argument("--out", default="build/flash", help="folder of sizing.json, the netlist and the deck (default %(default)s)")
    flash.set_defaults(run=command_size_flash)

    netlist = commands.add_parser("netlist", help="write a cell's schematic netlist from a sizing")
    netlist.add_argument("cell", choices=NETLISTS, help="cell to write, with the cells below it")
    netlist.add_argument("--sizing", default="build/vm/sizing.json", help="sizing of herds size vm (default %(default)s)")
    netlist.add_argument("--out", help="netlist file (default build/vm/CELL.spice)")
    netlist.set_defaults(run=command_netlist)

    benches = commands.add_parser("benches", help="write the generated bench decks of the VM")
    benches.add_argument("--sizing", default="build/vm/sizing.json", help="sizing of herds size vm (default %(default)s)")
    benches.add_argument("--out", default="build/benches", help="folder of the decks (default %(default)s)")
    benches.set_defaults(run=command_benches)

    reference = commands.add_parser("reference", help="reference runs outside signoff")
    runs = reference.add_subparsers(dest="reference", required=True)
    transient = runs.add_parser("weights", help="transient weights at tt 27 C against the static ones")
    transient.add_argument("--sizing", default="build/vm/sizing.json", help="sizing of herds size vm (default %(default)s)")
    transient.add_argument("--netlist", default=EXTRACTED_VM, help="VM netlist (default %(default)s)")
    transient.add_argument("--out", default="build/reference", help="folder of the runs and report (default %(default)s)")
    transient.set_defaults(run=command_reference_weights)
    in_band = runs.add_parser("iip3", help="twotone IIP3 at tt 27 C with both tones inside the band, beside delta = f_LO/16")
    in_band.add_argument("--sizing", default="build/vm/sizing.json", help="sizing of herds size vm (default %(default)s)")
    in_band.add_argument("--netlist", default=EXTRACTED_VM, help="VM netlist (default %(default)s)")
    in_band.add_argument("--out", default="build/reference", help="folder of the runs and report (default %(default)s)")
    in_band.set_defaults(run=command_reference_iip3)
    wired = runs.add_parser("driver", help="driver bench at tt 27 C on the extracted wire of each phase, against the "
                                           "twotone bench on the same netlist")
    wired.add_argument("--sizing", default="build/vm/sizing.json", help="sizing of herds size vm (default %(default)s)")
    wired.add_argument("--spec", default="specs/vm.toml", help="VM design point (default %(default)s)")
    wired.add_argument("--netlist", default=EXTRACTED_VM, help="extracted VM netlist (default %(default)s)")
    wired.add_argument("--twotone", default="build/reference/vm_model.json",
                       help="record of herds reference model or herds reference iip3 on the same netlist, whose "
                            "twotone run is compared (default %(default)s)")
    wired.add_argument("--out", default="build/reference", help="folder of the run and report (default %(default)s)")
    wired.set_defaults(run=command_reference_driver)
    resistive = runs.add_parser("rc-weights", help="the weights bench at tt 27 C on the RC extraction of the VM")
    resistive.add_argument("--sizing", default="build/vm/sizing.json", help="sizing of herds size vm (default %(default)s)")
    resistive.add_argument("--netlist", default="build/extracted/rc/vm.spice",
                           help="RC extraction of signoff extract -D parasitics=rc (default %(default)s)")
    resistive.add_argument("--out", default="build/reference", help="folder of the run and report (default %(default)s)")
    resistive.set_defaults(run=command_reference_rc_weights)
    characterised = runs.add_parser("model", help="the weights and twotone benches on the extracted VM and a slice's "
                                                  "conductance against its gate at tt 27 C, for the VM's model")
    characterised.add_argument("--sizing", default="build/vm/sizing.json",
                               help="sizing of herds size vm (default %(default)s)")
    characterised.add_argument("--netlist", default=EXTRACTED_VM,
                               help="extracted VM of signoff extract (default %(default)s)")
    characterised.add_argument("--out", default="build/reference", help="folder of the runs and record (default %(default)s)")
    characterised.set_defaults(run=command_reference_model)
    flash_runs = runs.add_parser("flash", help="the flash's transfer bench beside DC thresholds, the ladder's settling "
                                               "transient and 40 offset samples at tt 27 C")
    flash_runs.add_argument("--sizing", default="build/flash/sizing.json",
                            help="sizing of herds size flash (default %(default)s)")
    flash_runs.add_argument("--netlist", default="cells/flash.spice", help="flash netlist (default %(default)s)")
    flash_runs.add_argument("--out", default="build/reference", help="folder of the runs and report (default %(default)s)")
    flash_runs.set_defaults(run=command_reference_flash)

    layout = commands.add_parser("layout", help="draw a cell's layout in KLayout from a sizing")
    layout.add_argument("cell", choices=["vm", *sorted(LAYOUT_SCRIPTS)],
                        help="cell to draw; vm draws every cell of the VM, writes layout.json and predicts the area")
    layout.add_argument("--sizing", default="build/vm/sizing.json", help="sizing of herds size vm (default %(default)s)")
    layout.add_argument("--out", help="GDS file (default build/vm/CELL.gds), or the folder for vm (default build/vm)")
    layout.set_defaults(run=command_layout)

    drawn = commands.add_parser("symbol", help="write the VM's xschem symbol from the README's port table")
    drawn.add_argument("block", choices=("vm",), help="block whose symbol is written")
    drawn.add_argument("--readme", default="README.md", help="README with the port table (default %(default)s)")
    drawn.add_argument("--netlist", default="cells/vm.spice", help="netlist whose subcircuit orders the pins "
                                                                  "(default %(default)s)")
    drawn.add_argument("--out", default="build/views/vm.sym", help="symbol file (default %(default)s)")
    drawn.set_defaults(run=command_symbol)

    model = commands.add_parser("model", help="the VM's Verilog-A model and its comparison with the extracted VM")
    models = model.add_subparsers(dest="model", required=True)
    written = models.add_parser("vm", help="write the Verilog-A model from the characterisation of herds reference model")
    written.add_argument("--reference", default="doc/reference/vm_model.json",
                         help="characterisation record (default %(default)s)")
    written.add_argument("--netlist", default="cells/vm.spice", help="netlist whose subcircuit orders the pins "
                                                                    "(default %(default)s)")
    written.add_argument("--out", default="build/views/vm.va", help="Verilog-A file (default %(default)s)")
    written.set_defaults(run=command_model)
    compared = models.add_parser("compare", help="compile the model with OpenVAF and hold its static currents at three "
                                                 "codes and its gain to the extracted VM's")
    compared.add_argument("--model", default="views/vm.va", help="Verilog-A model (default %(default)s)")
    compared.add_argument("--reference", default="doc/reference/vm_model.json",
                          help="characterisation record (default %(default)s)")
    compared.add_argument("--out", default="build/views/model", help="folder of the .osdi and the runs "
                                                                     "(default %(default)s)")
    compared.set_defaults(run=command_model_compare)

    abstract = commands.add_parser("lef", help="write the VM's LEF abstract from its GDS and layout.json")
    abstract.add_argument("block", choices=("vm",), help="block whose abstract is written")
    abstract.add_argument("--gds", default="build/vm/vm.gds", help="GDS of herds layout vm (default %(default)s)")
    abstract.add_argument("--layout", default="build/vm/layout.json",
                          help="layout record whose top-cell ports give the pins (default %(default)s)")
    abstract.add_argument("--readme", default="README.md", help="README with the port table (default %(default)s)")
    abstract.add_argument("--netlist", default="cells/vm.spice", help="netlist whose subcircuit orders the pins "
                                                                     "(default %(default)s)")
    abstract.add_argument("--out", default="build/views/vm.lef", help="LEF file (default %(default)s)")
    abstract.set_defaults(run=command_lef)

    sheet = commands.add_parser("datasheet", help="write the VM's datasheet and its figures from one signoff run")
    sheet.add_argument("block", choices=("vm",), help="block whose datasheet is written")
    sheet.add_argument("--inputs", default="doc/signoff/vm",
                       help="folder of the run's tables and extracts (default %(default)s)")
    sheet.add_argument("--collect", metavar="FOLDER",
                       help="a finished signoff run's folder (build/signoff/vm) to copy the inputs from first")
    sheet.add_argument("--run", dest="run_name", metavar="COMMAND", default="signoff run signoff/vm.toml",
                       help="the command that made the collected run (default %(default)s)")
    sheet.add_argument("--commit", help="the commit that the collected run ran on")
    sheet.add_argument("--config", default="signoff/vm.toml", help="signoff configuration of the run (default %(default)s)")
    sheet.add_argument("--limits", default="signoff/vm.limits.toml", help="the specification (default %(default)s)")
    sheet.add_argument("--readme", default="README.md", help="README with the port table (default %(default)s)")
    sheet.add_argument("--out", default="doc/vm_datasheet.rst", help="datasheet file (default %(default)s)")
    sheet.add_argument("--figures", default="doc/figures", help="folder of the figures (default %(default)s)")
    sheet.set_defaults(run=command_datasheet)

    signoff = commands.add_parser("signoff", help="sign a block off: signoff run on its configuration")
    signoff.add_argument("block", choices=("vm", "flash"), help="block whose signoff/BLOCK.toml is run")
    signoff.add_argument("options", nargs=argparse.REMAINDER, help="further options of signoff run, such as --only")
    signoff.set_defaults(run=command_signoff)

    sic = commands.add_parser("sic", help="worst-case cancellation of an n-slice VM, equation (2)")
    sic.add_argument("--slices", required=True, help="slice count n, an integer of at least 1")
    sic.set_defaults(run=command_sic)

    delay = commands.add_parser("delay", help="tolerable group delay of the antenna interface, equation (1)")
    delay.add_argument("--sic", type=float, nargs="+", required=True, metavar="DB",
                       help="cancellation in dB, above 0, one or more values")
    delay.add_argument("--bw", type=float, required=True, metavar="HZ", help="signal bandwidth in Hz")
    delay.add_argument("--integrated", action="store_true",
                       help="band-integrated cancellation, sqrt(3) times the band-edge delay")
    delay.set_defaults(run=command_delay)

    iip3 = commands.add_parser("iip3", help="switch IIP3: square-law model beside one-switch ngspice runs")
    iip3.add_argument("--rs", type=float, required=True, metavar="OHM", help="source resistance")
    iip3.add_argument("--rtotal", type=float, required=True, metavar="OHM", help="Rm + Rsw")
    iip3.add_argument("--vod", type=float, required=True, metavar="V", help="switch gate overdrive above VCM + Vth")
    iip3.add_argument("--sweep-rsw", action="store_true", help="sweep Rsw from 5 to 45 Ohm below --rtotal")
    iip3.add_argument("--rsw", type=float, metavar="OHM", help="one switch resistance instead of a sweep")
    iip3.add_argument("--spec", default="specs/vm.toml", help="VM specification for kit and VCM (default %(default)s)")
    iip3.add_argument("--corner", default="tt", choices=PROCESSES, help="process corner (default %(default)s)")
    iip3.add_argument("--temp", type=float, default=27.0, help="temperature in C (default %(default)s)")
    iip3.add_argument("--out", default="build/iip3", help="folder of the ngspice runs (default %(default)s)")
    iip3.set_defaults(run=command_iip3)

    gmid = commands.add_parser("gmid", help="device tables from the kit's models")
    tables = gmid.add_subparsers(dest="tables", required=True)
    build = tables.add_parser("build", help="gm/ID, ft, cgg and switch tables, one ngspice model load a corner")
    build.add_argument("--corners", nargs="+", default=["tt", "ff", "ss"],
                       help="corners of the locked limits to build (default tt ff ss)")
    build.add_argument("--limits", default="signoff/vm.limits.toml",
                       help="limits file that gives each corner its passive models (default %(default)s)")
    build.add_argument("--out", default="build/gmid", help="table folder (default %(default)s)")
    build.set_defaults(run=command_gmid_build)
    fits = tables.add_parser("pelgrom", help="Pelgrom fits from the kit's mismatch models")
    fits.add_argument("--out", default="build/gmid", help="folder of pelgrom.json and the runs (default %(default)s)")
    fits.set_defaults(run=command_gmid_pelgrom)
    return top


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        status = args.run(args)
    except (HerdsError, OSError) as error:
        print(f"herds: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("herds: interrupted", file=sys.stderr)
        return 130
    return status or 0
