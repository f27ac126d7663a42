import json
import math
from pathlib import Path

from herds import gmid, output, resistor, spice
from herds.vm import driver
from herds.errors import HerdsError
from herds.spec import SUPPLY_V

TABLE_CORNERS = ("tt", "ff", "ss")
LENGTH_UM = 0.13
RM_WIDTH_UM = 1.0
GRID_UM = 0.01
SIZING_STEPS = 12
ROTATOR_FINGERS = 2

# what the kit's PCells draw, per finger
RANGES_UM = {
    "rm_w_um": (0.5, 20.0),
    "rm_l_um": (0.5, 200.0),
    "switch_w_um": (0.15, 10.0),
    "finger_w_um": (0.15, 10.0),
    "l_um": (0.13, 10.0),
}

# mixer gates of one phase: two a slice
GATES_PER_SLICE = 2

# first-cut LO line of one phase, before the array is drawn
LO_WIRE_F = 0.1e-12

# last stage: pull-down time constant of a twelfth of the LO period into the phase load
EDGE_PERIOD_FRACTION = 1 / 12
DRIVER_FINGER_UM = 5.0
TAPER = 3.0
CHAIN_PN = 2.0

# decoder gates, static logic
DECODER_INVERTER = {"n_w_um": 0.5, "p_w_um": 1.0}
DECODER_NOR = {"n_w_um": 0.5, "p_w_um": 2.0}


def figure(value, unit, basis):
    return {"value": value, "unit": unit, "basis": basis}


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def load_tables(folder, corners=TABLE_CORNERS):
    folder = Path(folder)
    tables = {}
    for name in corners:
        path = folder / f"{name}.npz"
        if not path.is_file():
            raise HerdsError(f"{path}: no such table; run herds gmid build --corners {' '.join(corners)}")
        tables[name] = gmid.Tables.load(path)
    return tables


def worst_ron_w(tables, device, finger_um, l_um, gate, channel):
    """Greatest on-resistance times width over every corner and temperature of the tables."""
    worst = None
    for name, table in tables.items():
        for temp in table.arrays["temp_c"]:
            value = table.ron_w(device, finger_um, l_um, gate, channel, float(temp))
            if not math.isfinite(value) or value <= 0:
                raise HerdsError(f"{device} ron x W at {name} {temp:g} C is {value!r}")
            if worst is None or value > worst[0]:
                worst = (value, name, float(temp))
    if worst is None:
        raise HerdsError("no table to search for the highest on-resistance")
    return worst


def size_width(tables, device, target_ohm, gate, channel, fingers=1, finger_max_um=None):
    """Width whose worst-corner on-resistance is target_ohm, after a fixed count of steps."""
    if not target_ohm > 0:
        raise HerdsError(f"target on-resistance {target_ohm:g} Ohm must be positive")
    widths = tables[next(iter(tables))].arrays["switch_width_um"]
    low, high = float(widths[0]), float(widths[-1])
    width = 2.0 * fingers
    for _ in range(SIZING_STEPS):
        if finger_max_um is not None:
            fingers = max(1, math.ceil(width / finger_max_um - 1e-9))
        finger = min(max(width / fingers, low), high)
        ron_w, corner, temp = worst_ron_w(tables, device, finger, LENGTH_UM, gate, channel)
        width = ron_w / target_ohm
    width = snap(width)
    finger = width / fingers
    if not low <= finger <= high:
        raise HerdsError(f"{device} finger of {finger:g} um lies outside the switch table's {low:g} to {high:g} um")
    ron_w, corner, temp = worst_ron_w(tables, device, finger, LENGTH_UM, gate, channel)
    return width, fingers, ron_w / width, corner, temp


def ron_at(tables, corner, temp, device, width_um, fingers, gate, channel):
    return tables[corner].ron_w(device, width_um / fingers, LENGTH_UM, gate, channel, temp) / width_um


def gate_capacitance_per_um(tables, device, vgs, vds, vsb=0.0):
    return tables["tt"].value(device, "cgg_w", LENGTH_UM, vgs, vds, vsb, 27.0)


def check_range(name, value, key):
    low, high = RANGES_UM[key]
    if not low <= value <= high:
        raise HerdsError(f"{name} {value:g} um lies outside the drawable range {low:g} to {high:g} um")
    return value


def device(w_um, fingers=1, l_um=LENGTH_UM):
    check_range("finger width", w_um / fingers, "finger_w_um")
    check_range("length", l_um, "l_um")
    return {"w_um": w_um, "l_um": l_um, "ng": fingers}


