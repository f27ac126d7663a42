from herds.constellation import SELECT
from herds.netlist.primitives import NMOS, inverter, mos, nand2, nor2
from herds.netlist.spice import Instance, Subcircuit

PHASES = 4
VIRTUAL_GROUNDS = ("vg_ip", "vg_qp", "vg_in", "vg_qn")
LO_INPUTS = ("lo_0", "lo_90", "lo_180", "lo_270")

SLICE_PORTS = ("rf_p", "rf_n", "ph_0", "ph_1", "ph_2", "ph_3", "bb_0", "bb_1", "bb_2", "bb_3", "vss")
ROTATOR_PORTS = ("bb_0", "bb_1", "bb_2", "bb_3", "sel_0", "sel_1", "sel_2", "sel_3",
                 "vg_0", "vg_1", "vg_2", "vg_3", "vss")
UNIT_PORTS = ("rf_p", "rf_n", "ph_0", "ph_1", "ph_2", "ph_3", "sel_0", "sel_1", "sel_2", "sel_3",
              "vg_0", "vg_1", "vg_2", "vg_3", "vss")
DECODER_PORTS = ("i", "q", "sel_0", "sel_1", "sel_2", "sel_3", "vdd", "vss")
DRIVER_PORTS = ("lo", "en", "clock_prev", "clock", "ph", "vdd_lo", "vss")

# segments of the tile's units, a row each; the tile checks four of the five select vias at once
TILE_SEGMENTS = ((1, 2), (3, 4))


def vm_ports(segments):
    codes = [f"code_i{bit}" for bit in range(segments)] + [f"code_q{bit}" for bit in range(segments)]
    return ("rf_p", "rf_n", *LO_INPUTS, "en", *codes, *VIRTUAL_GROUNDS, "vdd_lo", "vdd", "vss")


def slice_cell(devices):
    resistor = devices["rm"]
    params = (("w", resistor["w_um"] * 1e-6), ("l", resistor["l_um"] * 1e-6), ("b", resistor["b"]), ("m", 1))
    cell = Subcircuit("vm_slice", SLICE_PORTS)
    cell.instances.append(Instance("xrp", ("rf_p", "m_p", "vss"), "rppd", params))
    cell.instances.append(Instance("xrn", ("rf_n", "m_n", "vss"), "rppd", params))

    # phase k closes m_p onto bb_k and m_n onto bb_(k+2)
    switch = devices["mixer_switch"]
    for phase in range(PHASES):
        gate = f"ph_{phase}"
        cell.instances.append(mos(f"xmp{phase}", f"bb_{phase}", gate, "m_p", "vss", NMOS, switch))
        cell.instances.append(mos(f"xmn{phase}", f"bb_{(phase + 2) % PHASES}", gate, "m_n", "vss", NMOS, switch))
    return cell


def rotator_cell(devices):
    # select r sends bb_k to vg_(k+r), multiplying the slice's current by j^r
    cell = Subcircuit("vm_rotator", ROTATOR_PORTS)
    for select in range(PHASES):
        for branch in range(PHASES):
            ground = f"vg_{(branch + select) % PHASES}"
            cell.instances.append(mos(f"xr{select}{branch}", ground, f"sel_{select}", f"bb_{branch}", "vss",
                                      NMOS, devices["rotator_switch"]))
    return cell


def unit_cell():
    cell = Subcircuit("vm_unit", UNIT_PORTS)
    cell.instances.append(Instance("xslice", ("rf_p", "rf_n", "ph_0", "ph_1", "ph_2", "ph_3",
                                              "bb_0", "bb_1", "bb_2", "bb_3", "vss"), "vm_slice"))
    cell.instances.append(Instance("xrotator", ("bb_0", "bb_1", "bb_2", "bb_3", "sel_0", "sel_1", "sel_2", "sel_3",
                                                "vg_0", "vg_1", "vg_2", "vg_3", "vss"), "vm_rotator"))
    return cell


def dummy_cell(devices):
    """The slice's resistors and mixer switches with every terminal on vss, for the sites around the units."""
    resistor = devices["rm"]
    params = (("w", resistor["w_um"] * 1e-6), ("l", resistor["l_um"] * 1e-6), ("b", resistor["b"]), ("m", 1))
    cell = Subcircuit("vm_dummy", ("vss",))
    for side in ("p", "n"):
        cell.instances.append(Instance(f"xr{side}", ("vss", "vss", "vss"), "rppd", params))
        for phase in range(PHASES):
            cell.instances.append(mos(f"xm{side}{phase}", "vss", "vss", "vss", "vss", NMOS, devices["mixer_switch"]))
    return cell


