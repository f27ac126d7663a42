import re
from pathlib import Path

from herds.errors import HerdsError

_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = _NUMBER.match(text)
    if match is None:
        raise HerdsError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    return value * _SUFFIXES[match.group(2).lower()] if match.group(2) else value


def on_net(node, net):
    # with wire resistance the extraction names a net's other pieces NET__something
    return node == net or node.startswith(f"{net}__")


def net_capacitance(path, net):
    """Every extracted capacitor between a piece of net and another net, summed, in farads.

    A capacitor between two pieces of the net itself is not counted, and a net that no element of the
    netlist touches is an error, so a misspelt net never reads as a net without wire.
    """
    path = Path(path)
    if not path.is_file():
        raise HerdsError(f"{path}: no such extracted netlist")
    total, touched = 0.0, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        if any(on_net(word, net) for word in words[1:]):
            touched = True
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise HerdsError(f"{path}:{number}: a capacitor line needs two nodes and a value")
        first, second = on_net(words[1], net), on_net(words[2], net)
        if first != second:
            total += spice_number(words[3])
    if not touched:
        raise HerdsError(f"{path} holds no net {net}")
    return total
