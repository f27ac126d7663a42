import copy
import json
import math
import os
import re

import numpy as np
import pytest

from conftest import ROOT
from herds.cli import main
from herds.errors import HerdsError
from herds.vm import model, weights
from herds.vm.cells import vm_ports

MODEL = ROOT / "views" / "vm.va"
REFERENCE = ROOT / "doc" / "reference" / "vm_model.json"
SEGMENTS = 5


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    """The committed model compiled and run through both benches, against the committed extracted VM."""
    folder = tmp_path_factory.mktemp("model")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return model.compare(MODEL, REFERENCE, folder)
    finally:
        os.chdir(cwd)


# the committed model against the extracted VM

def test_the_model_matches_the_extracted_vm_at_three_codes(compared):
    static_report, _ = compared
    assert static_report["passed"], static_report["worst"]
    assert {row["code"] for row in static_report["rows"]} == set(model.compared_codes(SEGMENTS))
    assert len(static_report["rows"]) == 3 * 4 * 4
    assert abs(static_report["worst"]["error"]) <= model.TOLERANCE


def test_the_models_gain_lies_within_half_a_db_of_the_twotone_bench(compared):
    _, gain_report = compared
    assert gain_report["passed"], gain_report
    assert gain_report["extracted_db"] == json.loads(REFERENCE.read_text())["twotone"]["gain_db"]


def test_a_model_with_the_8_slice_weight_2_percent_high_fails(in_root, tmp_path):
    lines = ["// deliberate test bug: every conductance of the 8-slice segment (segment 3) is 1.02 times the "
             "characterised one"]
    for line in MODEL.read_text().splitlines():
        found = re.match(r"(    parameter real g[pn]_3_\d_\d = )(\S+);$", line)
        lines.append(f"{found.group(1)}{float(found.group(2)) * 1.02:.9e};" if found else line)
    assert sum(1 for line in lines if re.match(r"    parameter real g[pn]_3_", line)) == 32
    planted = tmp_path / "vm.va"
    planted.write_text("\n".join(lines) + "\n")
    static_report, _ = model.compare(planted, REFERENCE, tmp_path / "runs")
    assert not static_report["passed"]
    worst = static_report["worst"]
    assert worst["code"] == "axis" and abs(worst["error"]) > model.TOLERANCE


def test_the_committed_model_follows_the_committed_characterisation():
    text = model.verilog_a(model.load_reference(REFERENCE), vm_ports(SEGMENTS))
    assert text == MODEL.read_text()
    header = text.split("`include")[0]
    for limit in ("no noise", "no IIP3", "no LO current"):
        assert limit in header


# the comparison on made-up currents

def made_up(scale=1.0, changes=()):
    """Currents of the three codes keyed as the benches give them: full and corner codes reach two grounds,
    the axis code all four."""
    keyed = {}
    for name, code in model.compared_codes(SEGMENTS).items():
        selects = weights.selects_of(*code, SEGMENTS)
        for phase in range(4):
            currents = np.array([100e-6, 1e-9, -100e-6, 1e-9]) if name != "axis" else \
                np.array([-54e-6, -51e-6, 54e-6, 51e-6])
            keyed[model.setting_key(phase, selects, -1, "both")] = currents * scale
    for (name, phase, ground), factor in changes:
        code = model.compared_codes(SEGMENTS)[name]
        key = model.setting_key(phase, weights.selects_of(*code, SEGMENTS), -1, "both")
        keyed[key] = keyed[key].copy()
        keyed[key][ground] *= factor
    return keyed


def judged(changes):
    return model.compare_static(made_up(changes=changes), made_up(), model.compared_codes(SEGMENTS), SEGMENTS)


