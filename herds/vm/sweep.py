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
STRETCH_DBM = 20.0

# the quarter-width copy reads a lower IIP3, so its input sits 10 dB lower to keep slope 3
QUARTER_TONE_DBM = twotone.TONE_DBM - 10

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

    @property
    def binding(self):
        return (min(self.iip3_ss_cold, self.iip3_tt) >= IIP3_MIN_DBM + IIP3_MARGIN_DB
                and self.current_ff_cold <= CURRENT_MAX_A - CURRENT_MARGIN_A)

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
    return len(driver.TAPERS) * len(driver.RATIOS) * len(driver.POINTS) + 1 + len(RUNS)


def name_of(vcm, share):
    return f"VCM {vcm:g} V, switch share {share:g}"


def quarter(devices):
    smaller = copy.deepcopy(devices)
    smaller["mixer_switch"]["w_um"] = round(devices["mixer_switch"]["w_um"] / 4, 6)
    return smaller


def twotone_run(netlist, segments, spec, corner, power_dbm, folder):
    text = twotone.deck(segments, spec.lo_hz, spec.vcm_v, power_dbm)
    title, *rest = text.split("\n")
    header = [title, *spice.model_lines(corner, spec.kit), f".param vdd={sizing.SUPPLY_V:g}",
              f".include {Path(netlist).resolve()}"]
    spice.run("\n".join(header + rest), folder, expect=["lo_hz", "tone_dbm", "delta_divider"], kit=spec.kit)
    return spice.parse_figures("\n".join(twotone.figures(folder)))


def point_from(spec, results):
    """The point's figures from its twotone runs, refusing a run that is missing or printed no figure."""
    for name in RUNS:
        figures = results.get(name)
        if figures is None:
            raise HerdsError(f"the twotone run {name} is missing")
        for key in ("iip3_dbm", "lo_current_ma", "gain_db"):
            if key not in figures:
                raise HerdsError(f"the twotone run {name} printed no {key}")
    return Point(spec.vcm_v, spec.switch_share, results["ss_cold"]["iip3_dbm"], results["tt"]["iip3_dbm"],
                 results["ff_cold"]["lo_current_ma"] * 1e-3, results["quarter"]["iip3_dbm"])


def evaluate(spec, tables, rppd, folder, run=twotone_run):
    """One point of the sweep: the VM sized with its drivers, and the twotone bench at three points and on
    the quarter-width copy with the drivers as they were."""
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

    with ThreadPoolExecutor(max_workers=min(driver.workers(), len(RUNS))) as pool:
        results = dict(pool.map(one, RUNS.items()))
    point = point_from(spec, results)
    details = {"switch_w_um": devices["mixer_switch"]["w_um"], "rm_l_um": devices["rm"]["l_um"],
               "driver": bench["chosen"], "driver_misses": bench["misses"],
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


def rewrite_spec(path, vcm, share, reason):
    """Puts the chosen VCM and switch share into the design point, each after a comment with its reason."""
    text = Path(path).read_text()
    for key, value in (("vcm_v", vcm), ("switch_share", share)):
        pattern = re.compile(rf"^(#[^\n]*\n)?{key} = [^\n]*$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise HerdsError(f"{path} does not set {key} once")
        text = pattern.sub(f"# {reason[key]}\n{key} = {value:g}", text)
    output.write_text(path, text)


def command(args, spec, tables, rppd):
    out = Path(args.out)
    report = output.clear(out / "sweep.json")
    start = os.times()
    found = sweep(spec, tables, rppd, out / "sweep", args.grid)
    spent = os.times()
    cpu = spent.children_user + spent.children_system - start.children_user - start.children_system
    best, details = min(found, key=lambda item: item[0].key())
    rows = []
    print(f"sweep of VCM and the switch share, {len(found)} points, {len(found) * runs_per_point()} ngspice runs, "
          f"{cpu / 60:.1f} core-minutes")
    print(f"{'VCM':>5} {'share':>5} {'W':>6} {'Rm l':>6} {'IIP3 ss-40':>10} {'IIP3 tt':>8} {'LO ff-40':>9} "
          f"{'quarter':>8}  binding caught")
    for point, extra in found:
        mark = "  chosen" if point is best else ""
        print(f"{point.vcm:5.3g} {point.share:5.3g} {extra['switch_w_um']:6.3g} {extra['rm_l_um']:6.3g} "
              f"{point.iip3_ss_cold:10.2f} {point.iip3_tt:8.2f} {point.current_ff_cold * 1e3:9.2f} "
              f"{point.quarter_iip3:8.2f}  {str(point.binding):<7} {str(point.caught):<6}{mark}")
        rows.append({**point.__dict__, **extra, "binding": point.binding, "caught": point.caught,
                     "stretch_shortfall_db": point.stretch_shortfall})
    result = {"generator": "herds size vm --sweep", "grid": args.grid, "cpu_s": cpu, "points": rows,
              "chosen": {"vcm_v": best.vcm, "switch_share": best.share}, "ngspice": spice.version()}
    output.write_text(report, json.dumps(result, indent=1) + "\n")
    reason = {"vcm_v": f"chosen by herds size vm --sweep: IIP3 {best.iip3_ss_cold:.1f} dBm at ss -40 C, LO current "
                       f"{best.current_ff_cold * 1e3:.2f} mA at ff -40 C",
              "switch_share": f"chosen with vcm_v by the sweep; the quarter-width copy reads {best.quarter_iip3:.1f} dBm"}
    rewrite_spec(spec.path, best.vcm, best.share, reason)
    print(f"chosen: {name_of(best.vcm, best.share)}, written into {spec.path}; renew the netlists with make cells")
    print(f"written: {report}")
