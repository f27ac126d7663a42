import json
import math
from pathlib import Path

from herds.errors import HerdsError
from herds.flash import ladder, latch
from herds.flash.latch import bisect
from herds.netlist.primitives import GRID_UM, snap
from herds.output import figure

LENGTH_UM = 0.13
LOAD_WIDTH_UM = 0.5
STEPS = 40

# offset: the predicted input-referred sigma stays a margin below LSB/4
OFFSET_FRACTION = 0.25
OFFSET_MARGIN = 1.5

# preamplifier: weak to moderate inversion for gain and offset, and a drop across the loads that keeps the
# latch's input pair on
GM_ID = 15.0
LOAD_DROP_V = 0.45
SETTLE_TAUS = 5
PAIR_WIDTH_UM = (0.5, 40.0)

# StrongARM latch and holding NAND2, a first cut that the regeneration check judges
LATCH = {
    "input": {"w_um": 2.0, "l_um": LENGTH_UM, "ng": 1},
    "cross_n": {"w_um": 1.0, "l_um": LENGTH_UM, "ng": 1},
    "cross_p": {"w_um": 2.0, "l_um": LENGTH_UM, "ng": 1},
    "tail": {"w_um": 4.0, "l_um": LENGTH_UM, "ng": 1},
    "reset": {"w_um": 1.0, "l_um": LENGTH_UM, "ng": 1},
}
HOLD = {"n": {"w_um": 0.5, "l_um": LENGTH_UM, "ng": 1}, "p": {"w_um": 1.0, "l_um": LENGTH_UM, "ng": 1}}

# the latch resolves a 1 mV input, amplified by the preamp, to a full swing within a quarter period,
# the other quarter of the evaluation half being left to its integration and the holding latch
RESOLVE_INPUT_V = 1e-3

# encoder gates, static logic
ENCODER = {"n": {"w_um": 0.5, "l_um": LENGTH_UM, "ng": 1}, "p": {"w_um": 1.0, "l_um": LENGTH_UM, "ng": 1}}

# ladder: after each clock edge every tap settles to a sixteenth of an LSB, the transfer bench's
# resolution, within a quarter of the sample period
LADDER_WIDTH_UM = 2.0
SETTLE_FRACTION = 1 / 16

# the transient of the whole ADC settled 1.20 and 1.22 times slower than this model on the ladders of 186
# and 136 Ohm, and the ratio grows as the segment shrinks, so the model is held to the allowed time over 1.3
SETTLE_OPTIMISM = 1.3


def read_pelgrom(path):
    path = Path(path)
    if not path.is_file():
        raise HerdsError(f"{path}: no Pelgrom fits; run herds gmid pelgrom")
    try:
        data = json.loads(path.read_text())
        sizes = data["devices"]["sg13_lv_nmos"]["sizes"]
        coefficient = float(data["devices"]["sg13_lv_nmos"]["a_vt_pair_mv_um"])
        pmos_coefficient = float(data["devices"]["sg13_lv_pmos"]["a_vt_pair_mv_um"])
        listed = [(float(size["w_um"]), float(size["l_um"]), float(size["sigma_vt_pair_mv"])) for size in sizes]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise HerdsError(f"{path}: not readable Pelgrom fits ({error!r})") from None
    if not listed or coefficient <= 0 or pmos_coefficient <= 0 or any(sigma <= 0 for *_, sigma in listed):
        raise HerdsError(f"{path}: the fits hold no positive sigma")
    return {"path": str(path), "coefficient_mv_um": coefficient, "pmos_coefficient_mv_um": pmos_coefficient,
            "sizes": listed}


def pair_width(pelgrom, budget_mv):
    """Width and length of an input pair whose Vth sigma meets budget_mv, scaled from the listed size with
    the least area, since the plan's offset budget uses the per-size sigmas."""
    best = None
    for width, length, sigma in pelgrom["sizes"]:
        scaled = width * (sigma / budget_mv) ** 2
        if not PAIR_WIDTH_UM[0] <= scaled <= PAIR_WIDTH_UM[1]:
            continue
        if best is None or scaled * length < best[0] * best[1]:
            best = (scaled, length, width, sigma)
    if best is None:
        raise HerdsError(f"no listed input pair reaches {budget_mv:.3g} mV within {PAIR_WIDTH_UM[0]:g} to "
                         f"{PAIR_WIDTH_UM[1]:g} um")
    return best


