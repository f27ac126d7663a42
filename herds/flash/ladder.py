"""The reference ladder: the kickback current of one comparator, the ladder's response to it and its settling.

The ladder is a chain of equal segments between two ideal references, each inner tap loaded by the gates
of two comparators. Every comparator kicks at both clock edges, all in step, so each tap takes the same
current; the chain is linear and solved mode by mode over one period in its periodic steady state.
"""
import math
from pathlib import Path

import numpy as np

from herds import spice
from herds.errors import HerdsError
from herds.flash import cells

EDGE_S = 20e-12
KICK_STEP_S = 1e-12
KICK_PERIODS = 4

# the kick is taken with the input half an LSB above the threshold, a firm but not a saturated decision
KICK_INPUT_LSB = 0.5

# the gates' capacitance is read at a quarter of the sample rate, the band of the ladder's settling
CAP_FREQUENCY_FRACTION = 0.25


def kick_deck(record, sign=1, title="kickback of one flash comparator into ideal references"):
    """One comparator between ideal references at the common mode, clocked at the sample rate, its input
    KICK_INPUT_LSB above (sign 1) or below (sign -1) the threshold; the currents of both reference sources
    over KICK_PERIODS periods, the last one taken as the periodic kick."""
    if sign not in (1, -1):
        raise HerdsError(f"the kick's sign is 1 or -1, not {sign!r}")
    design = record["design"]
    period = 1 / design["fs_hz"]
    lsb = design["full_scale_v"] / 2 ** design["bits"]
    vcm = design["vcm_v"]
    stop = KICK_PERIODS * period
    lines = [f"* {title}", "* written by herds size flash; rebuild instead of editing", "",
             f".param vcm={vcm:g} ibias={record['predictions']['bias_current_a']['value']:.6g} "
             f"vin={sign * KICK_INPUT_LSB * lsb:.6g}", "",
             "xdut vin_p vin_n vref_p vref_n clk vbias q qb vdd vss flash_comparator",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             "* the tails' mirror input, as in the flash cell, on a bias current",
             cells.bias_line(record["devices"]), "ivbias vdd vbias {ibias}",
             "vvref_p vref_p 0 {vcm} ac 1", "vvref_n vref_n 0 {vcm} ac 1",
             "vvin_p vin_p 0 {vcm + vin / 2}", "vvin_n vin_n 0 {vcm - vin / 2}",
             f"vclk clk 0 pulse(0 {{vdd}} {period / 2:.6g} {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:.6g} {period:.6g})",
             "", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {KICK_STEP_S:g} {stop:.9g} 0 {KICK_STEP_S:g}",
             f"linearize i(vvref_p) i(vvref_n)",
             "wrdata kick.txt i(vvref_p) i(vvref_n)",
             f"let period = {period:.9g}", "print period",
             # the capacitance of both reference gates together to a common-mode move, in the tracking phase
             f"ac lin 1 {CAP_FREQUENCY_FRACTION / period:.6g} {CAP_FREQUENCY_FRACTION / period:.6g}",
             "let tap_cap = -imag(i(vvref_p) + i(vvref_n)) / (2 * pi * real(frequency))", "print tap_cap",
             ".endc", ".end", ""]
    return "\n".join(lines)


def tap_cap(folder):
    value = spice.log_figures(folder, ("tap_cap",))["tap_cap"]
    if not value > 0:
        raise HerdsError(f"{Path(folder) / 'run.log'} gives no positive tap_cap")
    return value


def kick_current(folder):
    """Time from a rising clock edge over one period and the currents the comparator drives into its
    positive and its negative reference node, the current an ideal source takes in being the current the
    gates push out."""
    folder = Path(folder)
    period = spice.log_figures(folder, ("period",))["period"]
    table = spice.read_table(folder / "kick.txt", ["time", "i(vvref_p)", "i(vvref_n)"])
    time = table["time"]
    start = period / 2 + (KICK_PERIODS - 2) * period
    if time[-1] < start + period * (1 - 1e-6):
        raise HerdsError(f"the kick record ends at {time[-1]:g} s, before its last full period")
    grid = np.arange(int(round(period / KICK_STEP_S))) * KICK_STEP_S
    positive = np.interp(start + grid, time, table["i(vvref_p)"])
    negative = np.interp(start + grid, time, table["i(vvref_n)"])
    return grid, positive, negative


