import numpy as np

from herds.errors import HerdsError

PHASES = 4


def check_record(time, phases, start, stop):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise HerdsError(f"the phase record holds {time.size} points, too few to measure")
    if len(phases) != PHASES:
        raise HerdsError(f"the phase record holds {len(phases)} phases, not {PHASES}")
    voltages = [np.asarray(phase, dtype=float) for phase in phases]
    if any(voltage.shape != time.shape for voltage in voltages):
        raise HerdsError("a phase is not on the record's time grid")
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(voltage)) for voltage in voltages):
        raise HerdsError("the phase record holds values that are not finite")
    if not np.all(np.diff(time) > 0):
        raise HerdsError("the phase record's time does not rise")
    if not start < stop:
        raise HerdsError(f"the measured window from {start:g} to {stop:g} s is empty")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise HerdsError(f"the phase record from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    return time, voltages


def intervals_above(time, voltage, level, start, stop):
    """Intervals of [start, stop] in which the voltage stands above level, with linearly interpolated ends."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, voltage)], voltage[inside], [np.interp(stop, time, voltage)]])
    above = values > level
    found = []
    opened = start if above[0] else None
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        moment = grid[index] + fraction * (grid[index + 1] - grid[index])
        if above[index + 1]:
            opened = moment
        else:
            found.append((opened, moment))
            opened = None
    if opened is not None:
        found.append((opened, stop))
    return found


def shared(first, second):
    """Intervals in which both interval lists are high."""
    found = []
    for begin, end in first:
        for other_begin, other_end in second:
            low, high = max(begin, other_begin), min(end, other_end)
            if high > low:
                found.append((low, high))
    return found


def duty_and_overlap(time, phases, level, start, stop, period):
    """Each phase's share of [start, stop] above level, and for each adjacent pair (phase 3 with
    phase 0 too) the longest time within one period that both stand above it.

    The window must hold whole periods. Every stretch of overlap is taken from the whole record and
    counted in the period of the window that holds its middle, so that a boundary never splits it.
    """
    time, voltages = check_record(time, phases, start, stop)
    cycles = (stop - start) / period
    if not cycles >= 1 or abs(cycles - round(cycles)) > 1e-6:
        raise HerdsError(f"the window from {start:g} to {stop:g} s is not a whole number of {period:g} s periods")
    above = [intervals_above(time, voltage, level, start, stop) for voltage in voltages]
    duties = [sum(end - begin for begin, end in intervals) / (stop - start) for intervals in above]
    whole = [intervals_above(time, voltage, level, time[0], time[-1]) for voltage in voltages]
    overlaps = []
    for phase in range(PHASES):
        per_period = [0.0] * round(cycles)
        for begin, end in shared(whole[phase], whole[(phase + 1) % PHASES]):
            middle = (begin + end) / 2
            if start <= middle < stop:
                per_period[min(int((middle - start) // period), len(per_period) - 1)] += end - begin
        overlaps.append(max(per_period))
    return duties, overlaps


def peaks(time, phases, start, stop):
    time, voltages = check_record(time, phases, start, stop)
    window = (time >= start) & (time <= stop)
    return [float(np.max(voltage[window])) for voltage in voltages]


def figures(time, phases, level, start, stop, period):
    """lo_duty_pct of the narrowest phase and lo_overlap_ps of the worst adjacent pair."""
    duties, overlaps = duty_and_overlap(time, phases, level, start, stop, period)
    return 100 * min(duties), 1e12 * max(overlaps)
