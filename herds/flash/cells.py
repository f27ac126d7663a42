from herds.netlist.spice import Instance, Subcircuit, instance_line
from herds.netlist.primitives import NMOS, PMOS, inverter, mos, nand2, nor2

COMPARATOR_PORTS = ("vin_p", "vin_n", "vref_p", "vref_n", "clk", "vbias", "q", "qb", "vdd", "vss")


def bias_device(devices):
    """The diode-connected input of the tails' mirror, one for the whole flash: a tail's size, so each tail
    carries the current put into vbias."""
    return mos("xbias", "vbias", "vbias", "vss", "vss", NMOS, devices["preamp"]["tail"])


def bias_line(devices):
    """The mirror input as a line of a deck, for the benches of a comparator alone."""
    return instance_line(bias_device(devices))


def comparator_cell(devices):
    """Preamplifier of two pairs into one pair of rppd loads, a StrongARM latch and a latch of two NOR2
    behind inverters that holds the decision while the StrongARM latch resets."""
    pre, latch, hold = devices["preamp"], devices["latch"], devices["hold"]
    cell = Subcircuit("flash_comparator", COMPARATOR_PORTS)

    # each pair compares one input with the reference of the same side, vin_p with vref_p and vin_n with
    # vref_n, and their outputs are crossed, so the preamp amplifies (vin_p - vref_p) - (vin_n - vref_n).
    # At a threshold both pairs stand balanced whatever the tap, so every comparator of the flash has the
    # preamp's full gain there; a pair of the inputs against a pair of the references would meet the outer
    # thresholds with both pairs steered.
    cell.instances.append(mos("xsa", "pre_n", "vin_p", "tail_s", "vss", NMOS, pre["pair"]))
    cell.instances.append(mos("xsb", "pre_p", "vref_p", "tail_s", "vss", NMOS, pre["pair"]))
    cell.instances.append(mos("xra", "pre_p", "vin_n", "tail_r", "vss", NMOS, pre["pair"]))
    cell.instances.append(mos("xrb", "pre_n", "vref_n", "tail_r", "vss", NMOS, pre["pair"]))
    cell.instances.append(mos("xts", "tail_s", "vbias", "vss", "vss", NMOS, pre["tail"]))
    cell.instances.append(mos("xtr", "tail_r", "vbias", "vss", "vss", NMOS, pre["tail"]))
    load = pre["load"]
    params = (("w", load["w_um"] * 1e-6), ("l", load["l_um"] * 1e-6), ("b", load["b"]), ("m", 1))
    cell.instances.append(Instance("xlp", ("vdd", "pre_p", "vss"), "rppd", params))
    cell.instances.append(Instance("xln", ("vdd", "pre_n", "vss"), "rppd", params))

    # StrongARM latch: x falls when pre_p is above pre_n
    cell.instances.append(mos("xlin_p", "side_p", "pre_p", "latch_s", "vss", NMOS, latch["input"]))
    cell.instances.append(mos("xlin_n", "side_n", "pre_n", "latch_s", "vss", NMOS, latch["input"]))
    cell.instances.append(mos("xlcn_x", "x", "y", "side_p", "vss", NMOS, latch["cross_n"]))
    cell.instances.append(mos("xlcn_y", "y", "x", "side_n", "vss", NMOS, latch["cross_n"]))
    cell.instances.append(mos("xlcp_x", "x", "y", "vdd", "vdd", PMOS, latch["cross_p"]))
    cell.instances.append(mos("xlcp_y", "y", "x", "vdd", "vdd", PMOS, latch["cross_p"]))
    cell.instances.append(mos("xltail", "latch_s", "clk", "vss", "vss", NMOS, latch["tail"]))
    for node in ("x", "y", "side_p", "side_n"):
        cell.instances.append(mos(f"xlreset_{node}", node, "clk", "vdd", "vdd", PMOS, latch["reset"]))

    # inverters load x and y alike whatever the held decision, and the NOR2 pair holds q while both are low
    inverter(cell, "buffer_x", "x", "set", "vdd", hold)
    inverter(cell, "buffer_y", "y", "reset", "vdd", hold)
    nor2(cell, "hold_q", "reset", "qb", "q", "vdd", hold)
    nor2(cell, "hold_qb", "set", "q", "qb", "vdd", hold)
    return cell


def majority(cell, name, first, second, third, inverted, supply, sizes):
    """Inverted majority of three inputs, the mirror gate of a full adder's carry."""
    n, p = sizes["n"], sizes["p"]
    cell.instances.append(mos(f"xn{name}a", inverted, first, f"{name}_na", "vss", NMOS, n))
    cell.instances.append(mos(f"xn{name}b", f"{name}_na", second, "vss", "vss", NMOS, n))
    cell.instances.append(mos(f"xn{name}c", inverted, third, f"{name}_nc", "vss", NMOS, n))
    cell.instances.append(mos(f"xn{name}d", f"{name}_nc", first, "vss", "vss", NMOS, n))
    cell.instances.append(mos(f"xn{name}e", f"{name}_nc", second, "vss", "vss", NMOS, n))
    cell.instances.append(mos(f"xp{name}a", inverted, first, f"{name}_pa", supply, PMOS, p))
    cell.instances.append(mos(f"xp{name}b", f"{name}_pa", second, supply, supply, PMOS, p))
    cell.instances.append(mos(f"xp{name}c", inverted, third, f"{name}_pc", supply, PMOS, p))
    cell.instances.append(mos(f"xp{name}d", f"{name}_pc", first, supply, supply, PMOS, p))
    cell.instances.append(mos(f"xp{name}e", f"{name}_pc", second, supply, supply, PMOS, p))


