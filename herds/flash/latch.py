import numpy as np

from herds.errors import HerdsError
from herds.flash import cells

STEPS = 40

# each half-circuit node and its mirror in the other half
HALF_NODES = {"x": (0, 1), "y": (0, -1), "side_p": (1, 1), "side_n": (1, -1), "set": (2, 1), "reset": (2, -1)}
NODE_NAMES = ("x", "side", "hold")


def bisect(function, low, high, steps=STEPS):
    rising = function(high) > function(low)
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(middle) < 0) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def size_of(instance):
    params = dict(instance.params)
    return params["w"] * 1e6, params["l"] * 1e6


def metastable_point(table, devices, vdd, pre_v):
    """DC levels of the latch's nodes with the clock high and both preamp outputs at pre_v: one current flows
    through a cross pmos, a cross nmos, an input device and half the tail."""
    latch, hold = devices["latch"], devices["hold"]

    def current(device, part, vgs, vds, vsb=0.0):
        return table.value(device, "id_w", part["l_um"], vgs, vds, vsb) * part["w_um"]

    def below(x):
        pull_up = current("pmos", latch["cross_p"], vdd - x, vdd - x)
        tail = bisect(lambda node: current("nmos", latch["tail"], vdd, node) - 2 * pull_up, 0.0, x)
        side = bisect(lambda node: current("nmos", latch["input"], pre_v - tail, node - tail, tail) - pull_up, tail, x)
        return pull_up, tail, side

    def balance(x):
        pull_up, _, side = below(x)
        return current("nmos", latch["cross_n"], x - side, x - side, side) - pull_up

    x = bisect(balance, vdd / 4, vdd - 0.05)
    pull_up, tail, side = below(x)
    hold_out = bisect(lambda node: current("nmos", hold["n"], x, node) - current("pmos", hold["p"], vdd - x, vdd - node),
                      0.0, vdd)
    levels = {"vdd": vdd, "clk": vdd, "vss": 0.0, "pre_p": pre_v, "pre_n": pre_v, "latch_s": tail,
              "x": x, "y": x, "side_p": side, "side_n": side, "set": hold_out, "reset": hold_out}
    return levels, pull_up


def device_terms(table, instance, levels, vdd):
    """Conductances and capacitances of one device at its DC levels, its drain taken as the terminal that
    stands further from its source supply."""
    drain, gate, source, bulk = instance.nets
    kind = "nmos" if instance.model == cells.NMOS else "pmos"
    level = {net: levels.get(net, vdd / 2) for net in instance.nets}
    sign = 1 if kind == "nmos" else -1
    if sign * (level[drain] - level[source]) < 0:
        drain, source = source, drain
    vgs = sign * (level[gate] - level[source])
    vds = sign * (level[drain] - level[source])
    vsb = sign * (level[source] - level[bulk])
    width, length = size_of(instance)

    def look(quantity, at_vsb=vsb):
        return table.value(kind, quantity, length, vgs, vds, at_vsb) * width

    # gmb from the drain current's slope over the neighbouring points of the table's VSB axis
    axis = table.arrays["vsb"]
    upper = int(min(max(np.searchsorted(axis, vsb, side="right"), 1), len(axis) - 1))
    low_vsb, high_vsb = float(axis[upper - 1]), float(axis[upper])
    gmb = (look("id_w", low_vsb) - look("id_w", high_vsb)) / (high_vsb - low_vsb)
    overlap = look("cgdol_w")
    gate_cap = look("cgg_w")
    return {"nets": (drain, gate, source, bulk), "gm": look("gm_w"), "gds": look("gds_w"), "gmb": gmb,
            "self": {drain: look("cdd_w"), gate: gate_cap, source: look("css_w")},
            "coupling": {(gate, drain): overlap, (gate, source): gate_cap - overlap}}


def regeneration(table, devices, vdd, pre_v):
    """Time constant of the latch's growth from its metastable point, and what it was made of.

    The growth is the positive eigenvalue of the differential half circuit, whose nodes are x, the side
    node below it and the holding inverter's output; y, side_n and reset move opposite to them.
    """
    levels, current = metastable_point(table, devices, vdd, pre_v)
    size = len(NODE_NAMES)
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))

    def voltage(net):
        node = HALF_NODES.get(net)
        vector = np.zeros(size)
        if node is not None:
            vector[node[0]] = node[1]
        return vector

    counted = []
    for instance in cells.comparator_cell(devices).instances:
        if instance.model not in (cells.NMOS, cells.PMOS):
            continue
        touched = [net for net in instance.nets[:3] if HALF_NODES.get(net, (0, -1))[1] == 1]
        if not touched:
            continue
        counted.append(instance.name)
        terms = device_terms(table, instance, levels, vdd)
        drain, gate, source, bulk = terms["nets"]
        channel = (terms["gm"] * (voltage(gate) - voltage(source)) + terms["gds"] * (voltage(drain) - voltage(source))
                   + terms["gmb"] * (voltage(bulk) - voltage(source)))
        for net in touched:
            row = HALF_NODES[net][0]
            if net == drain:
                conductance[row] += channel
            elif net == source:
                conductance[row] -= channel
            capacitance[row] += terms["self"][net] * voltage(net)
            for (first, second), value in terms["coupling"].items():
                if net in (first, second):
                    other = second if net == first else first
                    capacitance[row] -= value * voltage(other)

    rates = np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))
    growth = max(rate.real for rate in rates)
    if not growth > 0:
        raise HerdsError(f"the latch does not regenerate from its metastable point (x at {levels['x']:.3f} V)")
    return {"tau_s": 1 / growth, "levels": {name: levels[name] for name in ("x", "side_p", "latch_s", "set")},
            "current_a": current, "node_x_f": capacitance[0, 0], "node_side_f": capacitance[1, 1],
            "node_hold_f": capacitance[2, 2], "devices": counted}
