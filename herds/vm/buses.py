import re

import numpy as np

from herds.errors import HerdsError
from herds.kit import kit_path

GROUNDS = ("vg_ip", "vg_qp", "vg_in", "vg_qn")
LIMIT_OHM = 0.25

# names of the drawn layers in the kit's Magic extraction rules
MAGIC_NAMES = {"Metal5": "metal5", "TopMetal1": "metal6", "TopMetal2": "metal7", "TopVia1": "via5", "TopVia2": "via6"}
WORST_VARIANT = "(hrhc),(hrlc)"


def worst_case(kit):
    """The kit's high-end sheet resistance of each metal (ohm/sq) and resistance of each via (ohm a cut), from
    the variant of its Magic extraction rules that carries them."""
    path = kit_path(kit) / "libs.tech" / "magic" / f"{kit}-extract.tech"
    try:
        text = path.read_text()
    except OSError as error:
        raise HerdsError(f"cannot read the kit's extraction rules: {error}") from None
    start = text.find(f"variants {WORST_VARIANT}")
    if start < 0:
        raise HerdsError(f"{path} has no variant {WORST_VARIANT}")
    end = text.find("variants", start + 1)
    section = text[start:end if end > 0 else None]
    values = {}
    for name, magic in MAGIC_NAMES.items():
        kind = "contact" if magic.startswith("via") else "resist"
        pattern = rf"^\s*contact\s+{magic}\s+(\d+)" if kind == "contact" else rf"^\s*resist\s+\S*/{magic}\s+(\d+)"
        match = re.search(pattern, section, re.MULTILINE)
        if not match:
            raise HerdsError(f"{path}: no {kind} for {magic} in the variant {WORST_VARIANT}")
        values[name] = int(match.group(1)) / 1000.0
    return values


def element_ohm(element, values):
    try:
        kind = element["kind"]
        if kind == "via":
            cuts = int(element["cuts"])
            if cuts < 1:
                raise HerdsError(f"a {element['via']} group of {cuts} cuts")
            return values[element["via"]] / cuts
        if kind == "wire":
            length = float(element["length_um"])
            conductance = sum(float(width) / (values[layer] * length)
                              for layer, width in element["widths_um"].items())
            if not length > 0 or not conductance > 0:
                raise HerdsError(f"a wire of {length} um with widths {element['widths_um']}")
            return 1.0 / conductance
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise HerdsError(f"bus element {element!r} is not a wire or a via ({error!r})") from None
    raise HerdsError(f"bus element of kind {kind!r}")


def tap_resistances(bus, values):
    """Resistance from every unit's tap to the pin, each alone, through the whole network."""
    try:
        elements, pin, units = bus["elements"], bus["pin"], bus["units"]
    except (KeyError, TypeError):
        raise HerdsError("a bus without elements, pin and units") from None
    try:
        links = [(element["from"], element["to"]) for element in elements]
    except (KeyError, TypeError):
        raise HerdsError("a bus element without its two nodes") from None

    # only what the pin reaches; a tap it does not reach is an open bus
    reached, frontier = {pin}, [pin]
    while frontier:
        node = frontier.pop()
        for a, b in links:
            for near, far in ((a, b), (b, a)):
                if near == node and far not in reached:
                    reached.add(far)
                    frontier.append(far)
    open_taps = sorted(tap for tap in units if tap not in reached)
    if not units or open_taps:
        raise HerdsError(f"the bus does not join {', '.join(open_taps) or 'any tap'} to its pin {pin!r}")
    nodes = {node: index for index, node in enumerate(sorted(reached))}
    elements = [element for element in elements if element["from"] in nodes]
    size = len(nodes)
    matrix = np.zeros((size, size))
    for element in elements:
        a, b = nodes[element["from"]], nodes[element["to"]]
        if a == b:
            continue
        conductance = 1.0 / element_ohm(element, values)
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance

    # the pin is the reference; a tap that reaches it only through a missing element leaves the matrix singular
    keep = [index for index in range(size) if index != nodes[pin]]
    reduced = matrix[np.ix_(keep, keep)]
    position = {node: keep.index(index) for node, index in nodes.items() if index != nodes[pin]}
    result = {}
    for tap in units:
        current = np.zeros(len(keep))
        current[position[tap]] = 1.0
        voltage = np.linalg.solve(reduced, current)
        result[tap] = float(voltage[position[tap]])
    return result


def farthest(record, values):
    """For each virtual-ground bus, its farthest unit and that unit's resistance to the pin."""
    try:
        nets = record["nets"]
    except (KeyError, TypeError):
        raise HerdsError("the layout record has no virtual-ground buses") from None
    missing = [net for net in GROUNDS if net not in nets]
    if missing:
        raise HerdsError(f"the layout record lacks the bus of {', '.join(missing)}")
    result = {}
    for net in GROUNDS:
        ohms = tap_resistances(nets[net], values)
        tap = max(ohms, key=ohms.get)
        result[net] = {"ohm": ohms[tap], "tap": tap, "unit": nets[net]["units"][tap],
                       "least_ohm": min(ohms.values())}
    return result
