import json
import math
from pathlib import Path

from herds.errors import HerdsError
from herds.flash import ladder
from herds.vm.sizing import GRID_UM, figure, snap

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


def size_flash(spec, tables, pelgrom, rppd):
    table = tables["tt"]
    period = 1 / spec.fs_hz
    target_mv = spec.lsb_v * 1e3 * OFFSET_FRACTION / OFFSET_MARGIN

    # latch offset over the preamp's gain, from the Pelgrom coefficient at its input pair
    gain = GM_ID * LOAD_DROP_V / 2
    latch_in = LATCH["input"]
    latch_sigma = math.sqrt(sum((pelgrom[key] / math.sqrt(LATCH[part]["w_um"] * LATCH[part]["l_um"])) ** 2
                                for part, key in (("input", "coefficient_mv_um"), ("cross_n", "coefficient_mv_um"),
                                                  ("cross_p", "pmos_coefficient_mv_um"))))
    budget = (target_mv ** 2 - (latch_sigma / gain) ** 2) / 2
    if budget <= 0:
        raise HerdsError(f"the latch alone gives {latch_sigma / gain:.3g} mV of offset, above the target "
                         f"{target_mv:.3g} mV")
    budget = math.sqrt(budget)
    offset_width, length, listed_width, listed_sigma = pair_width(pelgrom, budget)

    # bias of the pairs at the chosen gm/ID, their sources one VGS below the common mode
    vsb, vgs = 0.2, 0.4
    for _ in range(4):
        vds = spec.vdd_v - LOAD_DROP_V - (spec.vcm_v - vgs)
        vgs = gate_at(table, "gm_id", GM_ID, length, vds, vsb, rising=False)
        vsb = spec.vcm_v - vgs
    current_density = table.value("nmos", "id_w", length, vgs, vds, vsb, 27.0)

    # the load settles within the tracking half period: its time constant against the latch's input gates
    latch_gate = table.value("nmos", "cgg_w", LENGTH_UM, spec.vdd_v - LOAD_DROP_V - 0.2, 0.4, 0.0, 27.0)
    load_cap = latch_gate * latch_in["w_um"]
    tau_target = period / 2 / SETTLE_TAUS
    bandwidth_width = LOAD_DROP_V * load_cap / (2 * tau_target) / current_density
    width = snap(max(offset_width, bandwidth_width))
    drain_current = current_density * width
    resistance = LOAD_DROP_V / (2 * drain_current)
    load_length = snap(rppd.length_um(LOAD_WIDTH_UM, resistance))
    resistance = rppd.resistance(LOAD_WIDTH_UM, load_length)
    gm = GM_ID * drain_current
    gain = gm * resistance
    tau = resistance * load_cap

    # tails at the same current density, twice the width, with their sources at vss
    tail_width = snap(2 * width)
    vbias = gate_at(table, "id_w", current_density, length, vsb, 0.0)

    # predicted input-referred offset: both pairs and the latch over the gain
    pair_sigma = listed_sigma * math.sqrt(listed_width / width)
    offset_mv = math.sqrt(2 * pair_sigma ** 2 + (latch_sigma / gain) ** 2)

    # regeneration: the gates and gm of the cross-coupled inverters at mid swing
    middle = spec.vdd_v / 2
    cross_n, cross_p = LATCH["cross_n"]["w_um"], LATCH["cross_p"]["w_um"]
    node_cap = (table.value("nmos", "cgg_w", LENGTH_UM, middle, middle, 0.0, 27.0) * (cross_n + HOLD["n"]["w_um"])
                + table.value("pmos", "cgg_w", LENGTH_UM, middle, middle, 0.0, 27.0) * (cross_p + HOLD["p"]["w_um"]))
    node_gm = (table.value("nmos", "gm_w", LENGTH_UM, middle, middle, 0.0, 27.0) * cross_n
               + table.value("pmos", "gm_w", LENGTH_UM, middle, middle, 0.0, 27.0) * cross_p)
    regeneration = node_cap / node_gm
    resolve = regeneration * math.log(middle / (RESOLVE_INPUT_V * gain))

    devices = {
        "preamp": {"pair": {"w_um": width, "l_um": length, "ng": 1},
                   "tail": {"w_um": tail_width, "l_um": length, "ng": 1},
                   "load": {"w_um": LOAD_WIDTH_UM, "l_um": load_length, "b": 0}},
        "latch": LATCH,
        "hold": HOLD,
        "encoder": ENCODER,
    }
    predictions = {
        "lsb_v": figure(spec.lsb_v, "V", f"full scale {spec.full_scale_v:g} V over 2^{spec.bits}"),
        "offset_target_v": figure(target_mv * 1e-3, "V", f"LSB/4 over a margin of {OFFSET_MARGIN:g}"),
        "pair_sigma_v": figure(pair_sigma * 1e-3, "V", f"Vth pair sigma {listed_sigma:.3g} mV of the listed "
                                                      f"{listed_width:g} x {length:g} um, scaled to {width:g} um"),
        "latch_sigma_v": figure(latch_sigma * 1e-3, "V", "Pelgrom coefficients at the latch's input pair and both "
                                                         "cross-coupled pairs, summed in power"),
        "offset_sigma_v": figure(offset_mv * 1e-3, "V", "both pairs and the latch over the preamp gain"),
        "offset_sigma_lsb": figure(offset_mv * 1e-3 / spec.lsb_v, "LSB", "offset_sigma_v over the LSB"),
        "drain_current_a": figure(drain_current, "A", f"id_w table at gm/ID {GM_ID:g}, L {length:g} um, VGS "
                                                      f"{vgs:.3f} V, VDS {vds:.3f} V, VSB {vsb:.3f} V, tt 27 C"),
        "vbias_v": figure(vbias, "V", "id_w table of the tails at the pairs' current density, VDS at the pairs' sources"),
        "bias_current_a": figure(2 * drain_current, "A", "the current a bench puts into vbias: one tail's, the mirror "
                                                         "input being a tail's size"),
        "load_ohm": figure(resistance, "Ohm", f"rppd w {LOAD_WIDTH_UM:g} um, l {load_length:g} um, typ"),
        "preamp_gain": figure(gain, "", f"gm {gm * 1e6:.4g} uS times the load"),
        "preamp_tau_s": figure(tau, "s", f"load against {load_cap * 1e15:.3g} fF of latch input gate; target "
                                         f"{tau_target * 1e12:.4g} ps, a fifth of the tracking half period"),
        "regeneration_tau_s": figure(regeneration, "s", f"{node_cap * 1e15:.3g} fF of gates at a latch node over "
                                                        f"{node_gm * 1e6:.4g} uS of the cross-coupled inverter, mid swing"),
        "resolve_s": figure(resolve, "s", f"regeneration of {RESOLVE_INPUT_V * 1e3:g} mV times the preamp gain to "
                                          f"half the supply; {period / 4 * 1e12:.4g} ps allowed"),
    }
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
    current = [ladder.tap_currents(positive, negative, spec.comparators, code)
               for code in range(spec.comparators + 1)]
    largest = ladder.size_segment(tap_cap, segments, time, current, epsilon, allowed)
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
                                               f"two comparators, the worst output code; {allowed * 1e12:.4g} ps allowed"),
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
