from herds.netlist.spice import Instance, Subcircuit
from herds.vm.cells import NMOS, PMOS, inverter, mos, nor2

COMPARATOR_PORTS = ("vin_p", "vin_n", "vref_p", "vref_n", "clk", "vbias", "q", "qb", "vdd", "vss")


def flash_ports(comparators):
    taps = [f"tap_{number}" for number in range(1, comparators + 1)]
    codes = [f"d_{number}" for number in range(1, comparators + 1)]
    return ("vin_p", "vin_n", *taps, "clk", "vbias", *codes, "vdd", "vss")


def comparator_cell(devices):
    """Preamplifier with a signal pair and a reference pair into one pair of rppd loads, a StrongARM latch
    and a latch of two NOR2 behind inverters that holds the decision while the StrongARM latch resets."""
    pre, latch, hold = devices["preamp"], devices["latch"], devices["hold"]
    cell = Subcircuit("flash_comparator", COMPARATOR_PORTS)

    # the reference pair is crossed, so the preamp amplifies (vin_p - vin_n) - (vref_p - vref_n)
    cell.instances.append(mos("xsa", "pre_n", "vin_p", "tail_s", "vss", NMOS, pre["pair"]))
    cell.instances.append(mos("xsb", "pre_p", "vin_n", "tail_s", "vss", NMOS, pre["pair"]))
    cell.instances.append(mos("xra", "pre_p", "vref_p", "tail_r", "vss", NMOS, pre["pair"]))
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


def flash_cell(comparators):
    """The comparators alone: comparator k takes tap k against tap (n + 1 - k) as its reference."""
    cell = Subcircuit("flash", flash_ports(comparators))
    for number in range(1, comparators + 1):
        mirror = comparators + 1 - number
        cell.instances.append(Instance(f"xcmp{number:02d}", ("vin_p", "vin_n", f"tap_{number}", f"tap_{mirror}", "clk",
                                                             "vbias", f"d_{number}", f"db_{number}", "vdd", "vss"),
                                       "flash_comparator"))
    return cell


def flash_cells(record):
    return [comparator_cell(record["devices"]), flash_cell(record["design"]["comparators"])]