def tap_currents(positive, negative, comparators, code):
    """The current into every inner tap when the input lies between the thresholds of comparators code and
    code + 1: tap k carries the positive reference of comparator k and the negative one of comparator
    n + 1 - k, each kicking as it decides. positive and negative map a decision (1 or 0) to a waveform."""
    if not 0 <= code <= comparators:
        raise HerdsError(f"code {code} is outside 0 to {comparators}")
    columns = []
    for tap in range(1, comparators + 1):
        mirror = comparators + 1 - tap
        columns.append(positive[int(tap <= code)] + negative[int(mirror <= code)])
    return np.column_stack(columns)


def ladder_response(segment_ohm, tap_cap, segments, time, current):
    """Periodic steady state of the inner taps of the chain, as deviations from their DC levels, when the
    taps take current, one column a tap or one waveform for all (sampled on the uniform grid time, one
    period long, held between samples)."""
    if segments < 2 or not segment_ohm > 0 or not tap_cap > 0:
        raise HerdsError("the ladder needs at least two segments, a positive resistance and a positive tap cap")
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.ndim == 1:
        current = np.repeat(current[:, None], segments - 1, axis=1)
    if time.ndim != 1 or time.size < 2 or current.shape != (time.size, segments - 1):
        raise HerdsError("the kick current needs a time grid of two samples at least, of its own length, and a "
                         "column a tap")
    step = time[1] - time[0]
    if not step > 0:
        raise HerdsError(f"the time grid must rise, not step by {step:g} s")
    period = step * time.size
    taps = np.arange(1, segments)
    modes = np.arange(1, segments)
    shapes = np.sqrt(2 / segments) * np.sin(np.outer(taps, modes) * math.pi / segments)
    rates = 4 * np.sin(modes * math.pi / (2 * segments)) ** 2 / (segment_ohm * tap_cap)
    drive = current @ shapes / tap_cap
    decay = np.exp(-rates * step)
    gain = (1 - decay) / rates
    amplitudes = np.zeros((time.size, modes.size))
    state = np.zeros(modes.size)
    for index in range(time.size):
        amplitudes[index] = state
        state = state * decay + gain * drive[index]
    # start from the state that repeats after one period
    start = state / (1 - np.exp(-rates * period))
    amplitudes += np.exp(-np.outer(time, rates)) * start
    return amplitudes @ shapes.T


def settle_time(time, taps, edges, epsilon):
    """The longest time, over taps and over the intervals between the given clock edges, from an edge to
    the last moment that tap stands more than epsilon from its level at the end of the interval."""
    time = np.asarray(time, dtype=float)
    taps = np.atleast_2d(np.asarray(taps, dtype=float))
    if taps.shape[0] != time.size:
        taps = taps.T
    if taps.shape[0] != time.size or not np.all(np.isfinite(taps)):
        raise HerdsError("the tap waveforms do not match the time grid or are not finite")
    if len(edges) < 2 or not epsilon > 0:
        raise HerdsError("settling needs two clock edges at least and a positive band")
    worst = 0.0
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time < end)
        if np.count_nonzero(inside) < 2:
            raise HerdsError(f"no samples between the edges at {begin:g} s and {end:g} s")
        moments, values = time[inside], taps[inside]
        away = np.abs(values - values[-1]) > epsilon
        if away.any():
            last = np.max(np.nonzero(away.any(axis=1))[0])
            worst = max(worst, moments[min(last + 1, moments.size - 1)] - begin)
    return worst


def predicted_settle(segment_ohm, tap_cap, segments, time, currents, epsilon):
    """The worst settling over the given tap currents, one array (time by tap, or one waveform for all) for
    each input code considered."""
    if not isinstance(currents, (list, tuple)):
        currents = [currents]
    responses = [ladder_response(segment_ohm, tap_cap, segments, time, current) for current in currents]
    period = (time[1] - time[0]) * len(time)
    return max(settle_time(time, response, [0.0, period / 2, period], epsilon) for response in responses)


