import copy
import json
from pathlib import Path

import pytest

from conftest import copy_with_patch, run_klayout
from herds.errors import HerdsError
from herds.vm import floorplan

HERE = Path(__file__).parent
SCRIPTS = HERE.parent / "herds" / "vm"
LATCHUP_UM = 20.0
TEXT_LAYERS = {"Metal1": [8, 25], "Metal2": [10, 25], "Metal3": [30, 25], "Metal4": [50, 25], "Metal5": [67, 25]}

# each script with the -rd values beyond sizing, out and report, and the device its out-of-range case spoils
LAYOUT_SCRIPTS = {
    "layout_slice.py": ({}, ("mixer_switch", "l_um", 0.12)),
    "layout_rotator.py": ({}, ("rotator_switch", "w_um", 24.0)),
    "layout_unit.py": ({"segment": "0"}, ("rotator_switch", "w_um", 0.2)),
    "layout_dummy.py": ({}, ("mixer_switch", "w_um", 0.1)),
    "layout_decoder.py": ({"selects": "11,01,00,10"}, ("decoder.nor.p", "w_um", 12.0)),
    "layout_tile.py": ({"segments": "1,2,3,4"}, ("rotator_switch", "l_um", 10.5)),
    "layout_driver.py": ({}, ("lo_driver.pulse.n", "w_um", 30.0)),
    "layout_vm.py": ({"segment": "0", "selects": "11,01,00,10", "segments": "1,2,3,4"},
                     ("decoder.inverter.n", "w_um", 0.1)),
}


def spoiled(case, folder, device, key, value):
    record = json.loads(case.read_text())
    entry = record["devices"]
    for name in device.split("."):
        entry = entry[name]
    entry[key] = value
    path = folder / f"sizing_{device}_{key}.json"
    path.write_text(json.dumps(record))
    return path


@pytest.fixture(scope="module")
def script_runs(drawn, tmp_path_factory):
    """Every refusal case and the site-pitch cases, in one KLayout session: the id to its outcome."""
    folder = tmp_path_factory.mktemp("refusals")
    case = HERE / "cases" / "sizing_layout.json"
    garbled = folder / "garbled.json"
    garbled.write_text(case.read_text()[:400])
    runs = []
    for script, (settings, (device, key, value)) in LAYOUT_SCRIPTS.items():
        sizings = {"missing": folder / "no_such_sizing.json", "garbled": garbled,
                   "range": spoiled(case, folder, device, key, value)}
        for kind, sizing in sizings.items():
            out = folder / f"{script}.{kind}"
            outputs = [str(out), str(folder / f"{script}.{kind}.json")]
            runs.append({"id": f"{script}:{kind}", "script": str(SCRIPTS / script), "outputs": outputs,
                         "settings": {"sizing": str(sizing), "out": outputs[0], "report": outputs[1], **settings}})

    # the least pitch, 5 nm less in either direction, and the least for a unit of segment 3
    site = drawn[1]["site"]
    width, height = site["least_width_um"], site["least_height_um"]
    for name, pitch, segment in (("narrow", (width - 0.005, height), 0), ("low", (width, height - 0.005), 0),
                                 ("least", (width, height), 3)):
        outputs = [str(folder / f"unit_{name}.gds"), str(folder / f"unit_{name}.json")]
        runs.append({"id": f"pitch:{name}", "script": str(SCRIPTS / "layout_unit.py"), "outputs": outputs,
                     "settings": {"sizing": str(case), "out": outputs[0], "report": outputs[1],
                                  "segment": str(segment), "pitch": f"{pitch[0]:.3f},{pitch[1]:.3f}"}})
    cases = folder / "cases.json"
    cases.write_text(json.dumps(runs))
    result = run_klayout(HERE / "klayout_scripts.py", cases=cases)
    return {run["id"]: run for run in json.loads(result.stdout.strip().splitlines()[-1])}


@pytest.mark.parametrize("script", sorted(LAYOUT_SCRIPTS))
@pytest.mark.parametrize("kind, says", [("missing", "not a readable sizing"), ("garbled", "not a readable sizing"),
                                        ("range", "PCell's range")])