def size_lo_driver(tables, spec, load_f, gate_nmos_f, gate_pmos_f, taper=TAPER, ratio=None):
    """LO driver: a NAND with en, two inverters and the pulse NOR, tapered from the NOR.

    The NOR's nmos meets the pull-down time constant at the worst corner. Without a ratio each pmos of
    its stack meets half that resistance; with one it is ratio times the nmos.
    """
    period = 1 / spec.lo_hz
    tau = period * EDGE_PERIOD_FRACTION
    pull_down = tau / load_f
    nor_n, n_fingers, n_ron, *_ = size_width(tables, "nmos", pull_down, SUPPLY_V, 0.0,
                                             finger_max_um=DRIVER_FINGER_UM)
    if ratio is None:
        nor_p, p_fingers, p_ron, *_ = size_width(tables, "pmos", pull_down / 2, 0.0, SUPPLY_V,
                                                 finger_max_um=DRIVER_FINGER_UM)
    else:
        nor_p = snap(ratio * nor_n)
        p_fingers = max(1, math.ceil(nor_p / DRIVER_FINGER_UM - 1e-9))
        p_ron = worst_ron_w(tables, "pmos", nor_p / p_fingers, LENGTH_UM, 0.0, SUPPLY_V)[0] / nor_p
    nor_input_f = nor_n * gate_nmos_f + nor_p * gate_pmos_f

    # each chain output drives its own NOR and the next phase's
    chain_load_f = 2 * nor_input_f
    stages = []
    load = chain_load_f
    for name in ("inverter_2", "inverter_1", "nand"):
        input_f = load / taper
        unit = input_f / (gate_nmos_f + CHAIN_PN * gate_pmos_f)
        if name == "nand":
            # two nmos in series, so each is twice as wide for the same pull-down
            unit = input_f / (2 * gate_nmos_f + CHAIN_PN * gate_pmos_f)
            n_w = snap(2 * unit)
        else:
            n_w = snap(unit)
        p_w = snap(CHAIN_PN * unit)
        n_f = max(1, math.ceil(n_w / DRIVER_FINGER_UM - 1e-9))
        p_f = max(1, math.ceil(p_w / DRIVER_FINGER_UM - 1e-9))
        stages.append((name, {"n": device(n_w, n_f), "p": device(p_w, p_f)},
                       n_w * gate_nmos_f + p_w * gate_pmos_f))
        load = input_f
    stages.reverse()

    sizes = {name: value for name, value, _ in stages}
    sizes["nor"] = {"n": device(nor_n, n_fingers), "p": device(nor_p, p_fingers)}
    inputs = {name: capacitance for name, _, capacitance in stages}
    switched = load_f + chain_load_f + inputs["inverter_1"] + inputs["inverter_2"]
    return sizes, {
        "taper": taper,
        "ratio": nor_p / nor_n,
        "tau_s": tau,
        "nor_pull_down_ohm": n_ron,
        "nor_pull_up_ohm": 2 * p_ron,
        "nor_input_f": nor_input_f,
        "chain_load_f": chain_load_f,
        "switched_f": switched,
    }


def gate_loads(spec, tables, switch_w):
    """Gate capacitance per um of a switch on at VCM and of gates in mid swing, and the load of one LO phase."""
    vcm = spec.vcm_v
    on_nmos = gate_capacitance_per_um(tables, "nmos", SUPPLY_V - vcm, 0.0, vcm)
    mid_nmos = gate_capacitance_per_um(tables, "nmos", SUPPLY_V / 2, SUPPLY_V / 2)
    mid_pmos = gate_capacitance_per_um(tables, "pmos", SUPPLY_V / 2, SUPPLY_V / 2)
    lo_load = GATES_PER_SLICE * spec.slices * on_nmos * switch_w + LO_WIRE_F
    return on_nmos, mid_nmos, mid_pmos, lo_load


def switch_level(spec, tables, corner, temp):
    """VCM plus the mixer switch's Vth at its on bias, the level that a pulse must pass."""
    return spec.vcm_v + tables[corner].value("nmos", "vth", LENGTH_UM, SUPPLY_V - spec.vcm_v, 0.0, spec.vcm_v, temp)


