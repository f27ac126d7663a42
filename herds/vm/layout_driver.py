# Run in KLayout's interpreter:
#   klayout -zz -r herds/vm/layout_driver.py -rd sizing=build/vm/sizing.json -rd out=build/vm/vm_lo_driver.gds
#       -rd report=build/vm/vm_lo_driver.json
# with KLAYOUT_PATH set to the kit's klayout folder.

import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from layout_common import (ACTIV, BOUNDARY, CONT, CONT_SIZE, GATPOLY, METAL1, METAL1_VIA_SIDE, METAL2,  # noqa: E402
                           METAL3, METAL4, NWELL, POLY_PAD, PSD, VIA1, VIA2, VIA3, VIA_ENDCAP, VIA_SIZE, VIA_SPACE,
                           WIDE_METAL1_SPACE, Canvas, device_size, fail, grid_up, mos_parameters, new_layout, pcell,
                           read_devices, setting, shapes_of, snap, via_grid, write, write_report)

RAIL_LOW = 0.15
RAIL_HEIGHT = 0.80
TIE_WIDTH = 0.80
TIE_PSD = 0.03
PSD_TO_GATE = 0.30
WELL_OVER = 0.31
PSD_TO_TIE = 0.40
P_PSD = 0.30
PSD_OVER = 0.18
EDGE = 0.30
DEVICE_GAP = 0.60
OUTPUT_GAP = 0.35
STAGE_GAP = 0.65
BAR_OFFSET = 0.35
CHANNEL = 1.60
PAD = 0.26
BUS_WIDTH = 0.20
WIDE_BUS = 0.50
OUT_LEVEL = 0.60
MID_LEVEL = 1.20
STUB_WIDTH = 0.20
PAD_REACH = 0.30
CLOCK_BAR = 0.15
PREVIOUS_BAR = 0.65
CLOCK_END = 0.50
PREVIOUS_END = 1.50
GATES = ("inverter", "nand2", "nor2")


def stage_size(entry, name, path):
    try:
        return {"n": device_size(entry, "n", path), "p": device_size(entry, "p", path)}
    except TypeError as error:
        fail(f"{path}: {name} is not a pair of device sizes ({error!r})")


def read_sizes(path):
    chain = read_devices(path, "lo_driver")["lo_driver"]
    try:
        former = chain["former"]
        sizes = {"former": former, "gate": stage_size(chain["gate"], "gate", path),
                 "clock": [stage_size(item, "clock", path) for item in chain["clock"]],
                 "pulse": stage_size(chain["pulse"], "pulse", path),
                 "buffers": [stage_size(item, "buffers", path) for item in chain["buffers"]]}
    except (KeyError, TypeError) as error:
        fail(f"{path}: not an LO driver sizing ({error!r})")
    if former not in ("nand2", "nor2") or not sizes["clock"]:
        fail(f"{path}: an LO driver with a {former!r} former and {len(sizes['clock'])} clock inverters")
    return sizes


def chain_of(sizes):
    """The gates in signal order with the schematic's node names: kind, name, inputs, output, sizes."""
    chain = [("nand2", "gate", ("lo", "en"), "lo_b", sizes["gate"])]
    node = "lo_b"
    for index, stage in enumerate(sizes["clock"]):
        output = "clock" if index == len(sizes["clock"]) - 1 else f"clock_{index}"
        chain.append(("inverter", f"clock{index}", (node,), output, stage))
        node = output
    output = "pulse" if sizes["buffers"] else "ph"
    inputs = ("clock", "clock_prev") if sizes["former"] == "nand2" else ("clock_prev", "clock")
    chain.append((sizes["former"], "pulse", inputs, output, sizes["pulse"]))
    node = output
    for index, stage in enumerate(sizes["buffers"]):
        output = "ph" if index == len(sizes["buffers"]) - 1 else f"stage_{index}"
        chain.append(("inverter", f"stage{index}", (node,), output, stage))
        node = output
    return chain


def networks(kind, name, inputs, output):
    """Each row's devices from left to right: input, drain net, source net."""
    mid = f"{name}_mid"
    if kind == "inverter":
        return {"n": [(inputs[0], output, "vss")], "p": [(inputs[0], output, "vdd_lo")]}
    first, second = inputs
    if kind == "nand2":
        return {"n": [(first, output, mid), (second, mid, "vss")],
                "p": [(first, output, "vdd_lo"), (second, output, "vdd_lo")]}
    return {"n": [(first, output, "vss"), (second, output, "vss")],
            "p": [(first, mid, "vdd_lo"), (second, output, mid)]}


