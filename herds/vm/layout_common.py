import contextlib
import io
import json
import os
import sys

import klayout.db as db

GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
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
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)
BOUNDARY = (189, 4)

# drawn metal, its pin and its text layer, by the names layout.json uses
METALS = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
    "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
    "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT),
    "Metal4": (METAL4, METAL4_PIN, METAL4_TEXT),
    "Metal5": (METAL5, METAL5_PIN, METAL5_TEXT),
    "TopMetal1": (TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT),
    "TopMetal2": (TOPMETAL2, TOPMETAL2_PIN, TOPMETAL2_TEXT),
}

# rule values used by the scripts (um)
CONT_SIZE = 0.16
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_PITCH = VIA_SIZE + VIA_SPACE
VIA_ENDCAP = 0.05
VIA_SIDE = 0.005
METAL1_VIA_SIDE = 0.01
METAL_WIDTH = 0.20
METAL_SPACE = 0.21
WIDE_METAL_SPACE = 0.24
METAL1_SPACE = 0.18
WIDE_METAL1_SPACE = 0.22
POLY_PAD = 0.30
ACTIV_SPACE = 0.21


def fail(message):
    # klayout exits 0 on sys.exit with a text, so the message goes to stderr and the code is given
    sys.stderr.write(message + "\n")
    sys.exit(1)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def grid_up(value):
    return round(-(-round(value, 9) // GRID) * GRID, 6)


def read_devices(path, *names):
    """The named entries of sizing.json's devices, refusing a file that is missing or not a sizing."""
    try:
        with open(path) as handle:
            devices = json.load(handle)["devices"]
        return {name: devices[name] for name in names}
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"{path}: not a readable sizing ({error!r})")


def device_size(devices, name, path):
    """w, l and finger count of one sized device, as numbers."""
    try:
        entry = devices[name]
        size = {"w_um": float(entry["w_um"]), "l_um": float(entry["l_um"]), "ng": int(entry["ng"])}
    except (KeyError, TypeError, ValueError) as error:
        fail(f"{path}: {name} is not a device size ({error!r})")
    if size["ng"] < 1:
        fail(f"{path}: {name} has {size['ng']} fingers")
    return size


def kit_value(text):
    """A number of the kit's parameter table in um, such as '0.15u' or '1m'."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    text = str(text).strip()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def kit_parameters():
    """The kit's PCell parameter table, found along KLAYOUT_PATH."""
    for folder in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep):
        path = os.path.join(folder, "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
        if os.path.isfile(path):
            with open(path) as handle:
                return json.load(handle)["techParams"]
    fail("the kit's sg13g2_tech.json is not found; set KLAYOUT_PATH to the kit's klayout folder")


def mos_parameters(size, kind="nmos"):
    """PCell parameters of a MOS size, refused outside the PCell's range: the PCell draws such a size without a
    word, and the device it draws is not the one asked for."""
    table = kit_parameters()
    finger = size["w_um"] / size["ng"]
    limits = {"finger width": (finger, kit_value(table[f"{kind}_minW"]), kit_value(table[f"{kind}_maxW"])),
              "length": (size["l_um"], kit_value(table[f"{kind}_minL"]), kit_value(table[f"{kind}_maxL"])),
              "fingers": (size["ng"], 1, int(table[f"{kind}_maxNG"]))}
    for name, (value, low, high) in limits.items():
        if not low - 1e-9 <= value <= high + 1e-9:
            fail(f"{kind} {name} {value:g} lies outside the {kind} PCell's range, {low:g} to {high:g}")
    return {"w": f"{size['w_um']:g}u", "l": f"{size['l_um']:g}u", "ng": size["ng"]}


def setting(name, default=None):
    """A value given with -rd name=value, which KLayout sets in the script's globals."""
    main = sys.modules["__main__"]
    if hasattr(main, name):
        return getattr(main, name)
    if default is None:
        fail(f"-rd {name}=... is missing")
    return default


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(layout, cell, path):
    """The cell and everything below it, alone."""
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def write_report(path, record):
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")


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

    def port(self, metal_name, name, x1, y1, x2, y2):
        """A labelled pin over metal drawn elsewhere, and its record for layout.json."""
        metal, pin, text = METALS[metal_name]
        self.label(metal, pin, text, name, x1, y1, x2, y2)
        return {"layer": metal_name, "box": [snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)),
                                             snap(max(y1, y2))]}

    def place(self, child, trans):
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def vias(self, pair, xs, ys):
        for x in xs:
            for y in ys:
                self.square(pair, x, y, VIA_SIZE)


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


def via_row(centre, count):
    """count via centres at the via pitch around centre."""
    return [snap(centre + (index - (count - 1) / 2) * VIA_PITCH) for index in range(count)]


def via_span(count):
    """Length of metal that holds count vias in a row with endcaps."""
    return snap(count * VIA_SIZE + (count - 1) * VIA_SPACE + 2 * VIA_ENDCAP)


def via_grid(canvas, pair, box, size, space, margin):
    """Vias of one size filling a box with the given enclosure, centred in it; returns how many."""
    x1, y1, x2, y2 = box
    pitch = size + space
    counts = []
    for low, high in ((x1, x2), (y1, y2)):
        room = high - low - 2 * margin - size
        counts.append(int(room // pitch + 1e-9) + 1 if room >= -1e-9 else 0)
    if not all(counts):
        return 0
    # the first centre on the grid and the others a whole pitch on, so that rounding keeps every space
    first_x = snap((x1 + x2) / 2 - (counts[0] - 1) / 2 * pitch)
    first_y = snap((y1 + y2) / 2 - (counts[1] - 1) / 2 * pitch)
    xs = [snap(first_x + index * pitch) for index in range(counts[0])]
    ys = [snap(first_y + index * pitch) for index in range(counts[1])]
    for x in xs:
        for y in ys:
            canvas.square(pair, x, y, size)
    return len(xs) * len(ys)

