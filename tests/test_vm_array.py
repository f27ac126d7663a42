import copy
import json

import pytest

from conftest import CASES, copy_with_patch, run_klayout
from herds.errors import HerdsError
from herds.kit import klayout_path
from herds.vm import buses, layout_check

KIT = "ihp-sg13g2"
SETTINGS = {"segment": 0, "selects": "11,01,00,10", "segments": "1,2,3,4"}


# the drawn array and three planted copies

def test_layout_check_passes_the_drawn_array(drawn):
    judged = drawn[1]["check"]
    assert judged["failures"] == []
    assert (judged["sites"], judged["units"]) == (60, 31)
    for name in ("1", "2", "3", "4", "0 with the inner dummy"):
        offset = judged["centroids"][name]
        assert abs(offset["dx_um"]) <= layout_check.TOLERANCE_UM and abs(offset["dy_um"]) <= layout_check.TOLERANCE_UM
    alone = judged["centroids"]["0 alone"]
    assert abs(alone["dx_um"]) > 1 and abs(alone["dy_um"]) > 1
    assert judged["missing_neighbours"] == [] and judged["closed_rings"] == 1


def test_layout_json_gives_every_units_site_and_each_bus_resistance(drawn):
    record = drawn[1]
    units = [site for site in record["cells"]["vm"]["array"]["sites"] if site["kind"] == "unit"]
    assert sorted(sum(1 for site in units if site["segment"] == segment) for segment in range(5)) == [1, 2, 4, 8, 16]
    assert set(record["vg_bus_ohm"]) == set(buses.GROUNDS)
    assert all(entry["ohm"] > entry["least_ohm"] > 0 for entry in record["vg_bus_ohm"].values())


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Each planted copy of the layout scripts drawn, read and judged: the patch to the check's outcome."""
    outcomes = {}
    for patch in ("array_swapped_sites.patch", "array_missing_dummy.patch", "array_cut_ring.patch"):
        folder = tmp_path_factory.mktemp(patch.split(".")[0])
        scripts = copy_with_patch(folder, patch)
        out = folder / "out"
        run_klayout(scripts / "layout_vm.py", sizing=CASES / "sizing_layout.json", out=out, **SETTINGS)
        facts = layout_check.read_facts(out / "vm.gds", klayout_path(KIT))
        record = {"cells": json.loads((out / "cells.json").read_text())}
        outcomes[patch] = layout_check.check(facts, record, 5)
    return outcomes


@pytest.mark.parametrize("patch, says, spared", [
    ("array_swapped_sites.patch", "segment 4 has its centroid", ("neighbour", "ring")),
    ("array_missing_dummy.patch", "row 1, column 3 has no neighbour on its bottom", ("centroid", "ring")),
    ("array_cut_ring.patch", "0 closed ptap rings", ("centroid", "neighbour")),
])
def test_each_planted_bug_fails_its_property_alone(planted, patch, says, spared):
    failures = planted[patch]["failures"]
    assert any(says in failure for failure in failures), failures
    assert not any(word in failure for failure in failures for word in spared), failures


def test_swapped_sites_move_both_segments(planted):
    failures = planted["array_swapped_sites.patch"]["failures"]
    assert sum("segment 3 has its centroid" in failure or "segment 4 has its centroid" in failure
               for failure in failures) == 2


# the arithmetic on hand-made plans: 2 rows of 4 units in a ring of dummies, pairs (r, c) and (3 - r, 5 - c)

WIDTH, HEIGHT = 10.0, 20.0
PLAN = {(1, 1): 2, (2, 4): 2, (1, 4): 2, (2, 1): 2, (1, 2): 1, (2, 3): 1, (1, 3): 0, (2, 2): "inner"}


