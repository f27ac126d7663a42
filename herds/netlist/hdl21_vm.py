# Runs in .venv-hdl21 with hdl21 and ihp-hdl21, started by herds size vm:
#   .venv-hdl21/bin/python herds/netlist/hdl21_vm.py < sizing.json > devices.json
# It reads a sizing record and prints the device list of every VM cell as JSON, for the
# project's SPICE writer. It imports nothing from herds, whose packages this venv lacks.

import json
import sys

import hdl21 as h
from ihp_hdl21.pdk_data import IhpMosParams, res_module
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

PHASES = 4
LO_INPUTS = ("lo_0", "lo_90", "lo_180", "lo_270")
VIRTUAL_GROUNDS = ("vg_ip", "vg_qp", "vg_in", "vg_qn")
SELECT = {(1, 1): 0, (0, 1): 1, (0, 0): 2, (1, 0): 3}
MOS_PARAMS = ("w", "l", "ng", "m")
RPPD_PARAMS = ("w", "l", "b", "m")


@h.paramclass
class RppdParams:
    w = h.Param(dtype=h.Scalar, desc="Width in um", default=1.0)
    l = h.Param(dtype=h.Scalar, desc="Length in um", default=2.0)
    b = h.Param(dtype=h.Scalar, desc="Bends", default=0)
    m = h.Param(dtype=h.Scalar, desc="Multiplier", default=1)


# the kit's rppd takes a bend count b, which the resistor parameters of ihp-hdl21 leave out
RPPD = res_module("rppd", numterminals=3, params=RppdParams)


def module(name, ports, signals=()):
    cell = h.Module(name=name)
    for port in ports:
        cell.add(h.Port(name=port))
    for signal in signals:
        cell.add(h.Signal(name=signal))
    return cell


def mos(cell, name, device, drain, gate, source, bulk, size):
    params = IhpMosParams(w=size["w_um"], l=size["l_um"], ng=size["ng"], m=1)
    nets = {port: getattr(cell, net) for port, net in zip("dgsb", (drain, gate, source, bulk))}
    cell.add(device(params)(**nets), name=name)


def vm_slice(devices):
    cell = module("vm_slice", ("rf_p", "rf_n", "ph_0", "ph_1", "ph_2", "ph_3", "bb_0", "bb_1", "bb_2", "bb_3", "vss"),
                  ("m_p", "m_n"))
    resistor = devices["rm"]
    params = RppdParams(w=resistor["w_um"], l=resistor["l_um"], b=resistor["b"], m=1)
    cell.add(RPPD(params)(p=cell.rf_p, n=cell.m_p, b=cell.vss), name="xrp")
    cell.add(RPPD(params)(p=cell.rf_n, n=cell.m_n, b=cell.vss), name="xrn")
    for phase in range(PHASES):
        gate = f"ph_{phase}"
        mos(cell, f"xmp{phase}", LV_NMOS, f"bb_{phase}", gate, "m_p", "vss", devices["mixer_switch"])
        mos(cell, f"xmn{phase}", LV_NMOS, f"bb_{(phase + 2) % PHASES}", gate, "m_n", "vss", devices["mixer_switch"])
    return cell


def vm_rotator(devices):
    cell = module("vm_rotator", ("bb_0", "bb_1", "bb_2", "bb_3", "sel_0", "sel_1", "sel_2", "sel_3",
                                 "vg_0", "vg_1", "vg_2", "vg_3", "vss"))
    for select in range(PHASES):
        for branch in range(PHASES):
            mos(cell, f"xr{select}{branch}", LV_NMOS, f"vg_{(branch + select) % PHASES}", f"sel_{select}",
                f"bb_{branch}", "vss", devices["rotator_switch"])
    return cell


