import math

import numpy as np
import pytest

from herds.errors import HerdsError
from herds.vm import phases

PERIOD = 1 / 2.4e9
QUARTER = PERIOD / 4
STEP = 1e-12
LEVEL = 0.6
RAMP = 20e-12
CYCLES = 4
START, STOP = PERIOD, 3 * PERIOD

# the rows of the specification
DUTY_MIN_PCT = 20.0
OVERLAP_MAX_PS = 4.0


def trapezoid(time, rise, width, peak=1.2, level=LEVEL, ramp=RAMP):
    """A pulse that crosses level upward at rise and downward at rise + width, with linear edges."""
    slope = peak / ramp
    before, after = level / slope, (peak - level) / slope
    return np.interp(time, [rise - before, rise + after, rise + width - after, rise + width + before],
                     [0.0, peak, peak, 0.0])


def record(widths=(96e-12,) * 4, starts=None, peaks=(1.2,) * 4, step=STEP):
    time = np.arange(0, CYCLES * PERIOD + step / 2, step)
    starts = starts or [phase * QUARTER for phase in range(4)]
    voltages = []
    for phase in range(4):
        voltage = np.zeros_like(time)
        for cycle in range(-1, CYCLES + 1):
            voltage = np.maximum(voltage, trapezoid(time, cycle * PERIOD + starts[phase] + 30e-12, widths[phase],
                                                    peaks[phase]))
        voltages.append(voltage)
    return time, voltages


def measure(time, voltages):
    return phases.figures(time, voltages, LEVEL, START, STOP, PERIOD)


def test_duty_and_overlap_of_known_pulses():
    duty, overlap = measure(*record())
    assert duty == pytest.approx(100 * 96e-12 / PERIOD, abs=1e-3)
    assert overlap == pytest.approx(0.0, abs=1e-9)

    duty, overlap = measure(*record(widths=(110e-12,) * 4))
    assert overlap == pytest.approx(110 - QUARTER * 1e12, abs=1e-3)


# a phase 1 ps either side of each limit

@pytest.mark.parametrize("offset_ps, meets", [(1.0, True), (-1.0, False)])
def test_duty_one_ps_either_side_of_its_limit(offset_ps, meets):
    width = DUTY_MIN_PCT / 100 * PERIOD + offset_ps * 1e-12
    duty, _ = measure(*record(widths=(96e-12, 96e-12, width, 96e-12)))
    assert bool(duty >= DUTY_MIN_PCT) is meets
    assert duty == pytest.approx(100 * width / PERIOD, abs=1e-3)


@pytest.mark.parametrize("offset_ps, meets", [(-1.0, True), (1.0, False)])
def test_overlap_one_ps_either_side_of_its_limit(offset_ps, meets):
    # phase 1 widened, so that it runs into phase 2 for the limit plus the offset
    width = QUARTER + (OVERLAP_MAX_PS + offset_ps) * 1e-12
    _, overlap = measure(*record(widths=(96e-12, width, 96e-12, 96e-12)))
    assert bool(overlap <= OVERLAP_MAX_PS) is meets
    assert overlap == pytest.approx(OVERLAP_MAX_PS + offset_ps, abs=1e-3)


# the narrowest phase and the worst pair, wherever they sit

@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
def test_the_narrowest_phase_is_found_in_any_order(order):
    widths = np.array([96e-12, 88e-12, 100e-12, 93e-12])[list(order)]
    duty, _ = measure(*record(widths=tuple(widths)))
    assert duty == pytest.approx(100 * 88e-12 / PERIOD, abs=1e-3)


@pytest.mark.parametrize("late", [0, 1, 2, 3])
def test_the_worst_pair_is_found_for_every_pair(late):
    # one phase starts 7 ps early, so it overlaps the phase before it, phase 3 wrapping onto phase 0
    starts = [phase * QUARTER for phase in range(4)]
    starts[late] -= 7e-12
    widths = [100e-12] * 4
    _, overlap = measure(*record(widths=widths, starts=starts))
    assert overlap == pytest.approx(100 - QUARTER * 1e12 + 7, abs=1e-3)


@pytest.mark.parametrize("first, second", [(2e-12, 6e-12), (6e-12, 2e-12)])
def test_two_unequal_overlaps_give_the_greater_in_either_order(first, second):
    widths = [96e-12, QUARTER + first, 96e-12, QUARTER + second]
    _, overlap = measure(*record(widths=widths))
    assert overlap == pytest.approx(max(first, second) * 1e12, abs=1e-3)


def test_an_overlap_that_a_period_boundary_cuts_is_counted_whole():
    # phase 3 runs 10 ps into phase 0 of the next cycle, and the window starts inside that stretch
    time, voltages = record(widths=(96e-12, 96e-12, 96e-12, QUARTER + 10e-12))
    start = PERIOD + 30e-12 + 5e-12
    duties, overlaps = phases.duty_and_overlap(time, voltages, LEVEL, start, start + 2 * PERIOD, PERIOD)
    assert overlaps[3] == pytest.approx(10e-12, abs=1e-15)


def test_a_phase_that_never_crosses_reads_zero_duty():
    duty, overlap = measure(*record(peaks=(1.2, 0.5, 1.2, 1.2)))
    assert duty == 0.0
    assert overlap == pytest.approx(0.0, abs=1e-9)


# broken records

def test_a_record_cut_short_fails():
    time, voltages = record()
    keep = time < 2.5 * PERIOD
    with pytest.raises(HerdsError, match="does not cover"):
        measure(time[keep], [voltage[keep] for voltage in voltages])


def test_a_record_with_a_nan_fails():
    time, voltages = record()
    voltages[2] = voltages[2].copy()
    voltages[2][1500] = math.nan
    with pytest.raises(HerdsError, match="not finite"):
        measure(time, voltages)


def test_a_missing_phase_or_a_ragged_record_fails():
    time, voltages = record()
    with pytest.raises(HerdsError, match="3 phases"):
        measure(time, voltages[:3])
    with pytest.raises(HerdsError, match="time grid"):
        measure(time, [voltages[0][:-1], *voltages[1:]])


def test_a_window_of_part_of_a_period_fails():
    time, voltages = record()
    with pytest.raises(HerdsError, match="whole number"):
        phases.duty_and_overlap(time, voltages, LEVEL, START, STOP - QUARTER, PERIOD)
