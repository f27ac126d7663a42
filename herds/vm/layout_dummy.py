# Run in KLayout's interpreter:
#   klayout -zz -r herds/vm/layout_dummy.py -rd sizing=build/vm/sizing.json -rd out=build/vm/vm_dummy.gds
#       -rd report=build/vm/vm_dummy.json [-rd pitch=WIDTH,HEIGHT]
# with KLAYOUT_PATH set to the kit's klayout folder.

import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from layout_common import (ACTIV, BOUNDARY, CONT, CONT_SIZE, GATPOLY, METAL1, POLY_PAD, Canvas,  # noqa: E402
                           new_layout, setting, shapes_of, snap, write, write_report)
import layout_rotator  # noqa: E402
import layout_unit  # noqa: E402

GATE_CONTACT_OFFSET = 0.35
BAR_OFFSET = 0.25
BAR_WIDTH = 0.30
STUB_WIDTH = 0.21
TIED = ("nmos", "rppd")


def devices(layout, slice_cell):
    """The slice's switches and resistors with their placement, without its substrate tap."""
    placed = []
    for instance in slice_cell.each_inst():
        child = instance.cell
        if child.is_pcell_variant() and child.pcell_declaration().name() in TIED:
            placed.append((child, instance.dcplx_trans))
    return placed


def build(layout, site):
    """vm_dummy: the unit's outline and joined metal, the slice's devices with every terminal on vss, and the
    ptap strip of the rotator."""
    cell = layout.create_cell("vm_dummy")
    canvas = Canvas(layout, cell)
    width, height = site["width"], site["height"]
    strip_left = snap(site["rotator_x"] + site["geometry"]["strip_left"])
    middle = sum(site["channel"]) / 2

    switches, heads = [], []
    for child, trans in devices(layout, site["slice"]):
        canvas.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        kind = child.pcell_declaration().name()
        if kind == "nmos":
            active = max(shapes_of(layout, child, ACTIV, trans), key=lambda box: box.area())
            switches.append((active, shapes_of(layout, child, METAL1, trans), shapes_of(layout, child, GATPOLY, trans)))
        else:
            heads += shapes_of(layout, child, METAL1, trans)

    lower = [item for item in switches if item[0].center().y < middle]
    upper = [item for item in switches if item[0].center().y >= middle]
    lower_bar = (snap(min(a.bottom for a, _, _ in lower) - BAR_OFFSET - BAR_WIDTH),
                 snap(min(a.bottom for a, _, _ in lower) - BAR_OFFSET))
    upper_bar = (snap(max(a.top for a, _, _ in upper) + BAR_OFFSET),
                 snap(max(a.top for a, _, _ in upper) + BAR_OFFSET + BAR_WIDTH))
    gate_bar = (snap(middle - BAR_WIDTH / 2), snap(middle + BAR_WIDTH / 2))
    left = min(box.left for _, columns, _ in switches for box in columns)
    left = snap(min([left] + [box.left for box in heads]))
    for low, high in (lower_bar, upper_bar, gate_bar):
        canvas.box(METAL1, left, low, strip_left + BAR_WIDTH, high)

    # drains and sources onto the bar beside their row, gates through a contact onto the middle bar
    for active, columns, fingers in switches:
        below = active.center().y < middle
        for column in columns:
            if below:
                canvas.box(METAL1, column.left, lower_bar[1], column.right, active.bottom)
            else:
                canvas.box(METAL1, column.left, active.top, column.right, upper_bar[0])
        for finger in fingers:
            x = finger.center().x
            if below:
                y = snap(active.top + GATE_CONTACT_OFFSET)
                canvas.box(GATPOLY, finger.left, finger.top, finger.right, y)
                canvas.box(METAL1, x - STUB_WIDTH / 2, y - POLY_PAD / 2, x + STUB_WIDTH / 2, gate_bar[0])
            else:
                y = snap(active.bottom - GATE_CONTACT_OFFSET)
                canvas.box(GATPOLY, finger.left, y, finger.right, finger.bottom)
                canvas.box(METAL1, x - STUB_WIDTH / 2, gate_bar[1], x + STUB_WIDTH / 2, y + POLY_PAD / 2)
            canvas.square(GATPOLY, x, y, POLY_PAD)
            canvas.square(CONT, x, y, CONT_SIZE)

    # resistor heads onto the nearer bar
    for head in heads:
        if head.top <= lower_bar[0]:
            canvas.box(METAL1, head.left, head.top, head.right, lower_bar[0])
        else:
            canvas.box(METAL1, head.left, upper_bar[1], head.right, head.bottom)

    layout_rotator.draw_strip(canvas, strip_left, height)
    # no phase rails: a row of units ends at its last unit, and a rail that runs on through the dummy only adds
    # coupling to its neighbouring phases
    layout_unit.draw_joined(canvas, site, rails=False)
    canvas.box(BOUNDARY, 0, 0, width, height)
    low, high = site["slice_plan"]["vss_y"]
    port = canvas.port("Metal1", "vss", 0, low, width, high)
    return cell, {"cell": "vm_dummy", "width_um": width, "height_um": height, "ports": {"vss": port}}


def main():
    sizing, out, report_path = setting("sizing"), setting("out"), setting("report")
    segments = layout_unit.read_segments(sizing)
    pitch = setting("pitch", "")
    layout = new_layout()
    site = layout_unit.plan(layout, sizing, segments, layout_unit.read_pitch(pitch) if pitch else None)
    cell, record = build(layout, site)
    write(layout, cell, out)
    write_report(report_path, record)
    print(f"vm_dummy {site['width']:.3f} x {site['height']:.3f} um written to {out}")


if __name__ == "__main__":
    main()