def vm_unit(slice_cell, rotator_cell):
    cell = module("vm_unit", ("rf_p", "rf_n", "ph_0", "ph_1", "ph_2", "ph_3", "sel_0", "sel_1", "sel_2", "sel_3",
                              "vg_0", "vg_1", "vg_2", "vg_3", "vss"), ("bb_0", "bb_1", "bb_2", "bb_3"))
    cell.add(slice_cell(**{port: getattr(cell, port) for port in slice_cell.ports}), name="xslice")
    cell.add(rotator_cell(**{port: getattr(cell, port) for port in rotator_cell.ports}), name="xrotator")
    return cell


def inverter(cell, name, node_in, node_out, supply, sizes):
    mos(cell, f"xn{name}", LV_NMOS, node_out, node_in, "vss", "vss", sizes["n"])
    mos(cell, f"xp{name}", LV_PMOS, node_out, node_in, supply, supply, sizes["p"])


def nor2(cell, name, first, second, node_out, supply, sizes):
    mos(cell, f"xn{name}a", LV_NMOS, node_out, first, "vss", "vss", sizes["n"])
    mos(cell, f"xn{name}b", LV_NMOS, node_out, second, "vss", "vss", sizes["n"])
    mos(cell, f"xp{name}a", LV_PMOS, f"{name}_mid", first, supply, supply, sizes["p"])
    mos(cell, f"xp{name}b", LV_PMOS, node_out, second, f"{name}_mid", supply, sizes["p"])


def nand2(cell, name, first, second, node_out, supply, sizes):
    mos(cell, f"xn{name}a", LV_NMOS, node_out, first, f"{name}_mid", "vss", sizes["n"])
    mos(cell, f"xn{name}b", LV_NMOS, f"{name}_mid", second, "vss", "vss", sizes["n"])
    mos(cell, f"xp{name}a", LV_PMOS, node_out, first, supply, supply, sizes["p"])
    mos(cell, f"xp{name}b", LV_PMOS, node_out, second, supply, supply, sizes["p"])


def vm_decoder(devices):
    sizes = devices["decoder"]
    cell = module("vm_decoder", ("i", "q", "sel_0", "sel_1", "sel_2", "sel_3", "vdd", "vss"),
                  ("i_b", "q_b") + tuple(f"s{select}_mid" for select in range(PHASES)))
    inverter(cell, "i", "i", "i_b", "vdd", sizes["inverter"])
    inverter(cell, "q", "q", "q_b", "vdd", sizes["inverter"])
    level = {("i", 1): "i_b", ("i", 0): "i", ("q", 1): "q_b", ("q", 0): "q"}
    for (bit_i, bit_q), select in sorted(SELECT.items(), key=lambda item: item[1]):
        nor2(cell, f"s{select}", level["i", bit_i], level["q", bit_q], f"sel_{select}", "vdd", sizes["nor"])
    return cell


def vm_lo_driver(devices):
    sizes = devices["lo_driver"]
    clocks = [f"clock_{index}" for index in range(len(sizes["clock"]) - 1)]
    stages = [f"stage_{index}" for index in range(len(sizes["buffers"]) - 1)]
    pulse = ["pulse"] if sizes["buffers"] else []
    cell = module("vm_lo_driver", ("lo", "en", "clock_prev", "clock", "ph", "vdd_lo", "vss"),
                  ("lo_b", "gate_mid", "pulse_mid", *clocks, *pulse, *stages))
    nand2(cell, "gate", "lo", "en", "lo_b", "vdd_lo", sizes["gate"])
    node = "lo_b"
    for index, stage in enumerate(sizes["clock"]):
        output = "clock" if index == len(sizes["clock"]) - 1 else f"clock_{index}"
        inverter(cell, f"clock{index}", node, output, "vdd_lo", stage)
        node = output
    node = "pulse" if sizes["buffers"] else "ph"
    if sizes["former"] == "nand2":
        nand2(cell, "pulse", "clock", "clock_prev", node, "vdd_lo", sizes["pulse"])
    else:
        nor2(cell, "pulse", "clock_prev", "clock", node, "vdd_lo", sizes["pulse"])
    for index, stage in enumerate(sizes["buffers"]):
        output = "ph" if index == len(sizes["buffers"]) - 1 else f"stage_{index}"
        inverter(cell, f"stage{index}", node, output, "vdd_lo", stage)
        node = output
    return cell


