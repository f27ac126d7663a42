import math
from pathlib import Path

import numpy as np

from herds import spice
from herds.errors import HerdsError
from herds.vm import phases
from herds.vm.cells import LO_INPUTS, VIRTUAL_GROUNDS, vm_ports

SOURCE_OHM = 100.0
# at -10 dBm the products of the 25% pulses stepped only 16.9 dB for 6 dB less input at tt 27 C, so the
# fifth order still pulled them off slope 3; from -20 to -26 dBm they stepped 18.4 to 18.5 dB
TONE_DBM = -20.0
DELTA_DIVIDER = 16
SETTLE_CYCLES = 3
SAMPLES_PER_CYCLE = 256

# a largest step of one sample stopped a tt run at 27 C with a time step too small, so ngspice steps up to
# four samples and the record is linearized onto the sample grid
MAX_STEP_SAMPLES = 4
EDGE_S = 20e-12
COLUMNS = [f"i(v{ground})" for ground in VIRTUAL_GROUNDS] + ["i(vvdd_lo)"]

# the mixer gates, probed inside the VM, and the supply whose half is their level
PROBES = [f"v(xdut.ph_{phase})" for phase in range(phases.PHASES)] + ["v(vdd_lo)"]

# bins in units of delta: with lo_90 lagging lo_0, a tone at f_LO + m delta lands at -m delta (plan, Topology)
WANTED = (-2, -3)
PRODUCTS = (-1, -4)
IMAGES = (2, 3)
# bins that neither the tones, their products up to the fifth order nor their images reach; the bins at
# +5 to +8 delta are left out too, since they held -127 to -155 dB components in a tt run at 27 C
FLOOR_BINS = (-8, -7, -6, 1, 4)
MARGIN_DB = 15.0
FLOOR_MARGIN_DB = 20.0
IMAGE_MIN_DB = 20.0


