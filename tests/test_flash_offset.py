import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from herds import spice
from herds.cli import main
from herds.errors import HerdsError
from herds.flash import offset

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
TOLERANCE = 0.25
SAMPLES = 40


@pytest.fixture(scope="module")
def record():
    path = ROOT / "build" / "flash" / "sizing.json"
    assert path.is_file(), f"run make build first: {path} is missing"
    return json.loads(path.read_text())


def as_run(text, corner, seed=None, mismatch=False):
    title, *rest = text.split("\n")
    header = [title, *spice.model_lines(corner, mismatch=mismatch), ".param vdd=1.2",
              f".include {ROOT / 'cells' / 'flash.spice'}"]
    if seed is not None:
        header.append(f".option seed={seed}")
    return "\n".join(header + rest)


def bisection(record, folder, shift=0.0, corner=spice.Corner(), seed=None, mismatch=False):
    text = offset.deck(record)
    if shift:
        # a series source puts a known offset in front of the comparator's positive input
        text = text.replace("xdut vin_p vin_n", "xdut vin_shifted vin_n").replace(
            "vvin_p vin_p 0 {vcm}", f"vvin_p vin_p 0 {{vcm}}\nvshift vin_shifted vin_p {shift:g}")
    spice.run(as_run(text, corner, seed, mismatch), folder, expect=["low", "high"])
    return offset.trip_lsb(spice.parse_figures((Path(folder) / "run.log").read_text()))


# sizing

@pytest.mark.parametrize("extra, words", [
    (["--spec", str(ROOT / "tests" / "cases" / "flash_zero_scale.toml")], "full_scale_v"),
    (["--spec", str(ROOT / "tests" / "cases" / "flash_nokit.toml")], "nokit"),
    (["--bits", "1"], "bits"),
    (["--bits", "7"], "bits"),
])
def test_bad_design_point_writes_nothing(tmp_path, capsys, extra, words):
    (tmp_path / "sizing.json").write_text("{}")
    assert main(["size", "flash", "--tables", str(TABLES), "--out", str(tmp_path), *extra]) == 1
    error = capsys.readouterr().err
    assert words in error and len(error.strip().splitlines()) == 1
    assert not any(tmp_path.iterdir())


def test_missing_pelgrom_fits_name_their_command(tmp_path, capsys):
    tables = tmp_path / "tables"
    tables.mkdir()
    for name in ("tt", "ff", "ss"):
        os.symlink(TABLES / f"{name}.npz", tables / f"{name}.npz")
    assert main(["size", "flash", "--tables", str(tables), "--out", str(tmp_path / "out")]) == 1
    assert "herds gmid pelgrom" in capsys.readouterr().err
    assert not (tmp_path / "out" / "sizing.json").exists()


def test_predicted_offset_meets_its_target(record):
    predictions = record["predictions"]
    assert predictions["offset_sigma_v"]["value"] <= predictions["offset_target_v"]["value"] * (1 + 1e-9)
    assert predictions["offset_target_v"]["value"] == pytest.approx(0.05 / 4 / 1.5, rel=1e-9)


# bisection

def test_bisection_finds_a_known_offset(record, tmp_path):
    # 20 mV in front of vin_p trips the comparator at -20 mV of input, -0.4 LSB
    trip = bisection(record, tmp_path / "run", shift=0.02)
    assert trip == pytest.approx(-0.4, abs=0.005)


@pytest.mark.parametrize("shift, side", [(0.15, "below"), (-0.15, "above")])
def test_a_trip_point_outside_the_range_fails(record, tmp_path, shift, side):
    # 3 LSB lies beyond the 2 LSB that the bisection searches
    with pytest.raises(HerdsError, match=f"lies {side} the searched range"):
        bisection(record, tmp_path / "run", shift=shift)


@pytest.mark.parametrize("figures, words", [
    ({"low": 0.0, "high": 0.001, "moves_low": 5, "moves_high": 7}, "no lsb"),
    ({"low": 0.0, "high": 0.001, "moves_low": 5, "moves_high": 6, "lsb": 0.05}, "11 decisions"),
    ({"low": 0.001, "high": 0.0, "moves_low": 5, "moves_high": 7, "lsb": 0.05}, "ended with"),
])
def test_a_broken_bisection_is_refused(figures, words):
    with pytest.raises(HerdsError, match=words):
        offset.trip_lsb(figures)


