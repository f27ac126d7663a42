from herds.netlist.spice import Instance

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
GRID_UM = 0.01


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def mos(name, drain, gate, source, bulk, model, size):
    params = (("w", size["w_um"] * 1e-6), ("l", size["l_um"] * 1e-6), ("ng", size["ng"]), ("m", 1))
    return Instance(name, (drain, gate, source, bulk), model, params)


def inverter(cell, name, node_in, node_out, supply, sizes):
    cell.instances.append(mos(f"xn{name}", node_out, node_in, "vss", "vss", NMOS, sizes["n"]))
    cell.instances.append(mos(f"xp{name}", node_out, node_in, supply, supply, PMOS, sizes["p"]))


def nor2(cell, name, first, second, node_out, supply, sizes):
    cell.instances.append(mos(f"xn{name}a", node_out, first, "vss", "vss", NMOS, sizes["n"]))
    cell.instances.append(mos(f"xn{name}b", node_out, second, "vss", "vss", NMOS, sizes["n"]))
    cell.instances.append(mos(f"xp{name}a", f"{name}_mid", first, supply, supply, PMOS, sizes["p"]))
    cell.instances.append(mos(f"xp{name}b", node_out, second, f"{name}_mid", supply, PMOS, sizes["p"]))


def nand2(cell, name, first, second, node_out, supply, sizes):
    cell.instances.append(mos(f"xn{name}a", node_out, first, f"{name}_mid", "vss", NMOS, sizes["n"]))
    cell.instances.append(mos(f"xn{name}b", f"{name}_mid", second, "vss", "vss", NMOS, sizes["n"]))
    cell.instances.append(mos(f"xp{name}a", node_out, first, supply, supply, PMOS, sizes["p"]))
    cell.instances.append(mos(f"xp{name}b", node_out, second, supply, supply, PMOS, sizes["p"]))
