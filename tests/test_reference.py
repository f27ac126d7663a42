import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from herds.constellation import ideal_weights
from herds.errors import HerdsError
from herds.vm import reference, twotone

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "doc" / "reference" / "weights_transient.json"


def runs_from(static, gain=0.95 * np.exp(2.1j), shifts=None):
    """Transient totals that are the static ones times a common gain, with some settings moved in LSB."""
    chosen = reference.reference_settings(static.shape[0])
    unit = abs(static[:, 0].sum()) / (2 ** static.shape[0] - 1)
    runs = []
    for number, selects in enumerate(chosen):
        value = gain * reference.static_total(static, selects)
        moved = value + (shifts or {}).get(number, 0) * unit * gain
        runs.append((value, moved))
    return runs


def test_a_common_gain_is_divided_out():
    static = ideal_weights(5, 1e-3)
    result = reference.compare(static, runs_from(static), 5)
    assert result["worst_difference_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["worst_cycles_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert abs(complex(*result["gain"])) == pytest.approx(0.95, rel=1e-9)


@pytest.mark.parametrize("order", [(3, 17), (17, 3)])
def test_the_worst_setting_is_found_in_either_order(order):
    static = ideal_weights(5, 1e-3)
    shifts = {order[0]: 0.005, order[1]: 0.021}
    result = reference.compare(static, runs_from(static, shifts=shifts), 5)
    # the gain fit takes a share of the moves, so the worst stays within 0.001 LSB of its own move
    assert result["worst_difference_lsb"] == pytest.approx(0.021, abs=0.001)
    assert result["worst_cycles_lsb"] == pytest.approx(0.021, abs=0.001)
    worst = max(result["rows"], key=lambda row: row["difference_lsb"])
    assert result["rows"].index(worst) == order[1]


# the gain fit takes about 5% of a move of setting 5, so these read 0.0195 and 0.0205 LSB
@pytest.mark.parametrize("shift, beyond", [(0.0205, False), (0.0215, True)])
def test_difference_just_either_side_of_the_limit(shift, beyond):
    static = ideal_weights(5, 1e-3)
    result = reference.compare(static, runs_from(static, shifts={5: shift}), 5)
    assert bool(result["worst_difference_lsb"] > reference.AGREED_LSB) is beyond


def test_missing_or_broken_runs_are_refused():
    static = ideal_weights(5, 1e-3)
    runs = runs_from(static)
    with pytest.raises(HerdsError, match="runs for"):
        reference.compare(static, runs[:-1], 5)
    runs[4] = (complex(float("nan"), 0), runs[4][1])
    with pytest.raises(HerdsError, match="finite"):
        reference.compare(static, runs, 5)


def assert_made_from_this_layout(source):
    assert source["netlist"] == "build/extracted/vm.spice"
    assert source["schematic_sha256"] == reference.fingerprint(ROOT / "cells" / "vm.spice"), \
        "cells/vm.spice changed since make reference ran"
    assert source["layout_sha256"] == reference.fingerprint(ROOT / "build" / "vm" / "layout.json"), \
        "the layout changed since make reference ran"


IN_BAND_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the in-band run on the extracted VM gave no IIP3 "
                                                     "(herds:accuracy:iip3_in_band), so its report is the schematic's")


@pytest.mark.parametrize("name", ["weights_transient.json", pytest.param("iip3_in_band.json", marks=IN_BAND_MISS),
                                  "driver_extracted.json"])
def test_the_reference_runs_are_of_the_extracted_vm_as_built(name):
    result = json.loads((ROOT / "doc" / "reference" / name).read_text())
    assert_made_from_this_layout(result.get("run", result))


def test_pending_lists_exactly_the_driver_miss():
    result = json.loads((ROOT / "doc" / "reference" / "driver_extracted.json").read_text())
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:lo_driver_extracted")]
    if result["misses"]:
        assert len(listed) == 1 and f"{result['bench']['lo_current_ma']:.2f} mA" in listed[0]
    else:
        assert listed == []


