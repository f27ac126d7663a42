import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from herds import spice
from herds.errors import HerdsError
from herds.netlist import spice as writer
from herds.vm.cells import lo_driver_cell

BENCH = Path(__file__).resolve().parents[2] / "benches" / "driver.sp"
PHASES = 4
CYCLES = 5
SETTLE_CYCLES = 2
COUNTED_CYCLES = 2
STEP_TOLERANCE = 1e-3

# marks of the plan: pulse at both ss points, current at ff -40 C
POINTS = {
    "ss_cold": spice.Corner("ss", -40.0, "wcs", "wcs"),
    "ss_hot": spice.Corner("ss", 85.0, "wcs", "wcs"),
    "ff_cold": spice.Corner("ff", -40.0, "bcs", "bcs"),
}
PULSE_POINTS = ("ss_cold", "ss_hot")
CURRENT_POINT = "ff_cold"
PEAK_MIN_V = 1.1
WIDTH_TOLERANCE = 0.10
CURRENT_MAX_A = 9e-3
OFF_MAX_V = 0.1

# bounded search: every pair once
TAPERS = (2.5, 3.0, 3.5)
RATIOS = (6.0, 8.0, 10.0)


class NoPulse(HerdsError):
    """A phase whose voltage never crosses the level in the measured cycles."""

    def __init__(self, phase, level, peak):
        self.peak = peak
        super().__init__(f"phase {phase} never rises above {level:.3f} V in the measured cycles (peak {peak:.3f} V)")


@dataclass(frozen=True)
class Pulse:
    peak: float
    width: float
    overlap: float
    centre_lag: float


@dataclass(frozen=True)
class Figures:
    pulses: tuple
    current: float
    level: float


def deck(netlist, corner, flo, cload, enable=1.2, cycles=CYCLES, kit="ihp-sg13g2"):
    """The bench file with its first .param line set, the models and the driver netlist."""
    if not BENCH.is_file():
        raise HerdsError(f"the driver bench {BENCH} is missing")
    lines = BENCH.read_text().splitlines()
    values = {"flo": flo, "cload": cload, "enable": enable, "cycles": cycles}
    index = next((number for number, line in enumerate(lines) if line.startswith(".param")), None)
    if index is None:
        raise HerdsError(f"{BENCH} has no .param line")
    line = lines[index]
    for name, value in values.items():
        line, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.9g}", line)
        if count != 1:
            raise HerdsError(f"the first .param line of {BENCH} does not set {name} once")
    lines[index] = line
    return "\n".join([lines[0], *spice.model_lines(corner, kit), f".include {Path(netlist).resolve()}", *lines[1:], ""])


def read_waveform(path):
    columns = ["time"] + [f"v(ph_{phase})" for phase in range(PHASES)] + ["i(vvdd_lo)"]
    table = spice.read_table(path, columns)
    phases = [table[f"v(ph_{phase})"] for phase in range(PHASES)]
    # the source's current is counted into its positive node, so the supply current is its negative
    return table["time"], phases, -table["i(vvdd_lo)"]


