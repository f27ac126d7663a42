import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from herds import spice
from herds.errors import HerdsError
from herds.flash import cells, ladder, transfer
from herds.flash import reference as reference_runs

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "flash.spice"
BITS = 4
COMPARATORS = 2 ** BITS - 1
TOLERANCE = 0.25


@pytest.fixture(scope="module")
def record():
    path = ROOT / "build" / "flash" / "sizing.json"
    assert path.is_file(), f"run make build first: {path} is missing"
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def reference():
    path = ROOT / "doc" / "reference" / "flash.json"
    assert path.is_file(), f"{path} is missing; make reference writes it"
    return json.loads(path.read_text())


def as_run(text, corner=spice.Corner()):
    title, *rest = text.split("\n")
    return "\n".join([title, *spice.model_lines(corner), ".param vdd=1.2", f".include {CELLS}"] + rest)


# the encoder: every thermometer code and every single bubble, at tt

def thermometer(ones):
    return [1 if number <= ones else 0 for number in range(1, COMPARATORS + 1)]


def bubbles():
    """Every code one comparator away from a thermometer code that is not one itself: the flipped
    comparator's neighbours agree with each other (the supply below the first and ground above the last),
    so the flip is an isolated bubble. Each maps to the thermometer codes it lies one flip from: one, or two
    where the flip sits two places from the edge (1 0 1 0 reads as code m with a one flipped up or as code
    m + 2 with a one flipped down), and then either reading is a single bubble and the middle code, m + 1,
    is the answer that is at most one LSB from both."""
    found = {}
    for ones in range(COMPARATORS + 1):
        clean = [1] + thermometer(ones) + [0]
        for position in range(1, COMPARATORS + 1):
            if clean[position - 1] == clean[position + 1]:
                bubbled = list(clean[1:-1])
                bubbled[position - 1] ^= 1
                found.setdefault(tuple(bubbled), []).append(ones)
    return [(list(code), origins) for code, origins in sorted(found.items())]


def encoder_codes(codes, folder, slot=1e-9):
    """Binary outputs of the encoder cell for each input pattern, each held for one slot."""
    lines = ["* encoder of the flash ADC on a sequence of input patterns"]
    inputs = " ".join(f"d_{number}" for number in range(1, COMPARATORS + 1))
    outputs = " ".join(f"b_{bit}" for bit in range(BITS))
    lines.append(f"xdut {inputs} {outputs} vdd vss flash_encoder")
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for number in range(1, COMPARATORS + 1):
        points = []
        for index, code in enumerate(codes):
            level = "{vdd}" if code[number - 1] else "0"
            points.append(f"{index * slot + (10e-12 if index else 0):.6g} {level} {(index + 1) * slot:.6g} {level}")
        lines.append(f"vd_{number} d_{number} 0 pwl({' '.join(points)})")
    probes = " ".join(f"v(b_{bit})" for bit in range(BITS))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 20p {len(codes) * slot:.6g}",
              f"wrdata outputs.txt {probes}", ".endc", ".end", ""]
    spice.run(as_run("\n".join(lines)), folder)
    table = spice.read_table(Path(folder) / "outputs.txt", ["time"] + [f"v(b_{bit})" for bit in range(BITS)])
    moments = (np.arange(len(codes)) + 0.95) * slot
    result = np.zeros(len(codes), dtype=int)
    for bit in range(BITS):
        result += (np.interp(moments, table["time"], table[f"v(b_{bit})"]) > 0.6).astype(int) << bit
    return result


def test_single_bubbles_have_one_or_two_origins():
    cases = bubbles()
    assert all(len(origins) in (1, 2) for _, origins in cases)
    two = [origins for _, origins in cases if len(origins) == 2]
    assert len(two) == 14 and all(high - low == 2 for low, high in two)
    assert len(cases) == 196


def switch_level(cell, inputs):
    """Static CMOS evaluation of a flat cell: a node is high where conducting pmos reach vdd from it and low
    where conducting nmos reach vss, level after level from the inputs."""
    values = {"vdd": 1, "vss": 0, **inputs}
    fixed = set(values)
    channels = {cells.PMOS: {}, cells.NMOS: {}}
    for instance in cell.instances:
        drain, gate, source, _ = instance.nets
        for one, other in ((drain, source), (source, drain)):
            channels[instance.model].setdefault(one, []).append((gate, other))
    for _ in range(len(cell.instances)):
        found = {}
        for rail, model, on in (("vdd", cells.PMOS, 0), ("vss", cells.NMOS, 1)):
            reached, frontier = {rail}, [rail]
            while frontier:
                for gate, other in channels[model].get(frontier.pop(), ()):
                    if values.get(gate) == on and other not in reached and other not in fixed:
                        reached.add(other)
                        frontier.append(other)
            for node in reached - {rail}:
                if found.get(node, 1 - on) != 1 - on:
                    raise AssertionError(f"{node} is driven both ways")
                found[node] = 1 - on
        if all(values.get(node) == value for node, value in found.items()):
            return values
        values.update(found)
    raise AssertionError("the cell does not settle")


