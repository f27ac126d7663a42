import hashlib
import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from herds import output, spice
from herds.errors import HerdsError
from herds.vm import twotone, weights
from herds.vm.cells import LO_INPUTS, VIRTUAL_GROUNDS, vm_ports

PHASES = 4
AMPLITUDE_V = 0.01
EDGE_S = 20e-12
STEP_S = 1e-12
MAX_STEP_S = 2e-12

# from a fresh operating point the LO chains and the slices took four LO cycles to settle in a tt run at
# 27 C (the first two off by 1.2 LSB), so the fifth and sixth cycles are compared, not the second and third.
# The run goes one cycle beyond them: on the extracted VM a cycle that ended at the stop time read 0.16 to
# 0.19 LSB off the same cycle of a longer run, and with one more cycle both match a 14-cycle run.
COMPARED = (5, 6)
CYCLES = COMPARED[-1] + 1
SUPPLY_V = 1.2
CONVERGED_LSB = 0.01
AGREED_LSB = 0.02
LAYOUT_RECORD = Path("build/vm/layout.json")


def reference_settings(segments):
    """The identifying code settings of the weights bench and the four full codes, as selects."""
    found = []
    for segment in range(segments):
        for select in range(PHASES):
            selects = [(select - 1) % PHASES] * segments
            selects[segment] = select
            found.append(tuple(selects))
    found += [(select,) * segments for select in range(PHASES)]
    return found