def check_uniform(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise HerdsError(f"the waveform holds {time.size} points, too few to measure")
    steps = np.diff(time)
    if not np.all(steps > 0) or np.max(np.abs(steps - steps[0])) > STEP_TOLERANCE * steps[0]:
        raise HerdsError("the waveform is not on a uniform time grid; linearize it first")
    return time


def crossings(time, voltage, level):
    """Rising and falling times at which the voltage crosses level, linearly interpolated."""
    above = voltage > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for index in change:
        fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        (rises if above[index + 1] else falls).append(moment)
    return np.array(rises), np.array(falls)


def pulses_of(time, voltage, level, start, stop, phase):
    """(rise, fall) of every pulse whose rise lies in [start, stop); the fall may lie later."""
    rises, falls = crossings(time, voltage, level)
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            raise HerdsError(f"phase {phase} rises at {rise * 1e12:.1f} ps and never falls in the record")
        found.append((rise, later[0]))
    if not found:
        window = (time >= start) & (time < stop)
        raise NoPulse(phase, level, float(np.max(voltage[window])) if window.any() else math.nan)
    return found


def overlap(first, second):
    return sum(max(0.0, min(end, other_end) - max(begin, other_begin))
               for begin, end in first for other_begin, other_end in second)


def whole_cycle_mean(time, values, start, stop):
    """Mean over [start, stop] by the trapezoid rule, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise HerdsError(f"the record from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def measure(time, phases, current, period, level):
    """Pulse figures of each phase over the counted cycles after settling, and the mean supply current."""
    time = check_uniform(time)
    if len(phases) != PHASES or any(np.shape(phase) != time.shape for phase in phases):
        raise HerdsError(f"the waveform needs {PHASES} phases on the time grid")
    if np.shape(current) != time.shape:
        raise HerdsError("the supply current is not on the time grid")
    values = [np.asarray(phase, dtype=float) for phase in phases] + [np.asarray(current, dtype=float)]
    if not all(np.all(np.isfinite(value)) for value in values):
        raise HerdsError("the waveform holds values that are not finite")

    start = SETTLE_CYCLES * period
    stop = (SETTLE_CYCLES + COUNTED_CYCLES) * period
    if time[-1] < stop + period / 2:
        raise HerdsError(f"the record ends at {time[-1] * 1e9:.3f} ns, before the counted cycles and their falls")
    counted = [pulses_of(time, values[phase], level, start, stop, phase) for phase in range(PHASES)]

    # the next phase's pulses that can meet a counted pulse rise up to half a period after the counted cycles
    neighbours = [pulses_of(time, values[phase], level, start, stop + period / 2, phase) for phase in range(PHASES)]
    pulses = []
    for phase in range(PHASES):
        own = counted[phase]
        peak = min(float(np.max(values[phase][(time >= rise) & (time <= fall)], initial=level)) for rise, fall in own)
        width = float(np.mean([fall - rise for rise, fall in own]))
        shared = overlap(own, neighbours[(phase + 1) % PHASES]) / len(own)
        ideal = [math.floor(rise / period) * period + phase * period / PHASES + period / (2 * PHASES)
                 for rise, _ in own]
        # the lag of a periodic pulse is known only modulo the period, so it is taken in [0, T)
        lags = [((rise + fall) / 2 - place) % period for (rise, fall), place in zip(own, ideal)]
        pulses.append(Pulse(peak, width, shared, float(np.mean(lags))))
    return Figures(tuple(pulses), whole_cycle_mean(time, values[PHASES], start, stop), level)


def peak_while_disabled(time, phases, period):
    time = check_uniform(time)
    window = time >= SETTLE_CYCLES * period
    return max(float(np.max(np.asarray(phase)[window])) for phase in phases)


def worst_peak(pulses):
    return min(pulses, key=lambda pulse: pulse.peak).peak


def worst_width(pulses, target):
    return max(pulses, key=lambda pulse: abs(pulse.width - target)).width


def worst_overlap(pulses):
    return max(pulse.overlap for pulse in pulses)


def run_point(netlist, corner, flo, cload, level, folder, enable=1.2, kit="ihp-sg13g2"):
    folder = Path(folder)
    spice.run(deck(netlist, corner, flo, cload, enable, CYCLES, kit), folder, expect=["points"], kit=kit)
    time, phases, current = read_waveform(folder / "pulses.txt")
    if enable == 0:
        return peak_while_disabled(time, phases, 1 / flo)
    return measure(time, phases, current, 1 / flo, level)


@dataclass(frozen=True)
class Outcome:
    taper: float
    ratio: float
    figures: dict
    peaks: dict

    def misses(self, period):
        target = period / 4
        found = []
        for point in PULSE_POINTS:
            figures = self.figures.get(point)
            if figures is None:
                found.append(f"{point}: no time above VCM + Vth, peak {self.peaks[point]:.3f} V")
                continue
            peak = worst_peak(figures.pulses)
            width = worst_width(figures.pulses, target)
            if not peak >= PEAK_MIN_V:
                found.append(f"{point}: peak {peak:.3f} V below {PEAK_MIN_V:g} V")
            if not abs(width - target) <= WIDTH_TOLERANCE * target:
                found.append(f"{point}: width {width * 1e12:.1f} ps outside {target * 1e12:.1f} ps "
                             f"+-{WIDTH_TOLERANCE:.0%}")
        current = self.figures[CURRENT_POINT].current
        if not current <= CURRENT_MAX_A:
            found.append(f"{CURRENT_POINT}: current {current * 1e3:.2f} mA above {CURRENT_MAX_A * 1e3:g} mA")
        return found

    def shortfall(self, period):
        """Sum of each mark's relative miss; a phase with no pulse misses its width wholly."""
        target = period / 4
        total = 0.0
        for point in PULSE_POINTS:
            figures = self.figures.get(point)
            peak = self.peaks[point] if figures is None else worst_peak(figures.pulses)
            total += max(0.0, PEAK_MIN_V - peak) / PEAK_MIN_V
            if figures is None:
                total += 1.0
            else:
                deviation = abs(worst_width(figures.pulses, target) - target)
                total += max(0.0, deviation - WIDTH_TOLERANCE * target) / target
        total += max(0.0, self.figures[CURRENT_POINT].current - CURRENT_MAX_A) / CURRENT_MAX_A
        return total


def choose(outcomes, period):
    """The candidate that meets every mark with the least current, else the one that misses least."""
    if not outcomes:
        raise HerdsError("the driver search evaluated no candidate")
    meeting = [outcome for outcome in outcomes if not outcome.misses(period)]
    if meeting:
        return min(meeting, key=lambda outcome: (outcome.figures[CURRENT_POINT].current, outcome.taper, outcome.ratio))
    return min(outcomes, key=lambda outcome: (outcome.shortfall(period), outcome.figures[CURRENT_POINT].current,
                                              outcome.taper, outcome.ratio))


def workers():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def write_candidate(folder, taper, ratio, sizes):
    netlist = Path(folder) / f"taper{taper:g}_ratio{ratio:g}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(writer.write([lo_driver_cell({"lo_driver": sizes})], source="the driver search of herds size vm"))
    return netlist


def search(driver_sizes, flo, cload, levels, folder, kit="ihp-sg13g2"):
    """Runs the bench for every taper and ratio at every point; driver_sizes(taper, ratio) gives the sizes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    candidates = [(taper, ratio) for taper in TAPERS for ratio in RATIOS]
    jobs = []
    for taper, ratio in candidates:
        tag = f"taper{taper:g}_ratio{ratio:g}"
        netlist = write_candidate(folder, taper, ratio, driver_sizes(taper, ratio))
        for point, corner in POINTS.items():
            jobs.append(((taper, ratio), point, netlist, corner, folder / f"{tag}_{point}"))

    def run(job):
        candidate, point, netlist, corner, run_folder = job
        try:
            return candidate, point, run_point(netlist, corner, flo, cload, levels[point], run_folder, kit=kit), None
        except NoPulse as missing:
            return candidate, point, None, missing.peak

    # on an error or Ctrl-C the queued runs are dropped rather than waited for
    pool = ThreadPoolExecutor(max_workers=min(workers(), len(jobs)))
    try:
        results = list(pool.map(run, jobs))
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()

    outcomes = []
    for taper, ratio in candidates:
        figures, peaks = {}, {}
        for candidate, point, measured, peak in results:
            if candidate != (taper, ratio):
                continue
            if measured is None:
                if point not in PULSE_POINTS:
                    raise HerdsError(f"the driver of taper {taper:g} and ratio {ratio:g} gives no pulse at {point}, "
                                     "so its current cannot be read")
                peaks[point] = peak
            else:
                figures[point] = measured
        outcomes.append(Outcome(taper, ratio, figures, peaks))
    return outcomes, len(jobs)
