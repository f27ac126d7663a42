import json
from pathlib import Path

import numpy as np
import pytest

from herds import spice
from herds.errors import HerdsError
from herds.vm import driver

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 2.4e9
TARGET = PERIOD / 4
STEP = 1e-12
LEVEL = 0.7
RAMP = 30e-12


def trapezoid(time, rise, width, peak, level=LEVEL, ramp=RAMP):
    """A pulse that crosses level upward at rise and downward at rise + width, with linear edges of ramp."""
    slope = peak / ramp
    before, after = level / slope, (peak - level) / slope
    points = [rise - before, rise + after, rise + width - after, rise + width + before]
    return np.interp(time, points, [0.0, peak, peak, 0.0])


def waveform(widths=(TARGET,) * 4, peaks=(1.15,) * 4, delay=40e-12, cycles=driver.CYCLES, current=6e-3):
    time = np.arange(0, cycles * PERIOD + STEP / 2, STEP)
    phases = []
    for phase in range(4):
        voltage = np.zeros_like(time)
        for cycle in range(-1, cycles + 1):
            rise = cycle * PERIOD + phase * TARGET + delay
            voltage = np.maximum(voltage, trapezoid(time, rise, widths[phase], peaks[phase]))
        phases.append(voltage)
    supply = current + 4e-3 * np.sin(2 * np.pi * time / PERIOD) + 1e-3 * np.cos(8 * np.pi * time / PERIOD)
    return time, phases, supply


# measurements against ideal pulses

def test_peak_width_and_centre_of_an_ideal_pulse():
    widths = (100e-12, 104e-12, 110e-12, 95e-12)
    peaks = (1.15, 1.05, 1.2, 0.95)
    figures = driver.measure(*waveform(widths, peaks), PERIOD, LEVEL)
    for pulse, width, peak in zip(figures.pulses, widths, peaks):
        assert pulse.width == pytest.approx(width, abs=1e-12)
        assert pulse.peak == pytest.approx(peak, abs=1e-3)

    # a pulse of the ideal width 40 ps late has its centre 40 ps late
    assert figures.pulses[1].centre_lag == pytest.approx(40e-12, abs=1e-12)


def test_a_lag_beyond_half_a_period_stays_a_lag():
    figures = driver.measure(*waveform(delay=300e-12), PERIOD, LEVEL)
    for pulse in figures.pulses:
        assert pulse.centre_lag == pytest.approx(300e-12, abs=1e-12)


def test_overlap_with_the_next_phase():
    # phase 0 of 124 ps meets phase 1, which rises 104.2 ps after it, for 19.8 ps
    figures = driver.measure(*waveform(widths=(124e-12, TARGET, TARGET, TARGET)), PERIOD, LEVEL)
    assert figures.pulses[0].overlap == pytest.approx(124e-12 - TARGET, abs=1e-12)
    assert figures.pulses[1].overlap == pytest.approx(0.0, abs=1e-15)


def test_overlap_of_the_last_phase_with_the_first_of_the_next_cycle():
    figures = driver.measure(*waveform(widths=(TARGET, TARGET, TARGET, 114e-12)), PERIOD, LEVEL)
    assert figures.pulses[3].overlap == pytest.approx(114e-12 - TARGET, abs=1e-12)


def test_current_is_averaged_over_whole_cycles():
    # the sine and the fourth harmonic vanish over whole cycles; half a cycle would leave 2.5 mA
    time, phases, supply = waveform(current=6e-3)
    assert driver.measure(time, phases, supply, PERIOD, LEVEL).current == pytest.approx(6e-3, rel=1e-6)
    start = driver.SETTLE_CYCLES * PERIOD
    assert driver.whole_cycle_mean(time, supply, start, start + PERIOD / 2) == pytest.approx(6e-3 + 8e-3 / np.pi,
                                                                                          rel=1e-3)


# marks one step either side of each limit

def outcome(widths=(TARGET,) * 4, peaks=(1.15,) * 4, current=6e-3):
    pulses = driver.measure(*waveform(widths, peaks), PERIOD, LEVEL).pulses
    figures = {point: driver.Figures(pulses, current, LEVEL) for point in driver.POINTS}
    return driver.Outcome(3.0, 8.0, figures, {})


@pytest.mark.parametrize("width, missed", [
    (TARGET * 1.1 - 1e-12, False), (TARGET * 1.1 + 1e-12, True),
    (TARGET * 0.9 + 1e-12, False), (TARGET * 0.9 - 1e-12, True),
])
def test_width_one_ps_either_side_of_its_limit(width, missed):
    misses = outcome(widths=(TARGET, width, TARGET, TARGET)).misses(PERIOD)
    assert any("width" in miss for miss in misses) is missed


@pytest.mark.parametrize("peak, missed", [(driver.PEAK_MIN_V + 1e-3, False), (driver.PEAK_MIN_V - 1e-3, True)])
def test_peak_one_mv_either_side_of_its_limit(peak, missed):
    misses = outcome(peaks=(1.15, 1.15, peak, 1.15)).misses(PERIOD)
    assert any("peak" in miss for miss in misses) is missed


