import math
from pathlib import Path

import numpy as np

from herds import spice
from herds.errors import HerdsError
from herds.flash import cells

DECISIONS = 10
RANGE_LSB = 2.0
EDGE_S = 20e-12
THRESHOLD_FRACTION = 0.5

# the decision is read this fraction of a period after the clock's rising edge, within its half period
DECIDE_FRACTION = 0.45

# the operating point is the settled tracking phase, so the rising edge comes early to save the flat part
EDGE_AT_S = 0.1e-9


def positions(record):
    """The comparators of the offset bench by position, lowest, middle and highest tap, and the position
    that the offset_sigma row takes: the largest predicted sigma, the lower tap where two are equal."""
    comparators = record["design"]["comparators"]
    chosen = {"low": 1, "mid": (comparators + 1) // 2, "high": comparators}
    predicted = {position: record["predictions"][f"offset_{position}_lsb"]["value"] for position in chosen}
    largest = max(predicted.values())
    row = next(position for position in chosen if predicted[position] >= largest * (1 - 1e-9))
    return chosen, row


def deck(record, only=None, title="offset bench of the flash comparators: trip points by bisection of clocked decisions"):
    """The comparators at the lowest, middle and highest taps (or those named in only), one Monte Carlo
    sample: a fixed count of decisions, each a fresh operating point and one clock at the sample rate,
    halving for each comparator the interval that holds its trip point. Each compares the input with ideal
    references at its own taps, so its pairs stand at the common modes of the flash."""
    design = record["design"]
    comparators, row = positions(record)
    chosen = {position: comparators[position] for position in (only or comparators)}
    period = 1 / design["fs_hz"]
    lsb = design["full_scale_v"] / 2 ** design["bits"]
    half = lsb * RANGE_LSB
    span = record["predictions"]["reference_span_v"]["value"]
    ibias = record["predictions"]["bias_current_a"]["value"]
    vcm = design["vcm_v"]
    decide_at = EDGE_AT_S + period * DECIDE_FRACTION

    def tap(number):
        return vcm - span / 2 + number * span / (design["comparators"] + 1)

    lines = [f"* {title}", "* written by herds size flash; rebuild instead of editing", "",
             f".param vcm={vcm:g} ibias={ibias:.6g}", "",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             "* the tails' mirror input, as in the flash cell, on a bias current",
             cells.bias_line(record["devices"]), "ivbias vdd vbias {ibias}",
             f"vclk clk 0 pulse(0 {{vdd}} {EDGE_AT_S:.6g} {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:.6g} {period:.6g})"]
    control = []
    for position, number in chosen.items():
        name = f"c{number:02d}"
        threshold = tap(number) - tap(design["comparators"] + 1 - number)
        lines += ["", f"* comparator {number}, at the {position} tap",
                  f"x{name} vin_p_{name} vin_n_{name} vref_p_{name} vref_n_{name} clk vbias q_{name} qb_{name} vdd vss "
                  "flash_comparator",
                  f"vvref_p_{name} vref_p_{name} 0 {tap(number):.9g}",
                  f"vvref_n_{name} vref_n_{name} 0 {tap(design['comparators'] + 1 - number):.9g}",
                  f"vvin_p_{name} vin_p_{name} 0 {vcm + threshold / 2:.9g}",
                  f"vvin_n_{name} vin_n_{name} 0 {vcm - threshold / 2:.9g}",
                  # the holding latch has a metastable operating point with both inputs high, so q starts low
                  f".nodeset v(q_{name})=0 v(qb_{name})={{vdd}}"]
        control.append((name, threshold))

    lines += ["", ".control"]
    for name, _ in control:
        lines += [f"let low_{name} = {-half:.9g}", f"let high_{name} = {half:.9g}", f"let moves_low_{name} = 0",
                  f"let moves_high_{name} = 0"]
    lines.append(f"repeat {DECISIONS}")
    for name, threshold in control:
        lines += [f"let middle_{name} = (low_{name} + high_{name}) / 2",
                  f"alter vvin_p_{name} dc = {vcm:g} + ({threshold:.9g} + middle_{name}) / 2",
                  f"alter vvin_n_{name} dc = {vcm:g} - ({threshold:.9g} + middle_{name}) / 2"]
    lines.append(f"tran {EDGE_S / 4:g} {decide_at:.6g}")
    for name, _ in control:
        lines += [f"meas tran decision_{name} find v(q_{name}) at={decide_at:.6g}",
                  f"if decision_{name} > {THRESHOLD_FRACTION * design['vdd_v']:g}",
                  f"let high_{name} = middle_{name}", f"let moves_high_{name} = moves_high_{name} + 1",
                  "else", f"let low_{name} = middle_{name}", f"let moves_low_{name} = moves_low_{name} + 1", "end"]
    lines.append("end")
    for name, _ in control:
        lines += [f"print low_{name}", f"print high_{name}", f"print moves_low_{name}", f"print moves_high_{name}"]
    lines += [f"let lsb = {lsb:.9g}", "print lsb"]

    # the Pelgrom prediction of each comparator and the comparator that offset_lsb holds, beside the figures
    for position, number in chosen.items():
        lines += [f"let comparator_{position} = {number}", f"print comparator_{position}",
                  f"let predicted_{position}_lsb = {record['predictions'][f'offset_{position}_lsb']['value']:.6g}",
                  f"print predicted_{position}_lsb"]
    lines += [f"let offset_comparator = {comparators[row]}", "print offset_comparator", ".endc", ".end", ""]
    return "\n".join(lines)


def trip_lsb(figures, name=None):
    """The trip point in LSB from the bisection's last interval; a trip point outside the searched range
    leaves one side unmoved, which is refused rather than read as the range's end."""
    suffix, label = (f"_{name}", f" of {name}") if name else ("", "")
    keys = {key: f"{key}{suffix}" for key in ("low", "high", "moves_low", "moves_high")}
    missing = [keys[key] for key in keys if keys[key] not in figures] + (["lsb"] if "lsb" not in figures else [])
    if missing:
        raise HerdsError(f"the bisection printed no {', '.join(missing)}")
    low, high, lsb = figures[keys["low"]], figures[keys["high"]], figures["lsb"]
    moves_low, moves_high = figures[keys["moves_low"]], figures[keys["moves_high"]]
    if not (math.isfinite(low) and math.isfinite(high) and lsb > 0 and low < high):
        raise HerdsError(f"the bisection{label} ended with low {low!r} and high {high!r}")
    if moves_low == 0 or moves_high == 0:
        side = "below" if moves_low == 0 else "above"
        raise HerdsError(f"the trip point{label} lies {side} the searched range, every "
                         "decision fell one way")
    if moves_low + moves_high != DECISIONS:
        raise HerdsError(f"the bisection{label} made {moves_low + moves_high:g} decisions, "
                         f"not {DECISIONS}")
    return (low + high) / 2 / lsb


def trips(figures):
    """Trip points in LSB by position, for every comparator whose number the log gives."""
    numbers = {position: int(figures[f"comparator_{position}"]) for position in ("low", "mid", "high")
               if f"comparator_{position}" in figures}
    if not numbers:
        raise HerdsError("the log names no comparator")
    return {position: (number, trip_lsb(figures, f"c{number:02d}")) for position, number in numbers.items()}


def offset_figures(folder):
    """offset_lsb for the comparator that the log names, and the others under their positions."""
    figures = spice.log_figures(folder, ("offset_comparator",))
    found = trips(figures)
    row = int(figures["offset_comparator"])
    lines = [f"offset_lsb = {trip:.6g}" for number, trip in found.values() if number == row]
    if not lines:
        raise HerdsError(f"the log names comparator {row} for offset_lsb, whose bisection it does not hold")
    lines += [f"offset_{position}_lsb = {trip:.6g}" for position, (number, trip) in found.items() if number != row]
    return lines


def regeneration_tau(time, difference, low=0.02, high=0.3):
    """Time constant of the exponential growth of the latch's output difference, from a least-squares fit
    of its logarithm between low and high volts on its first rise."""
    time = np.asarray(time, dtype=float)
    difference = np.abs(np.asarray(difference, dtype=float))
    if time.shape != difference.shape or time.size < 3 or not np.all(np.isfinite(difference)):
        raise HerdsError("the latch waveform is empty, ragged or not finite")
    above = np.nonzero(difference >= high)[0]
    if above.size == 0:
        raise HerdsError(f"the latch never regenerates to {high:g} V")
    end = above[0]
    start = np.nonzero(difference[:end] < low)[0]
    if start.size == 0:
        raise HerdsError(f"the latch starts above {low:g} V, so its growth cannot be fitted")
    window = slice(start[-1] + 1, end)
    if window.stop - window.start < 3:
        raise HerdsError("fewer than three samples lie in the fitted growth")
    slope, _ = np.polyfit(time[window], np.log(difference[window]), 1)
    if not slope > 0:
        raise HerdsError("the latch difference does not grow")
    return 1 / slope