def size_vm(spec, tables, rppd, taper=TAPER, ratio=None):
    slice_ohm = spec.slice_ohm
    vcm = spec.vcm_v

    # mixer switch and rotator at their worst corner
    switch_target = spec.switch_share * slice_ohm
    switch_w, _, switch_worst, switch_corner, switch_temp = size_width(
        tables, "nmos", switch_target, SUPPLY_V, vcm)
    rotator_target = spec.rotator_share * slice_ohm
    rotator_w, _, rotator_worst, rotator_corner, rotator_temp = size_width(
        tables, "nmos", rotator_target, SUPPLY_V, vcm, fingers=ROTATOR_FINGERS)
    check_range("mixer switch W", switch_w, "switch_w_um")

    # resistor at typ takes the rest
    rm_target = slice_ohm - switch_target - rotator_target
    rm_l = snap(rppd.length_um(RM_WIDTH_UM, rm_target))
    check_range("rppd l", rm_l, "rm_l_um")
    check_range("rppd w", RM_WIDTH_UM, "rm_w_um")

    # prediction at tt 27 C, which the whole-VM operating point checks
    rm_typ = rppd.resistance(RM_WIDTH_UM, rm_l, "typ")
    switch_tt = ron_at(tables, "tt", 27.0, "nmos", switch_w, 1, SUPPLY_V, vcm)
    rotator_tt = ron_at(tables, "tt", 27.0, "nmos", rotator_w, ROTATOR_FINGERS, SUPPLY_V, vcm)
    slice_tt = rm_typ + switch_tt + rotator_tt

    # gate loads, the switches on with their channel at VCM
    on_nmos, mid_nmos, mid_pmos, lo_load = gate_loads(spec, tables, switch_w)
    mixer_gate = on_nmos * switch_w
    driver, driver_figures = size_lo_driver(tables, spec, lo_load, mid_nmos, mid_pmos, taper, ratio)
    lo_current = 4 * driver_figures["switched_f"] * SUPPLY_V * spec.lo_hz

    # decoder output against the rotator gates of the largest segment (finding D3)
    nor_p_w = DECODER_NOR["p_w_um"]
    pull_up, up_corner, up_temp = worst_ron_w(tables, "pmos", nor_p_w, LENGTH_UM, 0.0, SUPPLY_V)
    decoder_out = 2 * pull_up / nor_p_w
    largest = 2 ** (spec.segments - 1)
    select_load = largest * 4 * on_nmos * rotator_w
    decoder = {
        "inverter": {"n": device(DECODER_INVERTER["n_w_um"]), "p": device(DECODER_INVERTER["p_w_um"])},
        "nor": {"n": device(DECODER_NOR["n_w_um"]), "p": device(DECODER_NOR["p_w_um"])},
    }

    devices = {
        "rm": {"w_um": RM_WIDTH_UM, "l_um": rm_l, "b": 0},
        "mixer_switch": device(switch_w),
        "rotator_switch": device(rotator_w, ROTATOR_FINGERS),
        "decoder": decoder,
        "lo_driver": driver,
    }
    where = "gate 1.2 V, channel at VCM {:g} V".format(vcm)
    predictions = {
        "slice_ohm_target": figure(slice_ohm, "Ohm", f"{spec.slices} slices times r_total_ohm {spec.r_total_ohm:g}"),
        "rm_ohm": figure(rm_typ, "Ohm", f"rppd w {RM_WIDTH_UM:g} um, l {rm_l:g} um: rsh {rppd.sheet_ohm['typ']:g} Ohm/sq "
                                        f"over w + {rppd.width_offset_um:g} um, two contacts of "
                                        f"{rppd.contact_ohm_um:g} Ohm um / w, typ"),
        "switch_ron_worst_ohm": figure(switch_worst, "Ohm", f"ron table at {switch_corner} {switch_temp:g} C, the "
                                                            f"highest of every corner and temperature, {where}; target "
                                                            f"switch_share {spec.switch_share:g} of the slice"),
        "rotator_ron_worst_ohm": figure(rotator_worst, "Ohm", f"ron table at {rotator_corner} {rotator_temp:g} C, the "
                                                              f"highest, {ROTATOR_FINGERS} fingers, {where}; target "
                                                              f"rotator_share {spec.rotator_share:g} of the slice"),
        "switch_ron_tt_ohm": figure(switch_tt, "Ohm", f"ron table at tt 27 C, {where}"),
        "rotator_ron_tt_ohm": figure(rotator_tt, "Ohm", f"ron table at tt 27 C, {where}"),
        "slice_ohm_tt": figure(slice_tt, "Ohm", "rm_ohm + switch_ron_tt_ohm + rotator_ron_tt_ohm, per side; "
                                                "the slice layout's wiring is not counted"),
        "mixer_gate_f": figure(mixer_gate, "F", f"cgg table at tt 27 C, VGS {SUPPLY_V - vcm:g} V, VDS 0, VSB {vcm:g} V"),
        "lo_gate_load_f": figure(lo_load, "F", f"{GATES_PER_SLICE * spec.slices} mixer gates and "
                                               f"{LO_WIRE_F * 1e12:g} pF of first-cut LO wire"),
        "lo_edge_tau_s": figure(driver_figures["tau_s"], "s", "a twelfth of the LO period, the last stage's "
                                                              "pull-down into the phase load"),
        "lo_nor_pull_down_ohm": figure(driver_figures["nor_pull_down_ohm"], "Ohm", "ron table at the worst corner"),
        "lo_nor_pull_up_ohm": figure(driver_figures["nor_pull_up_ohm"], "Ohm",
                                     f"two series pmos of {driver_figures['ratio']:.3g} times the nmos width, ron "
                                     "table at the worst corner"),
        "lo_taper": figure(driver_figures["taper"], "", "fan-out of each chain stage, from the two NOR inputs back"),
        "lo_chain_load_f": figure(driver_figures["chain_load_f"], "F", "two NOR inputs, cgg table at tt 27 C, "
                                                                       "|VGS| and |VDS| 0.6 V"),
        "lo_current_cvf_a": figure(lo_current, "A", f"C V f of four phases, each {driver_figures['switched_f'] * 1e12:.3f} pF "
                                                "of load, NOR inputs and chain gates; junctions and crowbar current "
                                                "are left out"),
        "decoder_output_ohm": figure(decoder_out, "Ohm", f"two series pmos of {nor_p_w:g} um, ron table at "
                                                         f"{up_corner} {up_temp:g} C, the highest"),
        "select_load_f": figure(select_load, "F", f"{largest} slices of four rotator gates, cgg table at tt 27 C"),
        "select_time_constant_s": figure(decoder_out * select_load, "s", "decoder_output_ohm times select_load_f, "
                                                                         "the settling behind finding D3"),
    }
    return devices, predictions


