import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from herds import spice
from herds.errors import HerdsError
from herds.netlist import spice as writer
from herds.netlist.primitives import snap
from herds.spec import read_toml
from herds.vm import phases
from herds.vm.cells import lo_driver_cell

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "driver.sp"
LIMITS = ROOT / "signoff" / "vm.limits.toml"
CYCLES = 5
SETTLE_CYCLES = 2
COUNTED_CYCLES = 2
STEP_TOLERANCE = 1e-3

# the rows of the specification that the pulses must meet, and the margin a candidate keeps from them
DUTY_MIN_PCT = 20.0
OVERLAP_MAX_PS = 4.0
DUTY_MARGIN_PCT = 1.0
OVERLAP_MARGIN_PS = 2.0
CURRENT_POINT = "ff_-40"
CURRENT_MAX_A = 9e-3
OFF_MAX_V = 0.1

# first-cut LO line of one phase, until the extraction gives it
WIRE_F = 0.1e-12

# the candidates are drawn for 62 mixer gates of 2.18 um and scaled with the gate width of a phase
REFERENCE_GATE_UM = 62 * 2.18
FINGER_MAX_UM = 5.0


def stage(n_um, p_um):
    return {"n": n_um, "p": p_um}


# the fixed list of the driver search: formers with their buffers, and sizes of each (widths in um,
# the nmos of a gate's stack given per device)
CANDIDATES = {
    "nor2_2": {"former": "nor2", "gate": stage(2.5, 2.5), "clock": [stage(3.0, 6.0), stage(8.0, 16.0)],
               "pulse": stage(8.0, 24.0), "buffers": [stage(12.0, 22.0), stage(32.0, 52.0)]},
    "nand2_1": {"former": "nand2", "gate": stage(5.5, 5.5), "clock": [stage(8.0, 19.0)],
                "pulse": stage(18.0, 40.0), "buffers": [stage(32.0, 52.0)]},
    "nand2_1_lean": {"former": "nand2", "gate": stage(4.5, 4.5), "clock": [stage(6.0, 14.0)],
                     "pulse": stage(14.0, 32.0), "buffers": [stage(30.0, 50.0)]},
    "nand2_3": {"former": "nand2", "gate": stage(2.6, 3.9), "clock": [stage(2.55, 6.12)],
                "pulse": stage(5.56, 5.28), "buffers": [stage(4.48, 8.96), stage(9.33, 24.27), stage(32.0, 52.0)]},
    "nand2_3_strong": {"former": "nand2", "gate": stage(2.6, 3.9), "clock": [stage(2.55, 6.12)],
                       "pulse": stage(5.56, 5.28),
                       "buffers": [stage(4.48, 8.96), stage(9.33, 24.27), stage(32.0, 56.0)]},
}


class NoPulse(HerdsError):
    pass


@dataclass(frozen=True)
class Figures:
    duty_pct: float
    overlap_ps: float
    peak_v: float
    current_a: float
    level_v: float
    widths_ps: tuple


def points_from_limits(path=LIMITS, row="lo_duty"):
    """The corners of the locked limits at every temperature of one row, named as tt_27."""
    data = read_toml(path)
    temps = next((entry.get("at", {}).get("temp") for entry in data.get("spec", []) if entry.get("name") == row), None)
    if not temps:
        raise HerdsError(f"{path}: the row {row} names no temperatures")
    points = {}
    for entry in data.get("corner", []):
        for temp in temps:
            corner = spice.Corner(entry["process"], float(temp), entry.get("res", "typ"), entry.get("cap", "typ"))
            points[f"{entry['name']}_{temp:g}"] = corner
    if not points:
        raise HerdsError(f"{path}: no [[corner]] entries")
    return points


def device(w_um):
    if not w_um >= 0.15:
        raise HerdsError(f"a driver device of {w_um:g} um lies below the kit's least width of 0.15 um")
    return {"w_um": w_um, "l_um": 0.13, "ng": max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9))}


def sized(name, gate_um):
    """A candidate's devices for mixer gates of gate_um in all, every width scaled from its reference."""
    if name not in CANDIDATES:
        raise HerdsError(f"unknown LO driver {name!r}; the candidates are {', '.join(CANDIDATES)}")
    if not gate_um > 0:
        raise HerdsError(f"the mixer gates of a phase, {gate_um!r} um, must be positive")
    table = CANDIDATES[name]
    inverters = {"nand2": (1, 1), "nor2": (2, 0)}[table["former"]]
    if len(table["clock"]) != inverters[0] or len(table["buffers"]) % 2 != inverters[1]:
        raise HerdsError(f"the LO driver {name} has {len(table['clock'])} clock inverters and {len(table['buffers'])} "
                         f"buffers, which do not give a positive pulse from a {table['former']}")
    scale = gate_um / REFERENCE_GATE_UM

    def scaled(entry):
        return {side: device(snap(entry[side] * scale)) for side in ("n", "p")}

    return {"former": table["former"], "gate": scaled(table["gate"]), "clock": [scaled(item) for item in table["clock"]],
            "pulse": scaled(table["pulse"]), "buffers": [scaled(item) for item in table["buffers"]]}


