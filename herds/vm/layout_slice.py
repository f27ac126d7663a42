# Run in KLayout's interpreter:
#   klayout -zz -r herds/vm/layout_slice.py -rd sizing=build/vm/sizing.json -rd out=build/vm/vm_slice.gds
# with KLAYOUT_PATH set to the kit's klayout folder.

import contextlib
import io
import json
import sys

import klayout.db as db

GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
BOUNDARY = (189, 4)

# rule values used below (um)
CONT_SIZE = 0.16
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_ENDCAP = 0.05
POLY_PAD = 0.30
STUB_WIDTH = 0.21
RAIL_WIDTH = 0.30
RAIL_PITCH = 0.60
STRIP_WIDTH = 0.30
BAR_WIDTH = 0.30
GATE_CONTACT_OFFSET = 0.35
EDGE = 0.20


def fail(message):
    # klayout exits 0 on sys.exit with a text, so the message goes to stderr and the code is given
    sys.stderr.write(message + "\n")
    sys.exit(1)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def read_sizes(path):
    try:
        with open(path) as handle:
            devices = json.load(handle)["devices"]
        return {"rm_w_um": float(devices["rm"]["w_um"]), "rm_l_um": float(devices["rm"]["l_um"]),
                "switch_w_um": float(devices["mixer_switch"]["w_um"]),
                "switch_l_um": float(devices["mixer_switch"]["l_um"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"{path}: not a readable sizing ({error!r})")


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, pair, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(pair)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, pair, x, y, size):
        self.box(pair, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, pin, text, name, x1, y1, x2, y2):
        self.box(pin, x1, y1, x2, y2)
        self.cell.shapes(self.layer(text)).insert(
            db.DText(name, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))

    def place(self, child, trans):
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))


def pcell(layout, name, parameters):
    # the kit's PCells clamp a size they cannot draw and only print why, so any output is an error
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        fail("SG13_dev PCells not found; set KLAYOUT_PATH to the kit's klayout folder")
    message = " ".join(printed.getvalue().replace("\a", " ").split())
    if message:
        fail(f"PCell {name} {parameters}: {message}")
    return cell


def shapes_of(layout, cell, pair, trans=db.DTrans()):
    boxes = []
    region = db.Region(cell.begin_shapes_rec(layout.layer(*pair)))
    for polygon in region.each():
        boxes.append(polygon.bbox().to_dtype(layout.dbu).transformed(trans))
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def via_centres(low, high):
    """Centres of a via column that fits between low and high with metal endcaps."""
    first = low + VIA_SIZE / 2 + VIA_ENDCAP
    last = high - VIA_SIZE / 2 - VIA_ENDCAP
    count = int((last - first) // (VIA_SIZE + VIA_SPACE)) + 1
    if count < 1:
        raise ValueError("no room for a via")
    if count == 1:
        return [snap((first + last) / 2)]
    step = (last - first) / (count - 1)
    return [snap(first + index * step) for index in range(count)]


def build(sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("vm_slice")
    canvas = Canvas(layout, top)

    switch = pcell(layout, "nmos", {"w": f"{sizes['switch_w_um']:g}u", "l": f"{sizes['switch_l_um']:g}u", "ng": 1})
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
    y_mid = snap(rail_base + (3 * RAIL_PITCH + RAIL_WIDTH) / 2)
    height = snap(2 * y_mid)

    def mirror(y):
        return snap(2 * y_mid - y)

    y_contact_top = mirror(y_contact_bottom)
    y_top_row = snap(y_contact_top + GATE_CONTACT_OFFSET)
    bar_p = (mirror(bar_n[1]), mirror(bar_n[0]))

    # phase rails, ph_0 on top
    rails = {}
    for index in range(4):
        phase = 3 - index
        low = snap(rail_base + index * RAIL_PITCH)
        rails[phase] = (low, snap(low + RAIL_WIDTH))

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
    return layout, top, width, height


def main():
    sizes = read_sizes(sizing)  # noqa: F821 (set by -rd)
    layout, top, width, height = build(sizes)
    layout.write(out)  # noqa: F821 (set by -rd)
    print(f"vm_slice {width:.3f} x {height:.3f} um written to {out}")  # noqa: F821


main()