def size_with_driver_bench(spec, tables, rppd, folder):
    """Sizes the VM, then takes the LO driver's taper and P to N ratio from the driver bench's search."""
    devices, predictions = size_vm(spec, tables, rppd)
    load = predictions["lo_gate_load_f"]["value"]
    _, mid_nmos, mid_pmos, _ = gate_loads(spec, tables, devices["mixer_switch"]["w_um"])
    levels = {point: switch_level(spec, tables, corner.process, corner.temp) for point, corner in driver.POINTS.items()}

    def sizes(taper, ratio):
        return size_lo_driver(tables, spec, load, mid_nmos, mid_pmos, taper, ratio)[0]

    outcomes, runs = driver.search(sizes, spec.lo_hz, load, levels, folder, spec.kit)
    period = 1 / spec.lo_hz
    best = driver.choose(outcomes, period)
    devices, predictions = size_vm(spec, tables, rppd, best.taper, best.ratio)
    current = best.figures[driver.CURRENT_POINT].current

    # the chosen driver once more at tt 27 C, the prediction that the twotone bench is held to
    typical_level = switch_level(spec, tables, "tt", 27.0)
    typical = driver.run_point(driver.write_candidate(folder, best.taper, best.ratio, devices["lo_driver"]),
                               spice.Corner(), spec.lo_hz, load, typical_level, Path(folder) / "chosen_tt", kit=spec.kit)
    predictions["lo_current_tt_a"] = figure(typical.current, "A", "driver bench at tt 27 C with typical capacitance, "
                                                                  "four phases into their gate and wire load")
    predictions["lo_current_a"] = figure(current, "A", "driver bench at ff -40 C with best-case capacitance, four "
                                                       "phases into their gate and wire load")
    bench = {
        "deck": str(driver.BENCH.relative_to(driver.BENCH.parents[1])),
        "load_f": load,
        "candidates": [{"taper": outcome.taper, "ratio": outcome.ratio, "shortfall": outcome.shortfall(period),
                        "misses": outcome.misses(period)} for outcome in outcomes],
        "runs": runs,
        "chosen": {"taper": best.taper, "ratio": best.ratio},
        "misses": best.misses(period),
        "points": {point: point_record(best, point, levels[point], period) for point in driver.POINTS},
        "typical": {"level_v": typical_level, "peak_v": driver.worst_peak(typical.pulses),
                    "width_s": driver.worst_width(typical.pulses, period / 4), "current_a": typical.current},
    }
    return devices, predictions, bench


def point_record(outcome, point, level, period):
    figures = outcome.figures.get(point)
    if figures is None:
        return {"level_v": level, "peak_v": outcome.peaks[point], "pulse": "no time above the level"}
    pulses = figures.pulses
    return {"level_v": level, "peak_v": driver.worst_peak(pulses), "width_s": driver.worst_width(pulses, period / 4),
            "overlap_s": driver.worst_overlap(pulses), "centre_lag_s": [pulse.centre_lag for pulse in pulses],
            "current_a": figures.current}


