import argparse
import math
from pathlib import Path

import numpy as np
import pytest

from herds import spice, switch_iip3, theory
from herds.cli import main, parser
from herds.errors import HerdsError
from herds.spec import load_vm_spec
from herds.spice import SpiceError

SPEC = Path(__file__).resolve().parents[1] / "specs" / "vm.toml"
SIX_DB = 20 * math.log10(2)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iip3")
    bench = switch_iip3.Bench(50.0, 50.0, 0.8, load_vm_spec(SPEC).vcm_v, spice.Corner())
    reference = switch_iip3.measure_switch(bench, switch_iip3.REFERENCE_WIDTH_UM, folder / "reference")
    switch = switch_iip3.size_switch(bench, 25.0, reference, folder / "rsw_25")
    return bench, switch, folder


def iip3_args(tmp_path, *extra):
    return ["iip3", "--rs", "50", "--rtotal", "50", "--vod", "0.8", "--spec", str(SPEC),
            "--out", str(tmp_path / "iip3"), *extra]


def edited_run(monkeypatch, old, new):
    real = spice.run

    def run(deck, *args, **kwargs):
        return real(deck.replace(old, new), *args, **kwargs)

    monkeypatch.setattr(spice, "run", run)


def spectrum(tones, products, floor=1e-12):
    amplitudes = np.full(switch_iip3.SAMPLES // 2 + 1, floor)
    amplitudes[list(switch_iip3.TONE_BINS)] = tones
    amplitudes[list(switch_iip3.PRODUCT_BINS)] = products
    return amplitudes


# model against a hand calculation

def test_coefficients_at_25_ohm_match_the_hand_values():
    # a1 = 1/(50 + 25 + 25) A/V; a3 = -50 * 25^2 / (2 * 0.8^2 * 75^4) = -31250 / 40500000 A/V^3,
    # negative because the switch compresses
    a1, a3 = theory.switch_coefficients(50, 25, 25, 0.8)
    assert a1 == pytest.approx(0.01, rel=1e-12)
    assert a3 == pytest.approx(-7.7160494e-4, rel=1e-7)


def test_model_at_25_ohm_matches_the_hand_calculation():
    # |a1/a3| = 12.96 V^2; paper A^2 = 3/4 * 12.96 = 9.72 V^2, 9.72/100 W = 19.877 dBm;
    # two-tone A^2 = 4/3 * 12.96 = 17.28 V^2, 0.1728 W = 22.375 dBm
    model = switch_iip3.model_iip3_dbm(50, 50, 25, 0.8)
    assert model["paper"] == pytest.approx(19.877, abs=0.001)
    assert model["two-tone"] == pytest.approx(22.375, abs=0.001)


def test_input_amplitude_is_referred_to_rs():
    assert switch_iip3.input_amplitude(50, 10.0) == pytest.approx(1.0, rel=1e-12)


# ngspice column

def test_switch_is_sized_to_its_target(sized):
    bench, switch, _ = sized
    assert switch.rsw == pytest.approx(25.0, rel=1e-3)
    assert switch.gate == pytest.approx(bench.vcm + switch.vth + bench.vod, abs=1e-5)


@pytest.fixture(scope="module")
def two_levels(sized):
    bench, switch, folder = sized
    pin = switch_iip3.model_iip3_dbm(50, 50, 25, 0.8)["two-tone"] - switch_iip3.MARGIN_DB
    amplitude = switch_iip3.input_amplitude(50, pin)
    full = switch_iip3.two_tone(bench, switch, 25.0, amplitude, folder / "full")
    less = switch_iip3.two_tone(bench, switch, 25.0, amplitude / 2, folder / "less")
    return pin, full, less


def test_six_db_less_input_moves_the_fundamental_by_6_and_the_im3_by_18_db(two_levels):
    pin, full, less = two_levels
    step = 20 * np.log10(full / less)

    # a tt run at 27 C with VCM 0.2 V moved the IM3 by 17.97 dB, 0.09 dB below a pure cube, and the
    # 0.5 dB tolerance leaves room for a larger fifth-order rest in other corners
    for tone in switch_iip3.TONE_BINS:
        assert step[tone] == pytest.approx(SIX_DB, abs=0.05)
    for product in switch_iip3.PRODUCT_BINS:
        assert step[product] == pytest.approx(3 * SIX_DB, abs=0.5)
    assert switch_iip3.two_tone_iip3_dbm(pin, full) == pytest.approx(
        switch_iip3.two_tone_iip3_dbm(pin - SIX_DB, less), abs=0.25)


def test_no_dc_flows_into_the_virtual_ground(two_levels):
    # a source whose sine offset overrides its dc level drives about 2 mA into the virtual ground.
    # what remains is the switch's second-order rectification, 2.05 uA at the sweep's input level
    # and a quarter of it 6 dB lower in a tt run at 27 C with VCM 0.2 V, so the bound is taken 6 dB lower
    _, full, less = two_levels
    assert less[0] < 1e-6
    assert full[0] / less[0] == pytest.approx(4.0, rel=0.1)


def test_command_prints_relation_power_reference_and_bulk(tmp_path, capsys):
    assert main(iip3_args(tmp_path, "--rsw", "25")) == 0
    text = capsys.readouterr().out
    for words in ("sqrt(3/4 |a1/a3|)", "sqrt(4/3 |a1/a3|)", "A^2/(2 Rs)", "bulk at vss", "cpu time"):
        assert words in text
    row = next(line.split() for line in text.splitlines() if line.split()[:1] == ["25.0"])
    assert [float(value) for value in row[:2]] == [25.0, 25.0]
    assert float(row[3]) == pytest.approx(25.0, rel=1e-3)
    assert all(math.isfinite(float(value)) for value in row)

    # the gate is VCM + Vth + VOD, 1.415 V with VCM 0.2 V and 1.36 V with 0.15 V
    note = next(line for line in text.splitlines() if line.startswith("note:"))
    assert "1.2 V rating" in note and f"{float(row[5]):.3f} V" in note and float(row[5]) > 1.3


def test_no_rating_note_below_the_rating(tmp_path, capsys):
    args = iip3_args(tmp_path, "--rsw", "25")
    args[args.index("--vod") + 1] = "0.4"
    assert main(args) == 0
    assert "note:" not in capsys.readouterr().out


def test_every_option_has_a_help_text():
    def actions(parser):
        for action in parser._actions:
            if isinstance(action, argparse._SubParsersAction):
                for child in action.choices.values():
                    yield from actions(child)
            elif not isinstance(action, argparse._HelpAction):
                yield action

    missing = [action.dest for action in actions(parser()) if not action.help]
    assert missing == []


# refused inputs

@pytest.mark.parametrize("extra", [(), ("--rsw", "25", "--sweep-rsw")])
def test_exactly_one_of_rsw_and_sweep_is_needed(tmp_path, capsys, extra):
    assert main(iip3_args(tmp_path, *extra)) == 1
    assert "exactly one of --rsw and --sweep-rsw" in capsys.readouterr().err
    assert not (tmp_path / "iip3").exists()


@pytest.mark.parametrize("rsw", ["50", "60"])
def test_rsw_at_or_above_rtotal_is_refused(tmp_path, capsys, rsw):
    assert main(iip3_args(tmp_path, "--rsw", rsw)) == 1
    assert "below --rtotal" in capsys.readouterr().err
    assert not (tmp_path / "iip3").exists()


def test_sweep_keeps_only_points_below_rtotal():
    assert switch_iip3.sweep_points(None, True, 25.0) == [5.0, 10.0, 15.0, 20.0]
    with pytest.raises(HerdsError, match="no sweep point"):
        switch_iip3.sweep_points(None, True, 5.0)


# garbled ngspice results

def test_deck_that_errors_is_reported(sized, monkeypatch):
    bench, _, folder = sized
    edited_run(monkeypatch, "sg13_lv_nmos", "sg13_no_such_nmos")
    with pytest.raises(SpiceError):
        switch_iip3.measure_switch(bench, 10.0, folder / "unknown_model")


def test_missing_figure_is_reported(sized, monkeypatch):
    bench, _, folder = sized
    edited_run(monkeypatch, "print v(g) vth rsw", "print v(g) vth")
    with pytest.raises(SpiceError, match="rsw"):
        switch_iip3.measure_switch(bench, 10.0, folder / "no_rsw")


def test_missing_table_is_reported(sized, monkeypatch):
    bench, switch, folder = sized
    edited_run(monkeypatch, "wrdata current.txt i(vground)", "")
    with pytest.raises(SpiceError, match="no table"):
        switch_iip3.two_tone(bench, switch, 25.0, 0.05, folder / "no_table")


def test_command_fails_on_a_garbled_transient(tmp_path, capsys, monkeypatch):
    edited_run(monkeypatch, "print samples", "echo nothing printed")
    assert main(iip3_args(tmp_path, "--rsw", "25")) == 1
    assert "no figure samples" in capsys.readouterr().err


# tone extraction

def record(shortened_at=None, samples=switch_iip3.SAMPLES + 1):
    step = 1 / (switch_iip3.SPACING_HZ * switch_iip3.SAMPLES)
    time = switch_iip3.SETTLE_PERIODS / switch_iip3.SPACING_HZ + 0.3 * step + step * np.arange(samples)
    if shortened_at is not None:
        time[shortened_at:] -= 0.4 * step
    current = (1e-3 * np.sin(2 * np.pi * 9e6 * time) + 2e-3 * np.cos(2 * np.pi * 10e6 * time)
               + 3e-8 * np.sin(2 * np.pi * 8e6 * time + 0.5))
    return time, current


def test_tones_come_out_of_a_clean_record():
    amplitudes = switch_iip3.tone_amplitudes(*record())
    assert amplitudes[[8, 9, 10]] == pytest.approx([3e-8, 1e-3, 2e-3], rel=1e-6)
    assert amplitudes[11] < 1e-15


@pytest.mark.parametrize("shortened_at", [5, 300])
def test_a_shortened_step_is_refused(shortened_at):
    with pytest.raises(HerdsError, match="fixed step"):
        switch_iip3.tone_amplitudes(*record(shortened_at))


def test_a_short_or_broken_record_is_refused():
    with pytest.raises(HerdsError, match="fewer than"):
        switch_iip3.tone_amplitudes(*record(samples=100))
    time, current = record()
    current[7] = np.nan
    with pytest.raises(HerdsError, match="not finite"):
        switch_iip3.tone_amplitudes(time, current)


# worst side and numerical floor

@pytest.mark.parametrize("products", [(1e-6, 1e-7), (1e-7, 1e-6)])
def test_the_worse_im3_side_sets_the_iip3(products):
    assert switch_iip3.two_tone_iip3_dbm(0.0, spectrum((1e-3, 1e-3), products)) == pytest.approx(30.0)


@pytest.mark.parametrize("tones, products", [((1e-3, 4e-3), (2e-6, 1e-7)), ((4e-3, 1e-3), (1e-7, 2e-6))])
def test_each_product_is_taken_against_its_neighbouring_tone(tones, products):
    # the worse side is 1e-3 against 2e-6, 10 log10(500) = 26.99 dB; pairing each product
    # with the far tone would read 10 log10(2000) = 33.01 dB
    assert switch_iip3.two_tone_iip3_dbm(0.0, spectrum(tones, products)) == pytest.approx(26.9897, abs=1e-4)


@pytest.mark.parametrize("margin_db, refused", [(39.9, True), (40.1, False)])
def test_im3_just_either_side_of_the_floor_margin(margin_db, refused):
    floor = 1e-9
    amplitudes = spectrum((1e-3, 1e-3), (1e-6, 1e-6), floor=floor)
    amplitudes[switch_iip3.PRODUCT_BINS[0]] = floor * 10 ** (margin_db / 20)
    if refused:
        with pytest.raises(HerdsError, match=r"numerical floor, 1e-09"):
            switch_iip3.two_tone_iip3_dbm(0.0, amplitudes)
    else:
        switch_iip3.two_tone_iip3_dbm(0.0, amplitudes)


@pytest.mark.parametrize("where", [switch_iip3.FLOOR_BINS.start, switch_iip3.FLOOR_BINS.stop - 1])
def test_im3_near_the_greatest_floor_bin_is_refused(where):
    amplitudes = spectrum((1e-3, 1e-3), (1e-6, 1e-6))
    amplitudes[where] = 1e-7
    with pytest.raises(HerdsError, match="numerical floor"):
        switch_iip3.two_tone_iip3_dbm(0.0, amplitudes)


def test_a_missing_product_is_refused():
    with pytest.raises(HerdsError, match="no amplitude"):
        switch_iip3.two_tone_iip3_dbm(0.0, spectrum((1e-3, 1e-3), (0.0, 1e-6)))