def test_pending_lists_exactly_the_reference_misses():
    assert REPORT.is_file(), f"{REPORT} is missing; make reference writes it"
    result = json.loads(REPORT.read_text())
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:weights_static")]
    if result["worst_difference_lsb"] > reference.AGREED_LSB or result["worst_cycles_lsb"] > reference.CONVERGED_LSB:
        assert len(listed) == 1 and f"{result['worst_difference_lsb']:.3f} LSB" in listed[0]
    else:
        assert listed == []


def test_pending_lists_exactly_the_in_band_miss():
    report = ROOT / "doc" / "reference" / "iip3_in_band.json"
    assert report.is_file(), f"{report} is missing; make reference writes it"
    result = json.loads(report.read_text())
    assert result["in_band"]["tones_hz"][-1] <= 16.25e6
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in lines if line.startswith("herds:accuracy:iip3_in_band")]
    if result["netlist"] != "build/extracted/vm.spice":
        # the run on the extracted VM gave no figure, so the committed report is the schematic's
        assert len(listed) == 1 and "gave no IIP3" in listed[0]
    elif abs(result["difference_db"]) > reference.IN_BAND_AGREED_DB:
        assert len(listed) == 1 and f"{result['in_band']['iip3_dbm']:.2f} dBm" in listed[0]
    else:
        assert listed == []


def test_six_db_less_input_moved_the_products_by_18_db():
    # the whole VM's bench at a second level, run by make reference because it repeats signoff's bench twice
    result = json.loads((ROOT / "doc" / "reference" / "iip3_in_band.json").read_text())
    assert result["netlist_sha256"] == reference.fingerprint(ROOT / "cells" / "vm.spice"), \
        "cells/vm.spice changed since make reference ran"
    assert result["tone_dbm"] == twotone.TONE_DBM
    lower = result["lower"]
    assert lower["tone_dbm"] == twotone.TONE_DBM - reference.LOWER_DB
    assert lower["wanted_db"] == pytest.approx([6.0, 6.0], abs=0.2)
    assert lower["products_db"] == pytest.approx([18.0, 18.0], abs=1.0)


def runs_of(weights, gain=0.9 * np.exp(1.3j)):
    return [(gain * reference.static_total(weights, selects),) * 2
            for selects in reference.reference_settings(weights.shape[0])]


@pytest.mark.parametrize("error_lsb, fails", [(0.03, True), (0.01, False)])
@pytest.mark.parametrize("transient_moved", [False, True])
def test_two_weight_sets_one_segment_apart(error_lsb, fails, transient_moved):
    # the 8-slice segment off by error_lsb in select 1, in the transient set or in the static one
    clean = ideal_weights(5, 1e-3)
    unit = abs(clean[:, 0].sum()) / 31
    moved = clean.copy()
    moved[3, 1] += error_lsb * unit * moved[3, 1] / abs(moved[3, 1])
    static, transient = (clean, moved) if transient_moved else (moved, clean)
    result = reference.compare(static, runs_of(transient), 5)
    assert bool(result["worst_difference_lsb"] > reference.AGREED_LSB) is fails


TWOTONE = {"lo_current_ma": 8.0, "lo_duty_pct": 23.0}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, missed", [(0.249, False), (0.251, True)])
def test_driver_current_either_side_of_25_percent(sign, share, missed):
    bench = {"lo_current_ma": 8.0 * (1 + sign * share), "lo_duty_pct": 23.0}
    result = reference.driver_agreement(bench, TWOTONE)
    assert bool(result["misses"]) is missed
    assert result["current_error"] == pytest.approx(share)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("points, missed", [(1.49, False), (1.51, True)])
