import json
import math
from pathlib import Path

from herds import gmid, output, resistor, spice
from herds.netlist.primitives import snap
from herds.output import figure
from herds.vm import driver, extracted
from herds.errors import HerdsError
from herds.spec import SUPPLY_V

TABLE_CORNERS = ("tt", "ff", "ss")
LENGTH_UM = 0.13
RM_WIDTH_UM = 1.0
RM_LENGTH_MIN_UM = 3.0
SIZING_STEPS = 12
ROTATOR_FINGERS = 2

# what the kit's PCells draw, per finger
RANGES_UM = {
    "rm_w_um": (0.5, 20.0),
    "rm_l_um": (0.5, 200.0),
    "finger_w_um": (0.15, 10.0),
    "l_um": (0.13, 10.0),
}

# mixer gates of one phase: two a slice
GATES_PER_SLICE = 2
PHASES = 4



# decoder gates, static logic
DECODER_INVERTER = {"n_w_um": 0.5, "p_w_um": 1.0}
DECODER_NOR = {"n_w_um": 0.5, "p_w_um": 2.0}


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


def size_width(tables, device, target_ohm, gate, channel, fingers=1):
    """Width whose worst-corner on-resistance is target_ohm, after a fixed count of steps, and its fingers.

    A device wider than a finger can be, in the table or in the kit's PCell, is folded into as many equal
    fingers as it needs, at least the count given, and its ron is looked up at the finger's width.
    """
    if not target_ohm > 0:
        raise HerdsError(f"target on-resistance {target_ohm:g} Ohm must be positive")
    widths = tables[next(iter(tables))].arrays["switch_width_um"]
    low, high = float(widths[0]), float(widths[-1])
    finger_max = min(high, RANGES_UM["finger_w_um"][1])
    least = fingers
    width = 2.0 * fingers
    for _ in range(SIZING_STEPS):
        fingers = max(least, math.ceil(width / finger_max - 1e-9))
        finger = min(max(width / fingers, low), high)
        ron_w, corner, temp = worst_ron_w(tables, device, finger, LENGTH_UM, gate, channel)
        width = ron_w / target_ohm
    width = snap(width)
    fingers = max(least, math.ceil(width / finger_max - 1e-9))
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


def gate_loads(spec, tables, switch_w):
    """Gate capacitance per um of a switch on at VCM, and the load of one LO phase with its wire."""
    on_nmos = gate_capacitance_per_um(tables, "nmos", SUPPLY_V - spec.vcm_v, 0.0, spec.vcm_v)
    return on_nmos, GATES_PER_SLICE * spec.slices * on_nmos * switch_w + driver.WIRE_F


def switch_level(spec, tables, corner, temp):
    """VCM plus the mixer switch's Vth at its on bias, the level that a pulse must pass."""
    return spec.vcm_v + tables[corner].value("nmos", "vth", LENGTH_UM, SUPPLY_V - spec.vcm_v, 0.0, spec.vcm_v, temp)


