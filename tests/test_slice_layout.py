import json
import os
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from conftest import kit_env, run_klayout
from herds.cli import main
from herds.vm.cells import SLICE_PORTS as PORTS

HERE = Path(__file__).parent
METALS = {(8, 2), (8, 25), (10, 2), (10, 25), (30, 2), (30, 25)}


@pytest.fixture(scope="module")
def slice_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("slice") / "vm_slice.gds"
    cwd = os.getcwd()
    os.chdir(HERE.parent)
    try:
        assert main(["layout", "vm_slice", "--out", str(out)]) == 0
    finally:
        os.chdir(cwd)
    return out


def drc_violations(gds, top, run_dir):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    deck = Path(kit_env()["KLAYOUT_PATH"]) / "tech" / "drc" / "run_drc.py"
    result = subprocess.run([python, str(deck), f"--path={gds}", f"--topcell={top}",
                             f"--run_dir={run_dir}", "--no_density"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    reports = list(Path(run_dir).glob("*_full.lyrdb"))
    assert len(reports) == 1, f"no single DRC report in {run_dir}"
    database = ElementTree.parse(reports[0]).getroot()
    assert database.findtext("top-cell") == top
    items = database.find("items")
    assert items is not None, "DRC report has no items section"
    return [item.findtext("category") for item in items.findall("item")]


def test_every_port_labelled_on_metal_in_top_cell(slice_gds):
    result = run_klayout(HERE / "klayout_ports.py", gds=slice_gds)
    data = json.loads(result.stdout.strip().splitlines()[-1])
    assert data["top"] == "vm_slice"
    named = {label["text"] for label in data["labels"] if tuple(label["layer"]) in METALS}
    assert named == set(PORTS)
    left, bottom, right, top = data["boundary"]
    assert (left, bottom) == (0, 0) and right > 0 and top > 0
    for edge in (right, top):
        assert abs(edge / 0.005 - round(edge / 0.005)) < 1e-6


def test_layout_script_fails_when_a_pcell_clamps_a_size(cases, tmp_path):
    # the sizing refuses this width, so the script is given it directly
    out = tmp_path / "vm_slice.gds"
    command = ["klayout", "-zz", "-r", str(HERE.parent / "herds" / "vm" / "layout_slice.py"),
               "-rd", f"sizing={cases / 'sizing_tiny_resistor.json'}", "-rd", f"out={out}"]
    result = subprocess.run(command, env=kit_env(), capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "rppd" in result.stderr and "Width < 0.5" in result.stderr
    assert not out.exists()


def test_slice_is_drc_clean_at_the_ends_of_the_sweep(cases, tmp_path):
    # the narrowest switch with the shortest resistor and the widest with the longest of the sweep's grid,
    # side by side in one layout so that the kit's deck runs once
    drawn = []
    for case in ("sizing_slice_narrow.json", "sizing_slice_wide.json"):
        out = tmp_path / case.replace(".json", ".gds")
        assert main(["layout", "vm_slice", "--sizing", str(cases / case), "--out", str(out)]) == 0
        drawn.append(out)
    pair = tmp_path / "pair.gds"
    run_klayout(HERE / "klayout_pair.py", first=drawn[0], second=drawn[1], out=pair)
    assert drc_violations(pair, "pair", tmp_path / "drc") == []
