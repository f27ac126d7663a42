# Run in KLayout's interpreter:
#   klayout -zz -r herds/vm/lef_read.py -rd gds=build/vm/vm.gds -rd query=QUERY.json -rd out=FACTS.json
# Answers what the LEF writer and its reader ask of a GDS: the top cell's outline and labels, the labels on the
# metal under each pin shape, the obstructions of every metal, and the metal that a set of shapes leaves bare.

import json
import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from layout_common import METALS, fail, setting  # noqa: E402


def box_of(values, dbu):
    left, bottom, right, top = (round(float(value) / dbu) for value in values)
    if not (left < right and bottom < top):
        fail(f"the box {values} is empty")
    return db.Box(left, bottom, right, top)


def microns(box, dbu):
    return [round(value * dbu, 4) for value in (box.left, box.bottom, box.right, box.top)]


def labels(layout, top):
    """Texts of the top cell on each metal's pin and text layers, by metal."""
    found = {}
    for metal, (_, pin, text) in METALS.items():
        for purpose in (pin, text):
            for shape in top.each_shape(layout.layer(*purpose)):
                if shape.is_text():
                    found.setdefault(metal, []).append((shape.text.string, shape.text.trans.disp))
    return found


def main():
    path, query_path, out = setting("gds"), setting("query"), setting("out")
    try:
        with open(query_path) as handle:
            query = json.load(handle)
        pins = query["pins"]
        closing = float(query["closing_um"])
        cover = query.get("cover")
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"{query_path}: not a query of the LEF reader ({error})")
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
    metal = {name: db.Region(top.begin_shapes_rec(layout.layer(*drawn))).merged()
             for name, (drawn, _, _) in METALS.items()}
    texts = labels(layout, top)

    # each pin shape: on metal of its layer, and the labels on the pieces of metal that it touches
    answers = []
    pin_regions = {name: db.Region() for name in METALS}
    for pin in pins:
        if pin.get("layer") not in METALS:
            fail(f"pin {pin.get('name')}: {pin.get('layer')!r} is no metal of the kit")
        box = box_of(pin["box"], dbu)
        shape = db.Region(box)
        pin_regions[pin["layer"]].insert(box)
        pieces = metal[pin["layer"]].interacting(shape)
        names = sorted({name for name, point in texts.get(pin["layer"], [])
                        if any(polygon.inside(point) for polygon in pieces.each())})
        answers.append({"name": pin["name"], "layer": pin["layer"], "box": microns(box, dbu),
                        "on_metal": (shape - metal[pin["layer"]]).is_empty(), "labels": names})

    # the rest of the metal, with narrow gaps closed, less the pin shapes, as rectangles
    step = round(closing / dbu)
    obstructions = {}
    for name, region in metal.items():
        closed = (region.sized(step).sized(-step) | region).merged() if step > 0 else region
        rest = (closed - pin_regions[name]).merged()
        pieces = rest.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        boxes = []
        for polygon in pieces.each():
            if not polygon.is_box():
                fail(f"{path}: {name} holds a shape that is not rectilinear at {polygon.bbox()}")
            boxes.append(polygon.bbox())
        boxes.sort(key=lambda box: (box.bottom, box.left, box.top, box.right))
        if boxes:
            obstructions[name] = [microns(box, dbu) for box in boxes]

    bare = {}
    if cover is not None:
        for name, region in metal.items():
            shapes = db.Region()
            for values in cover.get(name, []):
                shapes.insert(box_of(values, dbu))
            left = region - shapes
            if not left.is_empty():
                bare[name] = {"area_um2": round(left.area() * dbu * dbu, 6), "at": microns(left.bbox(), dbu)}

    with open(out, "w") as handle:
        json.dump({"gds": path, "top": top.name, "dbu_um": dbu, "outline": microns(top.bbox(), dbu),
                   "labels": {name: sorted({text for text, _ in found}) for name, found in texts.items()},
                   "pins": answers, "obstructions": obstructions, "bare": bare}, handle)
        handle.write("\n")


if __name__ == "__main__":
    main()