def deck(netlist, segments, selects, flo, corner, vcm):
    """One setting: a fresh operating point, then the LO running with one RF tone at exactly f_LO."""
    period = 1 / flo
    ports = vm_ports(segments)
    lines = ["* transient reference of the VM weights: one code, one tone at f_LO", *spice.model_lines(corner),
             f".param vdd={SUPPLY_V:g} vcm={vcm:g}", f".include {Path(netlist).resolve()}",
             f"xdut {' '.join(ports)} vm", "vvdd vdd 0 {vdd}", "vvdd_lo vdd_lo 0 {vdd}", "vvss vss 0 0",
             "ven en 0 {vdd}",
             f"vrfp rf_p 0 sin({vcm:g} {AMPLITUDE_V / 2:g} {flo:g} 0 0 90)",
             f"vrfn rf_n 0 sin({vcm:g} {AMPLITUDE_V / 2:g} {flo:g} 0 0 270)"]
    lines += [f"v{ground} {ground} 0 {{vcm}}" for ground in VIRTUAL_GROUNDS]
    high = period / 2 - EDGE_S
    for phase, name in enumerate(LO_INPUTS):
        lines.append(f"v{name} {name} 0 pulse(0 {{vdd}} {phase * period / 4:.6g} {EDGE_S:g} {EDGE_S:g} "
                     f"{high:.6g} {period:.6g})")
    for bit, select in enumerate(selects):
        code_i, code_q = weights.BITS[select]
        lines += [f"vcode_i{bit} code_i{bit} 0 {code_i * SUPPLY_V:g}", f"vcode_q{bit} code_q{bit} 0 {code_q * SUPPLY_V:g}"]
    lines += [".control", "option klu rshunt=1e12", f"tran {STEP_S:g} {CYCLES * period:.9g} 0 {MAX_STEP_S:g}"]
    for cycle in COMPARED:
        start, stop = (cycle - 1) * period, cycle * period
        for name, ground in zip(("ip", "qp", "in", "qn"), VIRTUAL_GROUNDS):
            lines.append(f"meas tran c{cycle}_{name} avg i(v{ground}) from={start:.9g} to={stop:.9g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def total(figures, cycle):
    """Code total per volt: twice the complex baseband current over the tone's amplitude (plan, Topology)."""
    currents = [figures[f"c{cycle}_{name}"] for name in ("ip", "qp", "in", "qn")]
    return 2 * sum(1j ** ground * current for ground, current in enumerate(currents)) / AMPLITUDE_V


def static_total(weight_table, selects):
    return sum(weight_table[bit, select] for bit, select in enumerate(selects))


def compare(static, transient_runs, segments):
    """Each setting's transient total against its static one, after one common complex gain, because the
    cancellation loop divides out what is common to every code."""
    unit = abs(sum(static[bit, 0] for bit in range(segments))) / (2 ** segments - 1)
    chosen = reference_settings(segments)
    predicted = np.array([static_total(static, selects) for selects in chosen])
    if len(transient_runs) != len(chosen):
        raise HerdsError(f"{len(transient_runs)} transient runs for {len(chosen)} settings")
    earlier = np.array([run[0] for run in transient_runs])
    later = np.array([run[1] for run in transient_runs])
    if not (np.all(np.isfinite(earlier)) and np.all(np.isfinite(later))):
        raise HerdsError("a transient total is not a finite number")
    gains = []
    for totals in (earlier, later):
        gain = complex(np.vdot(predicted, totals) / np.vdot(predicted, predicted).real)
        if abs(gain) == 0:
            raise HerdsError("the transient totals have no common gain with the static ones")
        gains.append(gain)
    early_gain, gain = gains

    # a drift of the common gain between the cycles is divided out like the gain itself
    rows = []
    for selects, expected, early, late in zip(chosen, predicted, earlier, later):
        rows.append({"selects": list(selects), "static": [expected.real, expected.imag],
                     "transient": [late.real, late.imag],
                     "cycles_lsb": abs(early / early_gain - late / gain) / unit,
                     "difference_lsb": abs(late / gain - expected) / unit})
    return {"gain": [gain.real, gain.imag], "earlier_gain": [early_gain.real, early_gain.imag], "unit": unit,
            "rows": rows,
            "worst_cycles_lsb": max(row["cycles_lsb"] for row in rows),
            "worst_difference_lsb": max(row["difference_lsb"] for row in rows)}


def command(args):
    out = Path(args.out)
    report = output.clear(out / "weights_transient.json")
    record = json.loads(Path(args.sizing).read_text())
    segments = record["design"]["segments"]
    flo = record["design"]["lo_hz"]
    corner = spice.Corner()
    start = os.times()

    # static weights of the same netlist at the same corner
    vcm = record["design"]["vcm_v"]
    text = spice.with_netlist(weights.weights_deck(segments, vcm), args.netlist, corner, SUPPLY_V)
    spice.run(text, out / "static", expect=["segments"])
    static = weights.segment_weights(*weights.read_currents(out / "static", weights.settings))

    chosen = reference_settings(segments)
    expect = [f"c{cycle}_{name}" for cycle in COMPARED for name in ("ip", "qp", "in", "qn")]

    def run(job):
        number, selects = job
        figures = spice.run(deck(args.netlist, segments, selects, flo, corner, vcm), out / f"setting_{number:02d}",
                            expect=expect)
        return total(figures, COMPARED[0]), total(figures, COMPARED[1])

    with ThreadPoolExecutor(max_workers=min(spice.workers(), len(chosen))) as pool:
        runs = list(pool.map(run, enumerate(chosen)))
    spent = os.times()
    result = compare(static, runs, segments)
    result["generator"] = "herds reference weights, by make reference"
    result["cpu_s"] = spent.children_user + spent.children_system - start.children_user - start.children_system
    result["run"] = {"netlist": str(args.netlist), **drawn(args.netlist), "corner": "tt 27 C", "lo_hz": flo,
                     "amplitude_v": AMPLITUDE_V,
                     "compared_cycles": list(COMPARED), "cycles_run": CYCLES, "step_s": STEP_S,
                     "max_step_s": MAX_STEP_S,
                     "ngspice": spice.version()}
    output.write_text(report, json.dumps(result, indent=1) + "\n")
    print(f"transient reference of the weights, tt 27 C, {len(chosen)} settings, {result['cpu_s']:.0f} s of CPU")
    for name, key in ((f"cycle {COMPARED[0]}", "earlier_gain"), (f"cycle {COMPARED[1]}", "gain")):
        gain = complex(*result[key])
        print(f"common gain of the transient over the static totals, {name}: {abs(gain):.5f} at "
              f"{math.degrees(math.atan2(gain.imag, gain.real)):.3f} degrees")
    print(f"LO cycle {COMPARED[0]} against {COMPARED[1]}: {result['worst_cycles_lsb']:.2g} LSB at most "
          f"(limit {CONVERGED_LSB:g})")
    print(f"static against transient: {result['worst_difference_lsb']:.2g} LSB at most (limit {AGREED_LSB:g})")
    print(f"written: {report}")


IN_BAND_DIVIDER = 480
IN_BAND_AGREED_DB = 1.0
LOWER_DB = 6.0


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def drawn(netlist):
    """What the netlist was made from: the schematic, and for an extraction also the layout record."""
    source = {"netlist_sha256": fingerprint(netlist), "schematic_sha256": fingerprint("cells/vm.spice")}
    if Path(netlist).resolve() != Path("cells/vm.spice").resolve():
        source["layout_sha256"] = fingerprint(LAYOUT_RECORD)
    return source


def iip3_command(args):
    """The twotone bench with both tones inside the band (delta = f_LO/480) beside the usual f_LO/16, and
    the usual one 6 dB lower, whose products must move by 18 dB."""
    out = Path(args.out)
    report = output.clear(out / "iip3_in_band.json")
    record = json.loads(Path(args.sizing).read_text())
    design = record["design"]
    corner = spice.Corner()
    start = os.times()

    def run(job):
        divider, power = job
        text = twotone.deck(design["segments"], design["lo_hz"], design["vcm_v"], power, divider=divider)
        folder = out / f"twotone_{divider}_{-power:g}"
        spice.run(spice.with_netlist(text, args.netlist, corner, SUPPLY_V), folder, expect=["lo_hz", "delta_divider"])
        return spice.parse_figures("\n".join(twotone.figures(folder)))

    # the in-band run is the longest, so it starts first
    jobs = [(IN_BAND_DIVIDER, twotone.TONE_DBM), (twotone.DELTA_DIVIDER, twotone.TONE_DBM),
            (twotone.DELTA_DIVIDER, twotone.TONE_DBM - LOWER_DB)]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        in_band, usual, lower = pool.map(run, jobs)
    spent = os.times()
    steps = {"wanted_db": [20 * math.log10(usual[f"bin_minus_{abs(bin)}_a"] / lower[f"bin_minus_{abs(bin)}_a"])
                           for bin in twotone.WANTED],
             "products_db": [20 * math.log10(usual[f"bin_minus_{abs(bin)}_a"] / lower[f"bin_minus_{abs(bin)}_a"])
                             for bin in twotone.PRODUCTS]}
    delta = design["lo_hz"] / IN_BAND_DIVIDER
    result = {
        "generator": "herds reference iip3, by make reference",
        "netlist": str(args.netlist), **drawn(args.netlist), "corner": "tt 27 C",
        "tone_dbm": twotone.TONE_DBM,
        "usual": {"delta_hz": design["lo_hz"] / twotone.DELTA_DIVIDER, **usual},
        "lower": {"tone_dbm": twotone.TONE_DBM - LOWER_DB, **lower, **steps},
        "in_band": {"delta_hz": delta, "tones_hz": [2 * delta, 3 * delta], **in_band},
        "difference_db": in_band["iip3_dbm"] - usual["iip3_dbm"],
        "cpu_s": spent.children_user + spent.children_system - start.children_user - start.children_system,
        "ngspice": spice.version(),
    }
    output.write_text(report, json.dumps(result, indent=1) + "\n")
    print(f"IIP3 at tt 27 C: {usual['iip3_dbm']:.2f} dBm with delta = f_LO/{twotone.DELTA_DIVIDER}, "
          f"{in_band['iip3_dbm']:.2f} dBm with both tones within {3 * delta / 1e6:g} MHz; "
          f"{result['difference_db']:+.2f} dB (limit {IN_BAND_AGREED_DB:g}), {result['cpu_s'] / 60:.1f} core-minutes")
    print(f"{LOWER_DB:g} dB less input moved the wanted tones by "
          f"{', '.join(f'{step:.2f}' for step in steps['wanted_db'])} dB and the products by "
          f"{', '.join(f'{step:.2f}' for step in steps['products_db'])} dB")
    print(f"written: {report}")


DRIVER_CURRENT_AGREED = 0.25
DRIVER_DUTY_AGREED_PCT = 1.5


def driver_agreement(bench, twotone_run):
    """Driver bench against the twotone bench: LO current within 25% of the twotone's, duty within 1.5 points."""
    figures = {}
    for name, source in (("bench", bench), ("twotone", twotone_run)):
        try:
            current, duty = float(source["lo_current_ma"]), float(source["lo_duty_pct"])
        except (KeyError, TypeError, ValueError) as error:
            raise HerdsError(f"the {name} run gives no LO current and duty: {error}") from None
        if not (math.isfinite(current) and math.isfinite(duty)) or current <= 0:
            raise HerdsError(f"the {name} run gives {current!r} mA and {duty!r}% of duty")
        figures[name] = (current, duty)
    (bench_ma, bench_pct), (twotone_ma, twotone_pct) = figures["bench"], figures["twotone"]
    current_error = abs(bench_ma - twotone_ma) / twotone_ma
    duty_error = abs(bench_pct - twotone_pct)
    misses = []
    if current_error > DRIVER_CURRENT_AGREED:
        misses.append(f"LO current {bench_ma:.2f} mA against {twotone_ma:.2f} mA, {100 * current_error:.1f}% apart "
                      f"(limit {100 * DRIVER_CURRENT_AGREED:g}%)")
    if duty_error > DRIVER_DUTY_AGREED_PCT:
        misses.append(f"duty {bench_pct:.2f}% against {twotone_pct:.2f}%, {duty_error:.2f} points apart "
                      f"(limit {DRIVER_DUTY_AGREED_PCT:g})")
    return {"current_error": current_error, "duty_error_points": duty_error, "misses": misses}


def driver_command(args):
    """The driver bench at tt 27 C with each phase's extracted wire, against the usual twotone run of the
    in-band reference on the same netlist."""
    from herds.spec import load_vm_spec
    from herds.vm import driver, sizing

    out = Path(args.out)
    report = output.clear(out / "driver_extracted.json")
    record = json.loads(Path(args.sizing).read_text())
    design = record["design"]
    record_of_twotone = json.loads(Path(args.twotone).read_text())
    if record_of_twotone.get("netlist_sha256") != fingerprint(args.netlist):
        raise HerdsError(f"{args.twotone} was not run on {args.netlist}")
    # the usual run of herds reference iip3, or the twotone run of herds reference model
    usual = record_of_twotone.get("usual", record_of_twotone.get("twotone"))
    if not isinstance(usual, dict):
        raise HerdsError(f"{args.twotone} holds no twotone run")
    spec = load_vm_spec(args.spec, slices=design["slices"], lo_hz=design["lo_hz"])
    settings = sizing.bench_settings(spec, record["devices"], args.netlist)
    netlist = driver.write_netlist(out / "driver" / "driver.spice", record["devices"]["lo_driver"])
    start = os.times()
    figures = driver.run_point(netlist, spice.Corner(), design["lo_hz"], settings, out / "driver" / "tt_27")
    spent = os.times()
    bench = {"lo_current_ma": 1e3 * figures.current_a, "lo_duty_pct": figures.duty_pct,
             "lo_overlap_ps": figures.overlap_ps}
    agreement = driver_agreement(bench, usual)
    result = {
        "generator": "herds reference driver, by make reference",
        "netlist": str(args.netlist), **drawn(args.netlist), "corner": "tt 27 C",
        "driver": design["lo_driver"], "wire_f": settings["wire_f"], "wire_source": settings["wire_source"],
        "bench": bench,
        "twotone": {"lo_current_ma": usual["lo_current_ma"], "lo_duty_pct": usual["lo_duty_pct"],
                    "source": str(args.twotone)},
        **agreement,
        "cpu_s": spent.children_user + spent.children_system - start.children_user - start.children_system,
        "ngspice": spice.version(),
    }
    output.write_text(report, json.dumps(result, indent=1) + "\n")
    print(f"driver bench at tt 27 C on {', '.join(f'{1e15 * wire:.1f}' for wire in settings['wire_f'])} fF of "
          f"extracted wire: {bench['lo_current_ma']:.2f} mA and {bench['lo_duty_pct']:.2f}% of duty, against the "
          f"twotone bench's {usual['lo_current_ma']:.2f} mA and {usual['lo_duty_pct']:.2f}%")
    print("agreed" if not agreement["misses"] else "missed: " + "; ".join(agreement["misses"]))
    print(f"written: {report}")


def without_capacitors(netlist, path):
    """A copy of an extracted netlist with its capacitors left out: they carry no current at DC, and on the RC
    extraction their coupling entries make every DC iteration of ngspice several times slower."""
    kept, dropped, after_capacitor = [], 0, False
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and after_capacitor:
            raise HerdsError(f"{netlist}: a capacitor continues on a second line")
        after_capacitor = line[:1] in ("C", "c")
        if after_capacitor:
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise HerdsError(f"{netlist} holds no capacitor")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    output.write_text(path, "\n".join(kept) + "\n")
    return dropped


def rc_weights_command(args):
    """The weights bench at tt 27 C on the RC extraction, where the virtual-ground buses' resistance shows."""
    out = Path(args.out)
    report = output.clear(out / "weights_rc.json")
    record = json.loads(Path(args.sizing).read_text())
    segments, vcm = record["design"]["segments"], record["design"]["vcm_v"]
    resistors = sum(1 for line in Path(args.netlist).read_text().splitlines()
                    if line[:1] in ("R", "r") and not line.split()[-1].lower().startswith("1e15"))
    if resistors == 0:
        raise HerdsError(f"{args.netlist} holds no wire resistance; extract it with -D parasitics=rc")
    folder = out / "weights_rc"
    copy = out / "vm_rc_dc.spice"
    dropped = without_capacitors(args.netlist, copy)
    text = spice.with_netlist(weights.weights_deck(segments, vcm), copy, spice.Corner(), SUPPLY_V)
    start = os.times()
    spice.run(text, folder, expect=["segments"])
    spent = os.times()
    figures = spice.parse_figures("\n".join(weights.weights_figures(folder)))
    result = {
        "generator": "herds reference rc-weights, by make reference",
        "netlist": str(args.netlist), **drawn(args.netlist), "corner": "tt 27 C",
        "wire_resistors": resistors, "capacitors_left_out": dropped,
        **{name: figures[name] for name in ("sic_db", "superposition_error_lsb", "gain_spread_db", "weight_error_lsb")},
        "cpu_s": spent.children_user + spent.children_system - start.children_user - start.children_system,
        "ngspice": spice.version(),
    }
    output.write_text(report, json.dumps(result, indent=1) + "\n")
    print(f"weights bench at tt 27 C on the RC extraction ({resistors} wire resistors, {dropped} capacitors left out): "
          f"sic {result['sic_db']:.3f} dB, superposition error {result['superposition_error_lsb']:.4f} LSB, "
          f"{result['cpu_s']:.0f} s of CPU")
    print(f"written: {report}")