def size_segment(tap_cap, segments, time, currents, epsilon, allowed, low_ohm=1.0, high_ohm=1e5, ratio=1.1):
    """The largest segment resistance below which every resistance settles within allowed: a scan upward
    from low_ohm in steps of ratio to the first that does not, then bisection between the two. Settling
    is not monotonic at the top: a ladder far slower than the period holds its taps near their mean, with
    each kick a step that never settles, and the scan stops before that."""
    if predicted_settle(low_ohm, tap_cap, segments, time, currents, epsilon) > allowed:
        raise HerdsError(f"the ladder cannot settle within {allowed:g} s even with {low_ohm:g} Ohm segments")
    low = low_ohm
    while True:
        high = low * ratio
        if high > high_ohm:
            raise HerdsError(f"the ladder settles within {allowed:g} s up to {high_ohm:g} Ohm segments; the scan "
                             "found no limit")
        if predicted_settle(high, tap_cap, segments, time, currents, epsilon) > allowed:
            break
        low = high
    for _ in range(30):
        middle = math.sqrt(low * high)
        if predicted_settle(middle, tap_cap, segments, time, currents, epsilon) <= allowed:
            low = middle
        else:
            high = middle
    return low


SETTLE_PERIODS = 4
SETTLE_STEP_S = 2e-12


def settle_deck(record, title="ladder settling of the whole flash ADC at a steady input"):
    """The whole flash ADC with its ladder between ideal references, clocked at the sample rate with the input
    KICK_INPUT_LSB above the middle threshold; every tap until the end of the last full period that
    simulated_settle reads."""
    design = record["design"]
    period = 1 / design["fs_hz"]
    lsb = design["full_scale_v"] / 2 ** design["bits"]
    comparators = design["comparators"]
    outputs = " ".join(f"b_{bit}" for bit in range(design["bits"]))
    probes = " ".join(f"v(xdut.tap_{number})" for number in range(1, comparators + 1))
    lines = [f"* {title}", "* written by herds.flash.ladder; rebuild instead of editing", "",
             f".param vcm={design['vcm_v']:g} ibias={record['predictions']['bias_current_a']['value']:.6g} "
             f"span={record['predictions']['reference_span_v']['value']:.6g} vin={KICK_INPUT_LSB * lsb:.6g}", "",
             f"xdut vin_p vin_n vrefp vrefn clk vbias {outputs} vdd vss flash",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", "ivbias vdd vbias {ibias}",
             "vvrefp vrefp 0 {vcm + span / 2}", "vvrefn vrefn 0 {vcm - span / 2}",
             "vvin_p vin_p 0 {vcm + vin / 2}", "vvin_n vin_n 0 {vcm - vin / 2}",
             f"vclk clk 0 pulse(0 {{vdd}} {period / 2:.6g} {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:.6g} {period:.6g})",
             "", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {SETTLE_STEP_S:g} {period / 2 + (SETTLE_PERIODS - 1) * period + 2 * SETTLE_STEP_S:.9g} 0 "
             f"{SETTLE_STEP_S:g}",
             f"linearize {probes}", f"wrdata taps.txt {probes}",
             f"let period = {period:.9g}", "print period", f"let comparators = {comparators}", "print comparators",
             ".endc", ".end", ""]
    return "\n".join(lines)


def simulated_settle(folder, epsilon):
    """Settling of the taps over the last full period of the settle deck's record."""
    folder = Path(folder)
    settings = spice.log_figures(folder, ("period", "comparators"))
    period, comparators = settings["period"], int(settings["comparators"])
    names = [f"v(xdut.tap_{number})" for number in range(1, comparators + 1)]
    table = spice.read_table(folder / "taps.txt", ["time", *names])
    first = period / 2 + (SETTLE_PERIODS - 2) * period
    edges = [first, first + period / 2, first + period]
    if table["time"][-1] < edges[-1] * (1 - 1e-9):
        raise HerdsError(f"the record ends at {table['time'][-1]:g} s, before the last full period")
    keep = table["time"] <= edges[-1] * (1 + 1e-9)
    taps = np.column_stack([table[name][keep] for name in names])
    return settle_time(table["time"][keep], taps, [edges[0], edges[1], edges[2] + 1e-15], epsilon)