def size_vm(spec, tables, rppd):
    slice_ohm = spec.slice_ohm
    vcm = spec.vcm_v

    # mixer switch and rotator at their worst corner
    switch_target = spec.switch_share * slice_ohm
    switch_w, switch_fingers, switch_worst, switch_corner, switch_temp = size_width(
        tables, "nmos", switch_target, SUPPLY_V, vcm)
    rotator_target = spec.rotator_share * slice_ohm
    rotator_w, rotator_fingers, rotator_worst, rotator_corner, rotator_temp = size_width(
        tables, "nmos", rotator_target, SUPPLY_V, vcm, fingers=ROTATOR_FINGERS)

    # resistor at typ takes the rest
    # a slice of few ohms widens its resistor rather than shortening it below a few squares
    rm_target = slice_ohm - switch_target - rotator_target
    rm_w = RM_WIDTH_UM
    rm_l = snap(rppd.length_um(rm_w, rm_target))
    if rm_l < RM_LENGTH_MIN_UM:
        rm_w = snap(rppd.width_um(RM_LENGTH_MIN_UM, rm_target))
        rm_l = snap(rppd.length_um(rm_w, rm_target))
    check_range("rppd l", rm_l, "rm_l_um")
    check_range("rppd w", rm_w, "rm_w_um")

    # prediction at tt 27 C, which the whole-VM operating point checks
    rm_typ = rppd.resistance(rm_w, rm_l, "typ")
    switch_tt = ron_at(tables, "tt", 27.0, "nmos", switch_w, switch_fingers, SUPPLY_V, vcm)
    rotator_tt = ron_at(tables, "tt", 27.0, "nmos", rotator_w, rotator_fingers, SUPPLY_V, vcm)
    slice_tt = rm_typ + switch_tt + rotator_tt

    # gate loads, the switches on with their channel at VCM, and the driver scaled to them
    on_nmos, lo_load = gate_loads(spec, tables, switch_w)
    mixer_gate = on_nmos * switch_w
    gates = GATES_PER_SLICE * spec.slices
    lo_driver = driver.sized(spec.lo_driver, gates * switch_w)
    lo_current = 4 * lo_load * SUPPLY_V * spec.lo_hz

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
        "rm": {"w_um": rm_w, "l_um": rm_l, "b": 0},
        "mixer_switch": device(switch_w, switch_fingers),
        "rotator_switch": device(rotator_w, rotator_fingers),
        "decoder": decoder,
        "lo_driver": lo_driver,
    }
    where = "gate 1.2 V, channel at VCM {:g} V".format(vcm)
    predictions = {
        "slice_ohm_target": figure(slice_ohm, "Ohm", f"{spec.slices} slices times r_total_ohm {spec.r_total_ohm:g}"),
        "rm_ohm": figure(rm_typ, "Ohm", f"rppd w {rm_w:g} um, l {rm_l:g} um: rsh {rppd.sheet_ohm['typ']:g} Ohm/sq "
                                        f"over w + {rppd.width_offset_um:g} um, two contacts of "
                                        f"{rppd.contact_ohm_um:g} Ohm um / w, typ"),
        "switch_ron_worst_ohm": figure(switch_worst, "Ohm", f"ron table at {switch_corner} {switch_temp:g} C, the "
                                                            f"highest of every corner and temperature, {where}; target "
                                                            f"switch_share {spec.switch_share:g} of the slice"),
        "rotator_ron_worst_ohm": figure(rotator_worst, "Ohm", f"ron table at {rotator_corner} {rotator_temp:g} C, the "
                                                              f"highest, {rotator_fingers} fingers, {where}; target "
                                                              f"rotator_share {spec.rotator_share:g} of the slice"),
        "switch_ron_tt_ohm": figure(switch_tt, "Ohm", f"ron table at tt 27 C, {where}"),
        "rotator_ron_tt_ohm": figure(rotator_tt, "Ohm", f"ron table at tt 27 C, {where}"),
        "slice_ohm_tt": figure(slice_tt, "Ohm", "rm_ohm + switch_ron_tt_ohm + rotator_ron_tt_ohm, per side; "
                                                "the slice layout's wiring is not counted"),
        "mixer_gate_f": figure(mixer_gate, "F", f"cgg table at tt 27 C, VGS {SUPPLY_V - vcm:g} V, VDS 0, VSB {vcm:g} V"),
        "lo_gate_load_f": figure(lo_load, "F", f"{gates} mixer gates and {driver.WIRE_F * 1e12:g} pF of first-cut "
                                               "LO wire"),
        "lo_current_cvf_a": figure(lo_current, "A", "C V f of four phases into their gate and wire load; the drivers' "
                                                    "own gates, junctions and crowbar current are left out"),
        "decoder_output_ohm": figure(decoder_out, "Ohm", f"two series pmos of {nor_p_w:g} um, ron table at "
                                                         f"{up_corner} {up_temp:g} C, the highest"),
        "select_load_f": figure(select_load, "F", f"{largest} slices of four rotator gates, cgg table at tt 27 C"),
        "select_time_constant_s": figure(decoder_out * select_load, "s", "decoder_output_ohm times select_load_f, "
                                                                         "the settling behind finding D3"),
    }
    return devices, predictions