def vm(segments, unit, decoder, driver):
    codes = [f"code_i{bit}" for bit in range(segments)] + [f"code_q{bit}" for bit in range(segments)]
    selects = [f"sel{bit}_{select}" for bit in range(segments) for select in range(PHASES)]
    internal = [f"clock_{phase}" for phase in range(PHASES)] + [f"ph_{phase}" for phase in range(PHASES)] + selects
    cell = module("vm", ("rf_p", "rf_n", *LO_INPUTS, "en", *codes, *VIRTUAL_GROUNDS, "vdd_lo", "vdd", "vss"), internal)

    def net(name):
        return getattr(cell, name)

    for phase in range(PHASES):
        previous = (phase - 1) % PHASES
        cell.add(driver(lo=net(LO_INPUTS[phase]), en=cell.en, clock_prev=net(f"clock_{previous}"),
                        clock=net(f"clock_{phase}"), ph=net(f"ph_{phase}"), vdd_lo=cell.vdd_lo, vss=cell.vss),
                 name=f"xlo{phase}")
    digits = len(str(2 ** (segments - 1) - 1))
    for bit in range(segments):
        select = {f"sel_{index}": net(f"sel{bit}_{index}") for index in range(PHASES)}
        cell.add(decoder(i=net(f"code_i{bit}"), q=net(f"code_q{bit}"), vdd=cell.vdd, vss=cell.vss, **select),
                 name=f"xdec{bit}")
        grounds = {f"vg_{index}": net(ground) for index, ground in enumerate(VIRTUAL_GROUNDS)}
        phases = {f"ph_{phase}": net(f"ph_{phase}") for phase in range(PHASES)}
        for number in range(2 ** bit):
            cell.add(unit(rf_p=cell.rf_p, rf_n=cell.rf_n, vss=cell.vss, **phases, **select, **grounds),
                     name=f"xu{bit}_{number:0{digits}d}")
    return cell


def number(value):
    """A parameter as a plain number: an integer where it is whole, else a float."""
    decimal = value.number * (10 ** value.prefix.value) if hasattr(value, "prefix") else value
    if decimal == int(decimal):
        return int(decimal)
    return float(decimal)


def device_list(cell):
    instances = []
    for name, instance in cell.instances.items():
        target = instance.of
        if isinstance(target, h.Module):
            ports = list(target.ports)
            model, params = target.name, []
        else:
            ports = [port.name for port in target.module.port_list]
            model = target.module.name
            keys = RPPD_PARAMS if model == "rppd" else MOS_PARAMS
            params = []
            for key in keys:
                value = number(getattr(target.params, key))
                # lengths and widths are given in um
                params.append([key, value * 1e-6 if key in ("w", "l") else value])
        instances.append({"name": name, "nets": [instance.conns[port].name for port in ports],
                          "model": model, "params": params})
    return {"name": cell.name, "ports": list(cell.ports), "instances": instances}


def main():
    record = json.load(sys.stdin)
    devices = record["devices"]
    slice_cell = vm_slice(devices)
    rotator_cell = vm_rotator(devices)
    unit = vm_unit(slice_cell, rotator_cell)
    decoder = vm_decoder(devices)
    driver = vm_lo_driver(devices)
    top = vm(record["design"]["segments"], unit, decoder, driver)
    h.elaborate(top)
    cells = [slice_cell, rotator_cell, unit, decoder, driver, top]
    json.dump({"hdl21": h.__version__ if hasattr(h, "__version__") else "unknown",
               "cells": [device_list(cell) for cell in cells]}, sys.stdout)


main()
