# Run in KLayout's interpreter:
#   klayout -zz -r herds/vm/layout_decoder.py -rd sizing=build/vm/sizing.json -rd selects=11,01,00,10
#       -rd out=build/vm/vm_decoder.gds -rd report=build/vm/vm_decoder.json
# with KLAYOUT_PATH set to the kit's klayout folder.
# selects gives the code bits (i, q) that raise sel_0, sel_1, ...

import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from layout_common import (ACTIV, BOUNDARY, CONT, CONT_SIZE, GATPOLY, METAL1, METAL1_SPACE,  # noqa: E402
                           METAL1_VIA_SIDE, METAL2, METAL_SPACE, METAL_WIDTH, NWELL, POLY_PAD, PSD, VIA1, VIA_ENDCAP,
                           VIA_SIZE, WIDE_METAL1_SPACE, Canvas, device_size, fail, grid_up, mos_parameters,
                           new_layout, pcell, read_devices, setting, shapes_of, snap, write, write_report)

PAIR_PITCH = 1.10
CELL_PITCH = 1.30
EDGE = 0.30
RAIL_LOW = 0.15
RAIL_HEIGHT = 0.36
TIE_WIDTH = 0.52
PSD_TO_GATE = 0.30
PAD_SHIFT = 0.20
PAD_HEIGHT = 0.26
TRACK_PITCH = 0.41
WELL_OVER = 0.31
WELL_SPACE = 0.31
PSD_TO_TIE = 0.40
TIE_PSD = 0.03
P_PSD = 0.30
TRACKS = ("i", "i_b", "q", "q_b")


def read_sizes(path):
    decoder = read_devices(path, "decoder")["decoder"]
    try:
        return {gate: {kind: device_size(decoder[gate], kind, path) for kind in ("n", "p")}
                for gate in ("inverter", "nor")}
    except (KeyError, TypeError) as error:
        fail(f"{path}: not a decoder sizing ({error!r})")


def read_selects(text):
    words = text.split(",")
    if len(words) != 4 or any(len(word) != 2 or set(word) - {"0", "1"} for word in words) \
            or len(set(words)) != 4:
        fail(f"selects {text!r} are not four distinct pairs of code bits")
    return [(int(word[0]), int(word[1])) for word in words]


def geometry(layout, cell):
    """Columns, gate and active of a one-finger PCell, in its own frame."""
    columns = [(box.left + box.right) / 2 for box in shapes_of(layout, cell, METAL1)]
    active = max(shapes_of(layout, cell, ACTIV), key=lambda box: box.area())
    gate = shapes_of(layout, cell, GATPOLY)[0]
    return {"columns": columns, "active": active, "gate": gate}