def bench_settings(spec, devices, wire=None):
    """The driver bench's load: the mixer switches of one phase and each phase's wire, the first cut's
    0.1 pF where no extracted netlist is given, else the capacitance that the extraction holds on ph_0 to
    ph_3."""
    switch = devices["mixer_switch"]
    if wire is None:
        wire_f, source = [driver.WIRE_F] * PHASES, f"first-cut {driver.WIRE_F * 1e12:g} pF a phase"
    else:
        wire_f = [extracted.net_capacitance(wire, f"ph_{phase}") for phase in range(PHASES)]
        source = f"extracted, {wire}"
    return {"wire_f": wire_f, "wire_source": source, "vcm_v": spec.vcm_v, "switch_w_um": switch["w_um"],
            "switch_l_um": switch["l_um"], "switch_ng": switch["ng"], "gates": GATES_PER_SLICE * spec.slices}


def size_with_driver_bench(spec, tables, rppd, folder, wire=None):
    """Sizes the VM and runs its LO driver through the driver bench at the nine points."""
    devices, predictions = size_vm(spec, tables, rppd)
    folder = Path(folder)
    settings = bench_settings(spec, devices, wire)
    points = driver.points_from_limits()
    netlist = driver.write_netlist(folder / "driver.spice", devices["lo_driver"])
    outcome = driver.Outcome(spec.lo_driver, driver.run_points(netlist, points, spec.lo_hz, settings, folder,
                                                               spec.kit))
    typical = outcome.figures.get("tt_27")
    if typical is None:
        raise HerdsError("the nine points of the driver bench hold no tt_27")
    predictions["lo_duty_tt_pct"] = figure(typical.duty_pct, "%", "driver bench at tt 27 C, the narrowest phase above "
                                                                  "half the supply, real switch gates and the wire")
    predictions["lo_current_tt_a"] = figure(typical.current_a, "A", "driver bench at tt 27 C, four phases into real "
                                                                    "switch gates and the wire")
    predictions["lo_current_a"] = figure(outcome.current(), "A", f"driver bench at {driver.CURRENT_POINT} with "
                                                                 "best-case capacitance")
    bench = {
        "deck": str(driver.BENCH.relative_to(driver.ROOT)),
        "driver": spec.lo_driver,
        "settings": settings,
        "runs": len(points),
        "misses": outcome.misses(),
        "points": {point: figures.__dict__ for point, figures in outcome.figures.items()},
    }
    return devices, predictions, bench


def record(spec, devices, predictions, tables, overrides, generator, bench=None):
    return {
        "spec": str(spec.path),
        "design": {"kit": spec.kit, "slices": spec.slices, "segments": spec.segments, "lo_hz": spec.lo_hz,
                   "vcm_v": spec.vcm_v, "r_total_ohm": spec.r_total_ohm, "switch_share": spec.switch_share,
                   "rotator_share": spec.rotator_share, "lo_driver": spec.lo_driver, "overrides": overrides},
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
    print(f"rppd w {rm['w_um']:g} um l {rm['l_um']:g} um; mixer switch W {switch['w_um']:g} um L {switch['l_um']:g} um "
          f"in {switch['ng']} fingers; rotator switch W {rotator['w_um']:g} um in {rotator['ng']} fingers")
    chain = devices["lo_driver"]
    stages = [("gate", chain["gate"])] + [(f"clock{index}", item) for index, item in enumerate(chain["clock"])]
    stages += [(chain["former"], chain["pulse"])] + [(f"stage{index}", item) for index, item in enumerate(chain["buffers"])]
    print("LO driver W (um): " + ", ".join(f"{name} n {item['n']['w_um']:g} p {item['p']['w_um']:g}"
                                          for name, item in stages))
    bench = sizing.get("lo_driver_bench")
    if bench:
        wires = ", ".join(f"{wire * 1e15:.1f}" for wire in bench["settings"]["wire_f"])
        print(f"LO driver bench ({bench['deck']}, {bench['runs']} runs), driver {bench['driver']}, "
              f"wire of ph_0 to ph_3 {wires} fF ({bench['settings']['wire_source']})")
        print(f"{'point':<8} {'level':>7} {'peak':>7} {'duty':>8} {'overlap':>9} {'current':>9}")
        for point, item in bench["points"].items():
            print(f"{point:<8} {item['level_v']:7.3f} {item['peak_v']:7.3f} {item['duty_pct']:7.2f}% "
                  f"{item['overlap_ps']:6.2f} ps {item['current_a'] * 1e3:6.2f} mA")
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