def hand_made(plan=PLAN, spine=0.0, shift=None):
    sites = []
    for row in range(4):
        for column in range(6):
            value = plan.get((row, column))
            kind = "inner dummy" if value == "inner" else "dummy" if value is None else "unit"
            x = column * WIDTH + (spine if column >= 3 else 0.0)
            y = row * HEIGHT
            if shift and value == shift[0]:
                x, y = x + shift[1], y + shift[2]
            sites.append({"row": row, "column": column, "kind": kind, "segment": value if kind == "unit" else None,
                          "box": [x, y, x + WIDTH, y + HEIGHT]})
    return sites


def test_hand_made_plan_has_every_centroid_on_the_centre():
    offsets = layout_check.centroids(hand_made())
    assert layout_check.centroid_failures(offsets, 3) == []
    assert offsets["0 alone"]["dx_um"] == pytest.approx(WIDTH / 2)


@pytest.mark.parametrize("dx, dy", [(-WIDTH, 0), (WIDTH, 0), (0, -HEIGHT), (0, HEIGHT)])
def test_a_segment_one_site_off_centre_fails(dx, dy):
    offsets = layout_check.centroids(hand_made(shift=(2, dx, dy)))
    failures = layout_check.centroid_failures(offsets, 3)
    assert len(failures) == 1 and "segment 2" in failures[0]


@pytest.mark.parametrize("step, fails", [(0.003, False), (0.004, True), (-0.003, False), (-0.004, True)])
def test_centroid_tolerance_is_three_database_units(step, fails):
    for dx, dy in ((step, 0.0), (0.0, step)):
        offsets = layout_check.centroids(hand_made(shift=(1, dx, dy)))
        assert bool(layout_check.centroid_failures(offsets, 3)) == fails


def test_the_1_slice_segment_passes_only_with_its_dummy():
    without = dict(PLAN)
    del without[2, 2]
    failures = layout_check.centroid_failures(layout_check.centroids(hand_made(without)), 3)
    assert failures and "segment 0 with the inner dummy" in failures[0]
    moved = dict(without)
    moved[2, 1], moved[2, 2] = "inner", 2
    failures = layout_check.centroid_failures(layout_check.centroids(hand_made(moved)), 3)
    assert any("segment 0 with the inner dummy" in failure for failure in failures)


def test_neighbours_across_the_spine_gap_and_just_past_it():
    assert layout_check.missing_neighbours(hand_made(spine=6.0), 6.0) == []
    missing = layout_check.missing_neighbours(hand_made(spine=6.004), 6.0)
    assert {(entry["column"], entry["side"]) for entry in missing} == {(2, "right"), (3, "left")}


def test_a_unit_without_its_ring_dummy_misses_that_neighbour():
    sites = [site for site in hand_made() if (site["row"], site["column"]) != (0, 1)]
    assert layout_check.missing_neighbours(sites, 0.0) == [{"row": 1, "column": 1, "side": "bottom"}]


def ring(outer, inner):
    x1, y1, x2, y2 = outer
    a1, b1, a2, b2 = inner
    return {"hull": [[x1, y1], [x2, y1], [x2, y2], [x1, y2]], "holes": [[[a1, b1], [a2, b1], [a2, b2], [a1, b2]]]}


def test_one_closed_ring_round_all_sites():
    sites = hand_made()
    whole = ring((-3, -3, 63, 83), (-2, -2, 62, 82))
    assert layout_check.closed_rings({"ties": [whole]}, sites) == 1
    assert layout_check.closed_rings({"ties": [whole, ring((-6, -6, 66, 86), (-5, -5, 65, 85))]}, sites) == 2
    cut = {"hull": [[-3, -3], [63, -3], [63, 83], [-3, 83], [-3, 50], [-2, 50], [-2, 82], [62, 82], [62, -2],
                    [-2, -2], [-2, 49], [-3, 49]], "holes": []}
    assert layout_check.closed_rings({"ties": [cut]}, sites) == 0
    short = ring((-3, -3, 63, 83), (-2, -2, 62, 70))
    assert layout_check.closed_rings({"ties": [short]}, sites) == 0