# decisions

@pytest.mark.parametrize("corner", [spice.Corner(), spice.Corner("ss", 85.0, "wcs", "wcs")], ids=["tt", "ss_hot"])
@pytest.mark.parametrize("millivolts", [1.0, -1.0])
def test_one_millivolt_is_decided_within_half_a_period(record, tmp_path, corner, millivolts):
    period = 1 / record["design"]["fs_hz"]
    text = offset.deck(record).replace(f"repeat {offset.DECISIONS}", "repeat 1").replace(
        "let middle = (low + high) / 2", f"let middle = {millivolts * 1e-3:g}")
    spice.run(as_run(text, corner), tmp_path / "run", expect=["low", "high"])
    figures = spice.parse_figures((tmp_path / "run" / "run.log").read_text())
    assert (figures["decision"] > 0.6) is (millivolts > 0)
    assert offset.DECIDE_FRACTION * period < period / 2


# regeneration

def exponential(tau, start=1e-3, steps=400, step=0.5e-12):
    time = np.arange(steps) * step
    return time, np.minimum(start * np.exp(time / tau), 1.2)


def test_the_fit_recovers_a_known_time_constant():
    time, difference = exponential(20e-12)
    assert offset.regeneration_tau(time, difference) == pytest.approx(20e-12, rel=1e-3)


def test_a_latch_that_never_regenerates_fails():
    time, difference = exponential(1e-9)
    with pytest.raises(HerdsError, match="never regenerates"):
        offset.regeneration_tau(time, difference)


def latch_waveform(record, folder, millivolts=1.0):
    text = offset.deck(record).replace(f"repeat {offset.DECISIONS}", "repeat 1").replace(
        "let middle = (low + high) / 2", f"let middle = {millivolts * 1e-3:g}")
    period = 1 / record["design"]["fs_hz"]
    text = text.replace(f"tran {offset.EDGE_S / 4:g} {period:.6g}", f"tran 0.5p {period:.6g} 0 0.5p")
    text = text.replace("print low", "linearize v(xdut.x) v(xdut.y)\nset wr_singlescale\nset wr_vecnames\n"
                                      "wrdata latch.txt v(xdut.x) v(xdut.y)\nprint low")
    spice.run(as_run(text, spice.Corner()), folder, expect=["low"])
    table = spice.read_table(Path(folder) / "latch.txt", ["time", "v(xdut.x)", "v(xdut.y)"])
    evaluating = table["time"] >= period / 2
    return table["time"][evaluating], (table["v(xdut.y)"] - table["v(xdut.x)"])[evaluating]


def test_pending_lists_the_regeneration_miss(record, tmp_path):
    fitted = offset.regeneration_tau(*latch_waveform(record, tmp_path / "run"))
    predicted = record["predictions"]["regeneration_tau_s"]["value"]
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:latch_regeneration")]
    if abs(predicted / fitted - 1) <= TOLERANCE:
        assert listed == []
    else:
        assert len(listed) == 1 and f"{predicted * 1e12:.1f} ps" in listed[0] and f"{fitted * 1e12:.1f} ps" in listed[0]


# offset sigma: the Pelgrom prediction beside 40 samples of the bench

def test_offset_sigma_against_forty_samples(record, tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        trips = list(pool.map(lambda seed: bisection(record, tmp_path / f"sample_{seed}", seed=seed, mismatch=True),
                              range(1, SAMPLES + 1)))
    sigma = float(np.std(trips, ddof=1))
    predicted = record["predictions"]["offset_sigma_lsb"]["value"]
    assert sigma <= 0.25
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:offset_sigma")]
    if abs(predicted / sigma - 1) <= TOLERANCE:
        assert listed == []
    else:
        assert len(listed) == 1 and f"{sigma:.3f} LSB" in listed[0]