def test_layout_script_refuses_a_bad_sizing_and_writes_nothing(script_runs, script, kind, says):
    run = script_runs[f"{script}:{kind}"]
    assert run["status"] == 1, run
    assert says in run["stderr"], run["stderr"]
    assert run["written"] == []


def test_unit_refuses_a_pitch_5_nm_below_the_least_and_takes_the_least(script_runs):
    for name in ("narrow", "low"):
        run = script_runs[f"pitch:{name}"]
        assert run["status"] == 1 and "below the least the rules allow" in run["stderr"], run
        assert run["written"] == []
    least = script_runs["pitch:least"]
    assert least["status"] == 0, least["stderr"]
    assert len(least["written"]) == 2


@pytest.fixture(scope="module")
def site_checks(drawn, tmp_path_factory):
    """Tie distances and loose dummy pieces of the drawn cells and of the planted copies, in one session."""
    out = drawn[0]
    case = HERE / "cases" / "sizing_layout.json"
    without_tie = copy_with_patch(tmp_path_factory.mktemp("no_tie"), "strip_without_tie.patch")
    planted = tmp_path_factory.mktemp("no_tie_cells")
    run_klayout(without_tie / "layout_vm.py", sizing=case, out=planted, segment=0, selects="11,01,00,10",
                segments="1,2,3,4")
    floating = copy_with_patch(tmp_path_factory.mktemp("floating"), "dummy_floating_gates.patch")
    floating_gds = floating / "vm_dummy.gds"
    run_klayout(floating / "layout_dummy.py", sizing=case, out=floating_gds, report=floating / "vm_dummy.json")
    gds = [out / "vm_unit.gds", out / "vm_dummy.gds", planted / "vm_unit.gds", planted / "vm_dummy.gds"]
    result = run_klayout(HERE / "klayout_site_checks.py", latchup=",".join(str(path) for path in gds),
                         dummies=f"{out / 'vm_dummy.gds'},{floating_gds}")
    data = json.loads(result.stdout.strip().splitlines()[-1])
    return {"drawn": {cell: data["latchup"][str(out / f"{cell}.gds")] for cell in ("vm_unit", "vm_dummy")},
            "without_tie": {cell: data["latchup"][str(planted / f"{cell}.gds")] for cell in ("vm_unit", "vm_dummy")},
            "dummy": data["dummies"][str(out / "vm_dummy.gds")],
            "floating": data["dummies"][str(floating_gds)]}


@pytest.mark.parametrize("cell", ["vm_unit", "vm_dummy"])
def test_every_nmos_lies_within_20_um_of_a_tie(site_checks, cell):
    measured = site_checks["drawn"][cell]
    assert measured["nmos"] > 0 and measured["ties"] > 0
    assert measured["farthest_um"] < LATCHUP_UM, measured


@pytest.mark.parametrize("cell", ["vm_unit", "vm_dummy"])
def test_a_strip_without_its_tie_leaves_nmos_beyond_20_um(site_checks, cell):
    measured = site_checks["without_tie"][cell]
    assert measured["farthest_um"] is None or measured["farthest_um"] > LATCHUP_UM, measured


def test_every_piece_of_the_dummy_is_on_vss(site_checks):
    assert site_checks["dummy"]["vss_labels"] == 1
    assert site_checks["dummy"]["pieces"] > 0
    assert site_checks["dummy"]["loose"] == []


def test_a_dummy_with_floating_gates_shows_them(site_checks):
    loose = site_checks["floating"]["loose"]
    assert len(loose) == 4 and all(piece["piece"] == "poly" for piece in loose), loose


def labels_of(gds):
    result = run_klayout(HERE / "klayout_ports.py", gds=gds)
    data = json.loads(result.stdout.strip().splitlines()[-1])
    return {label["text"]: label for label in data["labels"] if label["layer"] in TEXT_LAYERS.values()}


