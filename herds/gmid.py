import json
import math
import os
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from herds import output, spice
from herds.errors import HerdsError
from herds.spec import read_toml

KIT = "ihp-sg13g2"
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
WIDTH_UM = 5.0
L_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0)
VGS = (0.0, 1.2, 0.025)
VDS = (0.0, 1.2, 0.05)
VSB = (0.0, 0.2, 0.4, 0.6)
TEMPS = (-40.0, 27.0, 85.0)
VDD = 1.2

# switch sweep, nmos values; the pmos mirrors them about the supply
GATE = (0.6, 1.2, 0.025)
CHANNEL = (0.0, 0.6, 0.05)
SWITCH_WIDTHS_UM = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)

# switches stay short, and every switch device is evaluated at every point of the table sweeps
SWITCH_L_UM = (0.13, 0.18, 0.25)

# tool-accuracy points of the mixer and rotator switches
RON_CHECK_WIDTHS_UM = (1.9, 14.0)
RON_CHECK_L_UM = 0.13
RON_CHECK_GATE = 1.2
# the design's VCM, where the mixer and rotator switches work
RON_CHECK_CHANNEL = 0.15
RON_TOLERANCE = 0.10

PARAMETERS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "cdd", "css", "cjd", "cjs")
QUANTITIES = ("id_w", "gm_w", "gds_w", "cgg_w", "vth", "gm_id", "gm_gds", "ft", "cdd_w", "css_w", "cgdol_w")


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


def corners_from_limits(path):
    """Passive corners of each process corner, as the locked limits name them."""
    data = read_toml(path)
    found = {}
    for entry in data.get("corner", []):
        process = entry.get("process")
        if process in found:
            continue
        found[process] = spice.Corner(process=process, temp=27.0,
                                      res=entry.get("res", "typ"), cap=entry.get("cap", "typ"))
    if not found:
        raise HerdsError(f"{path}: no [[corner]] entries")
    return found


def _instance(device, index):
    prefix = "n" if device == "nmos" else "p"
    return f"x{prefix}{index}"


def _switch(device, index, w_index):
    return f"xs{_instance(device, index)}w{w_index}"


def _probe(device, instance, parameter):
    return f"@n.{instance}.n{DEVICES[device]}[{parameter}]"


