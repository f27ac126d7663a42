import json
from pathlib import Path

import numpy as np
import pytest

from herds import spice
from herds.errors import HerdsError
from herds.vm import driver, phases, twotone
from vm_decks import as_signoff_runs

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 2.4e9
QUARTER = PERIOD / 4
STEP = 1e-12
SUPPLY = 1.2
RAMP = 30e-12
POINTS = [f"{corner}_{temp}" for corner in ("tt", "ss", "ff") for temp in (-40, 27, 85)]


def trapezoid(time, rise, width, peak, level=SUPPLY / 2, ramp=RAMP):
    """A pulse that crosses level upward at rise and downward at rise + width, with linear edges of ramp."""
    slope = peak / ramp
    before, after = level / slope, (peak - level) / slope
    return np.interp(time, [rise - before, rise + after, rise + width - after, rise + width + before],
                     [0.0, peak, peak, 0.0])


def waveform(widths=(96e-12,) * 4, peaks=(1.15,) * 4, delay=40e-12, cycles=driver.CYCLES, current=6e-3):
    time = np.arange(0, cycles * PERIOD + STEP / 2, STEP)
    gates = []
    for phase in range(4):
        voltage = np.zeros_like(time)
        for cycle in range(-1, cycles + 1):
            voltage = np.maximum(voltage, trapezoid(time, cycle * PERIOD + phase * QUARTER + delay, widths[phase],
                                                    peaks[phase]))
        gates.append(voltage)
    supply = np.full_like(time, SUPPLY)
    drawn = current + 4e-3 * np.sin(2 * np.pi * time / PERIOD) + 1e-3 * np.cos(8 * np.pi * time / PERIOD)
    return time, gates, supply, drawn


# figures of pulses drawn here

def test_duty_overlap_peak_and_current_of_known_pulses():
    figures = driver.measure(*waveform(widths=(96e-12, 90e-12, 110e-12, 100e-12), peaks=(1.15, 1.05, 1.2, 0.95)),
                             PERIOD)
    assert figures.duty_pct == pytest.approx(100 * 90e-12 / PERIOD, abs=1e-3)
    assert figures.overlap_ps == pytest.approx(110 - QUARTER * 1e12, abs=1e-3)
    assert figures.peak_v == pytest.approx(0.95, abs=1e-3)
    assert figures.level_v == pytest.approx(0.6)
    assert figures.widths_ps == pytest.approx((96, 90, 110, 100), abs=1e-3)


def test_current_is_averaged_over_whole_cycles():
    # the sine and the fourth harmonic vanish over whole cycles; half a cycle would leave 2.5 mA more
    time, gates, supply, drawn = waveform(current=6e-3)
    assert driver.measure(time, gates, supply, drawn, PERIOD).current_a == pytest.approx(6e-3, rel=1e-6)
    start = driver.SETTLE_CYCLES * PERIOD
    assert driver.whole_cycle_mean(time, drawn, start, start + PERIOD / 2) == pytest.approx(6e-3 + 8e-3 / np.pi,
                                                                                          rel=1e-3)


def test_the_level_follows_the_supply():
    time, gates, supply, drawn = waveform(widths=(96e-12,) * 4)
    figures = driver.measure(time, gates, supply * 1.1, drawn, PERIOD)
    assert figures.level_v == pytest.approx(0.66)
    assert figures.duty_pct < 100 * 96e-12 / PERIOD


# the marks of the search, just either side of each

def outcome(duty=23.0, overlap=0.0, current=8e-3, name="candidate", at=None):
    figures = {}
    for point in POINTS:
        own = (duty, overlap) if at in (None, point) else (23.0, 0.0)
        figures[point] = driver.Figures(own[0], own[1], 1.15, current if point == driver.CURRENT_POINT else 7e-3,
                                        0.6, (96.0,) * 4)
    return driver.Outcome(name, figures)


@pytest.mark.parametrize("duty, missed", [(21.01, False), (20.99, True)])
def test_duty_just_either_side_of_its_mark(duty, missed):
    assert any("duty" in miss for miss in outcome(duty=duty, at="ss_85").misses()) is missed


@pytest.mark.parametrize("overlap, missed", [(1.99, False), (2.01, True)])
def test_overlap_just_either_side_of_its_mark(overlap, missed):
    assert any("overlap" in miss for miss in outcome(overlap=overlap, at="tt_-40").misses()) is missed


@pytest.mark.parametrize("current, missed", [(8.999e-3, False), (9.001e-3, True)])
def test_current_just_either_side_of_its_mark(current, missed):
    assert any("current" in miss for miss in outcome(current=current).misses()) is missed


