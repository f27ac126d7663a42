# Run in KLayout's interpreter:
#   klayout -zz -r herds/vm/layout_unit.py -rd sizing=build/vm/sizing.json -rd segment=0
#       -rd out=build/vm/vm_unit.gds -rd report=build/vm/vm_unit.json [-rd pitch=WIDTH,HEIGHT]
# with KLAYOUT_PATH set to the kit's klayout folder.

import json
import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from layout_common import (BOUNDARY, METAL1, METAL2, METAL3, METAL4, METAL5, METAL_SPACE, METAL_WIDTH,  # noqa: E402
                           VIA3, VIA4, VIA_ENDCAP, VIA_PITCH, VIA_SIZE, WIDE_METAL_SPACE, Canvas, fail, new_layout,
                           setting, snap, via_row, via_span, write, write_report)
import layout_rotator  # noqa: E402
import layout_slice  # noqa: E402

SELECTS = 4
LANE_VIAS = 2
STACK_VIAS = 3
TRACK_PITCH = 0.41
EDGE_MARGIN = 0.105
TAP_HEIGHT = 1.46
TAP_MARGIN = 0.15


def read_segments(path):
    try:
        with open(path) as handle:
            segments = int(json.load(handle)["design"]["segments"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"{path}: not a readable sizing ({error!r})")
    if segments < 1:
        fail(f"{path}: {segments} segments")
    return segments


def read_pitch(text):
    try:
        width, height = (float(value) for value in text.split(","))
    except ValueError:
        fail(f"site pitch {text!r} is not WIDTH,HEIGHT in um")
    return width, height


def plan(layout, sizing, segments, pitch=None):
    """The site: the slice at the left, the rotator at the right, and where every joined net and tap lies."""
    slice_cell, slice_plan = layout_slice.build(layout, layout_slice.read_sizes(sizing))
    size = layout_rotator.read_size(sizing)
    rails = slice_plan["rails"]
    channel = (min(low for low, _ in rails.values()), max(high for _, high in rails.values()))
    geometry = layout_rotator.plan(layout, size, slice_plan["vss_y"][1], channel)

    min_width = snap(slice_plan["width"] + geometry["width"])
    min_height = layout_rotator.minimum_height(geometry, slice_plan["vss_y"][0])
    width, height = pitch if pitch else (min_width, min_height)
    width, height = snap(width), snap(height)
    if width < min_width - 1e-9 or height < min_height - 1e-9:
        fail(f"site pitch {width:g} x {height:g} um is below the least the rules allow, "
             f"{min_width:g} x {min_height:g} um")
    rotator_x = snap(width - geometry["width"])

    # virtual-ground stacks on the middle row of each group, so that every switch reaches its stack alike, and
    # Metal5 risers from there to taps at an equal pitch for straps along the row
    groups = layout_rotator.BRANCHES
    middle = (geometry["rows"] - 1) // 2
    stacks = [layout_rotator.row_y(geometry, group, middle) for group in range(groups)]
    taps = [snap((2 * group + 1) * height / (2 * groups)) for group in range(groups)]
    for group, (stack, tap) in enumerate(zip(stacks, taps)):
        low = min(stack, tap) - METAL_WIDTH / 2 - WIDE_METAL_SPACE
        high = max(stack, tap) + METAL_WIDTH / 2 + WIDE_METAL_SPACE
        for other, y in enumerate(taps):
            if other != group and low < y + TAP_HEIGHT / 2 and y - TAP_HEIGHT / 2 < high:
                fail(f"site height {height:g} um runs the vg_{group} riser across the vg_{other} tap")

    # select tracks on the free Metal4 rows, segment by segment
    lanes = layout_rotator.lanes()
    keep_out = METAL_WIDTH + METAL_SPACE
    y = snap(lanes[-1] + keep_out)
    tracks = []
    while len(tracks) < segments * SELECTS and y <= height - EDGE_MARGIN - METAL_WIDTH / 2:
        if all(abs(y - stack) >= keep_out for stack in stacks):
            tracks.append(y)
        y = snap(y + TRACK_PITCH)
    if len(tracks) < segments * SELECTS:
        fail(f"site height {height:g} um holds {len(tracks)} of the {segments * SELECTS} select tracks")
    track_of = {(segment, select): tracks[segment * SELECTS + select]
                for segment in range(segments) for select in range(SELECTS)}

    return {"slice": slice_cell, "slice_plan": slice_plan, "size": size, "geometry": geometry,
            "width": width, "height": height, "min_width": min_width, "min_height": min_height,
            "rotator_x": rotator_x, "taps": taps, "stacks": stacks, "lanes": lanes, "tracks": track_of,
            "segments": segments, "channel": channel}


def draw_joined(canvas, site, rails=True):
    """Metal that joins the neighbouring sites: vss rail, phase rails, select tracks and rf strips."""
    width, height = site["width"], site["height"]
    slice_plan = site["slice_plan"]
    low, high = slice_plan["vss_y"]
    canvas.box(METAL1, 0, low, width, high)
    for low, high in slice_plan["rails"].values() if rails else ():
        canvas.box(METAL2, 0, low, width, high)
    for y in site["tracks"].values():
        canvas.box(METAL4, 0, y - METAL_WIDTH / 2, width, y + METAL_WIDTH / 2)
    half = slice_plan["strip_width"] / 2
    for x in slice_plan["rf_x"].values():
        canvas.box(METAL3, x - half, 0, x + half, height)


def build_base(layout, site):
    """Everything of the unit but the select vias: slice, rotator, lanes, taps and joined metal."""
    base = layout.create_cell("vm_unit_base")
    canvas = Canvas(layout, base)
    g = site["geometry"]
    x_rotator = site["rotator_x"]
    slice_plan = site["slice_plan"]
    rotator = layout_rotator.build(layout, site["size"], g, site["height"])
    canvas.place(site["slice"], db.DTrans())
    canvas.place(rotator, db.DTrans(db.DVector(x_rotator, 0)))
    draw_joined(canvas, site)

    # lanes from the slice's bb strips to the branch hubs, two vias at each end
    reach = VIA_SIZE / 2 + VIA_ENDCAP
    for branch, y in enumerate(site["lanes"]):
        strip_x = slice_plan["bb_x"][branch]
        strip_vias = [snap(strip_x - index * VIA_PITCH) for index in reversed(range(LANE_VIAS))]
        hub_x = x_rotator + g["bb_hubs"][branch]
        hub_vias = via_row(hub_x, LANE_VIAS)
        canvas.box(METAL3, strip_vias[0] - reach, y - METAL_WIDTH / 2, strip_x, y + METAL_WIDTH / 2)
        canvas.box(METAL4, strip_vias[0] - reach, y - METAL_WIDTH / 2, hub_vias[-1] + reach, y + METAL_WIDTH / 2)
        canvas.vias(VIA3, strip_vias + hub_vias, [y])

    # virtual-ground stacks up to Metal5, and risers to the taps
    vg_x = x_rotator + g["vg_hub"]
    stack = via_row(vg_x, STACK_VIAS)
    span = via_span(STACK_VIAS)
    for y, tap in zip(site["stacks"], site["taps"]):
        canvas.vias(VIA3, stack, [y])
        canvas.box(METAL4, vg_x - span / 2, y - METAL_WIDTH / 2, vg_x + span / 2, y + METAL_WIDTH / 2)
        canvas.vias(VIA4, stack, [y])
        canvas.box(METAL5, vg_x - span / 2, min(y, tap) - METAL_WIDTH / 2, vg_x + span / 2,
                   max(y, tap) + METAL_WIDTH / 2)
        canvas.box(METAL5, TAP_MARGIN, tap - TAP_HEIGHT / 2, site["width"] - TAP_MARGIN, tap + TAP_HEIGHT / 2)

    canvas.box(BOUNDARY, 0, 0, site["width"], site["height"])
    return base


def build_select(layout, site, segment):
    """The four vias that join the rotator's select stubs to the tracks of one segment, one cell a segment."""
    drawn = site.setdefault("select_cells", {})
    if segment in drawn:
        return drawn[segment]
    cell = drawn[segment] = layout.create_cell(f"vm_unit_select_{segment}")
    canvas = Canvas(layout, cell)
    for select in range(SELECTS):
        x = site["rotator_x"] + site["geometry"]["stubs"][select]
        canvas.square(VIA3, x, site["tracks"][segment, select], VIA_SIZE)
    return cell


def build_variant(layout, site, base, segment, name):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    canvas.place(base, db.DTrans())
    canvas.place(build_select(layout, site, segment), db.DTrans())
    return cell


def variant(layout, site, base, segment):
    """The unlabelled unit of one segment, drawn once a session, for the tile and the array."""
    variants = site.setdefault("variants", {})
    if segment not in variants:
        variants[segment] = build_variant(layout, site, base, segment, f"vm_unit_{segment}")
    return variants[segment]


def port_boxes(site, segment):
    """Every port of a unit of one segment: name to (layer, box)."""
    width, height = site["width"], site["height"]
    slice_plan = site["slice_plan"]
    ports = {}
    for phase, (low, high) in slice_plan["rails"].items():
        ports[f"ph_{phase}"] = ("Metal2", (0, low, width, high))
    for select in range(SELECTS):
        y = site["tracks"][segment, select]
        ports[f"sel_{select}"] = ("Metal4", (0, y - METAL_WIDTH / 2, width, y + METAL_WIDTH / 2))
    half = slice_plan["strip_width"] / 2
    for name, x in slice_plan["rf_x"].items():
        ports[f"rf_{name}"] = ("Metal3", (x - half, 0, x + half, height))
    for group, y in enumerate(site["taps"]):
        ports[f"vg_{group}"] = ("Metal5", (TAP_MARGIN, y - TAP_HEIGHT / 2, width - TAP_MARGIN, y + TAP_HEIGHT / 2))
    low, high = slice_plan["vss_y"]
    ports["vss"] = ("Metal1", (0, low, width, high))
    return ports


def label(canvas, ports):
    return {name: canvas.port(layer, name, *box) for name, (layer, box) in ports.items()}


def unit_record(site, segment, ports):
    g = site["geometry"]
    return {
        "cell": "vm_unit",
        "segment": segment,
        "site": {"width_um": site["width"], "height_um": site["height"],
                 "least_width_um": site["min_width"], "least_height_um": site["min_height"]},
        "slice": {"x_um": 0.0, "width_um": site["slice_plan"]["width"], "height_um": site["slice_plan"]["height"]},
        "rotator": {"x_um": site["rotator_x"], "width_um": g["width"]},
        "ports": ports,
        "tracks": [{"segment": seg, "select": select, "net": f"sel{seg}_{select}", "layer": "Metal4",
                    "box": [0.0, snap(y - METAL_WIDTH / 2), site["width"], snap(y + METAL_WIDTH / 2)]}
                   for (seg, select), y in sorted(site["tracks"].items())],
        "select_vias": [{"select": select, "x_um": snap(site["rotator_x"] + g["stubs"][select]), "layer": "Via3"}
                        for select in range(SELECTS)],
        "vg_taps": [{"net": f"vg_{group}", "layer": "Metal5", "y_um": y, "height_um": TAP_HEIGHT,
                     "stack_y_um": stack}
                    for group, (y, stack) in enumerate(zip(site["taps"], site["stacks"]))],
    }


def build_unit(layout, site, base, segment):
    """vm_unit of one segment, with its ports labelled: only the four tracks of its own segment carry names."""
    top = build_variant(layout, site, base, segment, "vm_unit")
    ports = label(Canvas(layout, top), port_boxes(site, segment))
    return top, unit_record(site, segment, ports)


def read_segment(text, segments):
    try:
        segment = int(text)
    except ValueError:
        fail(f"segment {text!r} is not a number")
    if not 0 <= segment < segments:
        fail(f"segment {segment} is not one of the {segments} segments")
    return segment


def main():
    sizing, out, report_path = setting("sizing"), setting("out"), setting("report")
    segments = read_segments(sizing)
    segment = read_segment(setting("segment"), segments)
    pitch = setting("pitch", "")
    layout = new_layout()
    site = plan(layout, sizing, segments, read_pitch(pitch) if pitch else None)
    top, record = build_unit(layout, site, build_base(layout, site), segment)
    write(layout, top, out)
    write_report(report_path, record)
    print(f"vm_unit of segment {segment}, site {site['width']:.3f} x {site['height']:.3f} um, written to {out}")


if __name__ == "__main__":
    main()
