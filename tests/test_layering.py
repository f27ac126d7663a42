import ast
from pathlib import Path

import pytest

HERDS = Path(__file__).resolve().parents[1] / "herds"


def imported(path):
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.add(node.module)
            found.update(f"{node.module}.{alias.name}" for alias in node.names)
    return found


@pytest.mark.parametrize("package", ["flash", "netlist"])
def test_the_flash_and_the_netlist_writer_import_nothing_of_the_vm(package):
    # the gate primitives and the device grid live in herds.netlist.primitives, below both blocks
    for path in sorted((HERDS / package).glob("*.py")):
        above = [name for name in imported(path) if name == "herds.vm" or name.startswith("herds.vm.")]
        assert above == [], f"{path.name} imports {above}"


def test_the_reader_sees_both_forms_of_import(tmp_path):
    source = tmp_path / "module.py"
    source.write_text("import herds.vm.cells\nfrom herds.vm import sizing\n")
    assert {"herds.vm.cells", "herds.vm", "herds.vm.sizing"} <= imported(source)
