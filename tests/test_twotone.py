import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from herds import spice
from herds.errors import HerdsError
from herds.vm import twotone
from vm_decks import CORNERS, as_signoff_runs

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "vm_ideal_switches.spice"
PERIOD = 1 / 2.4e9


def design_vcm():
    return json.loads((ROOT / "build" / "vm" / "sizing.json").read_text())["design"]["vcm_v"]


def run(netlist, folder, power_dbm=twotone.TONE_DBM, swap=False, probes=False, segments=5,
        divider=twotone.DELTA_DIVIDER):
    text = twotone.deck(segments, 2.4e9, design_vcm(), power_dbm, divider=divider)
    if swap:
        # lo_90 and lo_270 exchanged, so that lo_90 leads lo_0
        text = text.replace("vlo_90 lo_90 ", "vlo_90 lo_swap ").replace("vlo_270 lo_270 ", "vlo_270 lo_90 ")
        text = text.replace("vlo_90 lo_swap ", "vlo_90 lo_270 ")
    spice.run(as_signoff_runs(text, netlist, CORNERS["tt"]), folder, expect=["lo_hz", "tone_dbm"])
    return twotone.read(folder, probes=probes)


def amplitudes_of(record):
    settings, time, currents, *_ = record
    return twotone.spectrum(time, currents, settings["lo_hz"], int(settings["delta_divider"]))


# sideband convention on ideal switches (finding D6)

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    return run(IDEAL, folder / "run"), folder


def test_ideal_mixer_reads_the_wanted_bins_far_above_their_images(ideal):
    amplitudes, _ = amplitudes_of(ideal[0])
    assert twotone.image_rejection_db(amplitudes) >= 40


def test_ideal_mixer_gain_against_the_hand_value(ideal):
    # each side carries (A/2)/(50 + 46) Ohm, and the four windows give the complex baseband
    # 4 |1 + j|/(2 pi) = 0.9003 of it at the wanted sideband, against A/100 from a short
    amplitudes, _ = amplitudes_of(ideal[0])
    hand = 20 * math.log10(0.5 * 100 / 96 * 4 * math.sqrt(2) / (2 * math.pi))
    assert twotone.gain_db(amplitudes, twotone.TONE_DBM, twotone.SOURCE_OHM) == pytest.approx(hand, abs=1.0)


def test_exchanged_lo_phases_put_the_tones_in_the_image_bins_and_fail(ideal):
    _, folder = ideal
    swapped = run(IDEAL, folder / "swapped", swap=True)
    amplitudes, _ = amplitudes_of(swapped)
    assert twotone.bin_of(amplitudes, 2) > 100 * twotone.bin_of(amplitudes, -2)
    with pytest.raises(HerdsError, match="sideband convention"):
        twotone.figures(folder / "swapped")


# the VM schematic at tt 27 C

@pytest.fixture(scope="module")
def two_levels(three_slice_vm, tmp_path_factory):
    # the bench's reading of the slope, on the 3-slice VM of the 31-slice VM's own slice at a tenth of the
    # cost; its resistance is ten times the whole VM's, so it takes the tones 10 dB lower to stay as far
    # below its IIP3 (the whole VM at the bench's own level is a run of make reference)
    folder = tmp_path_factory.mktemp("levels")
    _, netlist = three_slice_vm
    with ThreadPoolExecutor(max_workers=2) as pool:
        full, less = pool.map(lambda job: run(netlist, folder / job[0], job[1], segments=2),
                              [("full", twotone.TONE_DBM - 10), ("less", twotone.TONE_DBM - 16)])
    return full, less


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    # LO current and duty only, so 4 LO cycles after settling instead of the bench's 16: the mean supply
    # current and the pulses repeat every cycle, and the whole run is 7 cycles instead of 19 (the 16-cycle
    # twotone bench runs in signoff at nine points)
    return run(ROOT / "cells" / "vm.spice", tmp_path_factory.mktemp("typical") / "run", probes=True, divider=4)


def test_six_db_less_input_moves_the_tones_by_6_and_the_products_by_18_db(two_levels):
    full, less = (amplitudes_of(record)[0] for record in two_levels)
    for wanted in twotone.WANTED:
        step = 20 * math.log10(twotone.bin_of(full, wanted) / twotone.bin_of(less, wanted))
        assert step == pytest.approx(6.0, abs=0.2)
    for product in twotone.PRODUCTS:
        step = 20 * math.log10(twotone.bin_of(full, product) / twotone.bin_of(less, product))
        assert step == pytest.approx(18.0, abs=1.0)


def test_lo_current_lies_above_c_v_f_of_the_gate_loads(typical):
    sizing = json.loads((ROOT / "build" / "vm" / "sizing.json").read_text())
    _, current = amplitudes_of(typical)
    gates = sizing["predictions"]["lo_gate_load_f"]["value"] - 0.1e-12
    assert current > 4 * gates * 1.2 * 2.4e9