@pytest.mark.parametrize("current, missed", [(driver.CURRENT_MAX_A - 1e-6, False), (driver.CURRENT_MAX_A + 1e-6, True)])
def test_current_just_either_side_of_its_limit(current, missed):
    assert any("current" in miss for miss in outcome(current=current).misses(PERIOD)) is missed


# worst and best in both orders

@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_worst_over_phases_in_either_order(order):
    widths = np.array([100e-12, 118e-12, 96e-12, 92e-12])[list(order)]
    peaks = np.array([1.15, 1.02, 1.12, 1.2])[list(order)]
    pulses = driver.measure(*waveform(tuple(widths), tuple(peaks)), PERIOD, LEVEL).pulses
    assert driver.worst_peak(pulses) == pytest.approx(1.02, abs=1e-3)
    assert driver.worst_width(pulses, TARGET) == pytest.approx(118e-12, abs=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_the_least_current_that_meets_every_mark(reverse):
    meeting = [outcome(current=8.2e-3), outcome(current=7.9e-3)]
    missing = outcome(peaks=(1.0,) * 4, current=5e-3)
    candidates = meeting + [missing]
    if reverse:
        candidates.reverse()
    assert driver.choose(candidates, PERIOD).figures["ff_cold"].current == pytest.approx(7.9e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_without_a_meeting_candidate_takes_the_least_shortfall(reverse):
    candidates = [outcome(peaks=(1.0,) * 4), outcome(peaks=(1.05,) * 4, current=9.5e-3)]
    if reverse:
        candidates.reverse()
    # shortfalls: 2 x 0.1/1.1 = 0.182 against 2 x 0.05/1.1 + 0.5/9 = 0.146
    chosen = driver.choose(candidates, PERIOD)
    assert chosen.shortfall(PERIOD) == pytest.approx(2 * 0.05 / 1.1 + 0.5 / 9, rel=1e-3)


# broken waveforms

def test_a_phase_that_never_crosses_its_level_is_reported():
    with pytest.raises(driver.NoPulse, match="phase 2 never rises above 0.700 V"):
        driver.measure(*waveform(peaks=(1.15, 1.15, 0.6, 1.15)), PERIOD, LEVEL)


def test_a_truncated_record_is_refused():
    time, phases, supply = waveform()
    keep = time < 3.5 * PERIOD
    with pytest.raises(HerdsError, match="record ends"):
        driver.measure(time[keep], [phase[keep] for phase in phases], supply[keep], PERIOD, LEVEL)


def test_an_uneven_time_grid_is_refused():
    time, phases, supply = waveform()
    time = time.copy()
    time[100] += 0.4e-12
    with pytest.raises(HerdsError, match="uniform"):
        driver.measure(time, phases, supply, PERIOD, LEVEL)


def test_a_missing_vector_or_file_is_refused(tmp_path):
    path = tmp_path / "pulses.txt"
    path.write_text(" time v(ph_0) v(ph_1) v(ph_2) i(vvdd_lo)\n 0 0 0 0 0\n 1e-12 0 0 0 0\n")
    with pytest.raises(HerdsError, match="v\\(ph_3\\)"):
        driver.read_waveform(path)
    with pytest.raises(HerdsError, match="no table"):
        driver.read_waveform(tmp_path / "absent.txt")


def test_the_bench_deck_sets_each_parameter_once(tmp_path):
    text = driver.deck(tmp_path / "driver.spice", spice.Corner(), 2.4e9, 300e-15, enable=0.0)
    assert text.startswith("* LO driver bench")
    assert ".param flo=2.4e+09 cload=3e-13 enable=0 cycles=5" in text
    assert f".include {(tmp_path / 'driver.spice').resolve()}" in text


# the chosen driver of the build

@pytest.fixture(scope="module")
def sizing():
    path = ROOT / "build" / "vm" / "sizing.json"
    assert path.is_file(), f"run make build first: {path} is missing"
    return json.loads(path.read_text())


def test_en_low_holds_every_pulse_off(sizing, tmp_path):
    netlist = ROOT / "build" / "vm" / "vm.spice"
    load = sizing["lo_driver_bench"]["load_f"]
    peak = driver.run_point(netlist, spice.Corner(), 2.4e9, load, 0.0, tmp_path / "run", enable=0.0)
    assert peak < driver.OFF_MAX_V


def test_bench_current_against_c_v_f_of_loads_and_chains(sizing):
    # the bench adds junctions and crowbar current to the switched gates, and no more than doubles them
    bench = sizing["lo_driver_bench"]["points"]["ff_cold"]["current_a"]
    switched = sizing["predictions"]["lo_current_cvf_a"]["value"]
    assert switched < bench < 2 * switched


def test_pending_lists_exactly_the_driver_misses_of_the_build(sizing):
    misses = sizing["lo_driver_bench"]["misses"]
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:lo_driver")]
    if misses:
        assert len(listed) == 1
        for point, item in sizing["lo_driver_bench"]["points"].items():
            if any(miss.startswith(point) for miss in misses):
                assert f"{point} peak {item['peak_v']:.2f} V" in listed[0]
    else:
        assert listed == []