def test_driver_duty_either_side_of_one_and_a_half_points(sign, points, missed):
    bench = {"lo_current_ma": 8.0, "lo_duty_pct": 23.0 + sign * points}
    result = reference.driver_agreement(bench, TWOTONE)
    assert bool(result["misses"]) is missed


def test_the_current_is_judged_against_the_twotone_bench_not_the_driver_bench():
    # 10 mA against 8 mA is 25% of the twotone's figure but 20% of the bench's
    assert reference.driver_agreement({"lo_current_ma": 10.01, "lo_duty_pct": 23.0}, TWOTONE)["misses"]
    assert not reference.driver_agreement({"lo_current_ma": 8.0, "lo_duty_pct": 23.0},
                                          {"lo_current_ma": 10.01, "lo_duty_pct": 23.0})["misses"]


@pytest.mark.parametrize("broken", [{}, {"lo_current_ma": "n/a", "lo_duty_pct": 23.0},
                                    {"lo_current_ma": float("nan"), "lo_duty_pct": 23.0},
                                    {"lo_current_ma": 0.0, "lo_duty_pct": 23.0}])
def test_driver_comparison_refuses_missing_or_garbled_figures(broken):
    with pytest.raises(HerdsError):
        reference.driver_agreement(broken, TWOTONE)
    with pytest.raises(HerdsError):
        reference.driver_agreement(TWOTONE, broken)


SMALL = ROOT / "tests" / "cases" / "extracted_small.spice"


def test_the_dc_copy_leaves_out_every_capacitor_and_nothing_else(tmp_path):
    copy = tmp_path / "dc.spice"
    assert reference.without_capacitors(SMALL, copy) == 6
    kept = copy.read_text().splitlines()
    original = SMALL.read_text().splitlines()
    assert [line for line in original if not line.startswith("C")] == kept
    assert any(line.startswith("Rw0") for line in kept) and any(line.startswith("X1") for line in kept)


def test_the_dc_copy_refuses_a_netlist_without_capacitors_or_with_a_continued_one(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in SMALL.read_text().splitlines() if not line.startswith("C")) + "\n")
    with pytest.raises(HerdsError, match="no capacitor"):
        reference.without_capacitors(bare, tmp_path / "out.spice")
    continued = tmp_path / "continued.spice"
    continued.write_text(SMALL.read_text().replace("Cw0 ph_0 vss 0.5f", "Cw0 ph_0\n+ vss 0.5f"))
    with pytest.raises(HerdsError, match="second line"):
        reference.without_capacitors(continued, tmp_path / "out.spice")
    with pytest.raises(OSError):
        reference.without_capacitors(tmp_path / "absent.spice", tmp_path / "out.spice")


def test_the_rc_reference_refuses_a_netlist_without_wire_resistance(tmp_path, in_root):
    netlist = tmp_path / "vm.spice"
    netlist.write_text("\n".join(line for line in SMALL.read_text().splitlines() if not line.startswith("Rw"))
                       + "\nRfloat0 m_p 0 1e15\n")
    args = SimpleNamespace(out=str(tmp_path / "out"), sizing=str(ROOT / "build" / "vm" / "sizing.json"),
                           netlist=str(netlist))
    with pytest.raises(HerdsError, match="no wire resistance"):
        reference.rc_weights_command(args)
    assert not (tmp_path / "out" / "weights_rc.json").exists()


def test_the_rc_reference_is_of_the_layout_as_built_and_holds_the_sic_row():
    result = json.loads((ROOT / "doc" / "reference" / "weights_rc.json").read_text())
    assert result["netlist"] == "build/extracted/rc/vm.spice"
    assert result["layout_sha256"] == reference.fingerprint(ROOT / "build" / "vm" / "layout.json"), \
        "the layout changed since make reference ran"
    assert result["wire_resistors"] > 0 and result["capacitors_left_out"] > 0
    # the capacitance-only extraction reads 27.09 dB; the buses' resistance may take some of it, not the row
    assert 25.0 <= result["sic_db"] < 27.1