def test_a_narrow_pulse_counts_as_a_shortfall():
    assert outcome(duty=19.0, at="ss_85").shortfall() == pytest.approx(2.0 / 20, rel=1e-9)
    assert outcome(duty=23.0).shortfall() == 0.0
    assert outcome(overlap=6.0, at="ff_-40").shortfall() == pytest.approx(4.0 / 4, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_the_least_current_that_meets_every_mark(reverse):
    candidates = [outcome(current=8.2e-3, name="a"), outcome(current=7.9e-3, name="b"),
                  outcome(duty=19.0, current=5e-3, name="c")]
    if reverse:
        candidates.reverse()
    assert driver.choose(candidates).name == "b"


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_without_a_meeting_candidate_takes_the_least_shortfall(reverse):
    # shortfalls: 2/20 = 0.1 against 1/20 + 0.5/9 = 0.106
    candidates = [outcome(duty=19.0, at="ss_85", name="narrow"), outcome(duty=20.0, current=9.5e-3, name="hungry")]
    if reverse:
        candidates.reverse()
    assert driver.choose(candidates).name == "narrow"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_over_points_in_either_order(order):
    names = ["tt_27", "ss_85", "ff_-40"]
    duties, overlaps, peaks = [23.0, 21.0, 24.0], [0.0, 0.5, 3.0], [1.18, 1.02, 1.22]
    figures = {}
    for index in order:
        figures[names[index]] = driver.Figures(duties[index], overlaps[index], peaks[index], 8e-3, 0.6, (96.0,) * 4)
    worst = driver.worst(figures)
    assert worst["duty"] == ("ss_85", 21.0)
    assert worst["overlap"] == ("ff_-40", 3.0)
    assert worst["peak"] == ("ss_85", 1.02)


# refused inputs

def test_the_peak_while_disabled_needs_a_uniform_grid():
    time, gates, _, _ = waveform()
    uneven = time.copy()
    uneven[100] += 0.4e-12
    with pytest.raises(HerdsError, match="uniform"):
        driver.peak_while_disabled(uneven, gates, PERIOD)
    with pytest.raises(HerdsError, match="too few"):
        driver.peak_while_disabled(time[:2], [gate[:2] for gate in gates], PERIOD)


def test_a_truncated_or_broken_record_is_refused():
    time, gates, supply, drawn = waveform()
    keep = time < 3.5 * PERIOD
    with pytest.raises(HerdsError, match="does not cover"):
        driver.measure(time[keep], [gate[keep] for gate in gates], supply[keep], drawn[keep], PERIOD)
    broken = supply.copy()
    broken[1200] = np.nan
    with pytest.raises(HerdsError, match="not finite"):
        driver.measure(time, gates, broken, drawn, PERIOD)


def test_a_missing_vector_or_file_is_refused(tmp_path):
    path = tmp_path / "pulses.txt"
    path.write_text(" time v(ph_0) v(ph_1) v(ph_2) v(ph_3) i(vvdd_lo)\n 0 0 0 0 0 0\n 1e-12 0 0 0 0 0\n")
    with pytest.raises(HerdsError, match="v\\(vdd_lo\\)"):
        driver.read_waveform(path)
    with pytest.raises(HerdsError, match="no table"):
        driver.read_waveform(tmp_path / "absent.txt")


def test_unknown_or_undrawable_candidates_are_refused():
    with pytest.raises(HerdsError, match="unknown LO driver 'nand9'"):
        driver.sized("nand9", driver.REFERENCE_GATE_UM)
    with pytest.raises(HerdsError, match="least width"):
        driver.sized("nand2_3", driver.REFERENCE_GATE_UM / 100)


def test_a_candidate_scales_with_the_gates_it_drives():
    full = driver.sized("nand2_3", driver.REFERENCE_GATE_UM)
    half = driver.sized("nand2_3", driver.REFERENCE_GATE_UM / 2)
    assert full["buffers"][-1]["p"]["w_um"] == 52.0
    assert half["buffers"][-1]["p"]["w_um"] == 26.0
    assert full["buffers"][-1]["p"]["ng"] == 11


def test_the_nine_points_come_from_the_locked_limits(tmp_path):
    points = driver.points_from_limits()
    assert sorted(points) == sorted(POINTS)
    assert points["ss_85"] == spice.Corner("ss", 85.0, "wcs", "wcs")
    assert points["ff_-40"] == spice.Corner("ff", -40.0, "bcs", "bcs")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(HerdsError, match="names no temperatures"):
        driver.points_from_limits(limits)


def test_the_bench_deck_sets_each_parameter_once(tmp_path):
    settings = {"wire_f": [1e-13, 1.1e-13, 1.2e-13, 1.3e-13], "vcm_v": 0.15, "switch_w_um": 2.18,
                "switch_l_um": 0.13, "switch_ng": 1, "gates": 62}
    text = driver.deck(tmp_path / "driver.spice", spice.Corner(), 2.4e9, settings, enable=0.0)
    assert text.startswith("* LO driver bench")
    assert (".param flo=2.4e+09 cwire0=1e-13 cwire1=1.1e-13 cwire2=1.2e-13 cwire3=1.3e-13 enable=0 vcm=0.15 "
            "switch_w=2.18u switch_l=0.13u switch_ng=1 gates=62") in text
    with pytest.raises(HerdsError, match="wire of 4 phases"):
        driver.deck(tmp_path / "driver.spice", spice.Corner(), 2.4e9, {**settings, "wire_f": [1e-13]})
    assert "\ntran 0.5p 2.08333333e-09\n" in text
    assert f".include {(tmp_path / 'driver.spice').resolve()}" in text


# the chosen driver of the build

@pytest.fixture(scope="module")
def sizing():
    path = ROOT / "build" / "vm" / "sizing.json"
    assert path.is_file(), f"run make build first: {path} is missing"
    return json.loads(path.read_text())


def test_en_low_holds_every_phase_off(sizing, tmp_path):
    netlist = driver.write_netlist(tmp_path / "driver.spice", sizing["devices"]["lo_driver"])
    settings = sizing["lo_driver_bench"]["settings"]
    peak = driver.run_point(netlist, spice.Corner(), 2.4e9, settings, tmp_path / "run", enable=0.0)
    assert peak < driver.OFF_MAX_V


def test_the_four_phases_are_equally_wide_at_tt(sizing):
    # a phase wired to the wrong pair of clocks would stand out by a quarter of the period or more
    widths = sizing["lo_driver_bench"]["points"]["tt_27"]["widths_ps"]
    assert max(widths) - min(widths) <= 0.5


def test_bench_current_lies_above_c_v_f_of_the_loads(sizing):
    # the bench adds the drivers' own gates, junctions and crowbar current, and no more than triples it
    bench = sizing["lo_driver_bench"]["points"][driver.CURRENT_POINT]["current_a"]
    switched = sizing["predictions"]["lo_current_cvf_a"]["value"]
    assert switched < bench < 3 * switched


def test_pending_lists_exactly_the_driver_misses_of_the_build(sizing):
    misses = sizing["lo_driver_bench"]["misses"]
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:lo_driver ")]
    if misses:
        assert len(listed) == 1
        for miss in misses:
            assert miss.split(":")[0] in listed[0]
    else:
        assert listed == []


# the bench's load against the VM itself, the second source of the real switch load

def short_pulse_deck():
    """The twotone deck with its tones at zero, over five LO cycles."""
    text = twotone.deck(5, 2.4e9, 0.15)
    text = text.replace(".param vcm=0.15 half=", ".param vcm=0.15 half=0 unused=")
    lines = []
    for line in text.splitlines():
        if line.startswith("tran "):
            step = float(line.split()[1])
            line = f"tran {step:.9g} {5 * PERIOD:.9g} 0 {4 * step:.9g}"
        lines.append(line)
    return "\n".join(lines)


def test_the_bench_load_against_the_vm_at_ss_85(sizing, tmp_path):
    corner = spice.Corner("ss", 85.0, "wcs", "wcs")
    wire = sizing["lo_driver_bench"]["settings"]["wire_f"]
    netlist = tmp_path / "vm_wired.spice"
    text = (ROOT / "cells" / "vm.spice").read_text()
    wires = "\n".join(f"cwire{phase} ph_{phase} vss {wire[phase]:.9g}" for phase in range(4))
    netlist.write_text(text.replace("\n.ends vm\n", f"\n{wires}\n.ends vm\n"))
    deck = short_pulse_deck()
    folder = tmp_path / "vm"
    spice.run(as_signoff_runs(deck, netlist, corner), folder, expect=["lo_hz"])
    _, time, _, probed = twotone.read(folder, probes=True)
    start, stop = driver.SETTLE_CYCLES * PERIOD, (driver.SETTLE_CYCLES + driver.COUNTED_CYCLES) * PERIOD
    duty, _ = phases.figures(time, probed[:4], float(np.mean(probed[4])) / 2, start, stop, PERIOD)
    peak = min(phases.peaks(time, probed[:4], start, stop))
    bench = sizing["lo_driver_bench"]["points"]["ss_85"]
    assert bench["peak_v"] == pytest.approx(peak, abs=0.05)
    assert bench["duty_pct"] == pytest.approx(duty, abs=1.5)