def test_encoder_every_thermometer_and_single_bubble_code_at_switch_level():
    cell = cells.encoder_cell(BITS, {"n": {"w_um": 0.5, "l_um": 0.13, "ng": 1}, "p": {"w_um": 1.0, "l_um": 0.13, "ng": 1}})
    cases = [(thermometer(ones), ones) for ones in range(COMPARATORS + 1)]
    cases += [(code, sum(origins) // len(origins)) for code, origins in bubbles()]
    wrong = []
    for code, expected in cases:
        values = switch_level(cell, {f"d_{number}": bit for number, bit in enumerate(code, start=1)})
        read = sum(values[f"b_{bit}"] << bit for bit in range(BITS))
        if read != expected:
            wrong.append((code, expected, read))
    assert wrong == []


def test_encoder_thermometer_and_two_origin_bubbles_in_ngspice(tmp_path):
    # the transistor-level check is cut to the sixteen thermometer codes and the fourteen bubbles that lie
    # one flip from two codes; the switch-level test above takes every single bubble
    cases = [(thermometer(ones), ones) for ones in range(COMPARATORS + 1)]
    cases += [(code, sum(origins) // 2) for code, origins in bubbles() if len(origins) == 2]
    read = encoder_codes([code for code, _ in cases], tmp_path / "run")
    wrong = [(code, expected, int(got)) for (code, expected), got in zip(cases, read) if got != expected]
    assert len(cases) == 30 and wrong == []


# the post script's parts on written records

def ramp_codes(levels, start=-0.4, step=0.05 / 16, samples=256):
    """Codes of a monotonic ramp whose transitions sit at the given levels."""
    inputs = start + step * np.arange(samples)
    return np.searchsorted(np.sort(levels), inputs, side="right"), inputs


def ideal_levels(lsb=0.05):
    return (np.arange(1, COMPARATORS + 1) - 8) * lsb


def test_linearity_of_an_ideal_ramp_is_zero_within_a_step():
    codes, inputs = ramp_codes(ideal_levels() + 1e-6)
    dnl, inl, _ = transfer.linearity(codes, inputs, BITS)
    assert np.max(np.abs(dnl)) <= 1 / 16 + 1e-9 and np.max(np.abs(inl)) <= 1 / 16 + 1e-9


@pytest.mark.parametrize("wide, narrow", [(4, 9), (9, 4)])
def test_worst_dnl_is_found_wherever_the_wide_and_narrow_codes_sit(wide, narrow):
    # code wide is half an LSB wider, code narrow half an LSB narrower; the edges between them move
    levels = ideal_levels().copy()
    levels[wide:] += 0.025
    levels[narrow:] -= 0.025
    codes, inputs = ramp_codes(levels + 1e-6)
    dnl, inl, _ = transfer.linearity(codes, inputs, BITS)
    assert dnl[wide - 1] == pytest.approx(0.5, abs=1 / 16 + 1e-9)
    assert dnl[narrow - 1] == pytest.approx(-0.5, abs=1 / 16 + 1e-9)
    assert np.max(np.abs(dnl)) == pytest.approx(0.5, abs=1 / 16 + 1e-9)
    # endpoint INL: the codes between the two moved edges stand half an LSB off the line
    between = slice(min(wide, narrow), max(wide, narrow))
    assert np.all(np.abs(np.abs(inl[between]) - 0.5) <= 1 / 16 + 1e-9)


def test_a_missing_code_reads_a_dnl_of_minus_one():
    levels = ideal_levels().copy()
    levels[6] = levels[7]
    codes, inputs = ramp_codes(levels + 1e-6)
    dnl, _, _ = transfer.linearity(codes, inputs, BITS)
    assert dnl[6] == pytest.approx(-1.0, abs=1 / 16 + 1e-9)


def test_codes_given_falling_fail():
    codes, inputs = ramp_codes(ideal_levels() + 1e-6)
    with pytest.raises(HerdsError, match="do not rise"):
        transfer.linearity(codes[::-1], inputs[::-1], BITS)


@pytest.mark.parametrize("cut", ["low", "high"])
def test_a_ramp_short_of_the_full_scale_fails(cut):
    codes, inputs = ramp_codes(ideal_levels() + 1e-6)
    keep = codes > 0 if cut == "low" else codes < COMPARATORS
    with pytest.raises(HerdsError, match="full scale"):
        transfer.linearity(codes[keep], inputs[keep], BITS)


def test_a_single_sample_a_code_off_moves_one_level_by_one_step():
    codes, inputs = ramp_codes(ideal_levels() + 1e-6)
    clean_dnl, _, clean_levels = transfer.linearity(codes, inputs, BITS)
    index = int(np.nonzero(codes == 8)[0][5])
    codes = codes.copy()
    codes[index] = 7
    dnl, _, levels = transfer.linearity(codes, inputs, BITS)
    moved = np.nonzero(np.abs(levels - clean_levels) > 1e-12)[0]
    assert list(moved) == [7] and levels[7] - clean_levels[7] == pytest.approx(0.05 / 16, rel=1e-6)
    assert np.max(np.abs(dnl - clean_dnl)) <= 1 / 16 * 1.01 + 1e-9


def bit_levels(codes, period, high=1.2, points=20):
    """Waveforms of the output bits holding each sample's code from its rising edge on."""
    time = np.linspace(0, (len(codes) + 1) * period, (len(codes) + 1) * points + 1)
    sample = np.clip(np.floor((time - period / 2) / period).astype(int), 0, len(codes) - 1)
    levels = [np.where((np.asarray(codes)[sample] >> bit) & 1, high, 0.0) for bit in range(BITS)]
    return time, levels


def test_bits_are_read_against_half_the_supply():
    period = 2e-9
    time = np.array([0.0, 10 * period])
    just_above, just_below = 0.6 + 1e-6, 0.6 - 1e-6
    levels = [np.full(2, just_above), np.full(2, just_below), np.full(2, just_above), np.full(2, just_below)]
    assert list(transfer.codes_from(time, levels, period, 3, 0.6)) == [0b0101] * 3


def test_codes_are_read_a_period_after_their_edge():
    period = 2e-9
    codes = [3, 7, 7, 12, 0, 15]
    time, levels = bit_levels(codes, period)
    assert list(transfer.codes_from(time, levels, period, len(codes), 0.6)) == codes


def test_a_record_short_of_the_last_sample_fails():
    period = 2e-9
    time, levels = bit_levels([1, 2, 3], period)
    with pytest.raises(HerdsError, match="before the last sample"):
        transfer.codes_from(time, levels, period, 4, 0.6)


def write_run(folder, codes, period=2e-9, garble=False, drop=None):
    folder.mkdir(parents=True, exist_ok=True)
    time, levels = bit_levels(codes, period)
    header = "time " + " ".join(f"v(b_{bit})" for bit in range(BITS))
    rows = [" ".join(f"{value:.9e}" for value in (moment, *[level[index] for level in levels]))
            for index, moment in enumerate(time)]
    if garble:
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
    (folder / "codes.txt").write_text("\n".join([header, *rows]) + "\n")
    settings = {"supply": 1.2, "period": period, "ramp_start": -0.4 - transfer.SETTLE_SAMPLES * 0.05 / 16,
                "ramp_step": 0.05 / 16, "samples": len(codes), "lsb": 0.05, "bits": BITS}
    if drop:
        settings.pop(drop)
    (folder / "run.log").write_text("\n".join(f"{name} = {value:.9e}" for name, value in settings.items()) + "\n")
    return folder


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "transfer.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), cwd=ROOT)


def written_codes():
    codes, _ = ramp_codes(ideal_levels() + 1e-6)
    return [0] * transfer.SETTLE_SAMPLES + list(codes)


def test_post_script_on_a_written_ideal_ramp(tmp_path):
    result = post(write_run(tmp_path / "run", written_codes()))
    assert result.returncode == 0, result.stderr
    figures = spice.parse_figures(result.stdout)
    assert figures["dnl_lsb"] <= 1 / 16 + 1e-6 and figures["inl_lsb"] <= 1 / 16 + 1e-6
    assert figures["missing_codes"] == 0


def test_post_script_counts_a_missing_code(tmp_path):
    codes = [code if code != 9 else 8 for code in written_codes()]
    result = post(write_run(tmp_path / "run", codes))
    assert result.returncode == 0, result.stderr
    figures = spice.parse_figures(result.stdout)
    assert figures["missing_codes"] == 1 and figures["dnl_lsb"] == pytest.approx(1.0, abs=1 / 16 + 1e-6)


@pytest.mark.parametrize("garble, drop, words", [(True, None, "not numbers"), (False, "supply", "supply"),
                                                 (False, "samples", "samples")])
def test_post_script_fails_on_a_garbled_or_missing_input(tmp_path, garble, drop, words):
    result = post(write_run(tmp_path / "run", written_codes(), garble=garble, drop=drop))
    assert result.returncode != 0 and words in result.stderr
    assert "dnl_lsb" not in result.stdout


def test_post_script_fails_without_its_record(tmp_path):
    folder = write_run(tmp_path / "run", written_codes())
    (folder / "codes.txt").unlink()
    result = post(folder)
    assert result.returncode != 0 and "codes.txt" in result.stderr


# second sources from make reference: the transfer bench beside the DC thresholds, and the ladder's settling
# in a transient of the whole ADC, both at tt 27 C

def test_reference_is_of_this_build(reference, record):
    assert reference["generator"].startswith("herds reference flash")
    assert reference["netlist_sha256"] == hashlib.sha256(CELLS.read_bytes()).hexdigest(), \
        "cells/flash.spice changed since the reference run; run make reference"
    for name, value in reference["predictions"].items():
        assert record["predictions"][name]["value"] == pytest.approx(value, rel=1e-9), name


def test_transfer_bench_against_the_dc_thresholds(reference):
    ramp = reference["transfer"]
    assert ramp["missing_codes"] == 0
    assert abs(ramp["dnl_lsb"] - ramp["threshold_dnl_lsb"]) <= 0.1
    assert abs(ramp["inl_lsb"] - ramp["threshold_inl_lsb"]) <= 0.1
    assert ramp["threshold_levels_lsb"] == pytest.approx(np.arange(1, COMPARATORS + 1) - 8, abs=0.25)


def test_preamp_gain_against_the_dc_sweep(reference, record):
    swept = reference["transfer"]["threshold_gains"][COMPARATORS // 2]
    assert record["predictions"]["preamp_gain"]["value"] == pytest.approx(swept, rel=TOLERANCE)


def test_ladder_settles_within_a_quarter_period(reference):
    settling = reference["settling"]
    assert settling["allowed_s"] == pytest.approx(0.5e-9)
    assert settling["simulated_s"] <= settling["allowed_s"]


def test_pending_lists_the_ladder_settling_miss(reference):
    simulated, predicted = reference["settling"]["simulated_s"], reference["settling"]["predicted_s"]
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:ladder_settling")]
    if abs(predicted / simulated - 1) <= TOLERANCE:
        assert listed == []
    else:
        assert len(listed) == 1 and f"{predicted * 1e12:.0f} ps" in listed[0] and f"{simulated * 1e12:.0f} ps" in listed[0]


def test_level_linearity_of_known_levels():
    levels = ideal_levels().copy()
    assert reference_runs.level_linearity(levels) == pytest.approx((0.0, 0.0), abs=1e-12)

    # code 6 is 0.2 LSB wider, so the mean width grows and level 7 stands furthest above the end-point line
    levels[6:] += 0.01
    width = (0.35 + 0.01 + 0.35) / 14
    dnl, inl = reference_runs.level_linearity(levels)
    assert dnl == pytest.approx(0.06 / width - 1, rel=1e-9)
    assert inl == pytest.approx((-0.04 - (-0.35 + 6 * width)) / width, rel=1e-9)


def write_sweep(folder, crossings, points=201, gain=2.5):
    folder.mkdir(parents=True, exist_ok=True)
    sweep = np.linspace(-0.4, 0.4, points)
    columns = []
    for number in range(1, COMPARATORS + 1):
        difference = gain * (sweep - crossings[number - 1])
        columns += [0.7 + difference / 2, 0.7 - difference / 2]
    header = "v-sweep " + " ".join(f"v(xdut.xcmp{number:02d}.pre_{side})" for number in range(1, COMPARATORS + 1)
                                   for side in "pn")
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack([sweep, *columns])]
    (folder / "sweep.txt").write_text("\n".join([header, *rows]) + "\n")
    (folder / "run.log").write_text(f"comparators = {COMPARATORS}\n")
    return folder


def test_thresholds_are_interpolated_between_sweep_points(tmp_path):
    crossings = ideal_levels() + 0.0013
    levels, gains = transfer.thresholds(write_sweep(tmp_path / "run", crossings))
    assert levels == pytest.approx(crossings, abs=1e-9) and gains == pytest.approx(2.5, rel=1e-6)


def test_thresholds_refuse_a_preamp_that_never_crosses(tmp_path):
    crossings = ideal_levels().copy()
    crossings[3] = 1.0
    with pytest.raises(HerdsError, match="comparator 4 crosses zero 0 times"):
        transfer.thresholds(write_sweep(tmp_path / "run", crossings))


def square_taps(amplitude, tau, period=2e-9, step=1e-12):
    """Taps kicked by amplitude at each edge, alternating in sign, decaying with tau."""
    time = np.arange(int(round(period / step))) * step
    since = np.where(time < period / 2, time, time - period / 2)
    sign = np.where(time < period / 2, -1.0, 1.0)
    return time, (sign * amplitude * np.exp(-since / tau))[:, None]


def test_settle_time_of_a_known_decay():
    amplitude, tau, epsilon = 20e-3, 100e-12, 20e-3 / 16
    time, taps = square_taps(amplitude, tau)
    expected = tau * np.log(amplitude / epsilon)
    assert ladder.settle_time(time, taps, [0.0, 1e-9, 2e-9], epsilon) == pytest.approx(expected, abs=2e-12)


@pytest.mark.parametrize("first, second", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_settle_time_takes_the_slower_tap(first, second):
    time, one = square_taps(20e-3, first)
    _, two = square_taps(20e-3, second)
    # against the level at the end of each half period, which the slower tap has not quite reached
    tau = max(first, second)
    slower = tau * np.log(20e-3 / (20e-3 / 16 + 20e-3 * np.exp(-1e-9 / tau)))
    assert ladder.settle_time(time, np.hstack([one, two]), [0.0, 1e-9, 2e-9], 20e-3 / 16) == pytest.approx(
        slower, abs=2e-12)


def test_settle_time_just_inside_and_past_its_band():
    time = np.arange(100) * 1e-12
    taps = np.zeros((100, 1))
    taps[:50, 0] = 1e-3
    assert ladder.settle_time(time, taps, [0.0, 100e-12], 1.0001e-3) == 0.0
    assert ladder.settle_time(time, taps, [0.0, 100e-12], 0.9999e-3) == pytest.approx(50e-12)


def test_settle_time_refuses_a_garbled_record():
    time = np.arange(10) * 1e-12
    with pytest.raises(HerdsError):
        ladder.settle_time(time, np.full((10, 1), np.nan), [0.0, 10e-12], 1e-3)
    with pytest.raises(HerdsError):
        ladder.settle_time(time, np.zeros((9, 1)), [0.0, 10e-12], 1e-3)


def test_the_ladder_model_against_a_hand_time_constant():
    # a two-segment ladder has one tap: R/2 against C, driven by a short pulse of charge
    resistance, capacitance, period, step = 1000.0, 100e-15, 2e-9, 1e-12
    time = np.arange(int(round(period / step))) * step
    current = np.zeros(time.size)
    current[0] = 1e-15 / step
    taps = ladder.ladder_response(resistance, capacitance, 2, time, current)
    tau = resistance / 2 * capacitance
    expected = 1e-15 / capacitance * np.exp(-time[200:] / tau)
    assert taps[200:, 0] == pytest.approx(expected, rel=0.02, abs=1e-7)


@pytest.mark.parametrize("samples", [1, 2])
def test_ladder_response_just_inside_and_past_its_shortest_grid(samples):
    time = np.arange(samples) * 1e-12
    current = np.full(samples, 1e-6)
    if samples == 2:
        assert ladder.ladder_response(100.0, 60e-15, 16, time, current).shape == (2, 15)
        return
    with pytest.raises(HerdsError, match="two samples"):
        ladder.ladder_response(100.0, 60e-15, 16, time, current)
    with pytest.raises(HerdsError, match="two samples"):
        ladder.predicted_settle(100.0, 60e-15, 16, time, current, 1e-3)


def kick_pulses(charge=2e-15, tail=400e-12, period=2e-9, step=1e-12):
    """A current that puts charge in after the rising edge and takes it out after the falling one, each
    decaying with tail, as the preamp outputs recover."""
    time = np.arange(int(round(period / step))) * step
    half = time.size // 2
    since = np.where(time < period / 2, time, time - period / 2)
    sign = np.where(np.arange(time.size) < half, 1.0, -1.0)
    return time, sign * charge / tail * np.exp(-since / tail)


def test_the_ladder_sizing_stops_at_its_settling_limit():
    time, current = kick_pulses()
    allowed, epsilon = 500e-12, 0.05 / 16
    largest = ladder.size_segment(60e-15, 16, time, current, epsilon, allowed)
    assert ladder.predicted_settle(largest, 60e-15, 16, time, current, epsilon) <= allowed
    assert ladder.predicted_settle(largest * 1.01, 60e-15, 16, time, current, epsilon) > allowed


def test_the_ladder_sizing_refuses_a_kick_it_cannot_settle():
    time, current = kick_pulses(charge=1e-9)
    with pytest.raises(HerdsError, match="cannot settle"):
        ladder.size_segment(60e-15, 16, time, current, 0.05 / 16, 500e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_the_predicted_settling_takes_the_worst_code(order):
    time, small = kick_pulses(charge=0.5e-15)
    _, large = kick_pulses(charge=2e-15)
    both = [small, large][::order]
    alone = ladder.predicted_settle(300.0, 60e-15, 16, time, large, 0.05 / 16)
    assert ladder.predicted_settle(300.0, 60e-15, 16, time, both, 0.05 / 16) == alone
    assert alone > ladder.predicted_settle(300.0, 60e-15, 16, time, small, 0.05 / 16)


def test_tap_currents_pair_each_tap_with_its_two_comparators():
    positive = {1: np.full(4, 1.0), 0: np.full(4, 2.0)}
    negative = {1: np.full(4, 10.0), 0: np.full(4, 20.0)}
    columns = ladder.tap_currents(positive, negative, COMPARATORS, 3)
    # tap 2: comparator 2 has decided high, comparator 14 low; tap 14: comparator 14 low, comparator 2 high
    assert columns[0, 1] == 1.0 + 20.0 and columns[0, 13] == 2.0 + 10.0
    with pytest.raises(HerdsError):
        ladder.tap_currents(positive, negative, COMPARATORS, 16)


def test_kick_readers_refuse_a_missing_or_garbled_record(tmp_path):
    folder = tmp_path / "kick"
    folder.mkdir()
    with pytest.raises(HerdsError, match="run.log"):
        ladder.kick_current(folder)
    (folder / "run.log").write_text("period = 2.000000e-09\ntap_cap = 2.1e-14,0.0\n")
    with pytest.raises(HerdsError, match="kick.txt"):
        ladder.kick_current(folder)
    (folder / "kick.txt").write_text("time i(vvref_p) i(vvref_n)\n0 1e-6 1e-6\n1e-12 x 1e-6\n")
    with pytest.raises(HerdsError, match="not numbers"):
        ladder.kick_current(folder)
    (folder / "kick.txt").write_text("time i(vvref_p) i(vvref_n)\n0 1e-6 1e-6\n1e-9 1e-6 1e-6\n")
    with pytest.raises(HerdsError, match="last full period"):
        ladder.kick_current(folder)
    (folder / "run.log").write_text("period = 2.000000e-09\n")
    with pytest.raises(HerdsError, match="tap_cap"):
        ladder.tap_cap(folder)
    with pytest.raises(HerdsError, match="sign"):
        ladder.kick_deck({"design": {}}, sign=0)


def test_tap_cap_against_the_gate_table(record):
    # by hand: two reference gates, each the pair's cgg less the third of it that the pair's common source
    # carries along, since moving one gate of a pair moves its source by half as much and cgs is about two
    # thirds of cgg in saturation
    import re

    from herds import gmid

    basis = record["predictions"]["drain_current_a"]["basis"]
    vgs, vds, vsb = (float(re.search(rf"{name} ([-\d.]+) V", basis).group(1)) for name in ("VGS", "VDS", "VSB"))
    pair = record["devices"]["preamp"]["pair"]
    table = gmid.Tables.load(ROOT / "build" / "gmid" / "tt.npz")
    cgg = table.value("nmos", "cgg_w", pair["l_um"], vgs, vds, vsb, 27.0) * pair["w_um"]
    hand = 2 * cgg * (1 - 2 / 3 / 2)
    assert record["predictions"]["tap_cap_f"]["value"] == pytest.approx(hand, rel=0.15)
