# Imported by layout_vm.py, which runs in KLayout's interpreter; builds the top cell vm from the cells drawn in
# the same session.

import math
import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from layout_common import (ACTIV, BOUNDARY, METAL1, METAL2, METAL3, METAL4, METAL5, PSD, TOPMETAL1,  # noqa: E402
                           TOPMETAL2, TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3, VIA4, VIA_ENDCAP, VIA_SIZE, Canvas, fail,
                           pcell, snap, via_grid)
import layout_unit  # noqa: E402

ROWS = 4
COLUMNS = 8
SITE_ROWS = ROWS + 2
SITE_COLUMNS = COLUMNS + 2
SEGMENTS = 5
GROUNDS = ("vg_ip", "vg_qp", "vg_in", "vg_qn")
LO_INPUTS = ("lo_0", "lo_90", "lo_180", "lo_270")

# point-symmetric pairs, each by its site in unit rows 0 and 1; its partner is (3 - row, 7 - column), and the
# partner of the 1-slice unit holds the inner dummy
PAIRS = {
    4: [(0, 0), (0, 1), (0, 2), (0, 3), (1, 4), (1, 5), (1, 6), (1, 7)],
    3: [(0, 4), (0, 7), (1, 1), (1, 2)],
    2: [(0, 5), (1, 0)],
    1: [(0, 6)],
    0: [(1, 3)],
}

# spine of the four phases between site columns 4 and 5
SPINE_GAP = 6.0
SPINE_LINE = 1.0
SPINE_PITCH = 1.4
SPINE_VIAS = 2
# left to right; each pair of phases that hand over lies side by side once, here or in the rails
SPINE_ORDER = (1, 0, 3, 2)

# guard ring
RING_GAP = 1.0
RING_WIDTH = 1.0
RING_BRIDGE = 0.3
TIE_REACH = 0.5

# decoders and the select channel on the array's left
DECODER_GAP = 1.0
CHANNEL_FIRST = 3.0
CHANNEL_PITCH = 0.45
LINE_WIDTH = 0.20
STRAP_WIDTH = 0.50
ROUTE_BASE = 3.5
ROUTE_PITCH = 0.5
OUTPUT_VIA = 0.295
OUTPUT_PAD = 0.25

# LO drivers round the spine's foot: the central region between the two rows, and the gap between the columns
DRIVER_GAP = SPINE_GAP
DRIVER_RING = 0.6
PH_ROUTE = 1.5
PH_OFFSET = 1.0
LO_WIDTH = 0.40
LO_TURN = 2.5
PIN_DROP = 1.0
SUPPLY_STRIP = 0.5
VDD_STRIP = 0.2
VSS_STRIP = 1.2
BUS_HEIGHT = 0.40
SUPPLY_BUS = 0.60
CENTRE_BAR = 4.0
EN_LEVEL = 1.1
PAD_REACH = 0.30
# via space in arrays of more than three rows and columns (V1.b1 to V4.b1)
ARRAY_SPACE = 0.29
VSS_WIDTH = 2.0
VSS_BUS = 1.5
LINK_WIDTH = 0.20
LINK_DROP = 0.5

# rf buses above the ring
RF_GAP = 1.0
RF_BUS = 2.0
RF_SPACE = 1.0

# virtual-ground buses
STRAP_TM1 = 3.80
STRAP_TM2 = 3.44
TRUNKS = (11.6, 18.4, 18.4, 11.6)
ARCH = 10.0
EXIT = 5.0
TM1_SPACE = 1.64
TM2_SPACE = 2.0
TM2_FINGER = 4.8
ZONE_INSET = 0.5
EXIT_TOP = 2.0
TV1 = (0.42, 0.42, 0.10)
TV2 = (0.90, 1.06, 0.535)


def placement():
    """Unit row and column to segment, None at the inner dummy."""
    sites = {}
    for segment, pairs in PAIRS.items():
        for row, column in pairs:
            partner = (ROWS - 1 - row, COLUMNS - 1 - column)
            for place, value in (((row, column), segment), (partner, None if segment == 0 else segment)):
                if place in sites:
                    fail(f"site {place} is taken twice in the floor plan")
                sites[place] = value
    counts = {segment: sum(1 for value in sites.values() if value == segment) for segment in PAIRS}
    if len(sites) != ROWS * COLUMNS or any(counts[segment] != 2 ** segment for segment in PAIRS):
        fail(f"the floor plan holds {counts} units on {len(sites)} sites")
    return sites