def geometry(layout, cell):
    active = max(shapes_of(layout, cell, ACTIV), key=lambda box: box.area())
    columns = sorted({round((box.left + box.right) / 2, 4) for box in shapes_of(layout, cell, METAL1)})
    fingers = sorted({(round(box.left, 4), round(box.right, 4)) for box in shapes_of(layout, cell, GATPOLY)})
    return {"active": active, "columns": columns, "fingers": fingers}


def via_pad(canvas, x, y):
    """Via1 on a contact column, whose 0.16 um of Metal1 is narrower than the via."""
    half = VIA_SIZE / 2 + METAL1_VIA_SIDE
    canvas.box(METAL1, x - half, y - VIA_SIZE / 2 - VIA_ENDCAP, x + half, y + VIA_SIZE / 2 + VIA_ENDCAP)
    canvas.square(VIA1, x, y, VIA_SIZE)


def build(layout, sizes):
    """vm_lo_driver: the gates of the chain in one row, nmos over the vss rail, pmos under the vdd_lo rail in
    their n-well, each gate's output joined from nmos to pmos on Metal3 and taken to the next gate's input
    across the channel on Metal2."""
    top = layout.create_cell("vm_lo_driver")
    canvas = Canvas(layout, top)
    chain = chain_of(sizes)

    # devices, one PCell for each size
    drawn = {}

    def device(size, kind):
        key = (kind, size["w_um"], size["l_um"], size["ng"])
        if key not in drawn:
            cell = pcell(layout, kind, mos_parameters(size, kind))
            drawn[key] = (cell, geometry(layout, cell))
        return drawn[key]

    rows = {side: [device(stage[4][side], "nmos" if side == "n" else "pmos") for stage in chain]
            for side in ("n", "p")}
    n_high = max(shape["active"].height() for _, shape in rows["n"])
    p_high = max(shape["active"].height() for _, shape in rows["p"])

    # vertical plan: nmos aligned at their top, pmos at their bottom, so that every gate bar lies on one line
    rail_top = RAIL_LOW + RAIL_HEIGHT
    n_low = grid_up(rail_top + max(WIDE_METAL1_SPACE, TIE_PSD + PSD_TO_GATE))
    n_top = snap(n_low + n_high)
    p_low = snap(n_top + CHANNEL)
    p_top = snap(p_low + p_high)
    tie_low = snap(p_top + P_PSD + PSD_TO_TIE)
    tie_high = snap(tie_low + TIE_WIDTH)
    height = snap(tie_high + WELL_OVER)
    bar = {"n": snap(n_top + BAR_OFFSET), "p": snap(p_low - BAR_OFFSET)}
    jog = snap((n_top + p_low) / 2)
    level = {("n", "out"): snap(n_top - OUT_LEVEL), ("n", "mid"): snap(n_top - MID_LEVEL),
             ("p", "out"): snap(p_low + OUT_LEVEL), ("p", "mid"): snap(p_low + MID_LEVEL)}

    x = EDGE
    previous = None
    stubs = {}
    outputs = {}
    p_boxes = []
    for kind, name, inputs, output, size in chain:
        if kind not in GATES:
            fail(f"the LO driver has a {kind} stage, which the layout cannot draw")
        plan = networks(kind, name, inputs, output)
        devices = {side: [device(size[side], "nmos" if side == "n" else "pmos") for _ in plan[side]]
                   for side in ("n", "p")}

        # slots: the devices of one input stand one above the other, so their gates share a strap
        slots = []
        left = x
        for index in range(len(plan["n"])):
            width = max(devices[side][index][1]["active"].width() for side in ("n", "p"))
            slots.append(left)
            left = snap(left + width + DEVICE_GAP)
        right = snap(left - DEVICE_GAP)

        vias = {}
        for side in ("n", "p"):
            for index, (gate, drain, source) in enumerate(plan[side]):
                cell, shape = devices[side][index]
                active = shape["active"]
                dx = snap(slots[index] - active.left)
                dy = snap(n_top - active.top) if side == "n" else snap(p_low - active.bottom)
                canvas.place(cell, db.DTrans(db.DVector(dx, dy)))
                low, high = active.bottom + dy, active.top + dy
                if side == "p":
                    p_boxes.append((slots[index], slots[index] + active.width()))

                # sources to the rail, drains and stack nodes to their bus
                for column, cx in enumerate(shape["columns"]):
                    net = source if column % 2 == 0 else drain
                    cx = snap(cx + dx)
                    if net in ("vss", "vdd_lo"):
                        if side == "n":
                            canvas.box(METAL1, cx - 0.08, rail_top - 0.01, cx + 0.08, low)
                        else:
                            canvas.box(METAL1, cx - 0.08, high, cx + 0.08, tie_low)
                    else:
                        key = (side, "out" if net == output else "mid")
                        via_pad(canvas, cx, level[key])
                        vias.setdefault(key, []).append(cx)

                # gate fingers joined by a poly bar on the channel side, one contact on each finger
                fingers = [(snap(a + dx), snap(b + dx)) for a, b in shape["fingers"]]
                y = bar[side]
                for a, b in fingers:
                    if side == "n":
                        canvas.box(GATPOLY, a, high, b, y)
                    else:
                        canvas.box(GATPOLY, a, y, b, low)
                    canvas.square(CONT, (a + b) / 2, y, CONT_SIZE)
                centres = [(a + b) / 2 for a, b in fingers]
                canvas.box(GATPOLY, min(centres[0] - POLY_PAD / 2, fingers[0][0]), y - POLY_PAD / 2,
                           max(centres[-1] + POLY_PAD / 2, fingers[-1][1]), y + POLY_PAD / 2)
                canvas.box(METAL1, centres[0] - PAD / 2, y - PAD / 2, centres[-1] + PAD / 2, y + PAD / 2)

        # one strap from the nmos bar to the pmos bar for every input
        straps = {}
        for index, (gate, _, _) in enumerate(plan["n"]):
            first_finger = devices["n"][index][1]["fingers"][0]
            strap_x = snap(slots[index] + (first_finger[0] + first_finger[1]) / 2
                           - devices["n"][index][1]["active"].left)
            canvas.box(METAL1, strap_x - PAD / 2, bar["n"] - PAD / 2, strap_x + PAD / 2, bar["p"] + PAD / 2)
            straps[gate] = strap_x

        # output: Metal3 from the nmos bus to the pmos bus, at the drains of the widest stage or beside the gate
        out_x = snap(right + OUTPUT_GAP)
        drains = sorted(set(vias[("n", "out")]) & set(vias[("p", "out")]))
        columns = drains if output == "ph" and drains else [out_x]
        width = WIDE_BUS if output == "ph" else BUS_WIDTH
        for key, xs in vias.items():
            span = xs + (columns if key[1] == "out" else [])
            low, high = min(span) - VIA_SIZE / 2 - VIA_ENDCAP, max(span) + VIA_SIZE / 2 + VIA_ENDCAP
            canvas.box(METAL2, low, level[key] - width / 2, high, level[key] + width / 2)
        for cx in columns:
            canvas.square(VIA2, cx, level["n", "out"], VIA_SIZE)
            canvas.square(VIA2, cx, level["p", "out"], VIA_SIZE)
            canvas.box(METAL3, cx - STUB_WIDTH / 2, level["n", "out"] - VIA_SIZE / 2 - VIA_ENDCAP,
                       cx + STUB_WIDTH / 2, level["p", "out"] + VIA_SIZE / 2 + VIA_ENDCAP)
        outputs[output] = columns

        # inputs: from the previous gate across the channel, or a stub to the top edge
        for gate, strap_x in straps.items():
            canvas.square(VIA1, strap_x, jog, VIA_SIZE)
            source = outputs.get(gate)
            reach = VIA_SIZE / 2 + VIA_ENDCAP
            if source and previous == gate:
                canvas.box(METAL2, source[-1] - reach, jog - BUS_WIDTH / 2, strap_x + reach, jog + BUS_WIDTH / 2)
                canvas.square(VIA2, source[-1], jog, VIA_SIZE)
            else:
                canvas.box(METAL2, strap_x - PAD_REACH, jog - PAD_REACH / 2, strap_x + PAD_REACH, jog + PAD_REACH / 2)
                canvas.square(VIA2, strap_x, jog, VIA_SIZE)
                stubs[gate] = strap_x
        previous = output
        x = snap(out_x + STAGE_GAP)

    width = snap(x - STAGE_GAP + OUTPUT_GAP + EDGE)

    # stubs of the outer inputs and the clock output to the top edge, and the phase output along it
    ports = {}
    for name in ("lo", "en", "clock_prev"):
        if name not in stubs:
            fail(f"the LO driver's {name} input reaches no gate")
        cx = stubs[name]
        canvas.box(METAL3, cx - STUB_WIDTH / 2, jog - VIA_SIZE / 2 - VIA_ENDCAP, cx + STUB_WIDTH / 2, height)
        ports[name] = canvas.port("Metal3", name, cx - STUB_WIDTH / 2, tie_low, cx + STUB_WIDTH / 2, height)
    cx = outputs["clock"][-1]
    canvas.box(METAL3, cx - STUB_WIDTH / 2, level["p", "out"], cx + STUB_WIDTH / 2, height)
    ports["clock"] = canvas.port("Metal3", "clock", cx - STUB_WIDTH / 2, tie_low, cx + STUB_WIDTH / 2, height)

    # the clock and the previous phase's clock also reach the end beside the phase output on Metal4, so
    # that the drivers round the spine join them by equal links
    reach = VIA_SIZE / 2 + VIA_ENDCAP
    for name, y, end in (("clock", snap(height - CLOCK_BAR), snap(width - CLOCK_END)),
                         ("clock_prev", snap(height - PREVIOUS_BAR), snap(width - PREVIOUS_END))):
        cx = stubs[name] if name in stubs else outputs[name][-1]
        canvas.square(VIA3, cx, y, VIA_SIZE)
        canvas.box(METAL4, cx - reach, y - BUS_WIDTH / 2, end + reach, y + BUS_WIDTH / 2)
        ports[f"{name}_end"] = canvas.port("Metal4", name, end - reach, y - BUS_WIDTH / 2, end + reach,
                                           y + BUS_WIDTH / 2)
    columns = outputs["ph"]
    for cx in columns:
        canvas.box(METAL3, cx - STUB_WIDTH / 2, level["p", "out"], cx + STUB_WIDTH / 2, height)
    ports["ph"] = canvas.port("Metal3", "ph", columns[0] - STUB_WIDTH / 2, tie_low, columns[-1] + STUB_WIDTH / 2,
                              height)
    canvas.box(METAL3, columns[0] - STUB_WIDTH / 2, tie_low, columns[-1] + STUB_WIDTH / 2, height)

    # rails, ties, well and one pSD over the pmos row, since the PCells' own leave gaps below the rule
    tap = pcell(layout, "ptap1", {"w": f"{snap(width - 2 * EDGE):g}u", "l": f"{RAIL_HEIGHT:g}u"})
    canvas.place(tap, db.DTrans(db.DVector(EDGE, RAIL_LOW)))
    tie = pcell(layout, "ntap1", {"w": f"{snap(width - 2 * EDGE):g}u", "l": f"{TIE_WIDTH:g}u"})
    canvas.place(tie, db.DTrans(db.DVector(EDGE, tie_low)))

    # both rails doubled on Metal2, because the last inverter draws its peaks from them
    for name, low, high in (("vss", RAIL_LOW, rail_top), ("vdd_lo", tie_low, tie_high)):
        canvas.box(METAL1, 0, low, width, high)
        canvas.box(METAL2, 0, low, width, high)
        via_grid(canvas, VIA1, (EDGE, low, width - EDGE, high), VIA_SIZE, VIA_SPACE, VIA_ENDCAP)
        ports[name] = canvas.port("Metal1", name, 0, low, width, high)
    canvas.box(NWELL, 0, p_low - WELL_OVER, width, height)
    canvas.box(PSD, min(a for a, _ in p_boxes) - PSD_OVER, p_low - P_PSD, max(b for _, b in p_boxes) + PSD_OVER,
               p_top + P_PSD)
    canvas.box(BOUNDARY, 0, 0, width, height)
    return top, {"cell": "vm_lo_driver", "width_um": width, "height_um": height, "ports": ports,
                 "stages": [name for _, name, _, _, _ in chain]}


def main():
    sizing, out, report_path = setting("sizing"), setting("out"), setting("report")
    sizes = read_sizes(sizing)
    layout = new_layout()
    top, record = build(layout, sizes)
    write(layout, top, out)
    write_report(report_path, record)
    print(f"vm_lo_driver {record['width_um']:.3f} x {record['height_um']:.3f} um written to {out}")


if __name__ == "__main__":
    main()
