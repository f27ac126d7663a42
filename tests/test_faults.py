import json
import math
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from herds import spice
from herds.netlist import paths
from herds.vm import weights
from vm_decks import CORNERS, as_signoff_runs

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
NAMES = ("switch_w_quarter", "open_slice_resistor_lvs", "open_slice_resistor_sic", "crossed_iq_select_sic",
         "crossed_iq_select_spread", "slice_pitch_below_minimum")
SWING = weights.DIFFERENTIAL_V
# (code_i bit, code_q bit) to select, as the architecture's table gives it
SELECT_OF = {(1, 1): 0, (0, 1): 1, (0, 0): 2, (1, 0): 3}


def clean_tree(folder):
    """The committed tree of HEAD, without the work tree's changes."""
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", "HEAD"], capture_output=True, check=True)
    folder.mkdir(parents=True)
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, check=True)
    return folder


def dry_run(patch, tree):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=tree,
                            capture_output=True, text=True)
    return result.returncode == 0, result.stdout + result.stderr


def says_test_bug(patch):
    lines = Path(patch).read_text().splitlines()
    return bool(lines) and "deliberate test bug" in lines[0]


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    return clean_tree(tmp_path_factory.mktemp("clean") / "tree")


# the patches

def test_every_fault_has_its_patch():
    assert sorted(path.stem for path in FAULTS.glob("*.patch")) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_patch_applies_to_a_clean_checkout(tree, name):
    patch = FAULTS / f"{name}.patch"
    assert says_test_bug(patch)
    applies, output = dry_run(patch, tree)
    assert applies, output


def test_a_garbled_patch_does_not_apply(tree, tmp_path):
    text = (FAULTS / "slice_pitch_below_minimum.patch").read_text()
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(text.replace('-    min_width = snap(slice_plan["width"] + geometry["width"])',
                                    '-    min_width = snap(slice_plan["width"] * geometry["width"])'))
    assert garbled.read_text() != text
    applies, _ = dry_run(garbled, tree)
    assert not applies


def test_a_patch_without_the_words_fails(tmp_path):
    text = (FAULTS / "slice_pitch_below_minimum.patch").read_text().splitlines()
    plain = tmp_path / "plain.patch"
    plain.write_text("\n".join(["the site pitch is cut", *text[1:]]) + "\n")
    assert not says_test_bug(plain)
    empty = tmp_path / "empty.patch"
    empty.write_text("")
    assert not says_test_bug(empty)


def test_every_fault_is_an_entry_or_pending():
    config = tomllib.loads((ROOT / "signoff" / "vm.toml").read_text())
    entries = {entry["name"]: entry for entry in config.get("fault", [])}
    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
    for name in NAMES:
        assert (name in entries) != (f"unbuilt:fault:{name}" in pending), name
        if name in entries:
            assert entries[name]["patch"] == f"tests/faults/{name}.patch"


# second sources on weights: the bench's post script on currents of a faulty VM worked out here

def faulty_currents(segments, crossed=None, open_p=None):
    """Currents into vg_ip, vg_qp, vg_in and vg_qn for every setting of the weights bench, segment b conducting
    2^b mS a side. The decoder of segment crossed takes code_q on its i input and code_i on its q input, and
    segment open_p conducts on its rf_n side only."""
    rows = []
    for setting in weights.settings(segments):
        code_i, code_q = setting.codes()
        p_level, n_level = weights.DRIVES[setting.drive]
        row = np.zeros(4)
        for segment in range(segments):
            bits = ((code_i >> segment) & 1, (code_q >> segment) & 1)
            select = SELECT_OF[bits[::-1] if segment == crossed else bits]
            conductance = 2 ** segment * 1e-3
            row[(setting.phase + select) % 4] += (0.0 if segment == open_p else conductance) * p_level * SWING
            row[(setting.phase + select + 2) % 4] += conductance * n_level * SWING
        rows.append(row)
    return np.array(rows)