def record(spec, devices, predictions, tables, overrides, generator, bench=None):
    return {
        "spec": str(spec.path),
        "design": {"kit": spec.kit, "slices": spec.slices, "segments": spec.segments, "lo_hz": spec.lo_hz,
                   "vcm_v": spec.vcm_v, "r_total_ohm": spec.r_total_ohm, "switch_share": spec.switch_share,
                   "rotator_share": spec.rotator_share, "overrides": overrides},
        "tables": {name: {"path": str(table.path), "ngspice": table.meta.get("ngspice"),
                          "res": table.meta.get("res"), "cap": table.meta.get("cap")}
                   for name, table in tables.items()},
        "generator": generator,
        "devices": devices,
        "predictions": predictions,
        "lo_driver_bench": bench,
    }


def write(path, sizing):
    output.write_text(path, json.dumps(sizing, indent=1) + "\n")


SCALES = {"Ohm": ((1e3, "kOhm"), (1.0, "Ohm")), "F": ((1e-12, "pF"), (1e-15, "fF")),
          "A": ((1e-3, "mA"), (1e-6, "uA")), "s": ((1e-9, "ns"), (1e-12, "ps")), "C": ((1e-15, "fC"),)}


def scaled(value, unit):
    for scale, name in SCALES.get(unit, ()):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {name}"
    scale, name = SCALES.get(unit, ((1.0, unit),))[-1]
    return f"{value / scale:.4g} {name}"


def print_table(sizing):
    design = sizing["design"]
    devices = sizing["devices"]
    print(f"VM sizing: {design['slices']} slices in {design['segments']} segments, LO {design['lo_hz'] / 1e9:g} GHz, "
          f"VCM {design['vcm_v']:g} V, {design['r_total_ohm']:g} Ohm a side at full code"
          + (f", overriding {', '.join(sorted(design['overrides']))}" if design["overrides"] else ""))
    rm, switch, rotator = devices["rm"], devices["mixer_switch"], devices["rotator_switch"]
    print(f"rppd w {rm['w_um']:g} um l {rm['l_um']:g} um; mixer switch W {switch['w_um']:g} um L {switch['l_um']:g} um; "
          f"rotator switch W {rotator['w_um']:g} um in {rotator['ng']} fingers")
    driver = devices["lo_driver"]
    stages = ", ".join(f"{name} n {driver[name]['n']['w_um']:g} p {driver[name]['p']['w_um']:g}"
                       for name in ("nand", "inverter_1", "inverter_2", "nor"))
    print(f"LO driver W (um): {stages}")
    bench = sizing.get("lo_driver_bench")
    if bench:
        print(f"LO driver bench ({bench['deck']}, {bench['runs']} runs): taper {bench['chosen']['taper']:g}, "
              f"P to N {bench['chosen']['ratio']:g} of {len(bench['candidates'])} candidates")
        print(f"{'point':<8} {'level':>7} {'peak':>7} {'width':>9} {'overlap':>9} {'lag':>9} {'spread':>8} {'current':>9}")
        for point, item in bench["points"].items():
            if "width_s" not in item:
                print(f"{point:<8} {item['level_v']:7.3f} {item['peak_v']:7.3f} {item['pulse']}")
                continue
            lags = item["centre_lag_s"]
            print(f"{point:<8} {item['level_v']:7.3f} {item['peak_v']:7.3f} {item['width_s'] * 1e12:6.1f} ps "
                  f"{item['overlap_s'] * 1e12:6.1f} ps {lags[0] * 1e12:6.1f} ps {(max(lags) - min(lags)) * 1e12:5.2f} ps "
                  f"{item['current_a'] * 1e3:6.2f} mA")
        for miss in bench["misses"]:
            print(f"miss: {miss}")
    width = max(len(name) for name in sizing["predictions"])
    print(f"{'prediction':<{width}}  {'value':>11}  basis")
    for name, item in sizing["predictions"].items():
        print(f"{name:<{width}}  {scaled(item['value'], item['unit']):>11}  {item['basis']}")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise HerdsError(f"{path}: no such sizing; run herds size vm")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise HerdsError(f"{path}: not a readable sizing ({error})") from None
    for key in ("design", "devices", "predictions"):
        if not isinstance(record.get(key), dict):
            raise HerdsError(f"{path}: sizing lacks its {key}")
    return record