def build_deck(corner, kit="ihp-sg13g2"):
    """One deck for a whole corner: every temperature, body bias and sweep from one model load."""
    lines = [f"* gm/id tables, {corner.process}", *spice.model_lines(corner, kit)]

    # table devices share gate, drain and bulk sources, the pmos through inverting copies
    lines += ["vgs g 0 0", "vds d 0 0", "vbs b 0 0",
              "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]
    for index, length in enumerate(L_UM):
        lines.append(f"{_instance('nmos', index)} d g 0 b sg13_lv_nmos w={WIDTH_UM:g}u l={length:g}u ng=1 m=1")
        lines.append(f"{_instance('pmos', index)} dp gp 0 bp sg13_lv_pmos w={WIDTH_UM:g}u l={length:g}u ng=1 m=1")

    # switch devices: drain and source both on the channel level
    lines += ["vgate sg 0 0", "vchannel sc 0 0", f"vbulk sbp 0 {VDD:g}",
              f"egatep sgp 0 vol='{VDD:g} - v(sg)'", f"echannelp scp 0 vol='{VDD:g} - v(sc)'"]
    for index, length in enumerate(SWITCH_L_UM):
        for w_index, width in enumerate(SWITCH_WIDTHS_UM):
            lines.append(f"{_switch('nmos', index, w_index)} sc sg sc 0 sg13_lv_nmos "
                         f"w={width:g}u l={length:g}u ng=1 m=1")
            lines.append(f"{_switch('pmos', index, w_index)} scp sgp scp sbp sg13_lv_pmos "
                         f"w={width:g}u l={length:g}u ng=1 m=1")

    # direct operating points for the accuracy check
    lines += [f"vcheckgate cg 0 {RON_CHECK_GATE:g}", f"vcheckchannel cc 0 {RON_CHECK_CHANNEL:g}"]
    for index, width in enumerate(RON_CHECK_WIDTHS_UM):
        lines.append(f"xcheck{index} cc cg cc 0 sg13_lv_nmos w={width:g}u l={RON_CHECK_L_UM:g}u ng=1 m=1")

    table_probes = [_probe(device, _instance(device, index), parameter)
                    for device in DEVICES for index in range(len(L_UM)) for parameter in PARAMETERS]
    switch_probes = [_probe(device, _switch(device, index, w_index), "gds") for device in DEVICES
                     for index in range(len(SWITCH_L_UM)) for w_index in range(len(SWITCH_WIDTHS_UM))]
    check_probes = [f"@n.xcheck{index}.nsg13_lv_nmos[gds]" for index in range(len(RON_CHECK_WIDTHS_UM))]

    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(table_probes + switch_probes + check_probes)]
    for temp in TEMPS:
        tag = _temp_tag(temp)
        lines.append(f"option temp={temp:g}")
        for vsb in VSB:
            lines.append(f"alter vbs dc={-vsb:g}")
            lines.append(f"dc vgs {VGS[0]:g} {VGS[1]:g} {VGS[2]:g} vds {VDS[0]:g} {VDS[1]:g} {VDS[2]:g}")
            lines.append(f"wrdata table_{tag}_{_bias_tag(vsb)}.txt " + " ".join(table_probes))
        lines.append(f"dc vgate {GATE[0]:g} {GATE[1]:g} {GATE[2]:g} vchannel {CHANNEL[0]:g} {CHANNEL[1]:g} {CHANNEL[2]:g}")
        lines.append(f"wrdata switch_{tag}.txt " + " ".join(switch_probes))
        lines.append("op")
        for index in range(len(RON_CHECK_WIDTHS_UM)):
            lines.append(f"let ron_{tag}_{index} = 1 / @n.xcheck{index}.nsg13_lv_nmos[gds]")
            lines.append(f"print ron_{tag}_{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _temp_tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def _bias_tag(vsb):
    return f"vsb{int(round(vsb * 1000))}"


def _reshape(column, inner, outer):
    expected = len(inner) * len(outer)
    if column.size != expected:
        raise HerdsError(f"a sweep returned {column.size} points instead of {expected}")
    return column.reshape(len(outer), len(inner)).T


def run_corner(corner, folder, kit="ihp-sg13g2"):
    folder = Path(folder)
    figures = spice.run(build_deck(corner, kit), folder,
                        expect=[f"ron_{_temp_tag(t)}_{i}" for t in TEMPS for i in range(len(RON_CHECK_WIDTHS_UM))],
                        kit=kit)
    vgs, vds, vsb = axis(*VGS), axis(*VDS), np.array(VSB)
    gate, channel = axis(*GATE), axis(*CHANNEL)
    data = {"l_um": np.array(L_UM), "vgs": vgs, "vds": vds, "vsb": vsb, "temp_c": np.array(TEMPS),
            "width_um": np.array(WIDTH_UM)}
    shape = (len(TEMPS), len(L_UM), len(vsb), len(vgs), len(vds))
    raw = {(device, parameter): np.empty(shape) for device in DEVICES for parameter in PARAMETERS}
    for t_index, temp in enumerate(TEMPS):
        for b_index, bias in enumerate(VSB):
            columns = [_probe(device, _instance(device, index), parameter)
                       for device in DEVICES for index in range(len(L_UM)) for parameter in PARAMETERS]
            table = spice.read_table(folder / f"table_{_temp_tag(temp)}_{_bias_tag(bias)}.txt", columns)
            for device in DEVICES:
                for l_index in range(len(L_UM)):
                    for parameter in PARAMETERS:
                        column = table[_probe(device, _instance(device, l_index), parameter)]
                        raw[device, parameter][t_index, l_index, b_index] = _reshape(column, vgs, vds)

    for device in DEVICES:
        ids = np.abs(raw[device, "ids"])
        gm = np.abs(raw[device, "gm"])
        gds = np.abs(raw[device, "gds"])
        cgg = raw[device, "cgg"] + raw[device, "cgsol"] + raw[device, "cgdol"]
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = np.where(ids > 1e-15, gm / ids, np.nan)
        data[f"{device}_id_w"] = ids / WIDTH_UM
        data[f"{device}_gm_w"] = gm / WIDTH_UM
        data[f"{device}_gds_w"] = gds / WIDTH_UM
        data[f"{device}_cgg_w"] = cgg / WIDTH_UM
        data[f"{device}_vth"] = np.abs(raw[device, "vth"])
        data[f"{device}_gm_id"] = gm_id
        data[f"{device}_gm_gds"] = gm / gds
        data[f"{device}_ft"] = gm / (2 * math.pi * cgg)

        # drain and source: intrinsic, overlap and junction, the junctions of a single finger at the table's width
        data[f"{device}_cdd_w"] = (raw[device, "cdd"] + raw[device, "cgdol"] + raw[device, "cjd"]) / WIDTH_UM
        data[f"{device}_css_w"] = (raw[device, "css"] + raw[device, "cgsol"] + raw[device, "cjs"]) / WIDTH_UM
        data[f"{device}_cgdol_w"] = raw[device, "cgdol"] / WIDTH_UM

    # switch on-resistance times width, indexed [temp, l, width, channel, gate]
    data["switch_width_um"] = np.array(SWITCH_WIDTHS_UM)
    data["switch_l_um"] = np.array(SWITCH_L_UM)
    data["nmos_gate"], data["nmos_channel"] = gate, channel
    data["pmos_gate"], data["pmos_channel"] = np.round(VDD - gate[::-1], 9), np.round(VDD - channel[::-1], 9)
    for device in DEVICES:
        ron = np.empty((len(TEMPS), len(SWITCH_L_UM), len(SWITCH_WIDTHS_UM), len(channel), len(gate)))
        for t_index, temp in enumerate(TEMPS):
            columns = {(l_index, w_index): _probe(device, _switch(device, l_index, w_index), "gds")
                       for l_index in range(len(SWITCH_L_UM)) for w_index in range(len(SWITCH_WIDTHS_UM))}
            table = spice.read_table(folder / f"switch_{_temp_tag(temp)}.txt", list(columns.values()))
            for (l_index, w_index), column in columns.items():
                gds = _reshape(table[column], gate, channel).T
                if np.any(gds <= 0):
                    raise HerdsError(f"{device} switch shows a conductance of zero or less in {folder}")
                ron[t_index, l_index, w_index] = SWITCH_WIDTHS_UM[w_index] / gds
        if device == "pmos":
            ron = ron[..., ::-1, ::-1]
        data[f"{device}_ron_w"] = ron

    direct = {(temp, width): figures[f"ron_{_temp_tag(temp)}_{index}"]
              for temp in TEMPS for index, width in enumerate(RON_CHECK_WIDTHS_UM)}
    return data, direct


def write_tables(path, corner, data, kit, version):
    meta = {"corner": corner.process, "res": corner.res, "cap": corner.cap, "kit": kit,
            "ngspice": version, "model_lines": spice.model_lines(corner, kit)}
    with open(path, "wb") as handle:
        np.savez_compressed(handle, meta=np.array(json.dumps(meta)), **data)


@dataclass
class Tables:
    path: Path
    meta: dict
    arrays: dict

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise HerdsError(f"{path}: no such table; run herds gmid build")
        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise HerdsError(f"{path}: not a readable table ({error})") from None
        needed = ["meta", "l_um", "vgs", "vds", "vsb", "temp_c", "switch_width_um", "switch_l_um"]
        needed += [f"{device}_{quantity}" for device in DEVICES for quantity in QUANTITIES]
        needed += [f"{device}_{name}" for device in DEVICES for name in ("ron_w", "gate", "channel")]
        missing = [name for name in needed if name not in arrays]
        if missing:
            raise HerdsError(f"{path}: table lacks {', '.join(missing)}")
        shape = tuple(len(arrays[name]) for name in ("temp_c", "l_um", "vsb", "vgs", "vds"))
        for device in DEVICES:
            for quantity in QUANTITIES:
                if arrays[f"{device}_{quantity}"].shape != shape:
                    raise HerdsError(f"{path}: {device}_{quantity} has shape "
                                     f"{arrays[f'{device}_{quantity}'].shape}, not {shape}")
            switch = (shape[0], len(arrays["switch_l_um"]), len(arrays["switch_width_um"]), len(arrays[f"{device}_channel"]),
                      len(arrays[f"{device}_gate"]))
            if arrays[f"{device}_ron_w"].shape != switch:
                raise HerdsError(f"{path}: {device}_ron_w has shape {arrays[f'{device}_ron_w'].shape}, not {switch}")
        return cls(path, json.loads(str(arrays["meta"])), arrays)

    def value(self, device, quantity, l_um, vgs, vds, vsb=0.0, temp=27.0):
        if device not in DEVICES or quantity not in QUANTITIES:
            raise HerdsError(f"no table of {quantity!r} for {device!r}")
        names = ("temp", "L", "VSB", "VGS", "VDS")
        axes = [self.arrays[name] for name in ("temp_c", "l_um", "vsb", "vgs", "vds")]
        result = interpolate(axes, self.arrays[f"{device}_{quantity}"], (temp, l_um, vsb, vgs, vds), names)
        if not math.isfinite(result):
            raise HerdsError(f"{quantity} of {device} is not defined at L {l_um:g} um, VGS {vgs:g} V, "
                             f"VDS {vds:g} V, VSB {vsb:g} V ({self.path})")
        return result

    def ron_w(self, device, w_um, l_um, gate, channel, temp=27.0):
        """On-resistance times width at Vds = 0, interpolated in log width between the table's widths."""
        if device not in DEVICES:
            raise HerdsError(f"no switch table for {device!r}")
        widths = self.arrays["switch_width_um"]
        if not (isinstance(w_um, (int, float)) and math.isfinite(w_um) and widths[0] <= w_um <= widths[-1]):
            raise HerdsError(f"W = {w_um!r} um lies outside the table's range {widths[0]:g} to {widths[-1]:g} um")
        axes = [self.arrays["temp_c"], self.arrays["switch_l_um"], np.log(widths), self.arrays[f"{device}_channel"],
                self.arrays[f"{device}_gate"]]
        return interpolate(axes, self.arrays[f"{device}_ron_w"], (temp, l_um, math.log(w_um), channel, gate),
                           ("temp", "L", "log W", "channel", "gate"))

    def ron(self, device, w_um, l_um, gate, channel, temp=27.0):
        return self.ron_w(device, w_um, l_um, gate, channel, temp) / w_um


def interpolate(axes, values, point, names):
    """Multilinear interpolation on a rectangular grid, refusing any point outside it."""
    weights = []
    for grid, coordinate, name in zip(axes, point, names):
        low, high = float(grid[0]), float(grid[-1])
        span = 1e-9 * max(1.0, abs(high - low))
        if not math.isfinite(coordinate) or coordinate < low - span or coordinate > high + span:
            raise HerdsError(f"{name} = {coordinate:g} lies outside the table's range {low:g} to {high:g}")
        coordinate = min(max(coordinate, low), high)
        if len(grid) == 1:
            weights.append(((0, 1.0),))
            continue
        upper = int(np.searchsorted(grid, coordinate, side="right"))
        upper = min(max(upper, 1), len(grid) - 1)
        lower = upper - 1
        fraction = (coordinate - grid[lower]) / (grid[upper] - grid[lower])
        weights.append(((lower, 1 - fraction), (upper, fraction)))
    total = 0.0
    for combination in np.ndindex(*[len(entry) for entry in weights]):
        index = tuple(weights[dimension][choice][0] for dimension, choice in enumerate(combination))
        weight = math.prod(weights[dimension][choice][1] for dimension, choice in enumerate(combination))
        if weight == 0:
            continue
        total += weight * float(values[index])
    return total


def write_plots(tables, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    arrays = tables.arrays
    temp = list(arrays["temp_c"]).index(27.0)
    vds = int(np.argmin(np.abs(arrays["vds"] - 0.6)))
    lengths = [index for index, length in enumerate(arrays["l_um"]) if length in (0.13, 0.35, 1.0, 2.0)]
    written = []
    for device in DEVICES:
        figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.2))
        for index in lengths:
            current = arrays[f"{device}_id_w"][temp, index, 0, :, vds]
            keep = current > 1e-12
            left.semilogx(current[keep] * 1e6, arrays[f"{device}_gm_id"][temp, index, 0, keep, vds],
                          label=f"L {arrays['l_um'][index]:g} um")
            right.semilogy(arrays[f"{device}_gm_id"][temp, index, 0, keep, vds],
                           arrays[f"{device}_ft"][temp, index, 0, keep, vds] / 1e9)
        left.set_xlabel("ID/W (uA/um)")
        left.set_ylabel("gm/ID (1/V)")
        right.set_xlabel("gm/ID (1/V)")
        right.set_ylabel("ft (GHz)")
        left.legend()
        figure.suptitle(f"{DEVICES[device]}, {tables.meta['corner']}, 27 C, |VDS| 0.6 V, VSB 0")
        for axes in (left, right):
            axes.grid(True, which="both", alpha=0.3)
        path = Path(out) / f"{tables.meta['corner']}_{device}_gmid.png"
        figure.tight_layout()
        figure.savefig(path, dpi=90)
        plt.close(figure)
        written.append(path)

    figure, axes = plt.subplots(figsize=(6, 4.2))
    width = list(arrays["switch_width_um"]).index(2.0)
    for gate_v in (0.9, 1.0, 1.1, 1.2):
        gate = int(np.argmin(np.abs(arrays["nmos_gate"] - gate_v)))
        axes.semilogy(arrays["nmos_channel"], arrays["nmos_ron_w"][temp, 0, width, :, gate], label=f"gate {gate_v:g} V")
    axes.set_xlabel("channel level (V)")
    axes.set_ylabel("ron x W (Ohm um)")
    axes.set_title(f"sg13_lv_nmos switch, L 0.13 um, W 2 um, {tables.meta['corner']}, 27 C")
    axes.grid(True, alpha=0.3)
    axes.legend()
    path = Path(out) / f"{tables.meta['corner']}_nmos_ron.png"
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    written.append(path)
    return written