def test_check_refuses_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(HerdsError, match="does not exist"):
        layout_check.read_facts(tmp_path / "none.gds", klayout_path(KIT))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(HerdsError, match="could not read"):
        layout_check.read_facts(garbled, klayout_path(KIT))
    with pytest.raises(HerdsError, match="no array of sites"):
        layout_check.check({"instances": [], "ties": []}, {"cells": {}}, 5)


def test_check_refuses_a_gds_and_layout_json_that_disagree(drawn):
    facts = layout_check.read_facts(drawn[0] / "vm.gds", klayout_path(KIT))
    record = drawn[1]
    lacking = copy.deepcopy(record)
    lacking["cells"]["vm"]["array"]["sites"].pop()
    with pytest.raises(HerdsError, match="layout.json lacks"):
        layout_check.check(facts, lacking, 5)
    moved = copy.deepcopy(record)
    moved["cells"]["vm"]["array"]["sites"][0]["x_um"] += 1.0
    with pytest.raises(HerdsError, match="the GDS has nothing"):
        layout_check.check(facts, moved, 5)


# bus resistance on a hand-made bus

VALUES = {"TopMetal1": 0.02, "TopMetal2": 0.01, "TopVia1": 4.0, "TopVia2": 2.0}


def hand_bus(order=1):
    elements = [
        {"from": "tap_a", "to": "a", "kind": "via", "via": "TopVia1", "cuts": 8},
        {"from": "a", "to": "pin", "kind": "wire", "length_um": 20.0, "widths_um": {"TopMetal2": 2.0}},
        {"from": "tap_b", "to": "b", "kind": "via", "via": "TopVia1", "cuts": 4},
        {"from": "b", "to": "a", "kind": "wire", "length_um": 10.0, "widths_um": {"TopMetal1": 2.0, "TopMetal2": 2.0}},
    ][::order]
    units = {"tap_a": {"row": 1, "column": 1}, "tap_b": {"row": 1, "column": 2}}
    return {"pin": "pin", "units": dict(list(units.items())[::order]), "elements": elements}


def test_bus_of_known_squares_and_vias():
    ohms = buses.tap_resistances(hand_bus(), VALUES)
    parallel = 1 / (1 / (5 * 0.02) + 1 / (5 * 0.01))
    assert ohms["tap_a"] == pytest.approx(4.0 / 8 + 10 * 0.01)
    assert ohms["tap_b"] == pytest.approx(4.0 / 4 + parallel + 10 * 0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_unit_is_found_in_either_order(order):
    record = {"nets": {net: hand_bus(order) for net in buses.GROUNDS}}
    result = buses.farthest(record, VALUES)
    assert all(entry["tap"] == "tap_b" and entry["least_ohm"] == pytest.approx(0.6) for entry in result.values())


def test_bus_refuses_a_missing_bus_an_open_tap_and_a_garbled_element():
    nets = {net: hand_bus() for net in buses.GROUNDS}
    del nets["vg_qn"]
    with pytest.raises(HerdsError, match="lacks the bus of vg_qn"):
        buses.farthest({"nets": nets}, VALUES)
    open_tap = hand_bus()
    open_tap["elements"] = [element for element in open_tap["elements"] if element["from"] != "b"]
    with pytest.raises(HerdsError, match="tap_b"):
        buses.tap_resistances(open_tap, VALUES)
    for spoil in ({"cuts": 0}, {"widths_um": {"TopMetal3": 2.0}}, {"length_um": "x"}):
        garbled = hand_bus()
        target = garbled["elements"][0 if "cuts" in spoil else 1]
        target.update(spoil)
        with pytest.raises(HerdsError):
            buses.tap_resistances(garbled, VALUES)


def test_worst_case_values_come_from_the_kit():
    values = buses.worst_case(KIT)
    assert values["TopMetal1"] == pytest.approx(0.021) and values["TopMetal2"] == pytest.approx(0.015)
    assert values["TopVia1"] == pytest.approx(4.0) and values["TopVia2"] == pytest.approx(2.2)
    with pytest.raises(HerdsError):
        buses.worst_case("nokit")
