import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from herds import spice, theory
from herds.errors import HerdsError
from herds.spec import load_vm_spec

SWEEP_OHM = (5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 35.0, 40.0, 45.0)
RELATIONS = ("paper", "two-tone")

# switch sizing
LENGTH_UM = 0.13
REFERENCE_WIDTH_UM = 10.0
WIDTH_DECIMALS = 2
SIZING_RUNS = 3
DEVICE = "@n.xsw.nsg13_lv_nmos"
GATE_RATING_V = 1.2

# two-tone transient
SPACING_HZ = 1e6
TONE_BINS = (9, 10)
PRODUCT_BINS = (8, 11)
SAMPLES = 512
SETTLE_PERIODS = 1
FLOOR_BINS = slice(128, SAMPLES // 2)
FLOOR_MARGIN_DB = 40.0
TOLERANCES = "reltol=1e-6 abstol=1e-15 vntol=1e-12"

# the input sits 35 dB below the two-tone model. In tt runs at 27 C with Rs = Rtotal = 50 Ohm
# and Rsw of 5, 25 and 45 Ohm, a 6 dB step down from 25 dB below moved the IM3 by up to 18.8 dB,
# from 35 dB below by 18.15 dB at most, and at 20 dB below ngspice shortened its fixed step.
MARGIN_DB = 35.0


@dataclass(frozen=True)
class Bench:
    rs: float
    rtotal: float
    vod: float
    vcm: float
    corner: spice.Corner
    kit: str = "ihp-sg13g2"


@dataclass(frozen=True)
class Switch:
    width_um: float
    rsw: float
    vth: float
    gate: float


def sweep_points(rsw, sweep, rtotal):
    if sweep == (rsw is not None):
        raise HerdsError("give exactly one of --rsw and --sweep-rsw")
    rtotal = theory.check_positive("--rtotal", rtotal)
    if sweep:
        points = [value for value in SWEEP_OHM if value < rtotal]
        if not points:
            raise HerdsError(f"no sweep point of Rsw lies below --rtotal {rtotal:g} Ohm")
        return points
    rsw = theory.check_positive("--rsw", rsw)
    if rsw >= rtotal:
        raise HerdsError(f"Rsw {rsw:g} Ohm leaves no Rm: it must lie below --rtotal {rtotal:g} Ohm")
    return [rsw]


def model_iip3_dbm(rs, rtotal, rsw, vod):
    return {relation: theory.switch_iip3_dbm(rs, rtotal - rsw, rsw, vod, relation)
            for relation in RELATIONS}


def input_amplitude(rs, pin_dbm):
    return math.sqrt(2 * rs * 1e-3 * 10 ** (pin_dbm / 10))


def device_line(width_um):
    return f"xsw d g s 0 sg13_lv_nmos w={width_um:.{WIDTH_DECIMALS}f}u l={LENGTH_UM:g}u ng=1 m=1"


def sizing_deck(bench, width_um):
    # the first op finds Vth at the switch bias, the second runs with the gate set from it
    return "\n".join([
        "* switch on-resistance at vds = 0",
        *spice.model_lines(bench.corner, bench.kit),
        f"vdrain d 0 {bench.vcm:g}",
        f"vsource s 0 {bench.vcm:g}",
        f"vgate g 0 {bench.vcm + bench.vod:g}",
        device_line(width_um),
        ".control",
        "op",
        f"let gate = {bench.vcm:g} + {bench.vod:g} + {DEVICE}[vth]",
        "alter vgate dc = gate",
        "op",
        f"let vth = {DEVICE}[vth]",
        f"let rsw = 1 / {DEVICE}[gds]",
        "print v(g) vth rsw",
        ".endc",
        ".end",
        "",
    ])


def measure_switch(bench, width_um, folder):
    figures = spice.run(sizing_deck(bench, width_um), folder, expect=["v(g)", "vth", "rsw"], kit=bench.kit)
    if figures["rsw"] <= 0:
        raise HerdsError(f"switch of {width_um:g} um shows an on-resistance of {figures['rsw']:g} Ohm in {folder}")
    return Switch(width_um, figures["rsw"], figures["vth"], figures["v(g)"])


def size_switch(bench, rsw, reference, folder):
    folder = Path(folder)
    width = reference.width_um * reference.rsw / rsw
    for step in range(1, SIZING_RUNS + 1):
        width = round(width, WIDTH_DECIMALS)
        switch = measure_switch(bench, width, folder / f"size_{step}")
        width = width * switch.rsw / rsw
    return switch


def tone_deck(bench, switch, rm, amplitude):
    step = 1 / (SPACING_HZ * SAMPLES)
    start = SETTLE_PERIODS / SPACING_HZ
    stop = start + 1 / SPACING_HZ
    low, high = (multiple * SPACING_HZ for multiple in TONE_BINS)
    return "\n".join([
        "* two-tone switch distortion",
        *spice.model_lines(bench.corner, bench.kit),
        f"vlow emf_low 0 dc {bench.vcm:g} sin({bench.vcm:g} {amplitude:.9g} {low:g})",
        f"vhigh emf emf_low dc 0 sin(0 {amplitude:.9g} {high:g})",
        f"rs emf m {bench.rs:g}",
        f"rm m d {rm:g}",
        f"vgate g 0 {switch.gate:.9g}",
        device_line(switch.width_um),
        f"vground s 0 {bench.vcm:g}",
        f".options {TOLERANCES}",
        f".tran {step:.9g} {stop:.9g} {start:.9g} {step:.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata current.txt i(vground)",
        "let samples = length(time)",
        "print samples",
        ".endc",
        ".end",
        "",
    ])


def tone_amplitudes(time, current):
    """Amplitude of every multiple of the tone spacing, from an FFT of the first period after settling."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    step = 1 / (SPACING_HZ * SAMPLES)
    start = SETTLE_PERIODS / SPACING_HZ
    if time.shape != current.shape or time.size < SAMPLES:
        raise HerdsError(f"the transient record holds {min(time.size, current.size)} samples, fewer than {SAMPLES}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)):
        raise HerdsError("the transient record holds values that are not finite")
    if not start - step / 2 <= time[0] < start + step:
        raise HerdsError(f"the transient record starts at {time[0]:g} s instead of {start:g} s")

    # refuse a record off the fixed step, since ngspice shortens a step where its
    # error estimate asks for it and the FFT needs evenly spaced samples
    spacing = np.diff(time[:SAMPLES])
    if np.max(np.abs(spacing - step)) > 1e-4 * step:
        raise HerdsError(f"the transient shortened its fixed step of {step:g} s near "
                         f"{time[np.argmax(np.abs(spacing - step))]:g} s, so the FFT does not hold")

    amplitudes = 2 * np.abs(np.fft.rfft(current[:SAMPLES])) / SAMPLES
    amplitudes[0] /= 2
    return amplitudes


def two_tone_iip3_dbm(pin_dbm, amplitudes):
    """IIP3 of the worse side, each IM3 product taken against its neighbouring tone."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    floor = amplitudes[FLOOR_BINS].max()
    sides = []
    for tone, product in zip(TONE_BINS, PRODUCT_BINS):
        if not amplitudes[tone] > 0 or not amplitudes[product] > 0:
            raise HerdsError(f"tone {tone} or product {product} of the spacing has no amplitude "
                             f"({amplitudes[tone]:g} and {amplitudes[product]:g})")
        if amplitudes[product] < floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise HerdsError(f"IM3 at {product} times the spacing, {amplitudes[product]:g}, lies within "
                             f"{FLOOR_MARGIN_DB:g} dB of the numerical floor, {floor:g}")
        sides.append(pin_dbm + 10 * math.log10(amplitudes[tone] / amplitudes[product]))
    return min(sides)


def two_tone(bench, switch, rm, amplitude, folder):
    folder = Path(folder)
    spice.run(tone_deck(bench, switch, rm, amplitude), folder, expect=["samples"], kit=bench.kit)
    table = spice.read_table(folder / "current.txt", ["time", "i(vground)"])
    return tone_amplitudes(table["time"], table["i(vground)"])


def sweep_row(bench, rsw, model, reference, folder):
    rm = bench.rtotal - rsw
    switch = size_switch(bench, rsw, reference, folder)
    pin_dbm = model["two-tone"] - MARGIN_DB
    amplitudes = two_tone(bench, switch, rm, input_amplitude(bench.rs, pin_dbm), folder / "tones")
    return rsw, rm, switch, pin_dbm, model, two_tone_iip3_dbm(pin_dbm, amplitudes)


def command(args):
    points = sweep_points(args.rsw, args.sweep_rsw, args.rtotal)
    rs = theory.check_positive("--rs", args.rs)
    vod = theory.check_positive("--vod", args.vod)
    models = {rsw: model_iip3_dbm(rs, args.rtotal, rsw, vod) for rsw in points}
    spec = load_vm_spec(args.spec)
    bench = Bench(rs, args.rtotal, vod, spec.vcm_v, spice.Corner(process=args.corner, temp=args.temp), spec.kit)
    out = Path(args.out)
    start = os.times()

    reference = measure_switch(bench, REFERENCE_WIDTH_UM, out / "reference")
    rows = [sweep_row(bench, rsw, models[rsw], reference, out / f"rsw_{rsw:g}") for rsw in points]

    spent = os.times()
    children = spent.children_user + spent.children_system - start.children_user - start.children_system
    own = spent.user + spent.system - start.user - start.system

    print(f"switch IIP3, Rs {rs:g} Ohm, Rm = {bench.rtotal:g} Ohm - Rsw, VOD {vod:g} V, "
          f"{bench.corner.process} {bench.corner.temp:g} C")
    print("power referred to Rs as A^2/(2 Rs), A the source EMF amplitude of one tone")
    print("model: square law, relation 'paper' sqrt(3/4 |a1/a3|) and 'two-tone' sqrt(4/3 |a1/a3|)")
    print(f"ngspice: source, Rs, Rm, then one sg13_lv_nmos (l {LENGTH_UM:g} um, ng 1, bulk at vss = 0 V) "
          f"into an ideal virtual ground at VCM {bench.vcm:g} V, gate at VCM + Vth + VOD")
    tones, products = ([f"{multiple * SPACING_HZ / 1e6:g}" for multiple in bins] for bins in (TONE_BINS, PRODUCT_BINS))
    print(f"ngspice: tones at {' and '.join(tones)} MHz, IM3 at {' and '.join(products)} MHz, "
          f"Pin {MARGIN_DB:g} dB below the two-tone model, IIP3 of the worse side")
    print(f"{'Rsw':>5} {'Rm':>5} {'W':>7} {'Rsw sim':>8} {'Vth':>6} {'Vg':>6} {'Pin':>6} {'IIP3 (dBm)':^24}")
    print(f"{'Ohm':>5} {'Ohm':>5} {'um':>7} {'Ohm':>8} {'V':>6} {'V':>6} {'dBm':>6} {'paper':>7} {'two-tone':>8} {'ngspice':>7}")
    for rsw, rm, switch, pin_dbm, model, measured in rows:
        print(f"{rsw:5.1f} {rm:5.1f} {switch.width_um:7.2f} {switch.rsw:8.3f} {switch.vth:6.3f} {switch.gate:6.3f} "
              f"{pin_dbm:6.1f} {model['paper']:7.1f} {model['two-tone']:8.1f} {measured:7.1f}")
    over = [(rsw, switch.gate) for rsw, _, switch, *_ in rows if switch.gate > GATE_RATING_V]
    if over:
        gates = ", ".join(f"{gate:.3f} V at Rsw {rsw:g} Ohm" for rsw, gate in over)
        print(f"note: the applied gate exceeds the {GATE_RATING_V:g} V rating of sg13_lv_nmos: {gates}")
    runs = 1 + len(rows) * (SIZING_RUNS + 1)
    print(f"cpu time: {children:.1f} s in {runs} ngspice runs, {own:.1f} s in python")
