import math
from pathlib import Path

import numpy as np

from herds import spice
from herds.errors import HerdsError

STEPS_PER_LSB = 16
# the ramp covers the full scale and no more: the outer transitions lie an LSB inside it
MARGIN_LSB = 0.0
SETTLE_SAMPLES = 2
STEP_FRACTION = 0.05
EDGE_S = 20e-12

# the code is read late in the cycle, after the holding latch and the encoder have settled
READ_FRACTION = 0.9


def plan(record):
    """The LSB, the first input, the step and the number of samples of a ramp over the full scale. The
    samples sit half a step off the multiples of the step, so an ideal threshold falls between two."""
    design = record["design"]
    lsb = design["full_scale_v"] / 2 ** design["bits"]
    span = design["full_scale_v"] + 2 * MARGIN_LSB * lsb
    samples = int(round(span / lsb * STEPS_PER_LSB))
    step = span / samples
    return lsb, -span / 2 + step / 2, step, samples


def deck(record):
    """The whole flash ADC clocked at its sample rate on a slow differential ramp over the full scale, one
    step of a sixteenth of an LSB a sample; sample n is taken at the rising clock edge n, where the ramp
    stands at ramp_start + n ramp_step."""
    design = record["design"]
    period = 1 / design["fs_hz"]
    lsb, start, step, samples = plan(record)
    total = samples + SETTLE_SAMPLES
    vcm, span = design["vcm_v"], record["predictions"]["reference_span_v"]["value"]
    bits = design["bits"]
    ramp_start = start - SETTLE_SAMPLES * step
    stop_time = period / 2 + total * period
    ramp_stop = ramp_start + total * step
    outputs = " ".join(f"b_{bit}" for bit in range(bits))
    probes = " ".join(f"v(b_{bit})" for bit in range(bits))
    time_step = period * STEP_FRACTION

    def ramp(sign):
        values = [(0, ramp_start), (period / 2, ramp_start), (stop_time, ramp_stop)]
        points = " ".join(f"{moment:.9g} {{vcm {sign} {value / 2:.9g}}}" for moment, value in values)
        return f"pwl({points})"

    lines = ["* transfer bench of the flash ADC: a slow ramp over the full scale at the sample rate",
             "* written by herds size flash; rebuild instead of editing", "",
             f".param vcm={vcm:g} ibias={record['predictions']['bias_current_a']['value']:.6g} span={span:.6g}", "",
             f"xdut vin_p vin_n vrefp vrefn clk vbias {outputs} vdd vss flash",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", "ivbias vdd vbias {ibias}",
             "vvrefp vrefp 0 {vcm + span / 2}", "vvrefn vrefn 0 {vcm - span / 2}",
             f"vvin_p vin_p 0 {ramp('+')}", f"vvin_n vin_n 0 {ramp('-')}",
             f"vclk clk 0 pulse(0 {{vdd}} {period / 2:.6g} {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:.6g} {period:.6g})",
             "", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {time_step:.6g} {stop_time:.9g} 0 {time_step:.6g}",
             f"wrdata codes.txt {probes}",
             f"meas tran supply find v(vdd) at={period / 2:.9g}",
             f"let period = {period:.9g}", "print period", f"let ramp_start = {ramp_start:.9g}", "print ramp_start",
             f"let ramp_step = {step:.9g}", "print ramp_step", f"let samples = {total}", "print samples",
             f"let lsb = {lsb:.9g}", "print lsb", f"let bits = {bits}", "print bits",
             ".endc", ".end", ""]
    return "\n".join(lines)


def codes_from(time, levels, period, samples, threshold):
    """The output code of each sample, read READ_FRACTION of a period after its rising clock edge."""
    time = np.asarray(time, dtype=float)
    moments = period / 2 + np.arange(samples) * period + READ_FRACTION * period
    if time.size < 2 or moments[-1] > time[-1]:
        raise HerdsError(f"the record ends at {time[-1] if time.size else 0:g} s, before the last sample")
    codes = np.zeros(samples, dtype=int)
    for bit, level in enumerate(levels):
        value = np.interp(moments, time, np.asarray(level, dtype=float))
        codes += (value > threshold).astype(int) << bit
    return codes