def test_pending_lists_the_lo_current_miss_of_the_driver_bench(typical):
    sizing = json.loads((ROOT / "build" / "vm" / "sizing.json").read_text())
    _, current = amplitudes_of(typical)
    predicted = sizing["predictions"]["lo_current_tt_a"]["value"]
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:lo_current ")]
    if abs(predicted / current - 1) <= 0.25:
        assert listed == []
    else:
        assert len(listed) == 1 and f"{predicted * 1e3:.2f} mA" in listed[0] and f"{current * 1e3:.2f} mA" in listed[0]


def test_pending_lists_the_lo_duty_miss_of_the_driver_bench(typical):
    sizing = json.loads((ROOT / "build" / "vm" / "sizing.json").read_text())
    settings, time, _, probed = typical
    duty, overlap = twotone.pulse_figures(time, probed, settings["lo_hz"], int(settings["delta_divider"]))
    predicted = sizing["predictions"]["lo_duty_tt_pct"]["value"]
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:lo_duty ")]
    if abs(predicted - duty) <= 1.5:
        assert listed == []
    else:
        assert len(listed) == 1 and f"{predicted:.2f}%" in listed[0] and f"{duty:.2f}%" in listed[0]
    assert overlap <= 4.0


# the post script on spectra written here

def spectrum_with(tones=(1e-3, 1e-3), products=(1e-6, 1e-6), images=(1e-9, 1e-9), floor=1e-12):
    amplitudes = np.full(twotone.DELTA_DIVIDER * twotone.SAMPLES_PER_CYCLE, floor)
    for multiple, value in zip(twotone.WANTED + twotone.PRODUCTS + twotone.IMAGES, tones + products + images):
        amplitudes[multiple % amplitudes.size] = value
    return amplitudes


@pytest.mark.parametrize("products", [(1e-6, 4e-6), (4e-6, 1e-6)])
def test_the_worse_product_sets_the_iip3_in_either_order(products):
    # the worse side is 1e-3 against 4e-6: -30 + 10 log10(250) = -6.02 dBm
    assert twotone.iip3_dbm(spectrum_with(products=products), -30.0) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("tones", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_each_product_is_taken_against_its_neighbouring_tone(tones):
    # products (2e-6 at -delta, 1e-7 at -4 delta) against their neighbours, -2 and -3 delta
    amplitudes = spectrum_with(tones=tones, products=(2e-6, 1e-7))
    expected = -40 + min(10 * math.log10(tones[0] / 2e-6), 10 * math.log10(tones[1] / 1e-7))
    assert twotone.iip3_dbm(amplitudes, -40.0) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("margin_db, refused", [(14.9, True), (15.1, False)])
def test_an_input_not_15_db_below_the_result_is_refused(margin_db, refused):
    # products 10^(-margin/10) below the tones put the IIP3 margin_db above the input
    product = 1e-3 * 10 ** (-margin_db / 10)
    amplitudes = spectrum_with(products=(product, product))
    if refused:
        with pytest.raises(HerdsError, match="less than 15 dB below"):
            twotone.iip3_dbm(amplitudes, -30.0)
    else:
        assert twotone.iip3_dbm(amplitudes, -30.0) == pytest.approx(-30.0 + margin_db, abs=1e-9)


def test_a_product_near_the_floor_or_a_missing_bin_is_refused():
    with pytest.raises(HerdsError, match="numerical floor"):
        twotone.iip3_dbm(spectrum_with(products=(1e-6, 1e-6), floor=2e-7), -30.0)
    with pytest.raises(HerdsError, match="no amplitude"):
        twotone.iip3_dbm(spectrum_with(products=(0.0, 1e-6)), -30.0)


def test_a_short_or_broken_record_is_refused():
    time = np.arange(0, 10 * PERIOD, PERIOD / twotone.SAMPLES_PER_CYCLE)
    currents = np.zeros((time.size, len(twotone.COLUMNS)))
    with pytest.raises(HerdsError, match="fewer than"):
        twotone.spectrum(time, currents, 2.4e9)
    time = np.arange(0, 20 * PERIOD, PERIOD / twotone.SAMPLES_PER_CYCLE)
    currents = np.zeros((time.size, len(twotone.COLUMNS)))
    currents[900, 2] = math.nan
    with pytest.raises(HerdsError, match="not finite"):
        twotone.spectrum(time, currents, 2.4e9)
    with pytest.raises(HerdsError, match="currents"):
        twotone.spectrum(time, currents[:, :3], 2.4e9)


@pytest.mark.parametrize("phase", range(4))
@pytest.mark.parametrize("stop", [4 * PERIOD, 19 * PERIOD, 19 * PERIOD + PERIOD / 2])
def test_no_lo_corner_lies_at_or_past_the_stop(phase, stop):
    # the stop falls exactly on an edge of one phase or another; a corner there stopped ngspice
    times = [float(time) for time in re.findall(r"(\S+) \{", twotone.lo_corners(phase, PERIOD, stop))]
    assert times == sorted(set(times))
    assert max(times) < stop * (1 - 1e-12)
    assert max(times) > stop - PERIOD / 2 - twotone.EDGE_S
