import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from herds import spice
from herds.cli import main
from herds.errors import HerdsError
from herds.flash import cells, offset

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
REFERENCE = ROOT / "doc" / "reference" / "flash.json"
TOLERANCE = 0.25
MIDDLE = "c08"


@pytest.fixture(scope="module")
def record():
    path = ROOT / "build" / "flash" / "sizing.json"
    assert path.is_file(), f"run make build first: {path} is missing"
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def reference():
    assert REFERENCE.is_file(), f"{REFERENCE} is missing; make reference writes it"
    return json.loads(REFERENCE.read_text())


def as_run(text, corner, seed=None, mismatch=False):
    title, *rest = text.split("\n")
    header = [title, *spice.model_lines(corner, mismatch=mismatch), ".param vdd=1.2",
              f".include {ROOT / 'cells' / 'flash.spice'}"]
    if seed is not None:
        header.append(f".option seed={seed}")
    return "\n".join(header + rest)


def middle_deck(record):
    """The offset bench cut to the middle comparator, the least that exercises the bisection."""
    return offset.deck(record, only=("mid",))


def bisection(record, folder, shift=0.0, corner=spice.Corner()):
    text = middle_deck(record)
    if shift:
        # a series source puts a known offset in front of the comparator's positive input
        text = text.replace(f"x{MIDDLE} vin_p_{MIDDLE}", f"x{MIDDLE} vin_shifted").replace(
            f"vvin_p_{MIDDLE} vin_p_{MIDDLE} 0", f"vshift vin_shifted vin_p_{MIDDLE} {shift:g}\nvvin_p_{MIDDLE} vin_p_{MIDDLE} 0")
    spice.run(as_run(text, corner), folder, expect=["lsb"])
    return offset.trip_lsb(spice.parse_figures((Path(folder) / "run.log").read_text()), MIDDLE)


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
    worst = max(predictions[f"offset_{position}_lsb"]["value"] for position in ("low", "mid", "high"))
    assert predictions["offset_sigma_lsb"]["value"] == pytest.approx(worst, rel=1e-9)
    assert predictions["offset_sigma_v"]["value"] <= predictions["offset_target_v"]["value"] * (1 + 1e-9)
    assert predictions["offset_target_v"]["value"] == pytest.approx(0.05 / 4 / 1.5, rel=1e-9)


# the comparators of the offset bench

def with_predictions(low, mid, high, comparators=15):
    return {"design": {"comparators": comparators},
            "predictions": {f"offset_{position}_lsb": {"value": value}
                            for position, value in (("low", low), ("mid", mid), ("high", high))}}


@pytest.mark.parametrize("values, row", [((0.15, 0.14, 0.13), "low"), ((0.13, 0.15, 0.14), "mid"),
                                         ((0.13, 0.14, 0.15), "high"), ((0.15, 0.14, 0.15), "low")])
def test_the_row_takes_the_largest_predicted_sigma(values, row):
    comparators, chosen = offset.positions(with_predictions(*values))
    assert comparators == {"low": 1, "mid": 8, "high": 15} and chosen == row


def test_the_bench_holds_the_outer_and_middle_comparators_at_their_taps(record):
    text = offset.deck(record)
    span, vcm = 0.4, record["design"]["vcm_v"]
    for number in (1, 8, 15):
        name = f"c{number:02d}"
        assert f"x{name} vin_p_{name} vin_n_{name} vref_p_{name} vref_n_{name} clk vbias" in text
        assert f"vvref_p_{name} vref_p_{name} 0 {vcm - span / 2 + number * span / 16:.9g}" in text
        assert f"vvref_n_{name} vref_n_{name} 0 {vcm - span / 2 + (16 - number) * span / 16:.9g}" in text
    _, row = offset.positions(record)
    assert f"let offset_comparator = {offset.positions(record)[0][row]}" in text