@pytest.mark.parametrize("factor, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_a_current_just_past_one_percent_fails(factor, passed):
    report = judged([(("axis", 2, 1), factor)])
    assert report["passed"] is passed
    assert report["worst"]["error"] == pytest.approx(factor - 1, rel=1e-6)


def test_leakage_is_held_to_the_largest_current_of_its_setting():
    # 1 nA off by half of itself is 0.0005% of the 100 uA of its setting
    report = judged([(("corner", 1, 1), 1.5)])
    assert report["passed"] and report["worst"]["error"] == pytest.approx(0.5e-9 / 100e-6)
    report = judged([(("corner", 1, 1), 1 + 1.01e-6 / 1e-9)])
    assert not report["passed"]


@pytest.mark.parametrize("first, second", [(1.004, 1.008), (1.008, 1.004)])
def test_the_worst_current_is_found_in_either_order(first, second):
    report = judged([(("full code in select 0", 0, 0), first), (("axis", 3, 3), second)])
    worst = report["worst"]
    assert worst["error"] == pytest.approx(0.008, rel=1e-6)
    assert (worst["code"], worst["phase"]) == (("full code in select 0", 0) if first > second else ("axis", 3))


def test_a_code_missing_from_a_run_fails():
    reference = made_up()
    key = model.setting_key(2, weights.selects_of(0, 0, SEGMENTS), -1, "both")
    del reference[key]
    with pytest.raises(HerdsError, match=r"no currents of code \(0, 0\) in phase 2"):
        model.compare_static(made_up(), reference, model.compared_codes(SEGMENTS), SEGMENTS)


@pytest.mark.parametrize("model_db, passed", [(-8.5, True), (-8.0, True), (-7.999, False), (-9.0, True),
                                              (-9.001, False)])
def test_the_gain_just_past_half_a_db_fails(model_db, passed):
    assert model.compare_gain(model_db, -8.5)["passed"] is passed


def test_a_gain_that_is_no_number_fails():
    with pytest.raises(HerdsError, match="not both numbers"):
        model.compare_gain(math.nan, -8.5)


# the characterisation record and the generator

def reference_text(edit):
    record = json.loads(REFERENCE.read_text())
    edit(record)
    return json.dumps(record)


@pytest.mark.parametrize("text, says", [
    ("{", "is not a characterisation"),
    (reference_text(lambda record: record.pop("slice")), "is not a characterisation"),
    (reference_text(lambda record: record["weights"]["rows"][3]["currents_a"].__setitem__(1, "x")), "not a number"),
    (reference_text(lambda record: record["weights"]["rows"][3]["currents_a"].pop()), "four currents"),
    (reference_text(lambda record: record["slice"]["conductance_s"].__setitem__(4, -1e-9)), "not positive"),
    (reference_text(lambda record: record["gates"]["rise_s"].pop()), "four phases"),
    (reference_text(lambda record: record["slice"]["gate_v"].reverse()), "do not rise"),
    (reference_text(lambda record: record["weights"]["rows"].pop(7)), "lacks the setting of segment 1 in select 3"),
])
def test_the_generator_refuses_a_garbled_characterisation_and_writes_nothing(tmp_path, capsys, text, says):
    broken = tmp_path / "vm_model.json"
    broken.write_text(text)
    out = tmp_path / "vm.va"
    status = main(["model", "vm", "--reference", str(broken), "--netlist", str(ROOT / "cells" / "vm.spice"),
                   "--out", str(out)])
    assert status == 1 and not out.exists()
    assert says in capsys.readouterr().err


def test_the_generator_refuses_a_missing_characterisation(tmp_path, capsys):
    out = tmp_path / "vm.va"
    status = main(["model", "vm", "--reference", str(tmp_path / "none.json"), "--out", str(out)])
    assert status == 1 and not out.exists()
    assert "none.json does not exist" in capsys.readouterr().err


def test_the_generator_refuses_pins_other_than_the_vms():
    with pytest.raises(HerdsError, match="are not the VM's of 5 segments"):
        model.verilog_a(model.load_reference(REFERENCE), vm_ports(SEGMENTS)[1:])


def test_the_conductances_come_from_each_segments_own_grounds():
    reference = model.load_reference(REFERENCE)
    table = model.conductances(reference)
    assert table.shape == (SEGMENTS, 4, 4, 2)
    # segment b holds 2^b slices; a few nA that reach every ground whatever the drive raise one side and
    # lower the other, by 0.16% of the 1-slice segment
    for segment in range(SEGMENTS):
        assert np.allclose(table[segment] / table[0], 2 ** segment, rtol=2e-3)
        assert np.allclose(table[segment].mean(axis=2) / table[0].mean(axis=2), 2 ** segment, rtol=1e-4)
    planted = copy.deepcopy(reference)
    key = model.setting_key(1, (1, 1, 2, 1, 1), 2, "both")
    planted["keyed"][key] = planted["keyed"][key] * np.array([1, 1, 1, 2])
    assert model.conductances(planted)[2, 2, 1, 0] == pytest.approx(2 * table[2, 2, 1, 0])


def test_openvaf_refuses_a_garbled_model_and_leaves_no_osdi(tmp_path):
    garbled = tmp_path / "vm.va"
    garbled.write_text(MODEL.read_text().replace("endmodule", ""))
    with pytest.raises(HerdsError, match="openvaf could not compile"):
        model.compile_model(garbled, tmp_path / "vm.osdi")
    assert not (tmp_path / "vm.osdi").exists()


# the gates' edges

def pulses(rise, fall, peak=1.2, period=400e-12, count=4):
    """Trapezoids of one phase: 0 to peak in rise / 0.8 from 10% to 90%, flat, and back."""
    time = np.arange(0, count * period, 0.1e-12)
    full_rise, full_fall = rise / 0.8, fall / 0.8
    position = time % period
    voltage = np.interp(position, [0, 50e-12, 50e-12 + full_rise, 150e-12, 150e-12 + full_fall, period],
                        [0, 0, peak, peak, 0, 0])
    return time, voltage


def test_gate_edges_are_timed_between_the_levels():
    time, voltage = pulses(60e-12, 40e-12)
    rises, falls = model.gate_edges(time, [voltage] * 4, 1.2, 0, time[-1])
    for rise, fall in zip(rises, falls):
        assert np.allclose(rise, 60e-12, rtol=1e-3) and np.allclose(fall, 40e-12, rtol=1e-3)
        assert len(rise) == 4


def test_a_gate_that_never_reaches_the_upper_level_fails():
    time, voltage = pulses(60e-12, 40e-12)
    _, low = pulses(60e-12, 40e-12, peak=1.0)
    with pytest.raises(HerdsError, match="ph_2 has no whole pulse"):
        model.gate_edges(time, [voltage, voltage, low, voltage], 1.2, 0, time[-1])