def deck(netlist, corner, flo, settings, enable=1.2, cycles=CYCLES, kit="ihp-sg13g2"):
    """The bench file with its first .param line set, the models and the driver netlist."""
    if not BENCH.is_file():
        raise HerdsError(f"the driver bench {BENCH} is missing")
    lines = BENCH.read_text().splitlines()
    if len(settings["wire_f"]) != phases.PHASES:
        raise HerdsError(f"the driver bench needs the wire of {phases.PHASES} phases, not {settings['wire_f']!r}")
    values = {"flo": f"{flo:.9g}", **{f"cwire{phase}": f"{wire:.9g}" for phase, wire in enumerate(settings["wire_f"])},
              "enable": f"{enable:.9g}", "vcm": f"{settings['vcm_v']:.9g}",
              "switch_w": f"{settings['switch_w_um']:.9g}u", "switch_l": f"{settings['switch_l_um']:.9g}u",
              "switch_ng": f"{settings['switch_ng']:d}", "gates": f"{settings['gates']:d}"}
    index = next((number for number, line in enumerate(lines) if line.startswith(".param")), None)
    if index is None:
        raise HerdsError(f"{BENCH} has no .param line")
    line = lines[index]
    for name, value in values.items():
        line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
        if count != 1:
            raise HerdsError(f"the first .param line of {BENCH} does not set {name} once")
    lines[index] = line

    # the transient runs in the control section, because a .tran line was run once more after it
    runs = [number for number, text in enumerate(lines) if text.startswith("tran ")]
    if len(runs) != 1:
        raise HerdsError(f"{BENCH} does not hold one tran line")
    step = lines[runs[0]].split()[1]
    lines[runs[0]] = f"tran {step} {cycles / flo:.9g}"
    return "\n".join([lines[0], *spice.model_lines(corner, kit), f".include {Path(netlist).resolve()}", *lines[1:], ""])


def read_waveform(path):
    columns = ["time"] + [f"v(ph_{phase})" for phase in range(phases.PHASES)] + ["v(vdd_lo)", "i(vvdd_lo)"]
    table = spice.read_table(path, columns)
    gates = [table[f"v(ph_{phase})"] for phase in range(phases.PHASES)]
    # the source's current is counted into its positive node, so the supply current is its negative
    return table["time"], gates, table["v(vdd_lo)"], -table["i(vvdd_lo)"]


