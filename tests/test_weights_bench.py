import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from herds import constellation, spice
from herds.errors import HerdsError
from herds.netlist import paths
from herds.vm import weights
from vm_decks import CORNERS, as_signoff_runs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWING = weights.DIFFERENTIAL_V


def forward_currents(chosen, conductance):
    """Currents of each setting from a conductance a segment and select, worked out apart from the decoding:
    a segment at select s carries rf_p into vg_(k+s) and rf_n into vg_(k+s+2) in phase k."""
    rows = []
    for setting in chosen:
        p_level, n_level = weights.DRIVES[setting.drive]
        row = np.zeros(4)
        for segment, select in enumerate(setting.selects):
            row[(setting.phase + select) % 4] += conductance[segment][select] * p_level * SWING
            row[(setting.phase + select + 2) % 4] += conductance[segment][select] * n_level * SWING
        rows.append(row)
    return np.array(rows)


def write_run(folder, segments, rows, drop=None, garble=None):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" v-sweep i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)"]
    for step, row in enumerate(rows):
        if step == drop:
            continue
        values = [f"{step:g}"] + [f"{value:.12e}" for value in row]
        if step == garble:
            values[2] = "1.0e-5x"
        lines.append(" ".join(values))
    (folder / "currents.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"segments = {segments}\n")
    return folder


def figures_of(lines):
    return spice.parse_figures("\n".join(lines))


def ideal_conductance(segments, quadrant=(1.0, 1.0, 1.0, 1.0)):
    return [[2 ** segment * 1e-3 * quadrant[select] for select in range(4)] for segment in range(segments)]


# the post script on currents written here

def test_ideal_weights_give_equation_2(tmp_path):
    rows = forward_currents(weights.settings(5), ideal_conductance(5))
    figures = figures_of(weights.weights_figures(write_run(tmp_path, 5, rows)))
    assert figures["sic_db"] == pytest.approx(27.09, abs=0.01)
    assert figures["gain_spread_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["superposition_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_weight_of_a_segment_against_the_window_coefficients(tmp_path):
    # a conductance G in every phase gives G j^r times the sum of the conjugated windows, 4 (1 - j)/(2 pi)
    rows = forward_currents(weights.settings(2), ideal_conductance(2))
    segments, currents = weights.read_currents(write_run(tmp_path, 2, rows), weights.settings)
    found = weights.segment_weights(segments, currents)
    for segment in range(2):
        for select in range(4):
            expected = 2 ** segment * 1e-3 * 1j ** select * 4 * (1 - 1j) / (2 * math.pi)
            assert found[segment, select] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("high, low", [(1, 3), (3, 1)])
def test_unequal_quadrant_sums_in_either_order(tmp_path, high, low):
    quadrant = [1.0] * 4
    quadrant[high], quadrant[low] = 1.02, 0.99
    rows = forward_currents(weights.settings(5), ideal_conductance(5, quadrant))
    figures = figures_of(weights.weights_figures(write_run(tmp_path, 5, rows)))
    assert figures["gain_spread_db"] == pytest.approx(20 * math.log10(1.02 / 0.99), abs=1e-6)


def test_spread_settings_give_the_same_weights(tmp_path):
    conductance = ideal_conductance(5)
    conductance[3][2] *= 1.01
    conductance[4][0] *= 0.995
    direct = forward_currents(weights.settings(5), conductance)
    spread = forward_currents(weights.spread_settings(5), conductance)
    first = weights.segment_weights(*weights.read_currents(write_run(tmp_path / "a", 5, direct), weights.settings))
    second = weights.spread_weights(*weights.read_currents(write_run(tmp_path / "b", 5, spread),
                                                           weights.spread_settings))
    np.testing.assert_allclose(second, first, rtol=1e-9)
    assert figures_of(weights.mismatch_figures(tmp_path / "b"))["weight_error_lsb"] == pytest.approx(
        constellation.weight_error_lsb(first), rel=1e-5)


@pytest.mark.parametrize("segments", [2, 5, 6])
def test_spread_states_identify_every_weight(segments):
    states = weights.spread_states(segments)
    assert all(len(set(state)) == min(segments, 4) for state in states)
    assert weights.full_rank(states, segments)


def sweeps_of(text):
    return [(int(first), int(last)) for first, last in re.findall(r"^dc vstep (\d+) (\d+) 1$", text, re.MULTILINE)]


@pytest.mark.parametrize("deck, plan", [(weights.weights_deck, weights.settings),
                                        (weights.mismatch_deck, weights.spread_settings)])
def test_each_sweep_holds_one_lo_phase_and_the_sweeps_cover_every_setting_once(deck, plan):
    chosen = plan(5)
    sweeps = sweeps_of(deck(5, 0.15))
    steps = [step for first, last in sweeps for step in range(first, last + 1)]
    assert steps == list(range(len(chosen)))
    for first, last in sweeps:
        assert len({setting.phase for setting in chosen[first:last + 1]}) == 1
    # a new sweep only where the phase changes: 8 runs of the weights plan, 4 of the mismatch plan
    assert len(sweeps) == {weights.weights_deck: 8, weights.mismatch_deck: 4}[deck]


def test_the_code_settings_change_the_lo_phase_three_times():
    codes = weights.settings(5)[len(weights.identifying(5)):]
    phases = [setting.phase for setting in codes]
    assert sum(a != b for a, b in zip(phases, phases[1:])) == 3
    assert len(codes) == len(set(codes)) == 4 * len(weights.superposition_codes(5))
    assert set(codes) == {weights.Setting(phase, weights.selects_of(*code, 5))
                          for code in weights.superposition_codes(5) for phase in range(4)}


@pytest.mark.parametrize("damage", [dict(drop=40), dict(garble=17)])
def test_a_missing_or_unparsable_current_line_fails(tmp_path, damage):
    rows = forward_currents(weights.settings(5), ideal_conductance(5))
    with pytest.raises(HerdsError):
        weights.weights_figures(write_run(tmp_path, 5, rows, **damage))


def test_a_missing_log_or_file_fails(tmp_path):
    rows = forward_currents(weights.settings(5), ideal_conductance(5))
    folder = write_run(tmp_path, 5, rows)
    (folder / "run.log").write_text("nothing printed\n")
    with pytest.raises(HerdsError, match="segment count"):
        weights.weights_figures(folder)
    (folder / "currents.txt").unlink()
    (folder / "run.log").write_text("segments = 5\n")
    with pytest.raises(HerdsError, match="no table"):
        weights.weights_figures(folder)


def test_noise_at_the_paper_values_follows_table_i(tmp_path):
    # Rm2 + Rsw2 = 48 Ohm gives 6.38 and 9.84 dB in the receiver study, 3.46 dB apart
    (tmp_path / "run.log").write_text("side_ohm = 48\nother_side_ohm = 47.5\n")
    figures = figures_of(weights.noise_figures(tmp_path))
    assert figures["vm_series_ohm"] == 48
    assert figures["added_nf_db"] == pytest.approx(3.46, abs=0.01)


@pytest.mark.parametrize("text", ["side_ohm = 48\n", "side_ohm = 48\nother_side_ohm = -3\n"])
def test_noise_without_both_sides_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(HerdsError, match="both sides"):
        weights.noise_figures(tmp_path)


# the decks on the schematic

def run_weights(netlist, folder, segments, vcm):
    text = as_signoff_runs(weights.weights_deck(segments, vcm), netlist, CORNERS["tt"])
    spice.run(text, folder, expect=["segments"])
    return weights.segment_weights(*weights.read_currents(folder, weights.settings))


def test_three_slice_weights_against_the_sizes(three_slice_vm, tmp_path):
    record, netlist = three_slice_vm
    found = run_weights(netlist, tmp_path / "run", 2, record["design"]["vcm_v"])
    conductance = 1 / record["predictions"]["slice_ohm_tt"]["value"]
    for segment in range(2):
        for select in range(4):
            expected = 2 ** segment * conductance * 1j ** select * 4 * (1 - 1j) / (2 * math.pi)
            assert abs(found[segment, select] - expected) < 0.02 * abs(expected)


def test_mismatch_deck_without_mismatch_agrees_with_the_weights_deck(three_slice_vm, tmp_path):
    record, netlist = three_slice_vm
    vcm = record["design"]["vcm_v"]
    direct = run_weights(netlist, tmp_path / "weights", 2, vcm)
    text = as_signoff_runs(weights.mismatch_deck(2, vcm), netlist, CORNERS["tt"])
    spice.run(text, tmp_path / "mismatch", expect=["segments"])
    spread = weights.spread_weights(*weights.read_currents(tmp_path / "mismatch", weights.spread_settings))
    unit = abs(direct[:, 0].sum()) / 3
    assert np.max(np.abs(spread - direct)) < 1e-3 * unit


def test_half_a_slice_moved_between_segments_reads_half_an_lsb(three_slice_vm, tmp_path):
    """D7: a copy of the plain generator with half a slice moved from the largest segment to the next.

    It runs on the 3-slice VM, half a slice from the 2-slice to the 1-slice segment, because the weights
    bench that signoff runs on the 31-slice VM costs ten times as much, and the identification does not
    depend on the slice count."""
    record, netlist = three_slice_vm
    copy_root = tmp_path / "copy"
    shutil.copytree(ROOT / "herds", copy_root / "herds", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(CASES / "d7_half_slice.patch")], cwd=copy_root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # the Hdl21 venv is pointed away, so the patched plain generator writes the netlist
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(record))
    moved = tmp_path / "moved.spice"
    command = [sys.executable, "-c", "import sys; from herds.cli import main; sys.exit(main())", "netlist", "vm",
               "--sizing", str(sizing), "--out", str(moved)]
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(copy_root), paths.VENV_VARIABLE: str(tmp_path / "absent")}
    result = subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "vm_unit m=500m" in moved.read_text()

    segments, vcm = record["design"]["segments"], record["design"]["vcm_v"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        clean, shifted = pool.map(lambda job: run_weights(*job, segments, vcm),
                                  [(netlist, tmp_path / "clean"), (moved, tmp_path / "moved")])
    assert constellation.weight_error_lsb(clean) < 0.01
    assert constellation.weight_error_lsb(shifted) == pytest.approx(0.5, abs=0.02)

    # the four full-code sums, which are all that the totals of the full codes see, stay put
    np.testing.assert_allclose(shifted.sum(axis=0), clean.sum(axis=0), rtol=1e-4)