def tile_ports():
    selects = [f"sel{segment}_{select}" for row in TILE_SEGMENTS for segment in row for select in range(PHASES)]
    grounds = [f"vg_{index}" for index in range(PHASES)]
    return ("rf_p", "rf_n", "ph_0", "ph_1", "ph_2", "ph_3", *selects, *grounds, "vss")


def tile_cell():
    """Two rows of two units, as the tile for abutment holds them inside its ring of dummies; the dummies are
    shorted and so left out."""
    cell = Subcircuit("vm_tile", tile_ports())
    grounds = tuple(f"vg_{index}" for index in range(PHASES))
    for row, segments in enumerate(TILE_SEGMENTS):
        for column, segment in enumerate(segments):
            selects = tuple(f"sel{segment}_{select}" for select in range(PHASES))
            cell.instances.append(Instance(f"xu{row}{column}", ("rf_p", "rf_n", "ph_0", "ph_1", "ph_2", "ph_3",
                                                                *selects, *grounds, "vss"), "vm_unit"))
    return cell


def decoder_cell(devices):
    """Two code bits to the four one-hot selects of the select table."""
    sizes = devices["decoder"]
    cell = Subcircuit("vm_decoder", DECODER_PORTS)
    inverter(cell, "i", "i", "i_b", "vdd", sizes["inverter"])
    inverter(cell, "q", "q", "q_b", "vdd", sizes["inverter"])

    # select r is high when both bits match its row, so its NOR takes the complements of that row
    level = {("i", 1): "i_b", ("i", 0): "i", ("q", 1): "q_b", ("q", 0): "q"}
    for (bit_i, bit_q), select in sorted(SELECT.items(), key=lambda item: item[1]):
        nor2(cell, f"s{select}", level["i", bit_i], level["q", bit_q], f"sel_{select}", "vdd", sizes["nor"])
    return cell


def lo_driver_cell(devices):
    """One phase: its clock gated by en and buffered, the pulse formed by a small gate of this clock and
    the previous phase's, and a short chain of inverters into the mixer gates.

    A nand2 former takes the true clocks and an odd count of inverters follows it. A nor2 former takes
    the complements, which the clock chain's second inverter gives, and an even count follows it.
    """
    sizes = devices["lo_driver"]
    cell = Subcircuit("vm_lo_driver", DRIVER_PORTS)
    nand2(cell, "gate", "lo", "en", "lo_b", "vdd_lo", sizes["gate"])
    node = "lo_b"
    for index, stage in enumerate(sizes["clock"]):
        output = "clock" if index == len(sizes["clock"]) - 1 else f"clock_{index}"
        inverter(cell, f"clock{index}", node, output, "vdd_lo", stage)
        node = output

    # the later clock drives the device next to the output, so the earlier one has already settled the
    # stack's middle node when the pulse starts
    node = "ph" if not sizes["buffers"] else "pulse"
    if sizes["former"] == "nand2":
        nand2(cell, "pulse", "clock", "clock_prev", node, "vdd_lo", sizes["pulse"])
    else:
        nor2(cell, "pulse", "clock_prev", "clock", node, "vdd_lo", sizes["pulse"])
    for index, stage in enumerate(sizes["buffers"]):
        output = "ph" if index == len(sizes["buffers"]) - 1 else f"stage_{index}"
        inverter(cell, f"stage{index}", node, output, "vdd_lo", stage)
        node = output
    return cell


def vm_cell(segments):
    cell = Subcircuit("vm", vm_ports(segments))

    # phase k is on while lo_k and lo_(k-1) are both high
    for phase in range(PHASES):
        previous = (phase - 1) % PHASES
        cell.instances.append(Instance(f"xlo{phase}", (LO_INPUTS[phase], "en", f"clock_{previous}", f"clock_{phase}",
                                                       f"ph_{phase}", "vdd_lo", "vss"), "vm_lo_driver"))

    for bit in range(segments):
        selects = tuple(f"sel{bit}_{select}" for select in range(PHASES))
        cell.instances.append(Instance(f"xdec{bit}", (f"code_i{bit}", f"code_q{bit}", *selects, "vdd", "vss"),
                                       "vm_decoder"))
        digits = len(str(2 ** (segments - 1) - 1))
        for number in range(2 ** bit):
            cell.instances.append(Instance(f"xu{bit}_{number:0{digits}d}",
                                           ("rf_p", "rf_n", "ph_0", "ph_1", "ph_2", "ph_3", *selects,
                                            *VIRTUAL_GROUNDS, "vss"), "vm_unit"))
    return cell


def vm_cells(record):
    devices = record["devices"]
    segments = record["design"]["segments"]
    return [slice_cell(devices), rotator_cell(devices), unit_cell(), decoder_cell(devices),
            lo_driver_cell(devices), vm_cell(segments)]


def layout_cells(record):
    """Cells that only the layout has: the dummy and the tile for abutment."""
    return [dummy_cell(record["devices"]), tile_cell()]