def check_uniform(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise HerdsError(f"the waveform holds {time.size} points, too few to measure")
    steps = np.diff(time)
    if not np.all(steps > 0) or np.max(np.abs(steps - steps[0])) > STEP_TOLERANCE * steps[0]:
        raise HerdsError("the waveform is not on a uniform time grid; linearize it first")
    return time


def whole_cycle_mean(time, values, start, stop):
    """Mean over [start, stop] by the trapezoid rule, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise HerdsError(f"the record from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def measure(time, gates, supply, current, period):
    """Duty, overlap and peak of the phases at half the supply over the counted cycles, and the mean
    vdd_lo current over the same cycles."""
    time = check_uniform(time)
    start, stop = SETTLE_CYCLES * period, (SETTLE_CYCLES + COUNTED_CYCLES) * period
    supply, current = np.asarray(supply, dtype=float), np.asarray(current, dtype=float)
    if supply.shape != time.shape or current.shape != time.shape:
        raise HerdsError("the supply's voltage or current is not on the time grid")
    if not np.all(np.isfinite(supply)) or not np.all(np.isfinite(current)):
        raise HerdsError("the supply's voltage or current holds values that are not finite")
    level = whole_cycle_mean(time, supply, start, stop) / 2
    duties, overlaps = phases.duty_and_overlap(time, gates, level, start, stop, period)
    peak = min(phases.peaks(time, gates, start, stop))
    return Figures(100 * min(duties), 1e12 * max(overlaps), peak, whole_cycle_mean(time, current, start, stop), level,
                   tuple(1e12 * duty * period for duty in duties))


def peak_while_disabled(time, gates, period):
    time = check_uniform(time)
    window = time >= SETTLE_CYCLES * period
    return max(float(np.max(np.asarray(gate)[window])) for gate in gates)


def run_point(netlist, corner, flo, settings, folder, enable=1.2, kit="ihp-sg13g2"):
    folder = Path(folder)
    spice.run(deck(netlist, corner, flo, settings, enable, CYCLES, kit), folder, expect=["points"], kit=kit)
    time, gates, supply, current = read_waveform(folder / "pulses.txt")
    if enable == 0:
        return peak_while_disabled(time, gates, 1 / flo)
    return measure(time, gates, supply, current, 1 / flo)


def run_points(netlist, points, flo, settings, folder, kit="ihp-sg13g2"):
    """The bench at every point, in parallel; on an error or Ctrl-C the queued runs are dropped."""
    folder = Path(folder)
    pool = ThreadPoolExecutor(max_workers=min(spice.workers(), len(points)))
    try:
        results = list(pool.map(lambda item: (item[0], run_point(netlist, item[1], flo, settings, folder / item[0],
                                                                   kit=kit)), points.items()))
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()
    return dict(results)


def write_netlist(path, devices):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(writer.write([lo_driver_cell({"lo_driver": devices})], source="the driver bench of herds size vm"))
    return path


@dataclass(frozen=True)
class Outcome:
    name: str
    figures: dict

    def misses(self):
        """What the candidate leaves unmet: the pulse rows with their margins at every point, and the
        current mark at its point."""
        found = []
        for point, figures in self.figures.items():
            if not figures.duty_pct >= DUTY_MIN_PCT + DUTY_MARGIN_PCT:
                found.append(f"{point}: duty {figures.duty_pct:.2f}% below {DUTY_MIN_PCT + DUTY_MARGIN_PCT:g}%")
            if not figures.overlap_ps <= OVERLAP_MAX_PS - OVERLAP_MARGIN_PS:
                found.append(f"{point}: overlap {figures.overlap_ps:.2f} ps above "
                             f"{OVERLAP_MAX_PS - OVERLAP_MARGIN_PS:g} ps")
        current = self.current()
        if not current <= CURRENT_MAX_A:
            found.append(f"{CURRENT_POINT}: current {current * 1e3:.2f} mA above {CURRENT_MAX_A * 1e3:g} mA")
        return found

    def current(self):
        if CURRENT_POINT not in self.figures:
            raise HerdsError(f"the driver {self.name} was not run at {CURRENT_POINT}")
        return self.figures[CURRENT_POINT].current_a

    def shortfall(self):
        """Sum over the points of each mark's miss, as a share of its limit."""
        total = 0.0
        for figures in self.figures.values():
            total += max(0.0, DUTY_MIN_PCT + DUTY_MARGIN_PCT - figures.duty_pct) / DUTY_MIN_PCT
            total += max(0.0, figures.overlap_ps - (OVERLAP_MAX_PS - OVERLAP_MARGIN_PS)) / OVERLAP_MAX_PS
        return total + max(0.0, self.current() - CURRENT_MAX_A) / CURRENT_MAX_A


def choose(outcomes):
    """The candidate that meets every mark with the least current, else the one that misses least."""
    if not outcomes:
        raise HerdsError("the driver search evaluated no candidate")
    meeting = [outcome for outcome in outcomes if not outcome.misses()]
    if meeting:
        return min(meeting, key=lambda outcome: (outcome.current(), outcome.name))
    return min(outcomes, key=lambda outcome: (outcome.shortfall(), outcome.current(), outcome.name))


def search(gate_um, points, flo, settings, folder, kit="ihp-sg13g2"):
    """Every candidate at every point."""
    folder = Path(folder)
    outcomes = []
    for name in CANDIDATES:
        netlist = write_netlist(folder / f"{name}.spice", sized(name, gate_um))
        outcomes.append(Outcome(name, run_points(netlist, points, flo, settings, folder / name, kit)))
    return outcomes, len(CANDIDATES) * len(points)


def worst(figures):
    """The least duty, the greatest overlap and the least peak over the points, and where each lies."""
    duty = min(figures, key=lambda point: figures[point].duty_pct)
    overlap = max(figures, key=lambda point: figures[point].overlap_ps)
    peak = min(figures, key=lambda point: figures[point].peak_v)
    return {"duty": (duty, figures[duty].duty_pct), "overlap": (overlap, figures[overlap].overlap_ps),
            "peak": (peak, figures[peak].peak_v)}
