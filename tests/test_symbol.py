import shutil
import subprocess
from pathlib import Path

import pytest

from herds.errors import HerdsError
from herds.vm import symbol

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "vm_symbol.sch"


def instance_pins(tmp_path, symbol_text):
    """Netlists the test schematic, whose label on each pin is net_PIN, and returns the VM instance's nets."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    (tmp_path / "vm.sym").write_text(symbol_text)
    shutil.copy(CASE, tmp_path / "top.sch")
    # xschem 3.4.7 exits with 10 after a good netlist and with 0 on a file it cannot read, so the netlist
    # itself is what the test reads
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(tmp_path / "out"), "top.sch"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "out" / "top.spice"
    assert netlist.is_file(), result.stdout + result.stderr
    text = netlist.read_text().replace("\n+", " ")
    line = next((line for line in text.splitlines() if line.startswith("x1 ")), None)
    assert line is not None, f"xschem wrote no instance of the symbol: {text}"
    words = line.split()
    assert words[-1] == "vm"
    return [word.removeprefix("net_") for word in words[1:-1]]


def test_the_symbol_netlists_in_the_subcircuit_order(tmp_path):
    pins = instance_pins(tmp_path, (ROOT / "views" / "vm.sym").read_text())
    assert pins == symbol.subcircuit_ports(ROOT / "cells" / "vm.spice")


def test_a_symbol_with_two_pins_exchanged_fails(tmp_path):
    # the pin boxes of vg_ip and vg_qp change places in the file, so in the pin order, each keeping its spot
    lines = (ROOT / "views" / "vm.sym").read_text().splitlines()
    first, second = (next(index for index, line in enumerate(lines) if f"{{name={name} " in line)
                     for name in ("vg_ip", "vg_qp"))
    lines[first], lines[second] = lines[second], lines[first]
    exchanged = "\n".join(lines) + "\n"
    pins = instance_pins(tmp_path, exchanged)
    assert pins != symbol.subcircuit_ports(ROOT / "cells" / "vm.spice")


def test_directions_follow_the_port_table():
    ports = dict(symbol.port_table(ROOT / "README.md"))
    assert ports["rf_p"] == "input" and ports["code_q4"] == "input" and ports["vg_qn"] == "inout"
    assert ports["vdd_lo"] == "supply" and ports["vss"] == "ground"
    assert len(ports) == 24


def test_a_port_table_that_differs_from_the_subcircuit_fails(tmp_path):
    readme = tmp_path / "README.md"
    text = (ROOT / "README.md").read_text().replace("| en | input |", "| enable | input |")
    readme.write_text(text)
    with pytest.raises(HerdsError, match="are not the subcircuit's"):
        symbol.symbol(readme, ROOT / "cells" / "vm.spice")


@pytest.mark.parametrize("row, words", [("| rf_p, rf_n | sideways | RF |", "direction 'sideways'"),
                                        ("| code_i4 to code_i0 | input | codes |", "not a range"),
                                        ("| rf p | input | RF |", "not a port name")])
def test_a_garbled_port_table_fails(tmp_path, row, words):
    readme = tmp_path / "README.md"
    readme.write_text(f"## VM ports\n\n| Port | Direction | Description |\n| --- | --- | --- |\n{row}\n\n## Next\n")
    with pytest.raises(HerdsError, match=words):
        symbol.port_table(readme)


def test_a_readme_without_the_table_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# nothing here\n")
    with pytest.raises(HerdsError, match="no section VM ports"):
        symbol.port_table(readme)