def gate_at(table, quantity, target, l_um, vds, vsb, low=0.2, high=1.0, rising=True):
    """VGS at which a table quantity reaches target, by bisection over a fixed count of steps."""
    for _ in range(STEPS):
        middle = (low + high) / 2
        value = table.value("nmos", quantity, l_um, middle, vds, vsb, 27.0)
        if (value < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def tap_level(spec, tap):
    """DC level of a ladder tap, tap 0 being vrefn and tap n + 1 vrefp."""
    span = spec.full_scale_v / 2
    return spec.vcm_v - span / 2 + tap * span / (spec.comparators + 1)


def offset_positions(spec):
    """The comparators that the offset bench holds: the lowest, middle and highest taps."""
    return {"low": 1, "mid": (spec.comparators + 1) // 2, "high": spec.comparators}


def preamp_at_threshold(table, spec, preamp, load_ohm, bias_current, comparator):
    """Each pair's bias and the preamp's gain when comparator k stands at its threshold: pair s with its gates
    at tap k, pair r at tap n + 1 - k, both balanced, the tails mirrored from the bias current and each load
    carrying one device of either pair."""
    pair, tail = preamp["pair"], preamp["tail"]
    length = pair["l_um"]
    vbias = bisect(lambda gate: tail["w_um"] * table.value("nmos", "id_w", length, gate, gate, 0.0) - bias_current,
                   0.1, spec.vdd_v)
    levels = (tap_level(spec, comparator), tap_level(spec, spec.comparators + 1 - comparator))
    drain = spec.vdd_v - LOAD_DROP_V
    for _ in range(6):
        states = []
        for level in levels:
            def excess(source):
                pair_current = 2 * pair["w_um"] * table.value("nmos", "id_w", length, level - source, drain - source,
                                                              source)
                return pair_current - tail["w_um"] * table.value("nmos", "id_w", length, vbias, source, 0.0)

            source = bisect(excess, 0.0, min(level, drain, float(table.arrays["vsb"][-1])) - 1e-3)
            current = tail["w_um"] * table.value("nmos", "id_w", length, vbias, source, 0.0) / 2
            point = (length, level - source, drain - source, source)
            # gm from gm/ID times the tail's current, because id_w is interpolated linearly across the coarse
            # VSB axis
            states.append({"gate_v": level, "source_v": source, "current_a": current,
                           "gm_s": table.value("nmos", "gm_id", *point) * current,
                           "gds_s": table.value("nmos", "gds_w", *point) * pair["w_um"]})
        drain = spec.vdd_v - load_ohm * sum(state["current_a"] for state in states)
    load = 1 / (1 / load_ohm + sum(state["gds_s"] for state in states))
    gm_s, gm_r = states[0]["gm_s"], states[1]["gm_s"]
    return {"comparator": comparator, "pairs": states, "drain_v": drain, "vbias_v": vbias,
            "gain": (gm_s + gm_r) / 2 * load,
            "pair_factor": 2 * math.hypot(gm_s, gm_r) / (gm_s + gm_r)}


def latch_offset_mv(pelgrom):
    """Pelgrom sigma of the latch's input pair and both cross-coupled pairs, summed in power."""
    return math.sqrt(sum((pelgrom[key] / math.sqrt(LATCH[part]["w_um"] * LATCH[part]["l_um"])) ** 2
                         for part, key in (("input", "coefficient_mv_um"), ("cross_n", "coefficient_mv_um"),
                                           ("cross_p", "pmos_coefficient_mv_um"))))


def size_preamp(spec, table, pelgrom, rppd, gain):
    """Pairs, tails and loads for an offset budget that refers the latch's offset over the given gain."""
    period = 1 / spec.fs_hz
    target_mv = spec.lsb_v * 1e3 * OFFSET_FRACTION / OFFSET_MARGIN
    latch_sigma = latch_offset_mv(pelgrom)
    budget = (target_mv ** 2 - (latch_sigma / gain) ** 2) / 2
    if budget <= 0:
        raise HerdsError(f"the latch alone gives {latch_sigma / gain:.3g} mV of offset, above the target "
                         f"{target_mv:.3g} mV")
    offset_width, length, listed_width, listed_sigma = pair_width(pelgrom, math.sqrt(budget))

    # bias of the pairs at the chosen gm/ID, their sources one VGS below the common mode
    vsb, vgs = 0.2, 0.4
    for _ in range(4):
        vds = spec.vdd_v - LOAD_DROP_V - (spec.vcm_v - vgs)
        vgs = gate_at(table, "gm_id", GM_ID, length, vds, vsb, rising=False)
        vsb = spec.vcm_v - vgs
    current_density = table.value("nmos", "id_w", length, vgs, vds, vsb, 27.0)

    # the load settles within the tracking half period: its time constant against the latch's input gates
    latch_gate = table.value("nmos", "cgg_w", LENGTH_UM, spec.vdd_v - LOAD_DROP_V - 0.2, 0.4, 0.0, 27.0)
    load_cap = latch_gate * LATCH["input"]["w_um"]
    tau_target = period / 2 / SETTLE_TAUS
    bandwidth_width = LOAD_DROP_V * load_cap / (2 * tau_target) / current_density
    width = snap(max(offset_width, bandwidth_width))
    drain_current = current_density * width
    load_length = snap(rppd.length_um(LOAD_WIDTH_UM, LOAD_DROP_V / (2 * drain_current)))
    preamp = {"pair": {"w_um": width, "l_um": length, "ng": 1},
              "tail": {"w_um": snap(2 * width), "l_um": length, "ng": 1},
              "load": {"w_um": LOAD_WIDTH_UM, "l_um": load_length, "b": 0}}
    return preamp, {"target_mv": target_mv, "latch_sigma_mv": latch_sigma, "budget_gain": gain, "vgs": vgs,
                    "vds": vds, "vsb": vsb, "drain_current": drain_current, "load_cap": load_cap,
                    "tau_target": tau_target, "listed": (listed_width, length, listed_sigma),
                    "pair_sigma_mv": listed_sigma * math.sqrt(listed_width / width),
                    "vbias": gate_at(table, "id_w", current_density, length, vsb, 0.0)}


def comparator_offsets(spec, table, preamp, load_ohm, bias_current, pair_sigma_mv, latch_sigma_mv):
    """Predicted input-referred sigma of the comparators at the lowest, middle and highest taps: both pairs,
    weighted by their gm at the threshold, and the latch over the preamp's gain there."""
    found = {}
    for position, comparator in offset_positions(spec).items():
        state = preamp_at_threshold(table, spec, preamp, load_ohm, bias_current, comparator)
        sigma = math.hypot(state["pair_factor"] * pair_sigma_mv, latch_sigma_mv / state["gain"])
        found[position] = {**state, "sigma_mv": sigma}
    return found


def size_flash(spec, tables, pelgrom, rppd):
    table = tables["tt"]
    period = 1 / spec.fs_hz

    # the budget first refers the latch over the design gain, then over the lowest gain the tables give at
    # the three thresholds, until the worst comparator meets the target
    gain = GM_ID * LOAD_DROP_V / 2
    for _ in range(4):
        preamp, basis = size_preamp(spec, table, pelgrom, rppd, gain)
        load_ohm = rppd.resistance(LOAD_WIDTH_UM, preamp["load"]["l_um"])
        bias_current = 2 * basis["drain_current"]
        offsets = comparator_offsets(spec, table, preamp, load_ohm, bias_current, basis["pair_sigma_mv"],
                                     basis["latch_sigma_mv"])
        worst = max(offsets, key=lambda position: offsets[position]["sigma_mv"])
        if offsets[worst]["sigma_mv"] <= basis["target_mv"] * (1 + 1e-9):
            break
        gain = min(gain, min(state["gain"] for state in offsets.values()) * 0.99)
    else:
        raise HerdsError(f"the comparator at tap {offsets[worst]['comparator']} stays at "
                         f"{offsets[worst]['sigma_mv']:.3g} mV of offset sigma, above the target "
                         f"{basis['target_mv']:.3g} mV")

    middle = offsets["mid"]
    devices = {"preamp": preamp, "latch": LATCH, "hold": HOLD, "encoder": ENCODER}
    drain_current = basis["drain_current"]
    design_gain = GM_ID * drain_current * load_ohm
    tau = load_ohm * basis["load_cap"]
    regeneration = latch.regeneration(table, devices, spec.vdd_v, middle["drain_v"])
    resolve = regeneration["tau_s"] * math.log(spec.vdd_v / 2 / (RESOLVE_INPUT_V * middle["gain"]))
    listed_width, length, listed_sigma = basis["listed"]
    width = preamp["pair"]["w_um"]
    levels = regeneration["levels"]

    predictions = {
        "lsb_v": figure(spec.lsb_v, "V", f"full scale {spec.full_scale_v:g} V over 2^{spec.bits}"),
        "offset_target_v": figure(basis["target_mv"] * 1e-3, "V", f"LSB/4 over a margin of {OFFSET_MARGIN:g}"),
        "pair_sigma_v": figure(basis["pair_sigma_mv"] * 1e-3, "V",
                               f"Vth pair sigma {listed_sigma:.3g} mV of the listed {listed_width:g} x {length:g} um, "
                               f"scaled to {width:g} um"),
        "latch_sigma_v": figure(basis["latch_sigma_mv"] * 1e-3, "V", "Pelgrom coefficients at the latch's input pair "
                                                                    "and both cross-coupled pairs, summed in power"),
        "offset_sigma_v": figure(offsets[worst]["sigma_mv"] * 1e-3, "V",
                                 f"the largest of the three below, comparator {offsets[worst]['comparator']}, which "
                                 "the offset_sigma row takes"),
        "offset_sigma_lsb": figure(offsets[worst]["sigma_mv"] * 1e-3 / spec.lsb_v, "LSB", "offset_sigma_v over the LSB"),
    }
    for position, state in offsets.items():
        gm_s, gm_r = (pair["gm_s"] for pair in state["pairs"])
        predictions[f"offset_{position}_lsb"] = figure(
            state["sigma_mv"] * 1e-3 / spec.lsb_v, "LSB",
            f"comparator {state['comparator']}: pairs at {state['pairs'][0]['gate_v']:.3f} and "
            f"{state['pairs'][1]['gate_v']:.3f} V with gm {gm_s * 1e6:.4g} and {gm_r * 1e6:.4g} uS, "
            f"{state['pair_factor']:.4f} times the pair sigma, latch over a gain of {state['gain']:.3g}")
    predictions.update({
        "drain_current_a": figure(drain_current, "A", f"id_w table at gm/ID {GM_ID:g}, L {length:g} um, VGS "
                                                      f"{basis['vgs']:.3f} V, VDS {basis['vds']:.3f} V, VSB "
                                                      f"{basis['vsb']:.3f} V, tt 27 C"),
        "vbias_v": figure(basis["vbias"], "V", "id_w table of the tails at the pairs' current density, VDS at the "
                                               "pairs' sources"),
        "bias_current_a": figure(bias_current, "A", "the current a bench puts into vbias: one tail's, the mirror "
                                                    "input being a tail's size"),
        "load_ohm": figure(load_ohm, "Ohm", f"rppd w {LOAD_WIDTH_UM:g} um, l {preamp['load']['l_um']:g} um, typ"),
        "preamp_gain": figure(middle["gain"], "", f"comparator {middle['comparator']} at its threshold: the mean gm of both "
                                                  f"pairs times the load in parallel with the pairs' gds, outputs at "
                                                  f"{middle['drain_v']:.3f} V; {design_gain:.3g} at gm/ID {GM_ID:g} "
                                                  "times the load alone"),
        "preamp_tau_s": figure(tau, "s", f"load against {basis['load_cap'] * 1e15:.3g} fF of latch input gate; target "
                                         f"{basis['tau_target'] * 1e12:.4g} ps, a fifth of the tracking half period"),
        "regeneration_tau_s": figure(
            regeneration["tau_s"], "s",
            f"growth from the metastable point with the preamp outputs at {middle['drain_v']:.3f} V (x "
            f"{levels['x']:.3f} V, side {levels['side_p']:.3f} V, {regeneration['current_a'] * 1e6:.3g} uA), "
            f"{regeneration['node_x_f'] * 1e15:.3g} fF at x, {regeneration['node_side_f'] * 1e15:.3g} fF at the side "
            f"node, {regeneration['node_hold_f'] * 1e15:.3g} fF at the holding inverter"),
        "resolve_s": figure(resolve, "s", f"regeneration of {RESOLVE_INPUT_V * 1e3:g} mV times the preamp gain to "
                                          f"half the supply; {period / 4 * 1e12:.4g} ps allowed"),
    })
    return devices, predictions


def size_ladder(spec, rppd, time, positive, negative, tap_cap):
    """The rppd segment of the ladder from the kick of one comparator (time over one period from a rising
    edge; the currents into its positive and negative reference, each a map from its decision, 1 or 0, to
    a waveform; the capacitance of its reference gates) and the settling it predicts, the worst over every
    output code."""
    period = 1 / spec.fs_hz
    segments = spec.comparators + 1
    epsilon = spec.lsb_v * SETTLE_FRACTION
    allowed = period / 4
    held = allowed / SETTLE_OPTIMISM
    current = [ladder.tap_currents(positive, negative, spec.comparators, code)
               for code in range(spec.comparators + 1)]
    largest = ladder.size_segment(tap_cap, segments, time, current, epsilon, held)
    # rounded down to the grid, so that the ladder stays within its settling
    length = math.floor(rppd.length_um(LADDER_WIDTH_UM, largest) / GRID_UM) * GRID_UM
    if length <= 0:
        raise HerdsError(f"a {largest:.3g} Ohm segment is below one grid step of rppd {LADDER_WIDTH_UM:g} um wide")
    segment_ohm = rppd.resistance(LADDER_WIDTH_UM, length)
    settle = ladder.predicted_settle(segment_ohm, tap_cap, segments, time, current, epsilon)
    step = time[1] - time[0]
    half = len(time) // 2
    kick = max(abs(float(wave[part].sum())) * step for decision in (0, 1)
               for wave in (positive[decision] + negative[decision],) for part in (slice(0, half), slice(half, None)))
    reference_span = spec.full_scale_v / 2
    device = {"w_um": LADDER_WIDTH_UM, "l_um": length, "b": 0}
    predictions = {
        "reference_span_v": figure(reference_span, "V", "vrefp - vrefn, half the full scale, so that comparator k "
                                                         "trips at (k - 8) LSB"),
        "kick_charge_c": figure(kick, "C", "charge one comparator drives into its two reference nodes in one half "
                                           "period, the larger half and decision, from tt transients with ideal "
                                           "references"),
        "tap_cap_f": figure(tap_cap, "F", "both reference gates of one comparator to a common-mode move, ac at "
                                          f"{ladder.CAP_FREQUENCY_FRACTION * spec.fs_hz / 1e6:g} MHz"),
        "ladder_segment_ohm": figure(segment_ohm, "Ohm", f"rppd w {LADDER_WIDTH_UM:g} um, l {length:g} um, typ; the "
                                                         f"largest that settles in time is {largest:.4g} Ohm"),
        "ladder_current_a": figure(reference_span / (segments * segment_ohm), "A",
                                   f"{segments} segments across the span"),
        "ladder_settle_s": figure(settle, "s", f"every tap to {SETTLE_FRACTION:g} LSB of its level at the next edge, "
                                               f"the chain of {segments} segments driven at every tap by the kicks of its "
                                               f"two comparators, the worst output code; held to {held * 1e12:.4g} ps, "
                                               f"the {allowed * 1e12:.4g} ps allowed over the model's optimism of "
                                               f"{SETTLE_OPTIMISM:g}"),
    }
    return device, predictions


def record(spec, devices, predictions, tables, pelgrom):
    return {
        "spec": str(spec.path),
        "design": {"kit": spec.kit, "bits": spec.bits, "comparators": spec.comparators, "fs_hz": spec.fs_hz,
                   "full_scale_v": spec.full_scale_v, "vcm_v": spec.vcm_v, "vdd_v": spec.vdd_v},
        "tables": {name: str(table.path) for name, table in tables.items()},
        "pelgrom": pelgrom["path"],
        "devices": devices,
        "predictions": predictions,
    }