def linearity(codes, inputs, bits):
    """DNL and INL from the transition levels of a monotonic ramp; the level of code k is where the ramp
    has left every sample below k behind, so a bubble or a sparkle only moves it by its count.

    INL is taken against the line through the first and last transition levels.
    """
    codes = np.asarray(codes)
    inputs = np.asarray(inputs, dtype=float)
    top = 2 ** bits - 1
    if codes.min() != 0 or codes.max() != top:
        raise HerdsError(f"the ramp reads codes {codes.min()} to {codes.max()}, so it does not cover the full "
                         f"scale 0 to {top}")
    if np.any(np.diff(inputs) <= 0):
        raise HerdsError("the inputs of the samples do not rise")
    step = float(np.mean(np.diff(inputs)))
    levels = np.array([inputs[0] + step * (np.count_nonzero(codes < code) - 0.5) for code in range(1, top + 1)])
    width = (levels[-1] - levels[0]) / (top - 1)
    if not width > 0:
        raise HerdsError("the first and last transition levels coincide")
    dnl = np.diff(levels) / width - 1
    inl = (levels - (levels[0] + width * np.arange(top))) / width
    return dnl, inl, levels


def figures(folder):
    folder = Path(folder)
    settings = spice.log_figures(folder, ("supply", "period", "ramp_start", "ramp_step", "samples", "lsb", "bits"))
    bits, samples = int(settings["bits"]), int(settings["samples"])
    table = spice.read_table(folder / "codes.txt", ["time"] + [f"v(b_{bit})" for bit in range(bits)])
    codes = codes_from(table["time"], [table[f"v(b_{bit})"] for bit in range(bits)], settings["period"], samples,
                       settings["supply"] / 2)
    inputs = settings["ramp_start"] + settings["ramp_step"] * np.arange(samples)
    kept = slice(SETTLE_SAMPLES, samples)
    dnl, inl, _ = linearity(codes[kept], inputs[kept], bits)
    return [f"dnl_lsb = {float(np.max(np.abs(dnl))):.6g}", f"inl_lsb = {float(np.max(np.abs(inl))):.6g}",
            f"missing_codes = {int(np.count_nonzero(dnl <= -1 + 1e-9))}"]


SWEEP_STEPS_PER_LSB = 64


def threshold_deck(record):
    """The transfer deck's ADC with its clock low and the input swept over the full scale at DC, in steps of
    LSB/64, recording both preamp outputs of every comparator."""
    design = record["design"]
    lsb = design["full_scale_v"] / 2 ** design["bits"]
    kept = [line for line in deck(record).split("\n") if not line.startswith(("vvin_p", "vvin_n", "vclk"))]
    control, end = kept.index(".control"), kept.index(".endc")
    probes = " ".join(f"v(xdut.xcmp{number:02d}.pre_p) v(xdut.xcmp{number:02d}.pre_n)"
                      for number in range(1, design["comparators"] + 1))
    body = kept[:control] + [
        "vvin vdiff 0 0", "evin_p vin_p 0 vol='vcm + v(vdiff) / 2'", "evin_n vin_n 0 vol='vcm - v(vdiff) / 2'",
        "vclk clk 0 0", ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc vvin {-design['full_scale_v'] / 2:.6g} {design['full_scale_v'] / 2:.6g} {lsb / SWEEP_STEPS_PER_LSB:.6g}",
        f"wrdata sweep.txt {probes}", f"let comparators = {design['comparators']}", "print comparators", ".endc"]
    return "\n".join(body + kept[end + 1:])


def thresholds(folder):
    """The input at which each comparator's preamp output difference crosses zero, interpolated between the
    sweep's points, and the slope there, the preamp's gain at its threshold."""
    folder = Path(folder)
    comparators = int(spice.log_figures(folder, ("comparators",))["comparators"])
    columns = [f"v(xdut.xcmp{number:02d}.pre_{side})" for number in range(1, comparators + 1) for side in "pn"]
    table = spice.read_table(folder / "sweep.txt", ["v-sweep", *columns])
    sweep = table["v-sweep"]
    levels, gains = [], []
    for number in range(1, comparators + 1):
        difference = table[f"v(xdut.xcmp{number:02d}.pre_p)"] - table[f"v(xdut.xcmp{number:02d}.pre_n)"]
        crossing = np.nonzero(np.diff(difference > 0))[0]
        if len(crossing) != 1:
            raise HerdsError(f"the preamp of comparator {number} crosses zero {len(crossing)} times in {folder}")
        index = crossing[0]
        low, high = difference[index], difference[index + 1]
        levels.append(sweep[index] + (sweep[index + 1] - sweep[index]) * low / (low - high))
        gains.append((high - low) / (sweep[index + 1] - sweep[index]))
    return np.array(levels), np.array(gains)
