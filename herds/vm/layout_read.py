# Run in KLayout's interpreter:
#   klayout -zz -r herds/vm/layout_read.py -rd gds=build/vm/vm.gds -rd out=FACTS.json
# Writes what the layout check of herds reads from a GDS: the top cell's instances with their boundaries, and
# the substrate ties outside all instances' boundaries as polygons with their holes.

import json
import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from layout_common import ACTIV, BOUNDARY, PSD, fail, setting  # noqa: E402


def points(contour, dbu):
    return [[round(point.x * dbu, 4), round(point.y * dbu, 4)] for point in contour]


def main():
    path, out = setting("gds"), setting("out")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # noqa: BLE001 (KLayout raises its own RuntimeError for any unreadable file)
        fail(f"{path}: not a readable GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    dbu = layout.dbu
    boundary = layout.layer(*BOUNDARY)

    instances = []
    sites = db.Region()
    for instance in top.each_inst():
        cell = instance.cell
        box = cell.bbox_per_layer(boundary)
        trans = instance.trans
        placed = box.transformed(trans) if not box.empty() else None
        instances.append({"cell": cell.name, "x_um": round(trans.disp.x * dbu, 4),
                          "y_um": round(trans.disp.y * dbu, 4), "orientation": trans.angle,
                          "mirror": trans.is_mirror(),
                          "boundary_um": None if placed is None else [round(value * dbu, 4) for value in
                                                                      (placed.left, placed.bottom, placed.right,
                                                                       placed.top)]})
        if placed is not None and cell.name.startswith(("vm_unit", "vm_dummy")):
            sites.insert(placed)

    # ties outside the sites: Activ under pSD, merged
    ties = (db.Region(top.begin_shapes_rec(layout.layer(*ACTIV))) &
            db.Region(top.begin_shapes_rec(layout.layer(*PSD)))).merged() - sites.merged()
    polygons = []
    for polygon in ties.merged().each():
        polygons.append({"hull": points(polygon.each_point_hull(), dbu),
                         "holes": [points(polygon.each_point_hole(index), dbu) for index in range(polygon.holes())]})
    with open(out, "w") as handle:
        json.dump({"gds": path, "top": top.name, "dbu_um": dbu, "instances": instances, "ties": polygons}, handle)
        handle.write("\n")
    print(f"{len(instances)} instances and {len(polygons)} tie polygons of {top.name} written to {out}")


if __name__ == "__main__":
    main()