def post_script_figures(folder, segments, rows):
    folder.mkdir(parents=True)
    lines = [" v-sweep i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)"]
    lines += [" ".join([f"{step:g}", *(f"{value:.12e}" for value in row)]) for step, row in enumerate(rows)]
    (folder / "currents.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"segments = {segments}\n")
    return spice.parse_figures("\n".join(weights.weights_figures(folder)))


def test_clean_currents_meet_both_rows(tmp_path):
    figures = post_script_figures(tmp_path / "run", 5, faulty_currents(5))
    assert figures["sic_db"] == pytest.approx(27.09, abs=0.01)
    assert figures["gain_spread_db"] == pytest.approx(0.0, abs=1e-9)


def test_crossed_selects_of_the_sixteen_slice_segment_fail_sic_and_spread(tmp_path):
    figures = post_script_figures(tmp_path / "run", 5, faulty_currents(5, crossed=4))
    assert figures["sic_db"] < 25
    assert figures["gain_spread_db"] > 0.3

    # full code in select 1 sums 15j from the other segments and -16j from the crossed one
    assert figures["gain_spread_db"] == pytest.approx(20 * math.log10(31), abs=1e-4)


def test_open_resistor_of_the_one_slice_segment_fails_sic_alone(tmp_path):
    figures = post_script_figures(tmp_path / "run", 5, faulty_currents(5, open_p=0))
    assert figures["sic_db"] < 25
    assert figures["sic_db"] == pytest.approx(23.37, abs=0.01)

    # every select loses the same half slice, so the spread row cannot see it
    assert figures["gain_spread_db"] == pytest.approx(0.0, abs=1e-9)


# the patched generators on the 3-slice VM, where the largest segment has two slices

def patched_netlist(record, patch, folder):
    """The VM netlist of a copy of herds with a fault's patch applied, from the Hdl21 path and the plain one,
    which must agree."""
    copy_root = folder / "copy"
    shutil.copytree(ROOT / "herds", copy_root / "herds", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULTS / patch)], cwd=copy_root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    sizing = folder / "sizing.json"
    sizing.write_text(json.dumps(record))
    texts = {}
    for path, venv in (("hdl21", paths.venv()), ("plain", folder / "absent")):
        out = folder / f"vm_{path}.spice"
        env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(copy_root), paths.VENV_VARIABLE: str(venv)}
        result = subprocess.run([sys.executable, "-m", "herds", "netlist", "vm", "--sizing", str(sizing), "--out",
                                 str(out)], cwd=folder, env=env, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert f"netlist path: {path}" in result.stdout
        texts[path] = out.read_text()
    assert texts["hdl21"] == texts["plain"]
    return folder / "vm_plain.spice"


def run_weights(netlist, folder, segments, vcm):
    text = as_signoff_runs(weights.weights_deck(segments, vcm), netlist, CORNERS["tt"])
    spice.run(text, folder, expect=["segments"])
    return weights.segment_weights(*weights.read_currents(folder, weights.settings))


def test_patched_generators_cross_and_open_what_the_currents_above_assume(three_slice_vm, tmp_path):
    record, netlist = three_slice_vm
    segments, vcm = record["design"]["segments"], record["design"]["vcm_v"]
    crossed = patched_netlist(record, "crossed_iq_select_sic.patch", tmp_path / "crossed")
    opened = patched_netlist(record, "open_slice_resistor_sic.patch", tmp_path / "open")
    assert "xdec1 code_q1 code_i1" in crossed.read_text()
    assert "xrp rf_open m_p vss rppd" in opened.read_text()

    jobs = [(netlist, tmp_path / "clean_run"), (crossed, tmp_path / "crossed_run"), (opened, tmp_path / "open_run")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        clean, exchanged, halved = pool.map(lambda job: run_weights(*job, segments, vcm), jobs)
    unit = abs(clean[:, 0].sum()) / 3

    # the crossed segment takes select 3 for the codes of select 1 and select 1 for those of select 3
    np.testing.assert_allclose(exchanged[1], clean[1][[0, 3, 2, 1]], atol=1e-3 * unit)
    np.testing.assert_allclose(exchanged[0], clean[0], atol=1e-3 * unit)

    # the open resistor leaves the 1-slice segment its rf_n side, half its weight in every select
    np.testing.assert_allclose(halved[0], clean[0] / 2, atol=0.01 * unit)
    np.testing.assert_allclose(halved[1], clean[1], atol=1e-3 * unit)


def test_every_fault_that_runs_only_at_a_release_is_listed_with_its_reason():
    config = tomllib.loads((ROOT / "signoff" / "vm.toml").read_text())
    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
    for entry in config.get("fault", []):
        assert entry.get("release", False) == (f"herds:budget:fault:{entry['name']}" in pending), entry["name"]
