import hashlib
import json
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from herds import output, spice
from herds.constellation import SELECT
from herds.errors import HerdsError
from herds.netlist.primitives import NMOS, mos
from herds.netlist.spice import Instance, instance_line
from herds.vm import phases, twotone, weights
from herds.vm.cells import LO_INPUTS, VIRTUAL_GROUNDS, vm_ports

PHASES = 4
SUPPLY_V = 1.2
WEIGHTS_DECK = Path("benches/weights.sp")
TWOTONE_DECK = Path("benches/twotone.sp")
MODULE = "vm"
MODEL_CARD = "vm_model"

# a slice's conductance against its mixer gate, swept in these steps
GATE_STEP_V = 0.025
# the gates' edges are timed between these fractions of the supply
EDGE_LEVELS = (0.1, 0.9)
LOGIC_WIDTH_V = 0.01
GATE_CAP_F = 10e-15

# every current is held to 1% of itself, except the leakage into grounds that a code does not reach (below a
# tenth of the largest current of its setting), which is held to 1% of that largest
TOLERANCE = 0.01
SMALL_SHARE = 0.1
GAIN_TOLERANCE_DB = 0.5


def compared_codes(segments):
    full = 2 ** segments - 1
    return {"full code in select 0": (full, full), "corner": (0, 0), "axis": (full // 2, 0)}


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def setting_key(phase, selects, segment, drive):
    return int(phase), tuple(int(select) for select in selects), int(segment), str(drive)


# characterisation on the extracted VM

def slice_deck(record, corner):
    """One slice's path from rf_p to a virtual ground at VCM, its mixer gate swept from 0 to the supply."""
    devices = record["devices"]
    vcm = record["design"]["vcm_v"]
    resistor = devices["rm"]
    params = (("w", resistor["w_um"] * 1e-6), ("l", resistor["l_um"] * 1e-6), ("b", resistor["b"]), ("m", 1))
    lines = ["* slice conductance against its mixer gate", *spice.model_lines(corner),
             f"vrf rf 0 {vcm + weights.DIFFERENTIAL_V / 2:g}", f"vground ground 0 {vcm:g}",
             f"vselect select 0 {SUPPLY_V:g}", "vgate gate 0 0",
             instance_line(Instance("xrm", ("rf", "m", "0"), "rppd", params)),
             instance_line(mos("xmixer", "bb", "gate", "m", "0", NMOS, devices["mixer_switch"])),
             instance_line(mos("xrotator", "ground", "select", "bb", "0", NMOS, devices["rotator_switch"])),
             ".control", "set wr_singlescale", "set wr_vecnames", "option klu",
             f"dc vgate 0 {SUPPLY_V:g} {GATE_STEP_V:g}", "wrdata slice.txt i(vground)", ".endc", ".end", ""]
    return "\n".join(lines)


def gate_edges(time, gates, supply, start, stop):
    """Rise and fall of every whole pulse of each gate between the edge levels, as lists a phase."""
    low, high = (fraction * supply for fraction in EDGE_LEVELS)
    rises, falls = [], []
    for phase, voltage in enumerate(gates):
        lows = [(begin, end) for begin, end in phases.intervals_above(time, voltage, low, start, stop)
                if begin > start and end < stop]
        highs = phases.intervals_above(time, voltage, high, start, stop)
        rise, fall = [], []
        for begin, end in highs:
            around = [(outer, after) for outer, after in lows if outer <= begin and end <= after]
            if around:
                rise.append(begin - around[0][0])
                fall.append(around[0][1] - end)
        if not rise:
            raise HerdsError(f"ph_{phase} has no whole pulse from {low:.3f} V to {high:.3f} V and back")
        rises.append(rise)
        falls.append(fall)
    return rises, falls


def characterise(args):
    """herds reference model: the weights bench and the twotone bench on the extracted VM and a slice's
    conductance against its gate, each one ngspice run at tt 27 C."""
    out = Path(args.out)
    report = output.clear(out / "vm_model.json")
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise HerdsError(f"{netlist} does not exist; signoff extract signoff/vm.toml vm writes it")
    record = json.loads(Path(args.sizing).read_text())
    segments = record["design"]["segments"]
    corner = spice.Corner()
    start = os.times()
    jobs = {"twotone": spice.with_netlist(TWOTONE_DECK.read_text(), netlist, corner, SUPPLY_V),
            "weights": spice.with_netlist(WEIGHTS_DECK.read_text(), netlist, corner, SUPPLY_V),
            "slice": slice_deck(record, corner)}

    def run(name):
        spice.run(jobs[name], out / f"model_{name}")
        return name

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        list(pool.map(run, jobs))
    spent = os.times()

    found, currents = weights.read_currents(out / "model_weights", weights.settings)
    if found != segments:
        raise HerdsError(f"the weights run reports {found} segments, the sizing {segments}")
    rows = [{"phase": setting.phase, "selects": list(setting.selects), "segment": setting.segment,
             "drive": setting.drive, "currents_a": [float(value) for value in row]}
            for setting, row in zip(weights.settings(segments), currents)]
    table = spice.read_table(out / "model_slice" / "slice.txt", ["v-sweep", "i(vground)"])
    figures = spice.parse_figures("\n".join(twotone.figures(out / "model_twotone")))
    settings, time, _, probed = twotone.read(out / "model_twotone", probes=True)
    period = 1 / settings["lo_hz"]
    window = (twotone.SETTLE_CYCLES * period, (twotone.SETTLE_CYCLES + int(settings["delta_divider"])) * period)
    inside = (time >= window[0]) & (time <= window[1])
    supply = float(np.mean(probed[-1][inside]))
    rises, falls = gate_edges(time, probed[:-1], supply, *window)
    result = {
        "generator": "herds reference model, by make reference",
        "netlist": str(netlist), "netlist_sha256": fingerprint(netlist), "corner": "tt 27 C",
        "ngspice": spice.version(), "segments": segments, "supply_v": SUPPLY_V, "vcm_v": record["design"]["vcm_v"],
        "swing_v": weights.DIFFERENTIAL_V,
        "weights": {"deck": str(WEIGHTS_DECK), "deck_sha256": fingerprint(WEIGHTS_DECK), "rows": rows},
        "slice": {"about": "one slice's path, rppd, mixer switch and rotator switch of the sizing, rf 5 mV above "
                           "VCM, mixer gate swept",
                  "gate_v": [round(float(value), 6) for value in table["v-sweep"]],
                  "conductance_s": [float(value) / (weights.DIFFERENTIAL_V / 2) for value in table["i(vground)"]]},
        "gates": {"levels_v": [fraction * supply for fraction in EDGE_LEVELS],
                  "rise_s": [float(np.mean(values)) for values in rises],
                  "fall_s": [float(np.mean(values)) for values in falls]},
        "twotone": {"deck": str(TWOTONE_DECK), "deck_sha256": fingerprint(TWOTONE_DECK), **figures},
        "cpu_s": spent.children_user + spent.children_system - start.children_user - start.children_system,
    }
    output.write_text(report, json.dumps(result, indent=1) + "\n")
    print(f"extracted VM at tt 27 C: gain {figures['gain_db']:.3f} dB, narrowest phase {figures['lo_duty_pct']:.2f}%, "
          f"gate rise {np.mean(result['gates']['rise_s']) * 1e12:.1f} ps and fall "
          f"{np.mean(result['gates']['fall_s']) * 1e12:.1f} ps from {EDGE_LEVELS[0]:g} to {EDGE_LEVELS[1]:g} of "
          f"{supply:.3f} V, {result['cpu_s'] / 60:.1f} core-minutes")
    print(f"written: {report}")


# the characterisation record

def finite(values, what, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise HerdsError(f"the characterisation's {what} holds a value that is not a number") from None
    if array.size == 0 or not np.all(np.isfinite(array)) or (positive and not np.all(array > 0)):
        raise HerdsError(f"the characterisation's {what} is empty, not finite{' or not positive' if positive else ''}")
    return array


def load_reference(path):
    """The characterisation record of herds reference model, checked for every part that the model and the
    comparison read."""
    path = Path(path)
    if not path.is_file():
        raise HerdsError(f"{path} does not exist")
    try:
        reference = json.loads(path.read_text())
        segments = reference["segments"]
        rows = reference["weights"]["rows"]
        gate = finite(reference["slice"]["gate_v"], "slice gate_v")
        conductance = finite(reference["slice"]["conductance_s"], "slice conductance_s", positive=True)
        rises = finite(reference["gates"]["rise_s"], "gate rise_s", positive=True)
        falls = finite(reference["gates"]["fall_s"], "gate fall_s", positive=True)
        finite([reference["twotone"]["gain_db"]], "twotone gain_db")
        finite([reference["supply_v"], reference["vcm_v"], reference["swing_v"]], "supply, vcm and swing",
               positive=True)
        keyed = {setting_key(row["phase"], row["selects"], row["segment"], row["drive"]):
                 finite(row["currents_a"], "currents") for row in rows}
    except (ValueError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise HerdsError(f"{path} is not a characterisation of herds reference model ({error!r})") from None
    if not isinstance(segments, int) or not 1 <= segments <= 8:
        raise HerdsError(f"{path}: {segments!r} segments")
    if any(currents.size != PHASES for currents in keyed.values()) or len(keyed) != len(rows):
        raise HerdsError(f"{path}: a row of the weights run does not hold four currents, or repeats")
    if gate.size != conductance.size or gate.size < 2 or not np.all(np.diff(gate) > 0):
        raise HerdsError(f"{path}: the slice's gate voltages do not rise with one conductance each")
    if abs(gate[-1] - reference["supply_v"]) > 1e-9:
        raise HerdsError(f"{path}: the slice's sweep ends at {gate[-1]:g} V, not at the supply")
    if rises.size != PHASES or falls.size != PHASES:
        raise HerdsError(f"{path}: the gate edges are not given for four phases")
    reference["keyed"] = keyed
    return reference


def conductances(reference):
    """Each segment's conductance from rf_p and from rf_n, by segment, select, phase and side, from the weights
    run's identifying settings, in which the segment alone reaches its two grounds."""
    segments = reference["segments"]
    half = reference["swing_v"] / 2
    table = np.full((segments, PHASES, PHASES, 2), np.nan)
    for setting in weights.identifying(segments):
        key = setting_key(setting.phase, setting.selects, setting.segment, setting.drive)
        if key not in reference["keyed"]:
            raise HerdsError(f"the characterisation lacks the setting of segment {setting.segment} in select "
                             f"{setting.selects[setting.segment]}, phase {setting.phase}")
        currents = reference["keyed"][key]
        select = setting.selects[setting.segment]
        table[setting.segment, select, setting.phase, 0] = currents[(setting.phase + select) % PHASES] / half
        table[setting.segment, select, setting.phase, 1] = -currents[(setting.phase + select + 2) % PHASES] / half
    if not np.all(table > 0):
        raise HerdsError("a segment's conductance from the characterisation is not positive")
    return table


def gate_law(reference):
    """A slice's conductance against its mixer gate, as a share of that at the supply."""
    gate = np.asarray(reference["slice"]["gate_v"], dtype=float)
    conductance = np.asarray(reference["slice"]["conductance_s"], dtype=float)
    return gate, conductance / conductance[-1]


def time_constants(reference):
    """First-order edges with the extracted gates' mean times between the edge levels."""
    span = math.log((1 - EDGE_LEVELS[0]) / (1 - EDGE_LEVELS[1]))
    return (float(np.mean(reference["gates"]["rise_s"])) / span, float(np.mean(reference["gates"]["fall_s"])) / span)


# the Verilog-A model

def number(value):
    return f"{value:.9e}"


def law_function(gate, share):
    lines = ["    analog function real slice_share;", "        input gate;", "        real gate;", "        begin",
             f"            if (gate <= {number(gate[0])})", f"                slice_share = {number(share[0])};"]
    for index in range(1, gate.size):
        slope = (share[index] - share[index - 1]) / (gate[index] - gate[index - 1])
        lines += [f"            else if (gate <= {number(gate[index])})",
                  f"                slice_share = {number(share[index - 1])} + (gate - {number(gate[index - 1])}) * "
                  f"{number(slope)};"]
    lines += ["            else", f"                slice_share = {number(share[-1])};", "        end",
              "    endfunction"]
    return lines


def conductance_sum(table, ground, side):
    """The conductance from one rf input to one virtual ground: every phase's gate share times the
    segments whose select in that phase leads there."""
    offset = 0 if side == 0 else 2
    terms = []
    for phase in range(PHASES):
        select = (ground - phase - offset) % PHASES
        parts = " + ".join(f"select_{segment}_{select} * g{'pn'[side]}_{segment}_{select}_{phase}"
                           for segment in range(table.shape[0]))
        terms.append(f"share_{phase} * ({parts})")
    return " +\n                ".join(terms)


def verilog_a(reference, order):
    segments = reference["segments"]
    if list(order) != list(vm_ports(segments)):
        raise HerdsError(f"the subcircuit's pins {list(order)} are not the VM's of {segments} segments")
    table = conductances(reference)
    gate, share = gate_law(reference)
    rise, fall = time_constants(reference)
    lines = [
        "// Verilog-A model of the VM, generated by herds model vm from doc/reference/vm_model.json; rebuild instead",
        "// of editing.",
        "// Limits: no noise; no IIP3, because no conductance depends on the RF swing; no LO current, because lo_*,",
        "// en, vdd_lo and vdd draw none. The conductances are those of the extracted VM at tt 27 C with the",
        f"// virtual grounds at VCM ({reference['vcm_v']:g} V) and a {SUPPLY_V:g} V supply, with no capacitance, "
        "no driver delay",
        "// and no dependence on temperature or corner.",
        "",
        '`include "disciplines.vams"',
        "",
        f"module {MODULE}({', '.join(order)});",
        f"    inout {', '.join(order)};",
        f"    electrical {', '.join(order)};",
        f"    electrical {', '.join(f'gate_{phase}' for phase in range(PHASES))};",
        "",
        "    // edges of the mixer gates",
        f"    parameter real tau_rise = {number(rise)};",
        f"    parameter real tau_fall = {number(fall)};",
        f"    parameter real gate_cap = {number(GATE_CAP_F)};",
        f"    parameter real logic_width = {number(LOGIC_WIDTH_V)};",
        "",
        "    // conductance of segment, select and phase from rf_p (gp) and rf_n (gn)",
    ]
    for segment in range(segments):
        for select in range(PHASES):
            for phase in range(PHASES):
                for side in range(2):
                    lines.append(f"    parameter real g{'pn'[side]}_{segment}_{select}_{phase} = "
                                 f"{number(table[segment, select, phase, side])};")
    real_names = (["supply_lo", "supply", "enable", "bit_i", "bit_q"] +
                  [f"clock_{phase}" for phase in range(PHASES)] + [f"target_{phase}" for phase in range(PHASES)] +
                  [f"tau_{phase}" for phase in range(PHASES)] + [f"share_{phase}" for phase in range(PHASES)] +
                  [f"select_{segment}_{select}" for segment in range(segments) for select in range(PHASES)])
    lines += ["", f"    real {', '.join(real_names)};", "",
              "    analog function real level;", "        input voltage, threshold, width;",
              "        real voltage, threshold, width;",
              "        level = 0.5 * (1 + tanh((voltage - threshold) / width));", "    endfunction", ""]
    lines += law_function(gate, share)
    lines += ["", "    analog begin", "        supply_lo = V(vdd_lo, vss);", "        supply = V(vdd, vss);",
              "        enable = level(V(en, vss), supply_lo / 2, logic_width);"]
    for phase, name in enumerate(LO_INPUTS):
        lines.append(f"        clock_{phase} = enable * level(V({name}, vss), supply_lo / 2, logic_width);")
    lines += ["", "        // phase k while its LO and the LO 90 degrees before it are high"]
    for phase in range(PHASES):
        lines += [f"        target_{phase} = supply_lo * clock_{phase} * clock_{(phase - 1) % PHASES};",
                  f"        tau_{phase} = tau_fall + (tau_rise - tau_fall) * "
                  f"level(target_{phase} - V(gate_{phase}, vss), 0, logic_width);",
                  f"        I(gate_{phase}, vss) <+ gate_cap * ddt(V(gate_{phase}, vss)) + "
                  f"gate_cap / tau_{phase} * (V(gate_{phase}, vss) - target_{phase});",
                  f"        share_{phase} = slice_share(V(gate_{phase}, vss));"]
    lines += ["", "        // selects: (i, q) = (1, 1) select 0, (0, 1) 1, (0, 0) 2, (1, 0) 3"]
    for segment in range(segments):
        lines += [f"        bit_i = level(V(code_i{segment}, vss), supply / 2, logic_width);",
                  f"        bit_q = level(V(code_q{segment}, vss), supply / 2, logic_width);"]
        for (code_i, code_q), select in sorted(SELECT.items(), key=lambda item: item[1]):
            factors = ["bit_i" if code_i else "(1 - bit_i)", "bit_q" if code_q else "(1 - bit_q)"]
            lines.append(f"        select_{segment}_{select} = {' * '.join(factors)};")
    lines += ["", "        // phase k sends rf_p to vg_(k+r) and rf_n to vg_(k+r+2) in select r"]
    for side, rf in enumerate(("rf_p", "rf_n")):
        for ground, name in enumerate(VIRTUAL_GROUNDS):
            lines += [f"        I({rf}, {name}) <+ V({rf}, {name}) * (", f"                "
                      f"{conductance_sum(table, ground, side)});"]
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines)


def write_command(args):
    from herds.vm import symbol

    out = output.clear(args.out)
    reference = load_reference(args.reference)
    text = verilog_a(reference, symbol.subcircuit_ports(args.netlist))
    output.write_text(out, text)
    print(f"vm model: {out}")


# runs of the model

def compile_model(source, osdi):
    if shutil.which("openvaf") is None:
        raise HerdsError("openvaf is not on PATH")
    source = Path(source)
    if not source.is_file():
        raise HerdsError(f"{source} does not exist")
    osdi = output.clear(osdi)
    result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        osdi.unlink(missing_ok=True)
        raise HerdsError(f"openvaf could not compile {source}: {(result.stdout + result.stderr).strip()[-600:]}")
    return osdi


def model_deck(bench_text, segments):
    """A bench deck with the VM as the compiled model behind the subcircuit's pins."""
    title, *rest = bench_text.split("\n")
    ports = " ".join(vm_ports(segments))
    return "\n".join([title, f".param vdd={SUPPLY_V:g}", f".model {MODEL_CARD} {MODULE}", f".subckt vm {ports}",
                      f"nvm {ports} {MODEL_CARD}", ".ends vm", *rest])


def static_currents(osdi, folder, segments):
    """The weights bench on the model: its currents keyed by setting."""
    spice.run(model_deck(WEIGHTS_DECK.read_text(), segments), folder, expect=["segments"], osdi=[osdi])
    found, currents = weights.read_currents(folder, weights.settings)
    if found != segments:
        raise HerdsError(f"the model's weights run reports {found} segments, not {segments}")
    return {setting_key(setting.phase, setting.selects, setting.segment, setting.drive): row
            for setting, row in zip(weights.settings(segments), currents)}


def model_gain_db(osdi, folder, segments):
    """The twotone bench on the model, without its gate probes, which the model does not have: the gain."""
    text = TWOTONE_DECK.read_text().replace(" " + " ".join(twotone.PROBES), "")
    spice.run(model_deck(text, segments), folder, expect=["lo_hz"], osdi=[osdi])
    settings, time, currents = twotone.read(folder)
    amplitudes, _ = twotone.spectrum(time, currents, settings["lo_hz"], int(settings["delta_divider"]))
    return twotone.gain_db(amplitudes, settings["tone_dbm"], settings["source_ohm"])


# the comparison

def code_rows(keyed, code, segments):
    selects = weights.selects_of(*code, segments)
    found = []
    for phase in range(PHASES):
        key = setting_key(phase, selects, -1, "both")
        if key not in keyed:
            raise HerdsError(f"no currents of code {code} in phase {phase}")
        found.append(np.asarray(keyed[key], dtype=float))
    return found


def compare_static(model, reference, codes, segments):
    """Each current of the model against the extracted VM's in every phase of the codes, as a share of the
    extracted current, or of the setting's largest for the leakage into grounds that the code does not reach."""
    rows = []
    for name, code in codes.items():
        for phase, (modelled, extracted) in enumerate(zip(code_rows(model, code, segments),
                                                          code_rows(reference, code, segments))):
            largest = float(np.max(np.abs(extracted)))
            if not largest > 0:
                raise HerdsError(f"code {code} in phase {phase} carries no current in the extracted VM")
            for ground in range(PHASES):
                # a positive error is a model current larger than the extracted one, in its own sense
                scale = extracted[ground] if abs(extracted[ground]) >= SMALL_SHARE * largest else largest
                rows.append({"code": name, "codes": list(code), "phase": phase, "ground": VIRTUAL_GROUNDS[ground],
                             "extracted_a": float(extracted[ground]), "model_a": float(modelled[ground]),
                             "error": float((modelled[ground] - extracted[ground]) / scale)})
    worst = max(rows, key=lambda row: abs(row["error"]))
    return {"rows": rows, "worst": worst, "passed": abs(worst["error"]) <= TOLERANCE}


def compare_gain(model_db, extracted_db):
    difference = model_db - extracted_db
    if not math.isfinite(difference):
        raise HerdsError(f"the gains {model_db} and {extracted_db} dB are not both numbers")
    return {"model_db": model_db, "extracted_db": extracted_db, "difference_db": difference,
            "passed": abs(difference) <= GAIN_TOLERANCE_DB}


def compare(source, reference_path, folder):
    """The model compiled and run through the weights and twotone benches, against the extracted VM."""
    reference = load_reference(reference_path)
    segments = reference["segments"]
    folder = Path(folder)
    osdi = compile_model(source, folder / "vm.osdi")
    with ThreadPoolExecutor(max_workers=2) as pool:
        static = pool.submit(static_currents, osdi, folder / "weights", segments)
        gain = pool.submit(model_gain_db, osdi, folder / "twotone", segments)
        static_report = compare_static(static.result(), reference["keyed"], compared_codes(segments), segments)
        gain_report = compare_gain(gain.result(), float(reference["twotone"]["gain_db"]))
    return static_report, gain_report


def print_comparison(static_report, gain_report):
    print("static currents at tt 27 C, 10 mV between rf_p and rf_n, model against the extracted VM")
    print(f"{'code':<22} {'phase':>5} {'ground':>6} {'extracted (uA)':>15} {'model (uA)':>12} {'error':>9}")
    for row in static_report["rows"]:
        print(f"{row['code']:<22} {row['phase']:>5} {row['ground']:>6} {row['extracted_a'] * 1e6:>15.4f} "
              f"{row['model_a'] * 1e6:>12.4f} {row['error'] * 100:>8.4f}%")
    worst = static_report["worst"]
    print(f"worst: {worst['error'] * 100:+.4f}% ({worst['code']}, phase {worst['phase']}, {worst['ground']}) against "
          f"{TOLERANCE * 100:g}%: {'pass' if static_report['passed'] else 'FAIL'}")
    print(f"conversion gain: model {gain_report['model_db']:.3f} dB, extracted VM {gain_report['extracted_db']:.3f} dB, "
          f"{gain_report['difference_db']:+.3f} dB against {GAIN_TOLERANCE_DB:g} dB: "
          f"{'pass' if gain_report['passed'] else 'FAIL'}")


def compare_command(args):
    static_report, gain_report = compare(args.model, args.reference, args.out)
    print_comparison(static_report, gain_report)
    return 0 if static_report["passed"] and gain_report["passed"] else 1
