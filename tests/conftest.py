import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    return ROOT


def kit_env():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["KLAYOUT_PATH"] = str(Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    return env


def run_klayout(script, **variables):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    result = subprocess.run(command, env=kit_env(), capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def copy_with_patch(folder, patch):
    """The layout scripts copied into folder/herds/vm with a planted bug of tests/cases applied."""
    shutil.copytree(ROOT / "herds" / "vm", folder / "herds" / "vm", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "herds" / "vm"


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """herds layout vm on the committed sizing case: the folder of GDS files and layout.json."""
    import json

    from herds.cli import main

    out = tmp_path_factory.mktemp("vm_layout")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        assert main(["layout", "vm", "--sizing", str(CASES / "sizing_layout.json"), "--out", str(out)]) == 0
    finally:
        os.chdir(cwd)
    return out, json.loads((out / "layout.json").read_text())


# three slices of the 31-slice VM's own slice, which keeps the netlist small and the slice the same
THREE_SLICES = CASES / "spec_three_slices.toml"


@pytest.fixture(scope="session")
def three_slice_vm(tmp_path_factory):
    """A 3-slice VM sized once for the session, without the driver bench: its sizing record and netlist."""
    from herds import resistor
    from herds.cli import netlist_texts
    from herds.spec import load_vm_spec
    from herds.vm import sizing

    out = tmp_path_factory.mktemp("vm3")
    spec = load_vm_spec(THREE_SLICES, slices=3)
    tables = sizing.load_tables(ROOT / "build" / "gmid")
    devices, predictions = sizing.size_vm(spec, tables, resistor.rppd(spec.kit))
    record = sizing.record(spec, devices, predictions, tables, {"slices": 3}, None)
    texts, record["generator"] = netlist_texts(record)
    (out / "vm.spice").write_text(texts["vm"])
    return record, out / "vm.spice"
