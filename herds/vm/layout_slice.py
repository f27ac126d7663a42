# Run in KLayout's interpreter:
#   klayout -zz -r herds/vm/layout_slice.py -rd sizing=build/vm/sizing.json -rd out=build/vm/vm_slice.gds
# with KLAYOUT_PATH set to the kit's klayout folder.

import json
import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from layout_common import (ACTIV, BOUNDARY, CONT, CONT_SIZE, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT,  # noqa: E402
                           METAL2, METAL2_PIN, METAL2_TEXT, METAL3, METAL3_PIN, METAL3_TEXT, POLY_PAD, VIA1, VIA2,
                           VIA_ENDCAP, VIA_SIZE, Canvas, fail, mos_parameters, new_layout, pcell, setting, shapes_of,
                           snap, via_centres)

# rule values used below (um)
STUB_WIDTH = 0.21
RAIL_WIDTH = 0.30
RAIL_PITCH = 0.60
PHASE_RAIL = 0.22
RAIL_ORDER = (0, 2, 1, 3)
# phase and anti-phase 0.6 um apart: at 0.21 um their coupling was half of each phase's 240 fF of wire,
# which slowed the pulses enough to pull the IIP3 at ss 85 C below 10 dBm
RAIL_SPACES = (0.60, 1.00, 0.60)
STRIP_WIDTH = 0.30
BAR_WIDTH = 0.30
GATE_CONTACT_OFFSET = 0.35
EDGE = 0.20


