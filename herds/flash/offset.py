import math
from pathlib import Path

import numpy as np

from herds import spice
from herds.errors import HerdsError
from herds.flash import cells

DECISIONS = 12
RANGE_LSB = 2.0
EDGE_S = 20e-12
THRESHOLD_FRACTION = 0.5

# the decision is read this fraction of a period after the clock's rising edge, within its half period
DECIDE_FRACTION = 0.45


def deck(record, title="offset bench of the flash comparator: trip point by bisection of clocked decisions"):
    """One comparator, one Monte Carlo sample: a fixed count of decisions, each a fresh operating point and
    one clock at the sample rate, halving the interval that holds the trip point."""
    design = record["design"]
    period = 1 / design["fs_hz"]
    half = design["full_scale_v"] / 2 ** design["bits"] * RANGE_LSB
    ibias = record["predictions"]["bias_current_a"]["value"]
    vcm = design["vcm_v"]
    decide_at = period / 2 + period * DECIDE_FRACTION
    lines = [f"* {title}", "* written by herds size flash; rebuild instead of editing", "",
             f".param vcm={vcm:g} ibias={ibias:.6g}", "",
             "xdut vin_p vin_n vref_p vref_n clk vbias q qb vdd vss flash_comparator",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             "* the tails' mirror input, as in the flash cell, on a bias current",
             cells.bias_line(record["devices"]), "ivbias vdd vbias {ibias}",
             "vvref_p vref_p 0 {vcm}", "vvref_n vref_n 0 {vcm}", "vvin_p vin_p 0 {vcm}", "vvin_n vin_n 0 {vcm}",
             f"vclk clk 0 pulse(0 {{vdd}} {period / 2:.6g} {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:.6g} {period:.6g})",

             # the holding latch has a metastable operating point with both inputs high, so q starts low
             ".nodeset v(q)=0 v(qb)={vdd}",
             "", ".control",
             f"let low = {-half:.9g}", f"let high = {half:.9g}", "let moves_low = 0", "let moves_high = 0",
             f"repeat {DECISIONS}",
             "let middle = (low + high) / 2",
             f"alter vvin_p dc = {vcm:g} + middle / 2",
             f"alter vvin_n dc = {vcm:g} - middle / 2",
             f"tran {EDGE_S / 4:g} {period:.6g}",
             f"meas tran decision find v(q) at={decide_at:.6g}",
             f"if decision > {THRESHOLD_FRACTION * design['vdd_v']:g}",
             "let high = middle", "let moves_high = moves_high + 1",
             "else", "let low = middle", "let moves_low = moves_low + 1", "end",
             "end",
             "print low", "print high", "print moves_low", "print moves_high",
             f"let lsb = {design['full_scale_v'] / 2 ** design['bits']:.9g}", "print lsb",
             ".endc", ".end", ""]
    return "\n".join(lines)


def trip_lsb(figures):
    """The trip point in LSB from the bisection's last interval; a trip point outside the searched range
    leaves one side unmoved, which is refused rather than read as the range's end."""
    missing = [name for name in ("low", "high", "moves_low", "moves_high", "lsb") if name not in figures]
    if missing:
        raise HerdsError(f"the bisection printed no {', '.join(missing)}")
    low, high, lsb = figures["low"], figures["high"], figures["lsb"]
    if not (math.isfinite(low) and math.isfinite(high) and lsb > 0 and low < high):
        raise HerdsError(f"the bisection ended with low {low!r} and high {high!r}")
    if figures["moves_low"] == 0 or figures["moves_high"] == 0:
        side = "below" if figures["moves_low"] == 0 else "above"
        raise HerdsError(f"the trip point lies {side} the searched range, every decision fell one way")
    if figures["moves_low"] + figures["moves_high"] != DECISIONS:
        raise HerdsError(f"the bisection made {figures['moves_low'] + figures['moves_high']:g} decisions, "
                         f"not {DECISIONS}")
    return (low + high) / 2 / lsb


def offset_figures(folder):
    return [f"offset_lsb = {trip_lsb(spice.log_figures(folder)):.6g}"]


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
