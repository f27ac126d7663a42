import copy
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from herds import output, spice
from herds.errors import HerdsError
from herds.netlist.spice import write
from herds.spec import check
from herds.vm import cells, driver, sizing, twotone

VCM_RANGE_V = (0.15, 0.25)
SHARE_RANGE = (0.3, 0.5)
GRID_LIMITS = (1, 5)
DEFAULT_GRID = 3

# binding rows of the specification, with the margin the choice asks of them
IIP3_MIN_DBM = 10.0
IIP3_MARGIN_DB = 1.0
CURRENT_MAX_A = 10e-3
CURRENT_MARGIN_A = 1e-3
DUTY_MIN_PCT = driver.DUTY_MIN_PCT
OVERLAP_MAX_PS = driver.OVERLAP_MAX_PS
STRETCH_DBM = 20.0

# the quarter-width copy reads about 9 dBm, and a tone 10 dB lower would bring its products near the floor
QUARTER_TONE_DBM = twotone.TONE_DBM

RUNS = {
    "ss_cold": (spice.Corner("ss", -40.0, "wcs", "wcs"), "full", twotone.TONE_DBM),
    "tt": (spice.Corner("tt", 27.0), "full", twotone.TONE_DBM),
    "ff_cold": (spice.Corner("ff", -40.0, "bcs", "bcs"), "full", twotone.TONE_DBM),
    "quarter": (spice.Corner("ss", -40.0, "wcs", "wcs"), "quarter", QUARTER_TONE_DBM),
}


@dataclass(frozen=True)
class Point:
    vcm: float
    share: float
    iip3_ss_cold: float
    iip3_tt: float
    current_ff_cold: float
    quarter_iip3: float
    duty_pct: float = 25.0
    overlap_ps: float = 0.0

    @property
    def binding(self):
        return (min(self.iip3_ss_cold, self.iip3_tt) >= IIP3_MIN_DBM + IIP3_MARGIN_DB
                and self.current_ff_cold <= CURRENT_MAX_A - CURRENT_MARGIN_A
                and self.duty_pct >= DUTY_MIN_PCT and self.overlap_ps <= OVERLAP_MAX_PS)

    @property
    def caught(self):
        return self.quarter_iip3 < IIP3_MIN_DBM

    @property
    def stretch_shortfall(self):
        return max(0.0, STRETCH_DBM - min(self.iip3_ss_cold, self.iip3_tt))

    def key(self):
        """Binding rows first, then the stretch IIP3, then the quarter-width fault caught, then the least
        current; the point's own values break what still ties, so the order of the points does not matter.

        The stretch row comes before the fault, because a design is never made weaker so that a fault is
        caught: a point that gives up stretch IIP3 only to catch the quarter-width copy is not taken.
        """
        return (not self.binding, self.stretch_shortfall, not self.caught, self.current_ff_cold, self.vcm, self.share)


def choose(points):
    if not points:
        raise HerdsError("the sweep holds no point")
    return min(points, key=Point.key)


def grid(count):
    if isinstance(count, bool) or not isinstance(count, int) or not GRID_LIMITS[0] <= count <= GRID_LIMITS[1]:
        raise HerdsError(f"--grid {count!r} must be an integer from {GRID_LIMITS[0]} to {GRID_LIMITS[1]}")
    if count == 1:
        return [(float(np.mean(VCM_RANGE_V)), float(np.mean(SHARE_RANGE)))]
    vcms = np.round(np.linspace(*VCM_RANGE_V, count), 4)
    shares = np.round(np.linspace(*SHARE_RANGE, count), 4)
    return [(float(vcm), float(share)) for vcm in vcms for share in shares]


def runs_per_point():
    return len(driver.points_from_limits()) + len(RUNS)


def name_of(vcm, share):
    return f"VCM {vcm:g} V, switch share {share:g}"


def quarter(devices):
    smaller = copy.deepcopy(devices)
    smaller["mixer_switch"]["w_um"] = round(devices["mixer_switch"]["w_um"] / 4, 6)
    return smaller


def twotone_run(netlist, segments, spec, corner, power_dbm, folder):
    text = spice.with_netlist(twotone.deck(segments, spec.lo_hz, spec.vcm_v, power_dbm), netlist, corner,
                              sizing.SUPPLY_V, spec.kit)
    spice.run(text, folder, expect=["lo_hz", "tone_dbm", "delta_divider"], kit=spec.kit)
    return spice.parse_figures("\n".join(twotone.figures(folder)))