def read_sizes(path):
    try:
        with open(path) as handle:
            devices = json.load(handle)["devices"]
        return {"rm_w_um": float(devices["rm"]["w_um"]), "rm_l_um": float(devices["rm"]["l_um"]),
                "switch_w_um": float(devices["mixer_switch"]["w_um"]),
                "switch_l_um": float(devices["mixer_switch"]["l_um"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"{path}: not a readable sizing ({error!r})")


def build(layout, sizes):
    top = layout.create_cell("vm_slice")
    canvas = Canvas(layout, top)

    switch = pcell(layout, "nmos", mos_parameters({"w_um": sizes["switch_w_um"], "l_um": sizes["switch_l_um"],
                                                   "ng": 1}))
    resistor = pcell(layout, "rppd", {"w": f"{sizes['rm_w_um']:g}u", "l": f"{sizes['rm_l_um']:g}u", "b": 0})

    # switch geometry as the PCell draws it
    active = shapes_of(layout, switch, ACTIV)[-1]
    for box in shapes_of(layout, switch, ACTIV):
        if box.area() > active.area():
            active = box
    left_sd, right_sd = shapes_of(layout, switch, METAL1)
    gate = shapes_of(layout, switch, GATPOLY)[0]
    active_w = active.width()
    switch_h = active.height()
    gate_x = (gate.left + gate.right) / 2
    gate_w = gate.width()

    # resistor turned so that its body runs along x
    turn = db.DTrans(db.DTrans.R270, db.DVector(0, 0))
    res_extent = db.DBox()
    for pair in ((14, 0), (111, 0), (28, 0), GATPOLY, METAL1):
        for box in shapes_of(layout, resistor, pair, turn):
            res_extent += box
    heads = shapes_of(layout, resistor, METAL1, turn)
    head_left, head_right = heads[0], heads[-1]

    # columns: bottom-row switch shifted so that both bb terminals line up
    pitch = snap(active_w + 0.39)
    x0 = 0.30
    shift = right_sd.left - left_sd.left
    bb_x = [x0 + column * pitch + (right_sd.left + right_sd.right) / 2 for column in range(4)]

    # vertical plan, bottom half; the top half is its mirror about y_mid
    tap_y = 0.15
    tap_h = 0.36
    res_extent_bottom = tap_y + tap_h + 0.03 + 0.36
    res_shift = snap(res_extent_bottom - res_extent.bottom)
    rn_head_top = head_left.top + res_shift
    bar_n = (snap(rn_head_top + 0.25), snap(rn_head_top + 0.25 + BAR_WIDTH))
    y_bottom_row = snap(bar_n[1] + 0.25)
    y_contact_bottom = snap(y_bottom_row + switch_h + GATE_CONTACT_OFFSET)
    rail_base = snap(y_contact_bottom + GATE_CONTACT_OFFSET)
    y_mid = snap(rail_base + (len(RAIL_ORDER) * PHASE_RAIL + sum(RAIL_SPACES)) / 2)
    height = snap(2 * y_mid)

    def mirror(y):
        return snap(2 * y_mid - y)

    y_contact_top = mirror(y_contact_bottom)
    y_top_row = snap(y_contact_top + GATE_CONTACT_OFFSET)
    bar_p = (mirror(bar_n[1]), mirror(bar_n[0]))

    # phase rails from the bottom of the channel
    rails = {}
    low = rail_base
    for phase, space in zip(RAIL_ORDER, RAIL_SPACES + (0,)):
        rails[phase] = (snap(low), snap(low + PHASE_RAIL))
        low += PHASE_RAIL + space

    # rf strips to the right of the columns
    last_bb_right = bb_x[-1] + STRIP_WIDTH / 2
    last_active_right = x0 + 3 * pitch + shift + active_w
    rf_p_x = snap(max(last_bb_right + 0.21 + STRIP_WIDTH / 2, last_active_right + 0.03))
    rf_n_x = snap(rf_p_x + RAIL_PITCH)
    head_x = snap((rf_p_x + rf_n_x) / 2)
    width = snap(rf_n_x + STRIP_WIDTH / 2 + EDGE)

    # switches and gate contacts
    for column in range(4):
        x_top = snap(x0 + column * pitch)
        x_bottom = snap(x_top + shift)
        canvas.place(switch, db.DTrans(db.DVector(x_top, y_top_row)))
        canvas.place(switch, db.DTrans(db.DVector(x_bottom, y_bottom_row)))

        # top-row switch: m_p on the left terminal, bb on the right, gate to ph_column
        gx = x_top + gate_x
        canvas.box(GATPOLY, gx - gate_w / 2, y_contact_top, gx + gate_w / 2, y_top_row)
        canvas.square(GATPOLY, gx, y_contact_top, POLY_PAD)
        canvas.square(CONT, gx, y_contact_top, CONT_SIZE)
        rail = rails[column]
        rail_y = (rail[0] + rail[1]) / 2
        canvas.box(METAL1, gx - STUB_WIDTH / 2, y_contact_top + CONT_SIZE / 2 + VIA_ENDCAP,
                   gx + STUB_WIDTH / 2, rail_y - VIA_SIZE / 2 - VIA_ENDCAP)
        canvas.square(VIA1, gx, rail_y, VIA_SIZE)
        canvas.box(METAL1, x_top + left_sd.left, y_top_row + switch_h, x_top + left_sd.right, bar_p[0])

        # bottom-row switch: bb on the left terminal, m_n on the right, gate to ph_(column+2)
        gx = x_bottom + gate_x
        canvas.box(GATPOLY, gx - gate_w / 2, y_bottom_row + switch_h, gx + gate_w / 2, y_contact_bottom)
        canvas.square(GATPOLY, gx, y_contact_bottom, POLY_PAD)
        canvas.square(CONT, gx, y_contact_bottom, CONT_SIZE)
        rail = rails[(column + 2) % 4]
        rail_y = (rail[0] + rail[1]) / 2
        canvas.box(METAL1, gx - STUB_WIDTH / 2, y_contact_bottom - CONT_SIZE / 2 - VIA_ENDCAP,
                   gx + STUB_WIDTH / 2, rail_y + VIA_SIZE / 2 + VIA_ENDCAP)
        canvas.square(VIA1, gx, rail_y, VIA_SIZE)
        canvas.box(METAL1, x_bottom + right_sd.left, bar_n[1], x_bottom + right_sd.right, y_bottom_row)

        # bb stacks on both rows up to the Metal3 strip
        x = bb_x[column]
        for row in (y_top_row, y_bottom_row):
            canvas.box(METAL1, x - STUB_WIDTH / 2, row, x + STUB_WIDTH / 2, row + switch_h)
            canvas.box(METAL2, x - STUB_WIDTH / 2, row, x + STUB_WIDTH / 2, row + switch_h)
            for y in via_centres(row, row + switch_h):
                canvas.square(VIA1, x, y, VIA_SIZE)
                canvas.square(VIA2, x, y, VIA_SIZE)
        canvas.box(METAL3, x - STRIP_WIDTH / 2, EDGE, x + STRIP_WIDTH / 2, height - EDGE)
        canvas.label(METAL3, METAL3_PIN, METAL3_TEXT, f"bb_{column}",
                     x - STRIP_WIDTH / 2, EDGE, x + STRIP_WIDTH / 2, height - EDGE)

    # m_p and m_n bars, reaching over the whole m head of the resistor, which a longer resistor moves left
    res_x = head_x - (head_right.left + head_right.right) / 2
    head_span = (head_left.left + res_x, head_left.right + res_x)
    bar_p_left = min(x0 + left_sd.left, head_span[0])
    bar_p_right = max(x0 + 3 * pitch + left_sd.right, head_span[1])
    canvas.box(METAL1, bar_p_left, bar_p[0], bar_p_right, bar_p[1])
    bar_n_left = min(x0 + shift + right_sd.left, head_span[0])
    bar_n_right = max(x0 + 3 * pitch + shift + right_sd.right, head_span[1])
    canvas.box(METAL1, bar_n_left, bar_n[0], bar_n_right, bar_n[1])

    # resistors: rf head under the rf strips, m head onto the bar
    res_y_p = snap(2 * y_mid - res_shift - (res_extent.top + res_extent.bottom))
    for name, y_shift, bar, strip_x in (("n", res_shift, bar_n, rf_n_x), ("p", res_y_p, bar_p, rf_p_x)):
        canvas.place(resistor, db.DTrans(db.DVector(snap(res_x), snap(y_shift))) * turn)
        m_head = head_left.moved(res_x, y_shift)
        rf_head = head_right.moved(res_x, y_shift)
        if name == "n":
            canvas.box(METAL1, m_head.left, m_head.top, m_head.right, bar[0])
        else:
            canvas.box(METAL1, m_head.left, bar[1], m_head.right, m_head.bottom)
        low = min(strip_x, head_x) - STRIP_WIDTH / 2
        high = max(strip_x, head_x) + STRIP_WIDTH / 2
        canvas.box(METAL2, low, rf_head.bottom, high, rf_head.top)
        for y in via_centres(rf_head.bottom, rf_head.top):
            canvas.square(VIA1, head_x, y, VIA_SIZE)
            canvas.square(VIA2, strip_x, y, VIA_SIZE)
        canvas.box(METAL3, strip_x - STRIP_WIDTH / 2, EDGE, strip_x + STRIP_WIDTH / 2, height - EDGE)
        canvas.label(METAL3, METAL3_PIN, METAL3_TEXT, f"rf_{name}",
                     strip_x - STRIP_WIDTH / 2, EDGE, strip_x + STRIP_WIDTH / 2, height - EDGE)

    # phase rails run the whole width so that a row of slices joins them
    for phase, (low, high) in rails.items():
        canvas.box(METAL2, 0, low, width, high)
        canvas.label(METAL2, METAL2_PIN, METAL2_TEXT, f"ph_{phase}", 0, low, width, high)

    # substrate tap and vss rail along the bottom edge
    tap = pcell(layout, "ptap1", {"w": f"{snap(width - 2 * EDGE):g}u", "l": f"{tap_h:g}u"})
    canvas.place(tap, db.DTrans(db.DVector(EDGE, tap_y)))
    canvas.box(METAL1, 0, tap_y, width, tap_y + tap_h)
    canvas.label(METAL1, METAL1_PIN, METAL1_TEXT, "vss", 0, tap_y, width, tap_y + tap_h)

    canvas.box(BOUNDARY, 0, 0, width, height)
    plan = {"width": width, "height": height, "rails": rails, "bb_x": bb_x, "rf_x": {"p": rf_p_x, "n": rf_n_x},
            "strip_width": STRIP_WIDTH, "strip_y": (EDGE, snap(height - EDGE)), "vss_y": (tap_y, snap(tap_y + tap_h))}
    return top, plan


def main():
    sizing, out = setting("sizing"), setting("out")
    sizes = read_sizes(sizing)
    layout = new_layout()
    top, plan = build(layout, sizes)
    layout.write(out)
    print(f"vm_slice {plan['width']:.3f} x {plan['height']:.3f} um written to {out}")


if __name__ == "__main__":
    main()