class Frame:
    """Positions of the array: site columns with the spine gap after column 4, rows from the bottom dummies."""

    def __init__(self, site):
        self.width = site["width"]
        self.height = site["height"]
        self.gap_left = snap(SITE_COLUMNS // 2 * self.width)
        self.gap_right = snap(self.gap_left + SPINE_GAP)
        self.centre_x = snap((self.gap_left + self.gap_right) / 2)
        self.right = snap(SITE_COLUMNS * self.width + SPINE_GAP)
        self.top = snap(SITE_ROWS * self.height)
        self.centre_y = snap(self.top / 2)

    def x(self, column):
        return snap(column * self.width + (SPINE_GAP if column >= SITE_COLUMNS // 2 else 0))

    def y(self, row):
        return snap(row * self.height)


def transformed(box, trans):
    return trans * db.DBox(*box)


# sites and guard ring

def place_sites(canvas, layout, site, base, dummy, frame):
    sites = placement()
    placed = []
    for row in range(SITE_ROWS):
        for column in range(SITE_COLUMNS):
            unit = (row - 1, column - 1)
            x, y = frame.x(column), frame.y(row)
            if unit in sites and sites[unit] is not None:
                segment = sites[unit]
                cell = layout_unit.variant(layout, site, base, segment)
                kind = "unit"
            else:
                segment = None
                cell = dummy
                kind = "inner dummy" if unit in sites else "dummy"
            canvas.place(cell, db.DTrans(db.DVector(x, y)))
            placed.append({"row": row, "column": column, "x_um": x, "y_um": y, "cell": cell.name, "kind": kind,
                           "segment": segment})
    return placed


def draw_ring(canvas, layout, frame):
    """A ptap ring round all sites: two long bars, two short ones bridged to them on Activ and pSD only, so that
    the contacts of neighbouring bars keep their space."""
    outer = (-RING_GAP - RING_WIDTH, -RING_GAP - RING_WIDTH, frame.right + RING_GAP + RING_WIDTH,
             frame.top + RING_GAP + RING_WIDTH)
    inner = (-RING_GAP, -RING_GAP, frame.right + RING_GAP, frame.top + RING_GAP)
    length = snap(outer[2] - outer[0])
    across = pcell(layout, "ptap1", {"w": f"{length:g}u", "l": f"{RING_WIDTH:g}u"})
    side_length = snap(inner[3] - inner[1] - 2 * RING_BRIDGE)
    side = pcell(layout, "ptap1", {"w": f"{RING_WIDTH:g}u", "l": f"{side_length:g}u"})
    canvas.place(across, db.DTrans(db.DVector(outer[0], outer[1])))
    canvas.place(across, db.DTrans(db.DVector(outer[0], inner[3])))
    for x in (outer[0], inner[2]):
        canvas.place(side, db.DTrans(db.DVector(x, inner[1] + RING_BRIDGE)))
        for y1, y2 in ((inner[1], inner[1] + RING_BRIDGE), (inner[3] - RING_BRIDGE, inner[3])):
            canvas.box(ACTIV, x, y1, x + RING_WIDTH, y2)
            canvas.box(PSD, x - 0.03, y1, x + RING_WIDTH + 0.03, y2)
    boxes = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]
    for box in boxes:
        canvas.box(METAL1, *box)
    return {"outer": list(outer), "inner": list(inner), "width_um": RING_WIDTH, "gap_um": RING_GAP}


def bridge_inner_dummy(canvas, site, placed):
    """The dummy carries no phase rails, so the rails of the unit row it stands in cross it here."""
    width = site["width"]
    for entry in placed:
        if entry["kind"] == "inner dummy":
            for low, high in site["slice_plan"]["rails"].values():
                canvas.box(METAL2, entry["x_um"], entry["y_um"] + low, entry["x_um"] + width, entry["y_um"] + high)


def tie_sites(canvas, site, frame):
    """Every row's vss rail and every column's ptap strip to the ring, and the rails across the spine gap."""
    low, high = site["slice_plan"]["vss_y"]
    strip = snap(site["rotator_x"] + site["geometry"]["strip_left"])
    for row in range(SITE_ROWS):
        y = frame.y(row)
        canvas.box(METAL1, -RING_GAP - TIE_REACH, y + low, 0, y + high)
        canvas.box(METAL1, frame.right, y + low, frame.right + RING_GAP + TIE_REACH, y + high)
        canvas.box(METAL1, frame.gap_left, y + low, frame.gap_right, y + high)
    for column in range(SITE_COLUMNS):
        x = frame.x(column)
        canvas.box(METAL1, x + strip, -RING_GAP - TIE_REACH, x + frame.width, 0)
        canvas.box(METAL1, x + strip, frame.top, x + frame.width, frame.top + RING_GAP + TIE_REACH)


# spine

def spine_x(phase, frame):
    return snap(frame.centre_x + (SPINE_ORDER.index(phase) - 1.5) * SPINE_PITCH)


def bridge_rows(canvas, site, frame):
    """Phase rails and select tracks across the spine gap in every unit row, each rail on its spine line."""
    rails = site["slice_plan"]["rails"]
    for row in range(1, ROWS + 1):
        y = frame.y(row)
        for phase, (low, high) in rails.items():
            canvas.box(METAL2, frame.gap_left, y + low, frame.gap_right, y + high)
            x = spine_x(phase, frame)
            for index in range(SPINE_VIAS):
                offset = (index - (SPINE_VIAS - 1) / 2) * (VIA_SIZE + 0.22)
                canvas.square(VIA2, x + offset, y + (low + high) / 2, VIA_SIZE)
        for centre in site["tracks"].values():
            canvas.box(METAL4, frame.gap_left, y + centre - LINE_WIDTH / 2, frame.gap_right,
                       y + centre + LINE_WIDTH / 2)


# decoders and select channel

def draw_decoders(canvas, site, frame, decoder, decoder_record):
    ports = decoder_record["ports"]
    width, height = decoder_record["width_um"], decoder_record["height_um"]
    first_row_tracks = frame.y(1) + min(site["tracks"].values()) - LINE_WIDTH / 2 - 0.21
    lines = {}
    for segment in range(SEGMENTS):
        for select in range(4):
            index = segment * 4 + select
            lines[segment, select] = snap(-RING_GAP - RING_WIDTH - CHANNEL_FIRST - index * CHANNEL_PITCH)
    channel_left = min(lines.values()) - LINE_WIDTH / 2
    vss_x = snap(channel_left - 0.6 - STRAP_WIDTH)
    left = snap(vss_x - 0.3 - width)
    highest = snap(first_row_tracks - ROUTE_BASE - 3 * ROUTE_PITCH - LINE_WIDTH / 2 - 0.3)
    bottoms = [snap(highest - (SEGMENTS - 1 - index) * (height + DECODER_GAP)) for index in range(SEGMENTS)]
    reach = VIA_SIZE / 2 + VIA_ENDCAP
    labels = {}
    track_top = frame.y(ROWS) + max(site["tracks"].values())
    for segment, bottom in enumerate(bottoms):
        trans = db.DTrans(db.DVector(left, bottom))
        canvas.place(decoder, trans)
        for select in range(4):
            x1, y1, x2, y2 = ports[f"sel_{select}"]["box"]
            x = snap(left + (x1 + x2) / 2)
            y = snap(bottom + y1 + OUTPUT_VIA)
            route = snap(bottom + ROUTE_BASE + select * ROUTE_PITCH)
            canvas.box(METAL1, x - VIA_SIZE / 2 - 0.01, y - reach, x + VIA_SIZE / 2 + 0.01, y + reach)
            canvas.square(VIA1, x, y, VIA_SIZE)
            canvas.box(METAL2, x - OUTPUT_PAD, y - reach, x + OUTPUT_PAD, y + reach)
            canvas.square(VIA2, x, y, VIA_SIZE)
            canvas.box(METAL3, x - LINE_WIDTH / 2, y - reach, x + LINE_WIDTH / 2, route + reach)
            canvas.square(VIA3, x, route, VIA_SIZE)
            line = lines[segment, select]
            canvas.box(METAL4, x - reach, route - LINE_WIDTH / 2, line + reach, route + LINE_WIDTH / 2)
            canvas.square(VIA4, line, route, VIA_SIZE)
            canvas.box(METAL5, line - LINE_WIDTH / 2, route - reach, line + LINE_WIDTH / 2, track_top + reach)
        for name, bit in (("i", f"code_i{segment}"), ("q", f"code_q{segment}")):
            x1, y1, x2, y2 = ports[name]["box"]
            labels[bit] = ("Metal2", (left + x1, bottom + y1, left + x1 + 0.6, bottom + y2))

    # tracks of every unit row out to their lines
    for row in range(1, ROWS + 1):
        y0 = frame.y(row)
        for (segment, select), centre in site["tracks"].items():
            line = lines[segment, select]
            y = snap(y0 + centre)
            canvas.box(METAL4, line - reach, y - LINE_WIDTH / 2, 0, y + LINE_WIDTH / 2)
            canvas.square(VIA4, line, y, VIA_SIZE)

    # supplies: vdd on a Metal2 strap at the left, vss on a Metal1 strap at the right, tied to the ring
    rails = [ports["vdd"]["box"], ports["vss"]["box"]]
    strap_left = snap(left - 1.0 - STRAP_WIDTH)
    for bottom in bottoms:
        x1, y1, x2, y2 = ports["vdd"]["box"]
        canvas.box(METAL1, strap_left, bottom + y1, left, bottom + y2)
        via_grid(canvas, VIA1, (strap_left, bottom + y1, strap_left + STRAP_WIDTH, bottom + y2), VIA_SIZE, 0.22,
                 0.01)
        x1, y1, x2, y2 = ports["vss"]["box"]
        canvas.box(METAL1, left + width, bottom + y1, vss_x + STRAP_WIDTH, bottom + y2)
    canvas.box(METAL2, strap_left, bottoms[0] + rails[0][1], strap_left + STRAP_WIDTH, bottoms[-1] + rails[0][3])
    canvas.box(METAL1, vss_x, bottoms[0] + rails[1][1], vss_x + STRAP_WIDTH, bottoms[-1] + rails[1][3])
    ring_low = -RING_GAP - RING_WIDTH
    tied = [bottom for bottom in bottoms if bottom + rails[1][1] >= ring_low]
    if not tied:
        fail("no decoder's vss rail lies beside the guard ring")
    canvas.box(METAL1, vss_x, tied[0] + rails[1][1], -RING_GAP, tied[0] + rails[1][3])
    labels["vdd"] = ("Metal2", (strap_left, bottoms[0] + rails[0][1], strap_left + STRAP_WIDTH,
                                bottoms[0] + rails[0][3]))
    return {"left_um": strap_left, "bottoms_um": bottoms, "x_um": left,
            "lines": [{"segment": s, "select": k, "x_um": x} for (s, k), x in sorted(lines.items())]}, labels


# LO drivers

def draw_drivers(canvas, frame, driver, driver_record):
    """Four drivers round the spine's foot: phase 0 at the lower left, 1 upper left, 2 upper right, 3 lower
    right, each with its phase output beside the spine and its pins facing the region between the rows."""
    width, height = driver_record["width_um"], driver_record["height_um"]
    ports = {name: port["box"] for name, port in driver_record["ports"].items()}
    x_in = snap(frame.centre_x - DRIVER_GAP / 2)
    x_out = snap(x_in - width)
    mirror_x = 2 * frame.centre_x

    # the link from a clock to the next driver's input runs once up the left side and once across, and the
    # region between the rows is as tall as makes the two equal
    clock_x = (ports["clock_end"][0] + ports["clock_end"][2]) / 2
    region = snap(2 * LINK_DROP + DRIVER_GAP + 2 * (width - clock_x))

    top_of_upper = snap(-RING_GAP - RING_WIDTH - DRIVER_RING)
    upper = snap(top_of_upper - height)
    lower_top = snap(upper - region)
    lower = snap(lower_top - height)
    centre = snap((lower_top + upper) / 2)

    trans = {0: db.DTrans(db.DVector(x_out, lower)),
             1: db.DTrans(db.DTrans.M0, db.DVector(x_out, upper + height)),
             2: db.DTrans(db.DTrans.R180, db.DVector(mirror_x - x_out, upper + height)),
             3: db.DTrans(db.DTrans.M90, db.DVector(mirror_x - x_out, lower))}
    for phase, placed in trans.items():
        canvas.place(driver, placed)
    pin = {(phase, name): transformed(box, trans[phase]) for phase in trans for name, box in ports.items()}

    def mirrored(box):
        return (snap(mirror_x - box[2]), box[1], snap(mirror_x - box[0]), box[3])

    def draw_both(pair, box):
        canvas.box(pair, *box)
        canvas.box(pair, *mirrored(box))

    labels = {}
    reach = VIA_SIZE / 2 + VIA_ENDCAP
    junction = {0: snap(centre - PH_OFFSET), 1: snap(centre + PH_OFFSET)}

    # phase outputs: Metal3 into the region, a wide Metal4 route to the spine line; the right side mirrors
    lines = {}
    for phase in (0, 1):
        box = pin[phase, "ph"]
        y = junction[phase]
        if phase == 0:
            riser = (box.left, box.bottom, box.right, y + PH_ROUTE / 2)
        else:
            riser = (box.left, y - PH_ROUTE / 2, box.right, box.top)
        route = (box.left, y - PH_ROUTE / 2, spine_x(phase, frame) + SPINE_LINE / 2, y + PH_ROUTE / 2)
        line_end = (spine_x(phase, frame) - SPINE_LINE / 2, y - PH_ROUTE / 2,
                    spine_x(phase, frame) + SPINE_LINE / 2, y + PH_ROUTE / 2)
        for pair, part in ((METAL3, riser), (METAL4, route)):
            draw_both(pair, part)
        for part in ((box.left, y - PH_ROUTE / 2, box.right, y + PH_ROUTE / 2), line_end):
            for side in (part, mirrored(part)):
                via_grid(canvas, VIA3, side, VIA_SIZE, 0.29, VIA_ENDCAP)
        lines[phase] = y - PH_ROUTE / 2
        lines[3 - phase] = y - PH_ROUTE / 2

    # clock links: 0 to 1 up the left side on Metal3, 1 to 2 across on Metal5; 2 to 3 and 3 to 0 are the
    # same turned by half a revolution round the region's centre
    def turned(box):
        return (snap(mirror_x - box[2]), snap(2 * centre - box[3]), snap(mirror_x - box[0]),
                snap(2 * centre - box[1]))

    start = pin[0, "clock_end"].center()
    end = pin[1, "clock_prev_end"].center()
    half = LINK_WIDTH / 2
    up = [(start.x - half, start.y - reach, start.x + half, centre + half),
          (end.x - half, centre - half, start.x + half, centre + half),
          (end.x - half, centre - half, end.x + half, end.y + reach)]
    start = pin[1, "clock_end"].center()
    end = pin[2, "clock_prev_end"].center()
    drop = snap(upper - LINK_DROP)
    across_path = [(start.x - half, drop - half, start.x + half, start.y + reach),
                   (start.x - half, drop - half, end.x + half, drop + half),
                   (end.x - half, drop - half, end.x + half, end.y + reach)]
    for pair, via, path, ends in ((METAL3, VIA3, up, (pin[0, "clock_end"], pin[1, "clock_prev_end"])),
                                  (METAL5, VIA4, across_path, (pin[1, "clock_end"], pin[2, "clock_prev_end"]))):
        for part in path:
            canvas.box(pair, *part)
            canvas.box(pair, *turned(part))
        for point in ends:
            point = point.center()
            canvas.square(via, point.x, point.y, VIA_SIZE)
            x, y = snap(mirror_x - point.x), snap(2 * centre - point.y)
            canvas.square(via, x, y, VIA_SIZE)
    link_length = {"up_um": sum(max(p[2] - p[0], p[3] - p[1]) - LINK_WIDTH for p in up),
                   "across_um": sum(max(p[2] - p[0], p[3] - p[1]) - LINK_WIDTH for p in across_path)}

    # LO inputs: out of the region on Metal4, down to pins under the drivers on Metal5, all four of one length
    pin_y = snap(lower - PIN_DROP)
    for phase in (0, 1):
        box = pin[phase, "lo"]
        x = snap((box.left + box.right) / 2)
        y = junction[phase]
        if phase == 0:
            stub = (x - LINE_WIDTH / 2, box.bottom, x + LINE_WIDTH / 2, y + reach)
        else:
            stub = (x - LINE_WIDTH / 2, y - reach, x + LINE_WIDTH / 2, box.top)
        turn = snap(x_out - LO_TURN - (2 * PH_OFFSET if phase == 0 else 0))
        route = (turn - LO_WIDTH / 2, y - LO_WIDTH / 2, x + reach, y + LO_WIDTH / 2)
        drop_line = (turn - LO_WIDTH / 2, pin_y, turn + LO_WIDTH / 2, y + LO_WIDTH / 2)
        draw_both(METAL3, stub)
        draw_both(METAL4, route)
        draw_both(METAL5, drop_line)
        for via, point in ((VIA3, (x, y)), (VIA4, (turn, y))):
            canvas.square(via, *point, VIA_SIZE)
            canvas.square(via, snap(mirror_x - point[0]), point[1], VIA_SIZE)
        for name, part in ((LO_INPUTS[phase], drop_line), (LO_INPUTS[3 - phase], mirrored(drop_line))):
            labels[name] = ("Metal5", (part[0], part[1], part[2], part[1] + LO_WIDTH))

    # en: one Metal3 line joins the two drivers of a side, a Metal1 bus joins the sides under the supply buses
    box = pin[0, "en"]
    x = snap((box.left + box.right) / 2)
    en_y = snap(lower_top + EN_LEVEL)
    draw_both(METAL3, (x - LINE_WIDTH / 2, lower_top - 0.3, x + LINE_WIDTH / 2, upper + 0.3))
    canvas.box(METAL1, x - reach, en_y - BUS_HEIGHT / 2, snap(mirror_x - x) + reach, en_y + BUS_HEIGHT / 2)
    for point in (x, snap(mirror_x - x)):
        canvas.box(METAL2, point - PAD_REACH, en_y - PAD_REACH / 2, point + PAD_REACH, en_y + PAD_REACH / 2)
        canvas.square(VIA2, point, en_y, VIA_SIZE)
        canvas.square(VIA1, point, en_y, VIA_SIZE)
    labels["en"] = ("Metal1", (x - reach, en_y - BUS_HEIGHT / 2, x + reach + 0.6, en_y + BUS_HEIGHT / 2))

    # vdd_lo: a Metal2 bus over each row of drivers' doubled rails, so every driver is fed along its length,
    # the two joined in the middle, where the pin is, and by Metal1 strips at the outer ends
    lower_rail, upper_rail = pin[0, "vdd_lo"], pin[1, "vdd_lo"]
    strip = (snap(x_out - VDD_STRIP - SUPPLY_STRIP), lower_rail.bottom, snap(x_out - VDD_STRIP), upper_rail.top)
    draw_both(METAL1, strip)
    for rail in (lower_rail, upper_rail):
        draw_both(METAL1, (strip[0], rail.bottom, x_out, rail.top))
    lower_bus = (strip[0], lower_rail.bottom, snap(mirror_x - strip[0]), snap(lower_top + SUPPLY_BUS))
    upper_bus = (strip[0], snap(upper - SUPPLY_BUS), snap(mirror_x - strip[0]), upper_rail.top)
    middle = (snap(frame.centre_x - CENTRE_BAR / 2), lower_bus[3], snap(frame.centre_x + CENTRE_BAR / 2),
              upper_bus[1])
    for part in (lower_bus, upper_bus, middle):
        canvas.box(METAL2, *part)
    labels["vdd_lo"] = ("Metal2", (middle[0], centre - 0.5, middle[2], centre + 0.5))

    # vss: the upper drivers' rails straight up to the ring, the lower drivers' on a bus under them and up the
    # outer ends on wide strips, both on Metal1 and Metal2
    lower_vss, upper_vss = pin[0, "vss"], pin[1, "vss"]
    draw_both(METAL1, (x_out, upper_vss.bottom, x_in, -RING_GAP - RING_WIDTH / 2))
    strip = (snap(x_out - VSS_STRIP - VSS_WIDTH), snap(lower - VSS_BUS), snap(x_out - VSS_STRIP), upper_vss.top)
    bus = (strip[0], snap(lower - VSS_BUS), snap(mirror_x - strip[0]), lower_vss.top)
    for pair in (METAL1, METAL2):
        canvas.box(pair, *bus)
        draw_both(pair, strip)
        draw_both(pair, (strip[0], upper_vss.bottom, x_out, upper_vss.top))
    # vias up the strips and under the drivers, clear of the drivers' own rows of vias on their rails
    below = (snap(strip[2] + ARRAY_SPACE), bus[1], snap(mirror_x - strip[2] - ARRAY_SPACE), snap(lower - ARRAY_SPACE))
    for part in (below, strip, mirrored(strip)):
        via_grid(canvas, VIA1, part, VIA_SIZE, ARRAY_SPACE, VIA_ENDCAP)

    record = {"width_um": width, "height_um": height, "region_um": region, "centre_y_um": centre,
              "sites": [{"phase": phase, "x_um": snap(trans[phase].disp.x), "y_um": snap(trans[phase].disp.y),
                         "orientation": str(trans[phase]).split()[0]} for phase in trans],
              "clock_links_um": link_length, "lo_pin_y_um": pin_y, "bottom_um": snap(pin_y)}
    return record, labels, lines


def draw_spine(canvas, site, frame, bottoms):
    rails = site["slice_plan"]["rails"]
    top = snap(frame.y(ROWS) + max(high for _, high in rails.values()) + 0.3)
    spine = []
    for phase in range(4):
        x = spine_x(phase, frame)
        canvas.box(METAL3, x - SPINE_LINE / 2, bottoms[phase], x + SPINE_LINE / 2, top)
        spine.append({"phase": phase, "x_um": x, "width_um": SPINE_LINE, "from_um": bottoms[phase], "to_um": top})
    return spine


# rf buses

def draw_rf(canvas, site, frame):
    low = snap(frame.top + RING_GAP + RING_WIDTH + RF_GAP)
    buses = {"p": (low, low + RF_BUS), "n": (low + RF_BUS + RF_SPACE, low + 2 * RF_BUS + RF_SPACE)}
    half = site["slice_plan"]["strip_width"] / 2
    xs = {name: [snap(frame.x(column) + x) for column in range(1, SITE_COLUMNS - 1)]
          for name, x in site["slice_plan"]["rf_x"].items()}
    labels = {}
    for name, (y1, y2) in buses.items():
        left, right = min(xs[name]) - half, max(xs[name]) + half
        canvas.box(METAL4, left, y1, right, y2)
        for x in xs[name]:
            canvas.box(METAL3, x - half, frame.top, x + half, y2)
            via_grid(canvas, VIA3, (x - half, y1, x + half, y2), VIA_SIZE, 0.22, 0.05)
        labels[f"rf_{name}"] = ("Metal4", (frame.centre_x - 1.0, y1, frame.centre_x + 1.0, y2))
    return {"buses": {f"rf_{name}": [y1, y2] for name, (y1, y2) in buses.items()}, "top_um": buses["n"][1]}, labels


# virtual-ground buses

def fingers(low, high):
    """TopMetal2 over a line from low to high, as fingers of at most TM2_FINGER so that no wide line needs the
    5 um space of TM2.bR."""
    count = max(1, math.ceil((high - low + TM2_SPACE) / (TM2_FINGER + TM2_SPACE) - 1e-9))
    size = (high - low - (count - 1) * TM2_SPACE) / count
    return [(snap(low + index * (size + TM2_SPACE)), snap(low + index * (size + TM2_SPACE) + size))
            for index in range(count)]


def trunk_pieces(net, frame, taps, bottom, roof):
    """Where a trunk has TopMetal1: all its height but round the straps of outer nets, which pass under its
    TopMetal2 on TopMetal1."""
    crossings = sorted(snap(frame.y(row) + taps[other]) for row in range(1, ROWS + 1)
                       for other in range(net + 1, len(taps)))
    pieces = []
    level = bottom
    for y in crossings + [None]:
        ceiling = roof if y is None else snap(y - STRAP_TM1 / 2 - TM1_SPACE)
        if ceiling > level:
            pieces.append((level, ceiling))
        if y is not None:
            level = max(level, snap(y + STRAP_TM1 / 2 + TM1_SPACE))
    return pieces


def topvia2_count(length):
    """TopVia2 in a row along a length of both top metals, as via_grid places them."""
    size, space, margin = TV2
    room = length - 2 * margin - size
    return int(room // (size + space) + 1e-9) + 1 if room >= -1e-9 else 0


class Bus:
    """Shapes of one virtual-ground bus, kept apart from the others so that vias join only its own layers."""

    def __init__(self, net):
        self.net = net
        self.tm1 = db.Region()
        self.tm2 = db.Region()

    def add(self, layer, box):
        region = self.tm1 if layer == 1 else self.tm2
        region.insert(db.Box(*(round(value * 1000) for value in box)))



def draw_buses(canvas, site, frame, placed):
    width, height = frame.width, frame.height
    taps = site["taps"]
    tap_height = layout_unit.TAP_HEIGHT
    margin = layout_unit.TAP_MARGIN
    buses = [Bus(net) for net in GROUNDS]
    units = [entry for entry in placed if entry["kind"] == "unit"]

    # zones of the trunks beside the first and last unit columns, net 0 innermost
    def trunk(side, position):
        offset = ZONE_INSET + sum(TRUNKS[inner] + TM2_SPACE for inner in range(position))
        if side == "left":
            right = snap(width - offset)
            return (snap(right - TRUNKS[position]), right)
        left = snap(frame.right - width + offset)
        return (left, snap(left + TRUNKS[position]))

    strap_top = max(frame.y(row) + taps[-1] for row in range(1, ROWS + 1)) + STRAP_TM1 / 2
    arch_low = [snap(strap_top + TM1_SPACE + 0.36 + position * (ARCH + TM2_SPACE)) for position in range(4)]
    exits = [snap(frame.centre_x + (position - 1.5) * (EXIT + TM2_SPACE)) for position in range(4)]
    top = snap(arch_low[-1] + ARCH + EXIT_TOP)

    for net, bus in enumerate(buses):
        left_trunk, right_trunk = trunk("left", net), trunk("right", net)
        inner_left, inner_right = trunk("left", 0)[1], trunk("right", 0)[0]

        # straps along the unit rows, TopMetal2 stopping short of the zones for every net but the innermost
        for row in range(1, ROWS + 1):
            y = snap(frame.y(row) + taps[net])
            bus.add(1, (left_trunk[0], y - STRAP_TM1 / 2, right_trunk[1], y + STRAP_TM1 / 2))
            if net == 0:
                bus.add(2, (left_trunk[0], y - STRAP_TM2 / 2, right_trunk[1], y + STRAP_TM2 / 2))
            else:
                bus.add(2, (inner_left + TM2_SPACE, y - STRAP_TM2 / 2, inner_right - TM2_SPACE,
                            y + STRAP_TM2 / 2))

        # trunks: TopMetal2 over their height, TopMetal1 where no strap of an outer net crosses
        bottom = snap(frame.y(1) + taps[net] - STRAP_TM1 / 2)
        roof = snap(arch_low[net] + ARCH)
        for x1, x2 in (left_trunk, right_trunk):
            for low, high in fingers(x1, x2):
                bus.add(2, (low, bottom, high, roof))
            for low, high in trunk_pieces(net, frame, taps, bottom, roof):
                bus.add(1, (x1, low, x2, high))

        # arch over the array, from trunk to trunk, its TopMetal2 cut round the exits of inner nets
        low, high = arch_low[net], snap(arch_low[net] + ARCH)
        bus.add(1, (left_trunk[0], low, right_trunk[1], high))
        cut = (exits[0] - EXIT / 2 - TM2_SPACE, exits[net - 1] + EXIT / 2 + TM2_SPACE) if net else None
        for y1, y2 in fingers(low, high):
            if cut:
                bus.add(2, (left_trunk[0], y1, cut[0], y2))
                bus.add(2, (cut[1], y1, right_trunk[1], y2))
            else:
                bus.add(2, (left_trunk[0], y1, right_trunk[1], y2))

        # exit to the top edge on TopMetal2, TopMetal1 only within its own arch
        x1, x2 = snap(exits[net] - EXIT / 2), snap(exits[net] + EXIT / 2)
        bus.add(2, (x1, low, x2, top))

    # draw, then vias where a bus's own layers meet
    cuts = []
    for net, bus in enumerate(buses):
        for layer, region in ((TOPMETAL1, bus.tm1), (TOPMETAL2, bus.tm2)):
            for polygon in region.merged().each():
                canvas.cell.shapes(canvas.layer(layer)).insert(polygon)
        count = 0
        both = (bus.tm1.merged() & bus.tm2.merged())
        for polygon in both.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = piece.bbox()
                count += via_grid(canvas, TOPVIA2, (box.left / 1000, box.bottom / 1000, box.right / 1000,
                                                    box.top / 1000), *TV2)
        cuts.append(count)

    # every unit's taps onto the straps
    tap_cuts = None
    for entry in units:
        for net, y in enumerate(taps):
            box = (entry["x_um"] + margin, entry["y_um"] + y - tap_height / 2, entry["x_um"] + width - margin,
                   entry["y_um"] + y + tap_height / 2)
            tap_cuts = via_grid(canvas, TOPVIA1, box, *TV1)

    record = network(site, frame, units, trunk, arch_low, exits, top, tap_cuts)
    record["top_um"] = top
    record["topvia2_cuts"] = {bus.net: count for bus, count in zip(buses, cuts)}
    labels = {net: ("TopMetal2", (snap(exits[index] - EXIT / 2), top - 1.0, snap(exits[index] + EXIT / 2), top))
              for index, net in enumerate(GROUNDS)}
    return record, labels


def network(site, frame, units, trunk, arch_low, exits, top, tap_cuts):
    """Each bus as resistors from every unit's tap to the pin: TopVia1 from the tap to the strap, the strap
    between taps on both top metals, the stretch where only TopMetal1 passes under inner trunks, the junction
    into a trunk, the trunks in sections of both metals and of TopMetal2 alone, the arch and the exit. Within a
    section of two metals the metals are taken in parallel, as the TopVia2 along it join them; where all the
    current must change metal at one place, the TopVia2 drawn there are an element of their own."""
    taps = site["taps"]
    width = frame.width
    buses = {}
    strap = {"TopMetal1": STRAP_TM1, "TopMetal2": STRAP_TM2}
    for net, name in enumerate(GROUNDS):
        elements = []

        def wire(start, end, length, **widths):
            elements.append({"from": start, "to": end, "kind": "wire", "length_um": snap(abs(length)),
                             "widths_um": {layer: snap(value) for layer, value in widths.items()}})

        def via(start, end, kind, cuts):
            elements.append({"from": start, "to": end, "kind": "via", "via": kind, "cuts": cuts})

        left_trunk, right_trunk = trunk("left", net), trunk("right", net)
        inner_left, inner_right = trunk("left", 0)[1], trunk("right", 0)[0]
        finger_widths = [high - low for low, high in fingers(*left_trunk)]
        trunk_tm2 = sum(finger_widths)
        finger_cuts = sum(topvia2_count(size) for size in finger_widths)
        ys = [snap(frame.y(row) + taps[net]) for row in range(1, ROWS + 1)]
        bottom, roof = snap(ys[0] - STRAP_TM1 / 2), snap(arch_low[net] + ARCH)
        pieces = trunk_pieces(net, frame, taps, bottom, roof)
        continuous = len(pieces) == 1

        # straps and the way into each side's trunk
        unit_nodes = {}
        for row, y in zip(range(1, ROWS + 1), ys):
            columns = sorted((entry for entry in units if entry["row"] == row), key=lambda entry: entry["x_um"])
            points = []
            for entry in columns:
                node = f"r{row}c{entry['column']}"
                via(f"tap_{node}", node, "TopVia1", tap_cuts)
                unit_nodes[f"tap_{node}"] = {"row": row, "column": entry["column"], "segment": entry["segment"]}
                points.append((snap(entry["x_um"] + width / 2), node))
            for (x1, a), (x2, b) in zip(points, points[1:]):
                wire(a, b, x2 - x1, **strap)
            piece = next(piece for piece in pieces if piece[0] - 1e-6 <= y <= piece[1] + 1e-6)
            for side, (x, node), limit, own in (("left", points[0], inner_left + TM2_SPACE, left_trunk),
                                                 ("right", points[-1], inner_right - TM2_SPACE, right_trunk)):
                junction = f"{side}{row}"
                centre = (own[0] + own[1]) / 2
                if net == 0:
                    wire(node, junction, x - centre, **strap)
                    continue
                wire(node, f"{junction}_edge", x - limit, **strap)
                if continuous:
                    wire(f"{junction}_edge", junction, limit - centre, TopMetal1=STRAP_TM1)
                else:
                    wire(f"{junction}_edge", f"{junction}_tm1", limit - centre, TopMetal1=STRAP_TM1)
                    via(f"{junction}_tm1", junction, "TopVia2", topvia2_count(piece[1] - piece[0]) * finger_cuts)

        # trunks from row to row and up to the arch, both metals where TopMetal1 runs and TopMetal2 alone
        corner = snap(arch_low[net] + ARCH / 2)
        for side in ("left", "right"):
            stops = ys + [corner]
            nodes = [f"{side}{row}" for row in range(1, ROWS + 1)] + [f"{side}_arch"]
            for (y1, a), (y2, b) in zip(zip(stops, nodes), zip(stops[1:], nodes[1:])):
                both = sum(max(0.0, min(high, y2) - max(low, y1)) for low, high in pieces)
                alone = (y2 - y1) - both
                if both > 1e-6 and alone > 1e-6:
                    wire(a, f"{b}_below", both, TopMetal1=TRUNKS[net], TopMetal2=trunk_tm2)
                    wire(f"{b}_below", b, alone, TopMetal2=trunk_tm2)
                elif both > 1e-6:
                    wire(a, b, both, TopMetal1=TRUNKS[net], TopMetal2=trunk_tm2)
                else:
                    wire(a, b, alone, TopMetal2=trunk_tm2)

        # arch to the exit; an inner exit's arch reaches it from the left on TopMetal1 alone
        centre_left = (left_trunk[0] + left_trunk[1]) / 2
        centre_right = (right_trunk[0] + right_trunk[1]) / 2
        arch_fingers = fingers(arch_low[net], arch_low[net] + ARCH)
        arch = {"TopMetal1": ARCH, "TopMetal2": sum(high - low for low, high in arch_fingers)}
        if net:
            cut_left = exits[0] - EXIT / 2 - TM2_SPACE
            wire("left_arch", "cut", cut_left - centre_left, **arch)
            wire("cut", "exit_tm1", exits[net] - cut_left, TopMetal1=ARCH)
            via("exit_tm1", "exit", "TopVia2",
                topvia2_count(EXIT) * sum(topvia2_count(high - low) for low, high in arch_fingers))
        else:
            wire("left_arch", "exit", exits[net] - centre_left, **arch)
        wire("right_arch", "exit", centre_right - exits[net], **arch)
        wire("exit", "pin", top - corner, TopMetal2=EXIT)
        buses[name] = {"pin": "pin", "units": unit_nodes, "elements": elements}
    return {"nets": buses, "trunks_um": list(TRUNKS), "arch_um": ARCH, "exit_um": EXIT, "strap_um": strap,
            "zone": {"left_um": [trunk("left", 3)[0], trunk("left", 0)[1]],
                     "right_um": [trunk("right", 0)[0], trunk("right", 3)[1]]}}


# top cell

def build(layout, site, base, dummy, decoder, decoder_record, driver, driver_record):
    if site["segments"] != SEGMENTS:
        fail(f"the floor plan is drawn for {SEGMENTS} segments, not {site['segments']}")
    top = layout.create_cell("vm")
    canvas = Canvas(layout, top)
    frame = Frame(site)
    placed = place_sites(canvas, layout, site, base, dummy, frame)
    bridge_inner_dummy(canvas, site, placed)
    ring = draw_ring(canvas, layout, frame)
    tie_sites(canvas, site, frame)
    bridge_rows(canvas, site, frame)
    decoders, labels = draw_decoders(canvas, site, frame, decoder, decoder_record)
    drivers, driver_labels, spine_bottoms = draw_drivers(canvas, frame, driver, driver_record)
    labels.update(driver_labels)
    spine = draw_spine(canvas, site, frame, [spine_bottoms[phase] for phase in range(4)])
    rf, rf_labels = draw_rf(canvas, site, frame)
    labels.update(rf_labels)
    buses, bus_labels = draw_buses(canvas, site, frame, placed)
    labels.update(bus_labels)
    for entry in spine:
        x = entry["x_um"]
        labels[f"ph_{entry['phase']}"] = ("Metal3", (x - SPINE_LINE / 2, frame.y(1) - 2.0, x + SPINE_LINE / 2,
                                                     frame.y(1) - 1.0))
    labels["vss"] = ("Metal1", (frame.centre_x - 1.0, ring["outer"][1], frame.centre_x + 1.0,
                                ring["outer"][1] + RING_WIDTH))

    ports = {name: canvas.port(layer, name, *box) for name, (layer, box) in sorted(labels.items())}
    bbox = top.dbbox()
    canvas.box(BOUNDARY, bbox.left, bbox.bottom, bbox.right, bbox.top)
    record = {"cell": "vm", "outline_um": [snap(bbox.left), snap(bbox.bottom), snap(bbox.right), snap(bbox.top)],
              "width_um": snap(bbox.width()), "height_um": snap(bbox.height()),
              "array": {"sites": placed, "site_um": [frame.width, frame.height], "spine_gap_um": SPINE_GAP,
                        "columns_x_um": [frame.x(column) for column in range(SITE_COLUMNS)],
                        "rows_y_um": [frame.y(row) for row in range(SITE_ROWS)],
                        "centre_um": [frame.centre_x, frame.centre_y]},
              "guard_ring": ring, "spine": spine, "decoders": decoders, "drivers": drivers, "rf": rf,
              "vg_buses": buses, "ports": ports}
    return top, record
