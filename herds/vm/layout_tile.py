# Run in KLayout's interpreter:
#   klayout -zz -r herds/vm/layout_tile.py -rd sizing=build/vm/sizing.json -rd segments=1,2,3,4
#       -rd out=build/vm/vm_tile.gds -rd report=build/vm/vm_tile.json
# with KLAYOUT_PATH set to the kit's klayout folder.

import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from layout_common import BOUNDARY, Canvas, fail, new_layout, setting, snap, write, write_report  # noqa: E402
import layout_dummy  # noqa: E402
import layout_unit  # noqa: E402

UNITS = 2
SITES = UNITS + 2


def read_tile_segments(text, segments):
    """Segments of the tile's units, lower row first, two a row."""
    try:
        values = [int(value) for value in text.split(",")]
    except ValueError:
        fail(f"tile segments {text!r} are not numbers")
    if len(values) != UNITS * UNITS or not all(0 <= value < segments for value in values):
        fail(f"tile segments {text!r} are not {UNITS * UNITS} of the {segments} segments")
    return [values[row * UNITS:(row + 1) * UNITS] for row in range(UNITS)]


def build(layout, site, base, dummy, rows):
    """vm_tile: two rows of two units of the given segments inside a ring of dummies."""
    width, height = site["width"], site["height"]
    variants = {segment: layout_unit.variant(layout, site, base, segment)
                for segment in sorted({segment for row in rows for segment in row})}

    # units in the middle, dummies all round
    top = layout.create_cell("vm_tile")
    canvas = Canvas(layout, top)
    placed = []
    for row in range(SITES):
        for column in range(SITES):
            inner = 1 <= row <= UNITS and 1 <= column <= UNITS
            child = variants[rows[row - 1][column - 1]] if inner else dummy
            canvas.place(child, db.DTrans(db.DVector(column * width, row * height)))
            placed.append({"row": row, "column": column,
                           "cell": f"vm_unit of segment {rows[row - 1][column - 1]}" if inner else "vm_dummy"})
    tile_width, tile_height = snap(SITES * width), snap(SITES * height)
    canvas.box(BOUNDARY, 0, 0, tile_width, tile_height)

    # rails and tracks once a unit row, rf strips once a unit column, every unit's taps, vss once
    ports = {}

    def add(name, layer, x1, y1, x2, y2):
        ports.setdefault(name, []).append(canvas.port(layer, name, x1, y1, x2, y2))

    for row in range(UNITS):
        for column in range(UNITS):
            segment = rows[row][column]
            dx, dy = (column + 1) * width, (row + 1) * height
            for name, (layer, (x1, y1, x2, y2)) in layout_unit.port_boxes(site, segment).items():
                if name.startswith("vg_"):
                    add(name, layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
                elif name.startswith("sel_"):
                    add(f"sel{segment}_{name[-1]}", layer, 0, y1 + dy, tile_width, y2 + dy)
                elif name.startswith("ph_") and column == 0:
                    add(name, layer, width, y1 + dy, tile_width - width, y2 + dy)
                elif name.startswith("rf_") and row == 0:
                    add(name, layer, x1 + dx, 0, x2 + dx, tile_height)
    low, high = site["slice_plan"]["vss_y"]
    add("vss", "Metal1", 0, low, tile_width, high)

    return top, {"cell": "vm_tile", "width_um": tile_width, "height_um": tile_height, "rows_of_segments": rows,
                 "sites": placed, "ports": ports}


def main():
    sizing, out, report_path = setting("sizing"), setting("out"), setting("report")
    segments = layout_unit.read_segments(sizing)
    rows = read_tile_segments(setting("segments"), segments)
    layout = new_layout()
    site = layout_unit.plan(layout, sizing, segments)
    base = layout_unit.build_base(layout, site)
    dummy, _ = layout_dummy.build(layout, site)
    top, record = build(layout, site, base, dummy, rows)
    write(layout, top, out)
    write_report(report_path, record)
    print(f"vm_tile {record['width_um']:.3f} x {record['height_um']:.3f} um written to {out}")


if __name__ == "__main__":
    main()