def accuracy_rows(tables_by_corner, direct_by_corner):
    """Predicted against direct switch on-resistance, with the relative error of each."""
    rows = []
    for name, tables in tables_by_corner.items():
        for (temp, width), measured in sorted(direct_by_corner[name].items()):
            predicted = tables.ron("nmos", width, RON_CHECK_L_UM, RON_CHECK_GATE, RON_CHECK_CHANNEL, temp)
            rows.append({"corner": name, "temp_c": temp, "w_um": width, "predicted_ohm": predicted,
                         "simulated_ohm": measured, "error": predicted / measured - 1})
    return rows


def worst_accuracy(rows):
    if not rows:
        raise HerdsError("no accuracy rows to judge")
    return max(rows, key=lambda row: abs(row["error"]))


def accuracy_misses(rows, tolerance=RON_TOLERANCE):
    if not rows:
        raise HerdsError("no accuracy rows to judge")
    return [row for row in rows if not abs(row["error"]) <= tolerance]


def command_build(args):
    limits = corners_from_limits(args.limits)
    unknown = [name for name in args.corners if name not in limits]
    if unknown:
        raise HerdsError(f"corners {unknown} are not in {args.limits}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # tables are written under another name and renamed together at the end, the report last,
    # so an interrupted build leaves nothing that reads as a finished set
    report_path = output.clear(out / "accuracy_ron.json")
    finished = {name: output.clear(out / f"{name}.npz") for name in args.corners}
    tables, direct = {}, {}
    version = spice.version()
    start = os.times()
    started = time.monotonic()
    for name in args.corners:
        corner = limits[name]
        data, direct[name] = run_corner(corner, out / f"run_{name}", KIT)
        write_tables(output.partial(finished[name]), corner, data, KIT, version)
        tables[name] = Tables.load(output.partial(finished[name]))
        plots = write_plots(tables[name], out)
        print(f"{name}: {finished[name]} (res {corner.res}, cap {corner.cap}), {len(plots)} plots")
    spent = os.times()
    cpu = spent.children_user + spent.children_system - start.children_user - start.children_system
    rows = accuracy_rows(tables, direct)
    report = {"rows": rows, "tolerance": RON_TOLERANCE, "gate_v": RON_CHECK_GATE,
              "channel_v": RON_CHECK_CHANNEL, "l_um": RON_CHECK_L_UM}
    for name, path in finished.items():
        output.partial(path).replace(path)
        tables[name].path = path
    output.write_text(report_path, json.dumps(report, indent=1) + "\n")
    print_accuracy(rows)
    worst = worst_accuracy(rows)
    misses = accuracy_misses(rows)
    print(f"worst: {worst['error']:+.1%} at {worst['corner']} {worst['temp_c']:g} C, W {worst['w_um']:g} um; "
          f"{len(misses)} of {len(rows)} beyond {RON_TOLERANCE:.0%}")
    print(f"ngspice cpu time: {cpu:.1f} s for {len(args.corners)} corners, wall {time.monotonic() - started:.1f} s")


def print_accuracy(rows):
    print(f"switch ron, sg13_lv_nmos L {RON_CHECK_L_UM:g} um, gate {RON_CHECK_GATE:g} V, "
          f"channel {RON_CHECK_CHANNEL:g} V: table against direct operating point, tolerance {RON_TOLERANCE:.0%}")
    print(f"{'corner':>6} {'temp':>5} {'W um':>5} {'table':>8} {'ngspice':>8} {'error':>7}")
    for row in rows:
        mark = "" if abs(row["error"]) <= RON_TOLERANCE else "  miss"
        print(f"{row['corner']:>6} {row['temp_c']:5.0f} {row['w_um']:5.1f} {row['predicted_ohm']:8.1f} "
              f"{row['simulated_ohm']:8.1f} {row['error']:7.1%}{mark}")
