import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from herds.cli import main
from herds.netlist import paths
from herds.netlist.spice import write
from herds.vm import cells, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VENV = ROOT / ".venv-hdl21"


@pytest.fixture(scope="module")
def record():
    path = ROOT / "build" / "vm" / "sizing.json"
    assert path.is_file(), f"run make build first: {path} is missing"
    return json.loads(path.read_text())


def with_segments(record, segments):
    # the generators read the devices and the segment count alone
    changed = copy.deepcopy(record)
    changed["design"].update(segments=segments, slices=2 ** segments - 1)
    return changed


@pytest.fixture
def hdl21_venv(monkeypatch):
    assert (VENV / "bin" / "python").is_file(), f"run make install first: {VENV} is missing"
    monkeypatch.setenv(paths.VENV_VARIABLE, str(VENV))


@pytest.mark.parametrize("segments", [2, 5], ids=["3 slices", "31 slices"])
def test_both_paths_give_the_same_bytes_for_every_cell(record, hdl21_venv, segments):
    sized = with_segments(record, segments)
    generated, version = paths.run(sized)
    by_name = {cell.name: cell for cell in generated}
    for cell in cells.vm_cells(sized):
        assert write([by_name[cell.name]], "x") == write([cell], "x"), cell.name
    assert write(generated, "x") == write(cells.vm_cells(sized), "x")
    assert version == "7.0.0"


def test_the_build_took_the_hdl21_path(record):
    assert record["generator"]["path"] == "hdl21", record["generator"]["reason"]


def test_without_the_venv_the_plain_path_runs_and_says_why(record, tmp_path, monkeypatch, capsys, in_root):
    monkeypatch.setenv(paths.VENV_VARIABLE, str(tmp_path / "absent"))

    # the driver search of the build stands in, since only the netlist path is under test
    def built(spec, tables, rppd, folder, wire=None):
        return record["devices"], record["predictions"], record["lo_driver_bench"]

    monkeypatch.setattr(sizing, "size_with_driver_bench", built)
    out = tmp_path / "vm"
    assert main(["size", "vm", "--lo", "2.4e9", "--slices", "31", "--spec", "specs/vm.toml", "--out", str(out)]) == 0
    generator = json.loads((out / "sizing.json").read_text())["generator"]
    assert generator["path"] == "plain"
    assert "no Hdl21 venv" in generator["reason"] and "absent" in generator["reason"]
    assert "netlist path: plain" in capsys.readouterr().out
    for name in ("vm", "vm_slice"):
        assert (out / f"{name}.spice").read_text() == (ROOT / "cells" / f"{name}.spice").read_text()


@pytest.mark.parametrize("patch, words", [("hdl21_raise.patch", "RuntimeError: rotator generator broken on purpose"),
                                          ("hdl21_garbled.patch", "not JSON")])
def test_a_broken_generator_falls_back_with_its_reason(record, tmp_path, patch, words):
    assert (VENV / "bin" / "python").is_file(), f"run make install first: {VENV} is missing"
    copy_root = tmp_path / "copy"
    shutil.copytree(ROOT / "herds", copy_root / "herds", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=copy_root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    out = tmp_path / "vm.spice"
    command = [sys.executable, "-c", "import sys; from herds.cli import main; sys.exit(main())",
               "netlist", "vm", "--sizing", str(ROOT / "build" / "vm" / "sizing.json"), "--out", str(out)]
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(copy_root), paths.VENV_VARIABLE: str(VENV)}
    result = subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("netlist path:"))
    assert line.startswith("netlist path: plain") and words in line
    assert out.read_text() == (ROOT / "cells" / "vm.spice").read_text()


@pytest.mark.parametrize("text, words", [
    ("", "not JSON"),
    ('{"cells": []}', "no cells"),
    ('{"cells": [{"name": "vm", "ports": ["a"]}]}', "malformed"),
    ('{"cells": [{"name": "vm", "ports": ["a b"], "instances": []}]}', "malformed"),
    ('{"cells": [{"name": "vm", "ports": ["a"], "instances": [{"name": "x", "nets": ["a"], "model": "m", '
     '"params": [["w", "wide"]]}]}]}', "malformed"),
    ('{"cells": [{"name": "vm", "ports": ["a"], "instances": []}]}', "no instances"),
])
def test_unreadable_generator_output_fails_that_path(text, words):
    with pytest.raises(paths.PathFailed, match=words):
        paths.parse(text)