def test_unit_ports_sit_where_layout_json_puts_them_for_two_segments(drawn, script_runs):
    out, record = drawn
    unit = record["cells"]["vm_unit"]
    tracks = {(track["segment"], track["select"]): track for track in unit["tracks"]}
    for segment, gds in ((0, out / "vm_unit.gds"), (3, Path(script_runs["pitch:least"]["written"][0]))):
        labels = labels_of(gds)
        expected = {name: port for name, port in unit["ports"].items() if not name.startswith("sel_")}
        expected.update({f"sel_{select}": tracks[segment, select] for select in range(4)})
        assert set(labels) == set(expected)
        for name, port in expected.items():
            x1, y1, x2, y2 = port["box"]
            label = labels[name]
            assert label["layer"] == TEXT_LAYERS[port["layer"]], name
            assert label["x"] == pytest.approx((x1 + x2) / 2, abs=0.003), name
            assert label["y"] == pytest.approx((y1 + y2) / 2, abs=0.003), name


def test_layout_json_gives_site_and_prediction(drawn):
    record = drawn[1]
    site = record["site"]
    assert site["width_um"] == site["least_width_um"] and site["height_um"] == site["least_height_um"]
    assert len(record["cells"]["vm_unit"]["tracks"]) == 20
    assert len(record["cells"]["vm_unit"]["vg_taps"]) == 4
    prediction = record["prediction"]
    assert prediction["figure"] == "vm.area_um2" and prediction["limit_um2"] == 80000
    assert prediction["sites"] == 60


# the prediction's arithmetic, apart from KLayout

LAYOUT_RECORD = {"site": {"width_um": 15.0, "height_um": 20.0},
                 "cells": {"vm_decoder": {"width_um": 12.0, "height_um": 7.0}}}


def sizing_record():
    return json.loads((HERE / "cases" / "sizing_layout.json").read_text())


def test_prediction_adds_up_its_terms():
    p = floorplan.predict(LAYOUT_RECORD, sizing_record())
    ring_width = 10 * 15.0 + floorplan.SPINE_UM + 2 * floorplan.GUARD_RING_UM
    ring_height = 6 * 20.0 + 2 * floorplan.GUARD_RING_UM
    assert p["ring_um"] == pytest.approx([ring_width, ring_height])
    assert p["decoder_column_um"] == pytest.approx(12.0 + 20 * floorplan.SELECT_PITCH_UM)
    width = p["decoder_column_um"] + ring_width + floorplan.TRUNKS_UM
    height = p["driver_row_um"] + ring_height + floorplan.RF_BUSES_UM
    assert p["area_um2"] == pytest.approx(width * height)
    assert p["driver_row_um"] * ring_width == pytest.approx(4 * p["driver_um2"])


def test_prediction_refuses_decoders_just_taller_than_the_array():
    ring_height = 6 * 20.0 + 2 * floorplan.GUARD_RING_UM
    record = copy.deepcopy(LAYOUT_RECORD)
    record["cells"]["vm_decoder"]["height_um"] = ring_height / 5
    floorplan.predict(record, sizing_record())
    record["cells"]["vm_decoder"]["height_um"] = ring_height / 5 + 0.01
    with pytest.raises(HerdsError, match="do not fit"):
        floorplan.predict(record, sizing_record())


@pytest.mark.parametrize("spoil", [lambda r: r["site"].pop("width_um"), lambda r: r["site"].update(height_um="x"),
                                   lambda r: r["cells"]["vm_decoder"].update(width_um=0)])
def test_prediction_refuses_a_missing_or_garbled_record(spoil):
    record = copy.deepcopy(LAYOUT_RECORD)
    spoil(record)
    with pytest.raises(HerdsError):
        floorplan.predict(record, sizing_record())


def test_area_limit_is_read_from_the_limits(tmp_path):
    assert floorplan.area_limit(HERE.parent / "signoff" / "vm.limits.toml") == ("vm.area_um2", 80000.0)
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "iip3"\nmin = 10\n')
    with pytest.raises(HerdsError, match="no area row"):
        floorplan.area_limit(path)