def build(layout, sizes, selects):
    """vm_decoder: two inverters and four NOR2 in one row, nmos over the vss rail, pmos under the vdd rail in
    their n-well, the code bits and their complements on four Metal2 tracks between the rows."""
    top = layout.create_cell("vm_decoder")
    canvas = Canvas(layout, top)
    cells = {}
    for gate in ("inverter", "nor"):
        for kind, name in (("n", "nmos"), ("p", "pmos")):
            cells[gate, kind] = pcell(layout, name, mos_parameters(sizes[gate][kind], name))
    for (gate, kind), size in ((key, sizes[key[0]][key[1]]) for key in cells):
        if size["ng"] != 1:
            fail(f"the decoder's {gate} {kind}mos has {size['ng']} fingers; the layout draws one")
    shapes = {key: geometry(layout, cell) for key, cell in cells.items()}
    n_high = max(shapes[gate, "n"]["active"].height() for gate in ("inverter", "nor"))
    p_high = max(shapes[gate, "p"]["active"].height() for gate in ("inverter", "nor"))
    endcap = shapes["nor", "n"]["active"].bottom - shapes["nor", "n"]["gate"].bottom

    # vertical plan
    rail_top = RAIL_LOW + RAIL_HEIGHT
    n_low = grid_up(max(rail_top + WIDE_METAL1_SPACE, rail_top + TIE_PSD + PSD_TO_GATE))
    n_top = snap(n_low + n_high)
    contact_y = snap(n_top + METAL1_SPACE + PAD_HEIGHT / 2)
    tracks = {name: snap(contact_y + PAD_HEIGHT / 2 + METAL_SPACE + METAL_WIDTH / 2 + index * TRACK_PITCH)
              for index, name in enumerate(TRACKS)}
    p_low = grid_up(max(tracks["q_b"] + VIA_SIZE / 2 + VIA_ENDCAP + METAL1_SPACE, n_top + WELL_SPACE + WELL_OVER,
                        n_top + PSD_TO_GATE + P_PSD))
    p_top = snap(p_low + p_high)
    tie_low = snap(p_top + P_PSD + PSD_TO_TIE)
    tie_high = snap(tie_low + TIE_WIDTH)
    height = snap(tie_high + WELL_OVER)

    # transistor slots from the left, with the nets of their columns
    slots = []
    x = EDGE
    for name, node_in, node_out in (("i", "i", "i_b"), ("q", "q", "q_b")):
        slots.append({"gate": "inverter", "x": x, "in": node_in, "n": ("vss", node_out), "p": ("vdd", node_out),
                      "out": node_out})
        x += CELL_PITCH
    level = {("i", 1): "i_b", ("i", 0): "i", ("q", 1): "q_b", ("q", 0): "q"}
    for select, (bit_i, bit_q) in enumerate(selects):
        out = f"sel_{select}"
        slots.append({"gate": "nor", "x": x, "in": level["i", bit_i], "n": ("vss", out), "p": ("vdd", f"mid{select}"),
                      "out": None, "pair": select})
        slots.append({"gate": "nor", "x": snap(x + PAIR_PITCH), "in": level["q", bit_q], "n": ("vss", out),
                      "p": (f"mid{select}", out), "out": out, "pair": select})
        x = snap(x + PAIR_PITCH + CELL_PITCH)
    width = snap(slots[-1]["x"] + shapes["nor", "n"]["active"].width() + EDGE)

    ports = {}
    for slot in slots:
        gate = slot["gate"]
        n_shape, p_shape = shapes[gate, "n"], shapes[gate, "p"]
        x0 = slot["x"]
        canvas.place(cells[gate, "n"], db.DTrans(db.DVector(x0 - n_shape["active"].left, n_low)))
        canvas.place(cells[gate, "p"], db.DTrans(db.DVector(x0 - p_shape["active"].left, p_low)))
        left, right = (x0 - n_shape["active"].left + column for column in n_shape["columns"])
        gate_box = n_shape["gate"].moved(x0 - n_shape["active"].left, 0)
        gate_x = snap((gate_box.left + gate_box.right) / 2)
        p_height = p_shape["active"].height()

        # supply columns to their rails
        canvas.box(METAL1, left - 0.08, rail_top - 0.01, left + 0.08, n_low)
        if slot["p"][0] == "vdd":
            canvas.box(METAL1, left - 0.08, p_low + p_height, left + 0.08, tie_low)

        # gate line from nmos to pmos, and its contact shifted away from the output column
        canvas.box(GATPOLY, gate_box.left, n_top + endcap, gate_box.right, p_low - endcap)
        pad_x = snap(gate_x - PAD_SHIFT)
        canvas.box(GATPOLY, pad_x - POLY_PAD / 2, contact_y - POLY_PAD / 2, gate_box.right, contact_y + POLY_PAD / 2)
        canvas.square(CONT, pad_x, contact_y, CONT_SIZE)
        track_y = tracks[slot["in"]]
        half = VIA_SIZE / 2 + METAL1_VIA_SIDE
        canvas.box(METAL1, pad_x - half, contact_y - PAD_HEIGHT / 2, pad_x + half, track_y + VIA_SIZE / 2 + VIA_ENDCAP)
        canvas.square(VIA1, pad_x, track_y, VIA_SIZE)

        # output column from nmos to pmos
        if slot["out"]:
            canvas.box(METAL1, right - 0.08, n_top, right + 0.08, p_low)
            if slot["gate"] == "inverter":
                y = tracks[slot["out"]]
                canvas.box(METAL1, right - half, y - VIA_SIZE / 2 - VIA_ENDCAP, right + half,
                           y + VIA_SIZE / 2 + VIA_ENDCAP)
                canvas.square(VIA1, right, y, VIA_SIZE)
            else:
                ports[slot["out"]] = canvas.port("Metal1", slot["out"], right - 0.08, n_top, right + 0.08, p_low)
        slot.update({"left": left, "right": right})

    # NOR: the first nmos output joins the second on Metal2 over the nmos row, the pmos pair joins between them
    for first, second in zip(slots[2::2], slots[3::2]):
        y = snap(n_low + n_high / 2)
        for x in (first["right"], second["right"]):
            canvas.box(METAL1, x - half, y - VIA_SIZE / 2 - VIA_ENDCAP, x + half, y + VIA_SIZE / 2 + VIA_ENDCAP)
            canvas.square(VIA1, x, y, VIA_SIZE)
        reach = VIA_SIZE / 2 + VIA_ENDCAP
        canvas.box(METAL2, first["right"] - reach, y - METAL_WIDTH / 2, second["right"] + reach, y + METAL_WIDTH / 2)
        p_height = shapes["nor", "p"]["active"].height()
        y = snap(p_low + p_height / 2)
        canvas.box(METAL1, first["right"] - 0.08, y - 0.15, second["left"] + 0.08, y + 0.15)

    # tracks, rails, substrate tie, well tie and the well
    for name, y in tracks.items():
        canvas.box(METAL2, 0, y - METAL_WIDTH / 2, width, y + METAL_WIDTH / 2)
        if name in ("i", "q"):
            ports[name] = canvas.port("Metal2", name, 0, y - METAL_WIDTH / 2, width, y + METAL_WIDTH / 2)
    tap = pcell(layout, "ptap1", {"w": f"{snap(width - 2 * EDGE):g}u", "l": f"{RAIL_HEIGHT:g}u"})
    canvas.place(tap, db.DTrans(db.DVector(EDGE, RAIL_LOW)))
    canvas.box(METAL1, 0, RAIL_LOW, width, rail_top)
    ports["vss"] = canvas.port("Metal1", "vss", 0, RAIL_LOW, width, rail_top)
    tie = pcell(layout, "ntap1", {"w": f"{snap(width - 2 * EDGE):g}u", "l": f"{TIE_WIDTH:g}u"})
    canvas.place(tie, db.DTrans(db.DVector(EDGE, tie_low)))
    canvas.box(METAL1, 0, tie_low, width, tie_high)
    ports["vdd"] = canvas.port("Metal1", "vdd", 0, tie_low, width, tie_high)
    canvas.box(NWELL, 0, p_low - WELL_OVER, width, tie_high + WELL_OVER)

    # one pSD over the pmos row, since the space between the PCells' own is below the rule
    p_shape = shapes["nor", "p"]
    implant = [box for box in shapes_of(layout, cells["nor", "p"], PSD)][0]
    canvas.box(PSD, EDGE - (p_shape["active"].left - implant.left), p_low + implant.bottom,
               width - EDGE + (implant.right - p_shape["active"].right), p_low + implant.top)
    canvas.box(BOUNDARY, 0, 0, width, height)
    return top, {"cell": "vm_decoder", "width_um": width, "height_um": height, "ports": ports}


def main():
    sizing, out, report_path = setting("sizing"), setting("out"), setting("report")
    sizes = read_sizes(sizing)
    order = read_selects(setting("selects"))
    layout = new_layout()
    top, record = build(layout, sizes, order)
    write(layout, top, out)
    write_report(report_path, record)
    print(f"vm_decoder {record['width_um']:.3f} x {record['height_um']:.3f} um written to {out}")


if __name__ == "__main__":
    main()