def point_from(spec, results):
    """The point's figures from its twotone runs, refusing a run that is missing or printed no figure."""
    for name in RUNS:
        figures = results.get(name)
        if figures is None:
            raise HerdsError(f"the twotone run {name} is missing")
        for key in ("iip3_dbm", "lo_current_ma", "gain_db", "lo_duty_pct", "lo_overlap_ps"):
            if key not in figures:
                raise HerdsError(f"the twotone run {name} printed no {key}")
    full = [name for name, (_, kind, _) in RUNS.items() if kind == "full"]
    return Point(spec.vcm_v, spec.switch_share, results["ss_cold"]["iip3_dbm"], results["tt"]["iip3_dbm"],
                 results["ff_cold"]["lo_current_ma"] * 1e-3, results["quarter"]["iip3_dbm"],
                 min(results[name]["lo_duty_pct"] for name in full), max(results[name]["lo_overlap_ps"] for name in full))


def evaluate(spec, tables, rppd, folder, run=twotone_run):
    """One point of the sweep: the VM sized with its driver through the driver bench, and the twotone bench
    at three points and on the quarter-width copy with the driver as it was."""
    folder = Path(folder)
    devices, predictions, bench = sizing.size_with_driver_bench(spec, tables, rppd, folder / "driver")
    segments = spec.segments
    netlists = {}
    for kind, sized in (("full", devices), ("quarter", quarter(devices))):
        path = folder / f"vm_{kind}.spice"
        record = {"devices": sized, "design": {"segments": segments}}
        path.write_text(write(cells.vm_cells(record), source=f"the sweep point {name_of(spec.vcm_v, spec.switch_share)}"))
        netlists[kind] = path

    def one(item):
        name, (corner, kind, power) = item
        return name, run(netlists[kind], segments, spec, corner, power, folder / f"twotone_{name}")

    with ThreadPoolExecutor(max_workers=min(spice.workers(), len(RUNS))) as pool:
        results = dict(pool.map(one, RUNS.items()))
    point = point_from(spec, results)
    details = {"switch_w_um": devices["mixer_switch"]["w_um"], "rm_l_um": devices["rm"]["l_um"],
               "driver": bench["driver"], "driver_misses": bench["misses"],
               "gain_tt_db": results["tt"]["gain_db"], "current_tt_ma": results["tt"]["lo_current_ma"]}
    return point, details


def sweep(spec, tables, rppd, folder, count, evaluator=evaluate):
    folder = Path(folder)
    found = []
    for vcm, share in grid(count):
        point_spec = check(replace(spec, vcm_v=vcm, switch_share=share))
        name = name_of(vcm, share)
        try:
            point, details = evaluator(point_spec, tables, rppd, folder / f"vcm{vcm:g}_share{share:g}")
        except HerdsError as error:
            raise HerdsError(f"sweep point {name}: {error}") from None
        found.append((point, details))
    return found