def tone_amplitude(power_dbm=TONE_DBM, source_ohm=SOURCE_OHM):
    """Differential EMF amplitude of one tone whose available power into a matched load is power_dbm."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


def available_dbm(amplitude, source_ohm=SOURCE_OHM):
    return 10 * math.log10(amplitude ** 2 / (8 * source_ohm) / 1e-3)


def deck(segments, lo_hz, vcm, power_dbm=TONE_DBM, divider=DELTA_DIVIDER):
    """Full code in select 0, the LO from ideal quadrature clocks, two tones from a 100 Ohm source at
    f_LO + 2 and 3 delta, with delta = f_LO / divider."""
    period = 1 / lo_hz
    delta = lo_hz / divider
    step = period / SAMPLES_PER_CYCLE
    stop = (SETTLE_CYCLES + divider) * period
    amplitude = tone_amplitude(power_dbm)
    ports = vm_ports(segments)
    lines = ["* twotone bench of the VM: IIP3, gain, image rejection and LO current at full code",
             f"* written by herds benches for {segments} segments and {lo_hz:g} Hz; rebuild instead of editing", "",
             f".param vcm={vcm:g} half={amplitude / 2:.9g}", "",
             f"xdut {' '.join(ports)} vm", "vvdd vdd 0 {vdd}", "vvdd_lo vdd_lo 0 {vdd}", "vvss vss 0 0",
             "ven en 0 {vdd}"]
    lines += [f"vcode_{axis}{bit} code_{axis}{bit} 0 {{vdd}}" for bit in range(segments) for axis in "iq"]
    lines += [f"v{name} {name} 0 pwl({lo_corners(phase, period, stop)})" for phase, name in enumerate(LO_INPUTS)]

    # two tones in series on each side, opposite on rf_n, each side through half the source resistance
    first, second = lo_hz + 2 * delta, lo_hz + 3 * delta
    lines += [f"vtone1p tone_p 0 sin({{vcm}} {{half}} {first:.9g})",
              f"vtone2p emf_p tone_p sin(0 {{half}} {second:.9g})",
              f"vtone1n tone_n 0 sin({{vcm}} {{-half}} {first:.9g})",
              f"vtone2n emf_n tone_n sin(0 {{-half}} {second:.9g})",
              f"rsource_p emf_p rf_p {SOURCE_OHM / 2:g}", f"rsource_n emf_n rf_n {SOURCE_OHM / 2:g}"]
    lines += [f"v{ground} {ground} 0 {{vcm}}" for ground in VIRTUAL_GROUNDS]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option klu rshunt=1e12",
              f"tran {step:.9g} {stop:.9g} 0 {MAX_STEP_SAMPLES * step:.9g}", f"linearize {' '.join(COLUMNS + PROBES)}",
              f"wrdata wave.txt {' '.join(COLUMNS + PROBES)}", f"let lo_hz = {lo_hz:.9g}", "print lo_hz",
              f"let tone_dbm = {power_dbm:.9g}", "print tone_dbm", f"let source_ohm = {SOURCE_OHM:g}",
              "print source_ohm", f"let delta_divider = {divider}", "print delta_divider", ".endc", ".end", ""]
    return "\n".join(lines)


def lo_corners(phase, period, stop):
    """Corners of one 50% clock, every edge on the quarter-period grid of all four, and every corner
    before the stop.

    PULSE sources put the fall of lo_270 and the rise of lo_90 a rounding apart, where ngspice stopped
    with a time step too small, so the times come from one grid and coincide exactly. A corner at the stop
    itself stopped a run in the same way, so the clock holds its last level from its last corner on.
    """
    quarter = period / 4
    end = stop * (1 - 1e-9)
    points = [(0.0, 0.0)]
    edge = 0
    while (4 * edge + phase) * quarter < end:
        rise, fall = (4 * edge + phase) * quarter, (4 * edge + phase + 2) * quarter
        points += [(rise, 0.0), (rise + EDGE_S, 1.0), (fall, 1.0), (fall + EDGE_S, 0.0)]
        edge += 1
    seen = []
    for time, level in points:
        if time >= end or (seen and time <= seen[-1][0]):
            continue
        seen.append((time, level))
    return " ".join(f"{time!r} {{{level:g} * vdd}}" for time, level in seen)


def spectrum(time, currents, lo_hz, divider=DELTA_DIVIDER):
    """Complex baseband current (i_ip - i_in) + j (i_qp - i_qn) over one period of delta after settling,
    as the amplitude of each multiple of delta, and the mean supply current over the same whole cycles."""
    period = 1 / lo_hz
    step = period / SAMPLES_PER_CYCLE
    count = divider * SAMPLES_PER_CYCLE
    time = np.asarray(time, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape != (time.size, len(COLUMNS)):
        raise HerdsError(f"the record needs {len(COLUMNS)} currents on its time grid")
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(time)):
        raise HerdsError("the record holds values that are not finite")
    start = int(np.searchsorted(time, SETTLE_CYCLES * period - step / 2))
    if time.size - start < count:
        raise HerdsError(f"the record holds {max(time.size - start, 0)} samples after settling, fewer than {count}")
    window = slice(start, start + count)
    if np.max(np.abs(np.diff(time[window]) - step)) > 1e-3 * step or abs(time[start] - SETTLE_CYCLES * period) > step / 2:
        raise HerdsError(f"the record is not on the grid of {step:g} s from {SETTLE_CYCLES} LO cycles on")
    ip, qp, i_n, qn, supply = (currents[window, column] for column in range(len(COLUMNS)))
    baseband = (ip - i_n) + 1j * (qp - qn)
    amplitudes = np.abs(np.fft.fft(baseband)) / count
    # the source's current is counted into its positive node, so the supply current is its negative
    return amplitudes, float(-np.mean(supply))


def bin_of(amplitudes, multiple):
    return float(amplitudes[multiple % amplitudes.size])


def iip3_dbm(amplitudes, tone_dbm):
    """IIP3 of the worse side, each product against its neighbouring wanted tone, slope 3 from one level."""
    floor = max(bin_of(amplitudes, multiple) for multiple in FLOOR_BINS)
    sides = []
    for wanted, product in zip(WANTED, PRODUCTS):
        tone, distortion = bin_of(amplitudes, wanted), bin_of(amplitudes, product)
        if not tone > 0 or not distortion > 0:
            raise HerdsError(f"the bins at {wanted} and {product} delta hold no amplitude ({tone:g}, {distortion:g})")
        if distortion < floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise HerdsError(f"the product at {product} delta, {distortion:g} A, lies within {FLOOR_MARGIN_DB:g} dB "
                             f"of the numerical floor, {floor:g} A")
        sides.append(tone_dbm + 10 * math.log10(tone / distortion))
    result = min(sides)
    if not tone_dbm <= result - MARGIN_DB:
        raise HerdsError(f"the input of {tone_dbm:g} dBm a tone lies less than {MARGIN_DB:g} dB below the IIP3 of "
                         f"{result:.1f} dBm, so slope 3 does not hold")
    return result


def image_rejection_db(amplitudes):
    worst = min(20 * math.log10(bin_of(amplitudes, wanted) / bin_of(amplitudes, image))
                if bin_of(amplitudes, image) > 0 else math.inf for wanted, image in zip(WANTED, IMAGES))
    if not worst >= IMAGE_MIN_DB:
        raise HerdsError(f"the wanted tones stand only {worst:.1f} dB above their images, so the record does not "
                         "follow the sideband convention (lo_90 lagging lo_0)")
    return worst


def gain_db(amplitudes, tone_dbm, source_ohm):
    """The wanted tone's baseband current over the source's short-circuit current at that tone."""
    short = math.sqrt(8 * source_ohm * 1e-3 * 10 ** (tone_dbm / 10)) / source_ohm
    return 20 * math.log10(bin_of(amplitudes, WANTED[0]) / short)


def read(folder, probes=False):
    folder = Path(folder)
    figures = spice.log_figures(folder, ("lo_hz", "tone_dbm", "source_ohm", "delta_divider"))
    table = spice.read_table(folder / "wave.txt", ["time"] + COLUMNS + (PROBES if probes else []))
    currents = np.column_stack([table[column] for column in COLUMNS])
    if not probes:
        return figures, table["time"], currents
    return figures, table["time"], currents, [table[column] for column in PROBES]


def pulse_figures(time, probed, lo_hz, divider=DELTA_DIVIDER):
    """lo_duty_pct and lo_overlap_ps over the whole LO cycles of the spectrum, at half the supply."""
    *gates, supply = probed
    period = 1 / lo_hz
    start, stop = SETTLE_CYCLES * period, (SETTLE_CYCLES + divider) * period
    window = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    if not window.any() or not np.all(np.isfinite(supply)):
        raise HerdsError("the record holds no supply voltage over the measured cycles")
    level = float(np.mean(np.asarray(supply)[window])) / 2
    return phases.figures(time, gates, level, start, stop, period)


def figures(folder):
    settings, time, currents, probed = read(folder, probes=True)
    divider = int(settings["delta_divider"])
    amplitudes, supply = spectrum(time, currents, settings["lo_hz"], divider)
    duty, overlap = pulse_figures(time, probed, settings["lo_hz"], divider)
    rejection = image_rejection_db(amplitudes)
    result = iip3_dbm(amplitudes, settings["tone_dbm"])
    lines = [f"iip3_dbm = {result:.6g}", f"gain_db = {gain_db(amplitudes, settings['tone_dbm'], settings['source_ohm']):.6g}",
             f"image_rejection_db = {rejection:.6g}", f"lo_current_ma = {supply * 1e3:.6g}",
             f"lo_duty_pct = {duty:.6g}", f"lo_overlap_ps = {overlap:.6g}"]
    for multiple in WANTED + PRODUCTS + IMAGES:
        lines.append(f"bin_{'minus' if multiple < 0 else 'plus'}_{abs(multiple)}_a = {bin_of(amplitudes, multiple):.6g}")
    return lines
