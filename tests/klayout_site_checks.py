# Prints as JSON, for each GDS of -rd latchup (comma-separated), the farthest that any point of an nmos active
# lies from its nearest substrate tie (null where the cell has no tie), and for each GDS of -rd dummies, the
# Activ and poly pieces that are not on the net of the vss label.
import json
import math

import klayout.db as db

SAMPLE_UM = 0.25


def load(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(True)
    return layout, top


def region(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()


def points(polygon, dbu):
    """Vertices and points every SAMPLE_UM along the edges, in um."""
    for edge in polygon.each_edge():
        steps = max(1, math.ceil(edge.length() * dbu / SAMPLE_UM))
        for step in range(steps):
            yield ((edge.p1.x + (edge.p2.x - edge.p1.x) * step / steps) * dbu,
                   (edge.p1.y + (edge.p2.y - edge.p1.y) * step / steps) * dbu)


def distance(x, y, box):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return math.hypot(dx, dy)


def farthest_from_tie(path):
    layout, top = load(path)
    activ, psd, nwell, poly = (region(layout, top, pair) for pair in ((1, 0), (14, 0), (31, 0), (5, 0)))
    nmos = ((activ - psd) - nwell).interacting(poly)
    ties = [polygon.bbox().to_dtype(layout.dbu) for polygon in ((activ & psd) - nwell).each()]
    worst, where = 0.0, None
    for polygon in nmos.each():
        for x, y in points(polygon, layout.dbu):
            nearest = min((distance(x, y, box) for box in ties), default=math.inf)
            if nearest > worst:
                worst, where = nearest, [round(x, 3), round(y, 3)]
    return {"nmos": nmos.count(), "ties": len(ties), "farthest_um": None if math.isinf(worst) else worst,
            "at": where}


def loose_pieces(path):
    layout, top = load(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = l2n.make_layer(layout.layer(1, 0), "activ")
    poly = l2n.make_layer(layout.layer(5, 0), "poly")
    block = l2n.make_layer(layout.layer(28, 0), "block")
    cont = l2n.make_layer(layout.layer(6, 0), "cont")
    metal1 = l2n.make_layer(layout.layer(8, 0), "metal1")

    # the resistor body lies under the salicide block, so each head is its own piece
    diffusion = activ - poly
    wire = poly - block
    l2n.register(diffusion, "diffusion")
    l2n.register(wire, "wire")
    for layer in (diffusion, wire, cont, metal1):
        l2n.connect(layer)
    l2n.connect(diffusion, cont)
    l2n.connect(wire, cont)
    l2n.connect(cont, metal1)
    l2n.extract_netlist()

    labels = [shape.text for shape in top.shapes(layout.layer(8, 25)).each() if shape.is_text()]
    vss = [text for text in labels if text.string == "vss"]
    if len(vss) != 1:
        return {"vss_labels": len(vss), "loose": []}
    vss_net = l2n.probe_net(metal1, db.Point(vss[0].x, vss[0].y))
    loose = []
    pieces = 0
    for name, layer in (("diffusion", diffusion), ("poly", wire)):
        for polygon in layer.merged().each():
            pieces += 1
            corner = next(polygon.each_point_hull())
            net = l2n.probe_net(layer, db.Point(corner.x + 1, corner.y + 1))
            if net is None or vss_net is None or net.cluster_id != vss_net.cluster_id:
                box = polygon.bbox().to_dtype(layout.dbu)
                loose.append({"piece": name, "box": [box.left, box.bottom, box.right, box.top]})
    return {"vss_labels": 1, "pieces": pieces, "loose": loose}


result = {"latchup": {}, "dummies": {}}
for path in filter(None, latchup.split(",")):  # noqa: F821 (set by -rd)
    result["latchup"][path] = farthest_from_tie(path)
for path in filter(None, dummies.split(",")):  # noqa: F821 (set by -rd)
    result["dummies"][path] = loose_pieces(path)
print(json.dumps(result))