def write_log(folder, trips, row, decisions=offset.DECISIONS):
    """A run log of three finished bisections with the given trip points in LSB."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["lsb = 5.000000e-02", f"offset_comparator = {row}"]
    for position, (number, trip) in trips.items():
        name = f"c{number:02d}"
        middle = trip * 0.05
        lines += [f"comparator_{position} = {number}", f"low_{name} = {middle - 1e-5:.9e}",
                  f"high_{name} = {middle + 1e-5:.9e}", f"moves_low_{name} = {decisions // 2}",
                  f"moves_high_{name} = {decisions - decisions // 2}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("row, named", [(1, {"offset_lsb": -0.3, "offset_mid_lsb": 0.1, "offset_high_lsb": 0.2}),
                                        (8, {"offset_lsb": 0.1, "offset_low_lsb": -0.3, "offset_high_lsb": 0.2})])
def test_post_script_names_the_row_comparator_offset_lsb(tmp_path, row, named):
    trips = {"low": (1, -0.3), "mid": (8, 0.1), "high": (15, 0.2)}
    folder = write_log(tmp_path / "run", trips, row)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), cwd=ROOT)
    assert result.returncode == 0, result.stderr
    figures = spice.parse_figures(result.stdout)
    assert figures == pytest.approx(named, abs=1e-6)


def test_post_script_refuses_a_row_comparator_it_did_not_run(tmp_path):
    folder = write_log(tmp_path / "run", {"mid": (8, 0.1)}, 1)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), cwd=ROOT)
    assert result.returncode != 0 and "comparator 1" in result.stderr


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
    ({"low_c08": 0.0, "high_c08": 0.001, "moves_low_c08": 5, "moves_high_c08": 5}, "no lsb"),
    ({"low_c08": 0.0, "high_c08": 0.001, "moves_low_c08": 5, "moves_high_c08": 4, "lsb": 0.05}, "9 decisions"),
    ({"low_c08": 0.001, "high_c08": 0.0, "moves_low_c08": 5, "moves_high_c08": 5, "lsb": 0.05}, "ended with"),
    ({"low_c01": 0.0, "high_c01": 0.001, "moves_low_c01": 5, "moves_high_c01": 5, "lsb": 0.05}, "no low_c08"),
])
def test_a_broken_bisection_is_refused(figures, words):
    with pytest.raises(HerdsError, match=words):
        offset.trip_lsb(figures, MIDDLE)


# decisions

def single_decision(record, millivolts):
    return middle_deck(record).replace(f"repeat {offset.DECISIONS}", "repeat 1").replace(
        f"let middle_{MIDDLE} = (low_{MIDDLE} + high_{MIDDLE}) / 2", f"let middle_{MIDDLE} = {millivolts * 1e-3:g}")


@pytest.mark.parametrize("corner", [spice.Corner(), spice.Corner("ss", 85.0, "wcs", "wcs")], ids=["tt", "ss_hot"])
@pytest.mark.parametrize("millivolts", [1.0, -1.0])
def test_one_millivolt_is_decided_within_half_a_period(record, tmp_path, corner, millivolts):
    period = 1 / record["design"]["fs_hz"]
    spice.run(as_run(single_decision(record, millivolts), corner), tmp_path / "run", expect=["lsb"])
    figures = spice.parse_figures((tmp_path / "run" / "run.log").read_text())
    assert (figures[f"decision_{MIDDLE}"] > 0.6) is (millivolts > 0)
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
    text = single_decision(record, millivolts)
    decide_at = offset.EDGE_AT_S + offset.DECIDE_FRACTION / record["design"]["fs_hz"]
    text = text.replace(f"tran {offset.EDGE_S / 4:g} {decide_at:.6g}", f"tran 0.5p {decide_at:.6g} 0 0.5p")
    probes = f"v(x{MIDDLE}.x) v(x{MIDDLE}.y)"
    text = text.replace(f"print low_{MIDDLE}", f"linearize {probes}\nset wr_singlescale\nset wr_vecnames\n"
                                                 f"wrdata latch.txt {probes}\nprint low_{MIDDLE}")
    spice.run(as_run(text, spice.Corner()), folder, expect=["lsb"])
    table = spice.read_table(Path(folder) / "latch.txt", ["time", *probes.split()])
    evaluating = table["time"] >= offset.EDGE_AT_S
    return table["time"][evaluating], (table[probes.split()[1]] - table[probes.split()[0]])[evaluating]


def test_pending_lists_the_regeneration_miss(record, tmp_path):
    fitted = offset.regeneration_tau(*latch_waveform(record, tmp_path / "run"))
    predicted = record["predictions"]["regeneration_tau_s"]["value"]
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:latch_regeneration")]
    if abs(predicted / fitted - 1) <= TOLERANCE:
        assert listed == []
    else:
        assert len(listed) == 1 and f"{predicted * 1e12:.1f} ps" in listed[0] and f"{fitted * 1e12:.1f} ps" in listed[0]


def test_regeneration_model_against_the_growth_from_its_metastable_point(record, tmp_path):
    # the latch held at its DC metastable point (clock high, equal inputs) and pushed off it by a small
    # charge into x: the model's own operating point, without the preamp's drop under the latch's kick
    lines = ["* latch at its metastable point", *spice.model_lines(spice.Corner()), ".param vdd=1.2",
             f".include {ROOT / 'cells' / 'flash.spice'}",
             "xdut vcm vcm vcm vcm vdd vbias q qb vdd vss flash_comparator",
             "vvdd vdd 0 1.2", "vvss vss 0 0", f"vcm vcm 0 {record['design']['vcm_v']:g}",
             cells.bias_line(record["devices"]), f"ivbias vdd vbias {record['predictions']['bias_current_a']['value']:.6g}",
             "ipush vss xdut.x pulse(0 1u 10p 1p 1p 1p 1)",
             ".control", "tran 0.2p 600p 0 0.2p", "linearize v(xdut.x) v(xdut.y)", "set wr_singlescale",
             "set wr_vecnames", "wrdata latch.txt v(xdut.x) v(xdut.y)", ".endc", ".end", ""]
    spice.run("\n".join(lines), tmp_path / "run")
    table = spice.read_table(tmp_path / "run" / "latch.txt", ["time", "v(xdut.x)", "v(xdut.y)"])
    pushed = table["time"] >= 20e-12
    grown = offset.regeneration_tau(table["time"][pushed], (table["v(xdut.y)"] - table["v(xdut.x)"])[pushed],
                                    low=2e-3, high=0.1)
    assert record["predictions"]["regeneration_tau_s"]["value"] == pytest.approx(grown, rel=TOLERANCE)


# offset sigma: the Pelgrom predictions beside the 40 samples of the reference run

@pytest.mark.parametrize("position", ["low", "mid", "high"])
def test_offset_sigma_of_each_comparator_against_its_prediction(record, reference, position):
    entry = reference["offset"][position]
    assert entry["comparator"] == offset.positions(record)[0][position]
    assert entry["predicted_lsb"] == pytest.approx(record["predictions"][f"offset_{position}_lsb"]["value"], rel=1e-9)
    assert len(entry["trips_lsb"]) == reference["offset"]["samples"] == 40
    assert entry["sigma_lsb"] <= 0.25


def test_pending_lists_exactly_the_offset_sigma_misses(reference):
    misses = [position for position in ("low", "mid", "high")
              if abs(reference["offset"][position]["predicted_lsb"] / reference["offset"][position]["sigma_lsb"] - 1)
              > TOLERANCE]
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:offset_sigma")]
    if misses:
        assert len(listed) == 1
        assert all(f"{reference['offset'][position]['sigma_lsb']:.3f} LSB" in listed[0] for position in misses)
    else:
        assert listed == []