def rewrite_spec(path, values, reason):
    """Puts the chosen values into the design point, each after a comment with its reason."""
    text = Path(path).read_text()
    for key, value in values.items():
        pattern = re.compile(rf"^(#[^\n]*\n)?{key} = [^\n]*$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise HerdsError(f"{path} does not set {key} once")
        written = f'"{value}"' if isinstance(value, str) else f"{value:g}"
        text = pattern.sub(lambda _: f"# {reason[key]}\n{key} = {written}", text)
    output.write_text(path, text)


def driver_search(spec, tables, rppd, folder):
    """Every candidate driver at the nine points, for the switches of the spec's own design point."""
    devices, _ = sizing.size_vm(spec, tables, rppd)
    settings = sizing.bench_settings(spec, devices)
    gate_um = settings["gates"] * settings["switch_w_um"]
    outcomes, runs = driver.search(gate_um, driver.points_from_limits(), spec.lo_hz, settings, folder, spec.kit)
    return outcomes, driver.choose(outcomes), runs


def print_search(outcomes, best, runs):
    print(f"driver search, {len(outcomes)} candidates, {runs} ngspice runs of {driver.BENCH.name}")
    print(f"{'driver':<14} {'least duty':>16} {'most overlap':>18} {'least peak':>16} {'LO ff-40':>9}  misses")
    for outcome in outcomes:
        worst = driver.worst(outcome.figures)
        mark = "  chosen" if outcome is best else ""
        print(f"{outcome.name:<14} {worst['duty'][1]:7.2f}% {worst['duty'][0]:<8} {worst['overlap'][1]:7.2f} ps "
              f"{worst['overlap'][0]:<8} {worst['peak'][1]:6.3f} V {worst['peak'][0]:<8} "
              f"{outcome.current() * 1e3:7.2f} mA  {len(outcome.misses())}{mark}")


def search_record(outcomes, best):
    return {"chosen": best.name, "misses": best.misses(),
            "candidates": [{"name": outcome.name, "shortfall": outcome.shortfall(), "misses": outcome.misses(),
                            "points": {point: figures.__dict__ for point, figures in outcome.figures.items()}}
                           for outcome in outcomes]}


def command(args, spec, tables, rppd):
    out = Path(args.out)
    report = output.clear(out / "sweep.json")
    start = os.times()

    # the driver first, on the switches of the incumbent point; the grid then sizes it to each point's
    outcomes, best_driver, runs = driver_search(spec, tables, rppd, out / "sweep" / "drivers")
    print_search(outcomes, best_driver, runs)
    spec = replace(spec, lo_driver=best_driver.name)
    found = sweep(spec, tables, rppd, out / "sweep", args.grid)
    spent = os.times()
    cpu = spent.children_user + spent.children_system - start.children_user - start.children_system
    best, details = min(found, key=lambda item: item[0].key())
    rows = []
    print(f"sweep of VCM and the switch share, {len(found)} points, {runs + len(found) * runs_per_point()} ngspice "
          f"runs with the search, {cpu / 60:.1f} core-minutes in all")
    print(f"{'VCM':>5} {'share':>5} {'W':>6} {'Rm l':>6} {'IIP3 ss-40':>10} {'IIP3 tt':>8} {'LO ff-40':>9} "
          f"{'duty':>7} {'overlap':>8} {'quarter':>8}  binding caught")
    for point, extra in found:
        mark = "  chosen" if point is best else ""
        print(f"{point.vcm:5.3g} {point.share:5.3g} {extra['switch_w_um']:6.3g} {extra['rm_l_um']:6.3g} "
              f"{point.iip3_ss_cold:10.2f} {point.iip3_tt:8.2f} {point.current_ff_cold * 1e3:9.2f} "
              f"{point.duty_pct:6.2f}% {point.overlap_ps:5.2f} ps {point.quarter_iip3:8.2f}  {str(point.binding):<7} "
              f"{str(point.caught):<6}{mark}")
        rows.append({**point.__dict__, **extra, "binding": point.binding, "caught": point.caught,
                     "stretch_shortfall_db": point.stretch_shortfall})
    result = {"generator": "herds size vm --sweep", "grid": args.grid, "cpu_s": cpu,
              "drivers": search_record(outcomes, best_driver), "points": rows,
              "chosen": {"vcm_v": best.vcm, "switch_share": best.share, "lo_driver": best_driver.name},
              "ngspice": spice.version()}
    output.write_text(report, json.dumps(result, indent=1) + "\n")
    worst = driver.worst(best_driver.figures)
    met = "meets every mark" if not best_driver.misses() else f"misses {len(best_driver.misses())} marks, the least shortfall"
    reason = {"vcm_v": f"chosen by herds size vm --sweep: IIP3 {best.iip3_ss_cold:.1f} dBm at ss -40 C, LO current "
                       f"{best.current_ff_cold * 1e3:.2f} mA at ff -40 C",
              "switch_share": f"chosen with vcm_v by the sweep; the quarter-width copy reads {best.quarter_iip3:.1f} dBm",
              "lo_driver": f"chosen by the sweep's driver search of {len(outcomes)} candidates at the nine points, "
                           f"{met}: duty {worst['duty'][1]:.1f}% at least ({worst['duty'][0]}), overlap "
                           f"{worst['overlap'][1]:.1f} ps at most ({worst['overlap'][0]}), "
                           f"{best_driver.current() * 1e3:.2f} mA at {driver.CURRENT_POINT}"}
    rewrite_spec(spec.path, {"vcm_v": best.vcm, "switch_share": best.share, "lo_driver": best_driver.name}, reason)
    print(f"chosen: {name_of(best.vcm, best.share)} with driver {best_driver.name}, written into {spec.path}; "
          "renew the netlists with make cells")
    print(f"written: {report}")