def or_tree(cell, name, inputs, output, sizes):
    """OR of the inputs from alternating NOR2 and NAND2, an inverter where an odd one is left over."""
    level, positive, depth = list(inputs), True, 0
    while len(level) > 1:
        reduced = []
        for index in range(0, len(level) - 1, 2):
            node = f"{name}_{depth}_{index // 2}"
            (nor2 if positive else nand2)(cell, f"{name}{depth}g{index // 2}", level[index], level[index + 1], node,
                                          "vdd", sizes)
            reduced.append(node)
        if len(level) % 2:
            node = f"{name}_{depth}_odd"
            inverter(cell, f"{name}{depth}odd", level[-1], node, "vdd", sizes)
            reduced.append(node)
        level, positive, depth = reduced, not positive, depth + 1
    if positive:
        inverter(cell, f"{name}buf_a", level[0], f"{name}_buffered", "vdd", sizes)
        inverter(cell, f"{name}buf_b", f"{name}_buffered", output, "vdd", sizes)
    else:
        inverter(cell, f"{name}out", level[0], output, "vdd", sizes)


def encoder_cell(bits, sizes):
    """Thermometer to binary. A majority of three neighbours first removes any single bubble, then bit j is
    the OR of the runs c(m 2^j) and not c((m + 1) 2^j) for odd m."""
    comparators = 2 ** bits - 1
    codes = [f"d_{number}" for number in range(1, comparators + 1)]
    outputs = [f"b_{bit}" for bit in range(bits)]
    cell = Subcircuit("flash_encoder", (*codes, *outputs, "vdd", "vss"))
    level = {0: "vdd", comparators + 1: "vss"}
    level.update({number: f"d_{number}" for number in range(1, comparators + 1)})
    for number in range(1, comparators + 1):
        majority(cell, f"m{number:02d}", level[number - 1], level[number], level[number + 1], f"nc_{number}", "vdd",
                 sizes)
        inverter(cell, f"c{number:02d}", f"nc_{number}", f"c_{number}", "vdd", sizes)
    for bit in range(bits):
        step = 2 ** bit
        terms = []
        for odd in range(1, 2 ** (bits - bit), 2):
            low, high = odd * step, (odd + 1) * step
            if high > comparators:
                terms.append(f"c_{low}")
                continue
            term = f"t{bit}_{low}"
            nor2(cell, f"term{bit}x{low:02d}", f"nc_{low}", f"c_{high}", term, "vdd", sizes)
            terms.append(term)
        or_tree(cell, f"or{bit}x", terms, f"b_{bit}", sizes)
    return cell


def ladder(cell, comparators, segment):
    """One rppd ladder of equal segments from vrefn at tap 0 to vrefp at the top."""
    params = (("w", segment["w_um"] * 1e-6), ("l", segment["l_um"] * 1e-6), ("b", segment["b"]), ("m", 1))
    taps = ["vrefn"] + [f"tap_{number}" for number in range(1, comparators + 1)] + ["vrefp"]
    for number in range(comparators + 1):
        cell.instances.append(Instance(f"xrl{number:02d}", (taps[number + 1], taps[number], "vss"), "rppd", params))


def flash_cell(comparators, devices, bits):
    """The whole ADC. Comparator k takes tap k against tap (n + 1 - k) as its reference; the ladder runs
    between vrefp and vrefn, the tails' mirror input sits on vbias, which takes a current, and the encoder
    gives the bits."""
    ports = ("vin_p", "vin_n", "vrefp", "vrefn", "clk", "vbias", *[f"b_{bit}" for bit in range(bits)], "vdd", "vss")
    cell = Subcircuit("flash", ports)
    for number in range(1, comparators + 1):
        mirror = comparators + 1 - number
        cell.instances.append(Instance(f"xcmp{number:02d}", ("vin_p", "vin_n", f"tap_{number}", f"tap_{mirror}", "clk",
                                                             "vbias", f"d_{number}", f"db_{number}", "vdd", "vss"),
                                       "flash_comparator"))
    cell.instances.append(bias_device(devices))
    ladder(cell, comparators, devices["ladder"])
    cell.instances.append(Instance("xenc", (*[f"d_{number}" for number in range(1, comparators + 1)],
                                            *[f"b_{bit}" for bit in range(bits)], "vdd", "vss"), "flash_encoder"))
    return cell


def flash_cells(record):
    devices, design = record["devices"], record["design"]
    return [comparator_cell(devices), encoder_cell(design["bits"], devices["encoder"]),
            flash_cell(design["comparators"], devices, design["bits"])]
