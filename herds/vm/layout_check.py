import json
import os
import subprocess
import tempfile
from pathlib import Path

from herds.errors import HerdsError

# three database units of 1 nm, and the rounding of float sums
TOLERANCE_UM = 0.003
ROUNDING_UM = 1e-9
READER = Path(__file__).parent / "layout_read.py"


def read_facts(gds, klayout_path):
    """The GDS's top-cell instances and substrate ties, read by KLayout's interpreter."""
    gds = Path(gds)
    if not gds.is_file():
        raise HerdsError(f"layout check: {gds} does not exist")
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "facts.json"
        command = ["klayout", "-zz", "-r", str(READER), "-rd", f"gds={gds}", "-rd", f"out={out}"]
        try:
            result = subprocess.run(command, capture_output=True, text=True,
                                    env={**os.environ, "KLAYOUT_PATH": str(klayout_path)})
        except OSError as error:
            raise HerdsError(f"layout check: cannot run klayout ({error})") from None
        if result.returncode != 0 or not out.is_file():
            raise HerdsError(f"layout check: klayout could not read {gds}: {result.stderr.strip()}")
        return json.loads(out.read_text())


def array_record(layout_record):
    try:
        array = layout_record["cells"]["vm"]["array"]
        sites = array["sites"]
        width, height = (float(value) for value in array["site_um"])
        gap = float(array["spine_gap_um"])
    except (KeyError, TypeError, ValueError):
        raise HerdsError("layout check: layout.json has no array of sites") from None
    if not sites:
        raise HerdsError("layout check: layout.json lists no sites")
    return sites, width, height, gap


def joined_sites(facts, layout_record):
    """layout.json's sites, each found as an instance of its cell at its place in the GDS, and no other site
    instance in the GDS."""
    sites, width, height, _ = array_record(layout_record)
    placed = {}
    for instance in facts.get("instances", []):
        if instance["cell"].startswith(("vm_unit", "vm_dummy")):
            key = (round(instance["x_um"], 3), round(instance["y_um"], 3))
            if key in placed:
                raise HerdsError(f"layout check: two sites at {key} in the GDS")
            placed[key] = instance
    joined = []
    for site in sites:
        key = (round(float(site["x_um"]), 3), round(float(site["y_um"]), 3))
        instance = placed.pop(key, None)
        if instance is None or instance["cell"] != site["cell"]:
            raise HerdsError(f"layout check: layout.json puts {site['cell']} at {key}, the GDS has "
                             f"{instance['cell'] if instance else 'nothing'}")
        box = instance["boundary_um"]
        if instance["orientation"] != 0 or instance["mirror"] or box is None or \
                abs(box[2] - box[0] - width) > TOLERANCE_UM or abs(box[3] - box[1] - height) > TOLERANCE_UM:
            raise HerdsError(f"layout check: the site at {key} is not an unturned {width:g} x {height:g} um "
                             f"outline")
        joined.append({**site, "box": box})
    if placed:
        raise HerdsError(f"layout check: the GDS has sites that layout.json lacks, at {sorted(placed)[:3]}")
    return joined


def centre_of(sites):
    left = min(site["box"][0] for site in sites)
    bottom = min(site["box"][1] for site in sites)
    right = max(site["box"][2] for site in sites)
    top = max(site["box"][3] for site in sites)
    return (left + right) / 2, (bottom + top) / 2


def centroids(sites):
    """Offset of each segment's centroid from the array centre; segment 0 with the inner dummy, and alone."""
    cx, cy = centre_of(sites)
    groups = {}
    for site in sites:
        if site["kind"] == "unit":
            groups.setdefault(int(site["segment"]), []).append(site)
    inner = [site for site in sites if site["kind"] == "inner dummy"]
    result = {}
    for segment, members in sorted(groups.items()):
        names = [str(segment)] if segment else ["0 alone", "0 with the inner dummy"]
        for name in names:
            chosen = members + (inner if name.endswith("dummy") else [])
            x = sum((site["box"][0] + site["box"][2]) / 2 for site in chosen) / len(chosen)
            y = sum((site["box"][1] + site["box"][3]) / 2 for site in chosen) / len(chosen)
            result[name] = {"sites": len(chosen), "dx_um": x - cx, "dy_um": y - cy}
    return result


def centroid_failures(offsets, segments):
    """The four larger segments on the centre exactly, the 1-slice segment with the inner dummy."""
    failures = []
    wanted = [str(segment) for segment in range(1, segments)] + ["0 with the inner dummy"]
    for name in wanted:
        offset = offsets.get(name)
        if offset is None:
            failures.append(f"segment {name} has no sites")
        elif max(abs(offset["dx_um"]), abs(offset["dy_um"])) > TOLERANCE_UM + ROUNDING_UM:
            failures.append(f"segment {name} has its centroid {offset['dx_um']:+.3f}, {offset['dy_um']:+.3f} um "
                            f"from the array centre")
    return failures


def missing_neighbours(sites, reach):
    """Active sites without a site of the same outline on each side, facing it within reach (the spine gap)."""
    missing = []
    for site in sites:
        if site["kind"] != "unit":
            continue
        x1, y1, x2, y2 = site["box"]
        for side in ("left", "right", "bottom", "top"):
            found = False
            for other in sites:
                a1, b1, a2, b2 = other["box"]
                if other is site:
                    continue
                if side in ("left", "right"):
                    same = abs(b1 - y1) <= TOLERANCE_UM and abs(b2 - y2) <= TOLERANCE_UM
                    gap = x1 - a2 if side == "left" else a1 - x2
                else:
                    same = abs(a1 - x1) <= TOLERANCE_UM and abs(a2 - x2) <= TOLERANCE_UM
                    gap = y1 - b2 if side == "bottom" else b1 - y2
                if same and -TOLERANCE_UM <= gap <= reach + TOLERANCE_UM + ROUNDING_UM:
                    found = True
                    break
            if not found:
                missing.append({"row": site["row"], "column": site["column"], "side": side})
    return missing


def inside(point, contour):
    x, y = point
    result = False
    for (x1, y1), (x2, y2) in zip(contour, contour[1:] + contour[:1]):
        if (y1 > y) != (y2 > y) and x < x1 + (y - y1) * (x2 - x1) / (y2 - y1):
            result = not result
    return result


def closed_rings(facts, sites):
    """Tie polygons outside the sites with a hole that holds every site."""
    left = min(site["box"][0] for site in sites)
    bottom = min(site["box"][1] for site in sites)
    right = max(site["box"][2] for site in sites)
    top = max(site["box"][3] for site in sites)
    corners = [(left, bottom), (right, bottom), (right, top), (left, top)]
    rings = 0
    for polygon in facts.get("ties", []):
        for hole in polygon.get("holes", []):
            if all(inside(corner, hole) for corner in corners):
                rings += 1
    return rings


def check(facts, layout_record, segments):
    """The three properties of the floor plan, with their figures and every failure."""
    sites = joined_sites(facts, layout_record)
    _, _, _, gap = array_record(layout_record)
    offsets = centroids(sites)
    failures = centroid_failures(offsets, segments)
    missing = missing_neighbours(sites, gap)
    failures += [f"the unit at row {entry['row']}, column {entry['column']} has no neighbour on its {entry['side']}"
                 for entry in missing]
    rings = closed_rings(facts, sites)
    if rings != 1:
        failures.append(f"{rings} closed ptap rings hold all sites, not one")
    return {"sites": len(sites), "units": sum(1 for site in sites if site["kind"] == "unit"),
            "centroids": offsets, "missing_neighbours": missing, "closed_rings": rings, "failures": failures}
