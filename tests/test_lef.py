import json
import re

import pytest

from conftest import ROOT
from herds.cli import main
from herds.errors import HerdsError
from herds.vm import lef, symbol

README = ROOT / "README.md"
NETLIST = ROOT / "cells" / "vm.spice"
ORDER = symbol.subcircuit_ports(NETLIST)


@pytest.fixture(scope="module")
def abstract():
    """The LEF that the build wrote with herds lef vm (Makefile, build/views/vm.lef), which checked it against
    build/vm/vm.gds before writing it; writing it again here took 20 s of KLayout."""
    build = ROOT / "build"
    text = (build / "views" / "vm.lef").read_text()
    return build / "vm" / "vm.gds", json.loads((build / "vm" / "layout.json").read_text()), text


def failures_of(gds, text):
    return lef.check(lef.read(text), gds, ORDER)


def pin_block(text, name):
    return re.search(rf"  PIN {name}\n.*?  END {name}\n", text, re.DOTALL).group(0)


# the abstract of the drawn VM

def test_the_abstract_has_every_port_in_order_and_the_outline(abstract):
    _, record, text = abstract
    macro = lef.read(text)
    assert list(macro["pins"]) == ORDER
    vm = record["cells"]["vm"]
    assert macro["size"] == pytest.approx([vm["width_um"], vm["height_um"]], abs=1e-3)
    assert macro["pins"]["vss"]["use"] == "GROUND" and macro["pins"]["vdd_lo"]["use"] == "POWER"
    assert macro["pins"]["vg_qn"]["direction"] == "INOUT" and macro["pins"]["code_q4"]["direction"] == "INPUT"
    for name in ORDER:
        ((layer, box),) = macro["pins"][name]["shapes"]
        assert layer == record["cells"]["vm"]["ports"][name]["layer"]
        assert box == pytest.approx(record["cells"]["vm"]["ports"][name]["box"], abs=1e-3)
    assert {layer for layer, _ in macro["obstructions"]} == set(lef.METALS)


def test_pins_on_the_wrong_metal_or_on_another_nets_metal_fail(abstract):
    # rf_p taken to Metal3, and rf_n's shape put on rf_p's bus on the same metal
    gds, record, text = abstract
    ports = record["cells"]["vm"]["ports"]
    first, second = pin_block(text, "rf_p"), pin_block(text, "rf_n")
    planted = text.replace(first, first.replace("LAYER Metal4", "LAYER Metal3"))
    planted = planted.replace(second, second.replace(lef.rect(ports["rf_n"]["box"]), lef.rect(ports["rf_p"]["box"])))
    failures = failures_of(gds, planted)
    assert any(failure.startswith("pin rf_p: ") for failure in failures), failures
    assert "pin rf_n: the Metal4 under its shape carries rf_p" in failures, failures


def test_a_missing_pin_fails(abstract):
    gds, _, text = abstract
    failures = failures_of(gds, text.replace(pin_block(text, "vg_qn"), ""))
    assert "pin vg_qn is missing" in failures
    # its label box is now under no shape at all
    assert any("TopMetal2 lies under no pin or obstruction" in failure for failure in failures), failures


def test_bare_metal_and_a_wrong_size_fail(abstract):
    gds, _, text = abstract
    start = text.index("\n    LAYER Metal5 ;\n")
    end = text.index("\n    LAYER TopMetal1 ;\n")
    width = re.search(r"SIZE (\S+) BY", text).group(1)
    planted = text[:start] + text[end:]
    planted = planted.replace(f"SIZE {width} BY", f"SIZE {float(width) + 0.001:.3f} BY")
    failures = failures_of(gds, planted)
    assert any("of Metal5 lies under no pin or obstruction" in failure for failure in failures), failures
    assert any(failure.startswith("SIZE ") for failure in failures), failures
    assert len(failures) == 2, failures


# the reader refuses what it cannot read

@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("END LIBRARY\n", ""), "does not end with END LIBRARY"),
    (lambda text: text.replace("RECT 78.700", "RECT 78.7OO", 1), "not a number"),
    (lambda text: text.replace("SIZE ", "SIZE 1 ", 1), "SIZE is not WIDTH BY HEIGHT"),
    (lambda text: text.replace("  SYMMETRY X Y ;", "  SYMMETRY X Y"), "is garbled"),
    (lambda text: text.replace("  END rf_p", "  END rf_n", 1), "closes rf_n where it is not open"),
    (lambda text: text.replace("MACRO vm", "MACRO"), "garbled"),
    (lambda text: "", "holds no macro"),
])
def test_the_reader_refuses_a_garbled_lef(change, says):
    text = (ROOT / "views" / "vm.lef").read_text()
    with pytest.raises(HerdsError, match=says):
        lef.read(change(text))


# the generator refuses a missing or garbled input and writes nothing

def run_generator(tmp_path, gds, layout):
    out = tmp_path / "vm.lef"
    status = main(["lef", "vm", "--gds", str(gds), "--layout", str(layout), "--readme", str(README),
                   "--netlist", str(NETLIST), "--out", str(out)])
    return status, out


def edited_layout(tmp_path, record, edit):
    changed = json.loads(json.dumps(record))
    edit(changed["cells"]["vm"]["ports"])
    path = tmp_path / "layout.json"
    path.write_text(json.dumps(changed))
    return path


def test_the_generator_refuses_a_missing_gds(tmp_path, drawn, capsys):
    folder, _ = drawn
    status, out = run_generator(tmp_path, tmp_path / "none.gds", folder / "layout.json")
    assert status == 1 and not out.exists()
    assert "none.gds does not exist" in capsys.readouterr().err


def test_the_generator_refuses_a_garbled_gds(tmp_path, drawn, capsys):
    folder, _ = drawn
    gds = tmp_path / "vm.gds"
    gds.write_bytes((folder / "vm.gds").read_bytes()[:5000])
    status, out = run_generator(tmp_path, gds, folder / "layout.json")
    assert status == 1 and not out.exists()
    assert "not a readable GDS" in capsys.readouterr().err


@pytest.mark.parametrize("text, says", [("{", "not a layout record"), ("{}", "no ports of the top cell vm")])
def test_the_generator_refuses_a_garbled_layout_record(tmp_path, drawn, capsys, text, says):
    folder, _ = drawn
    layout = tmp_path / "layout.json"
    layout.write_text(text)
    status, out = run_generator(tmp_path, folder / "vm.gds", layout)
    assert status == 1 and not out.exists()
    assert says in capsys.readouterr().err


@pytest.mark.parametrize("edit, says", [
    (lambda ports: ports.pop("en"), "labels no en in the top cell"),
    (lambda ports: ports["en"].update(layer="Poly"), "'Poly', no metal of the kit"),
    (lambda ports: ports["en"].update(box=[1, 2, 1, 3]), "not left, bottom, right, top"),
])
def test_the_generator_refuses_a_garbled_port(tmp_path, drawn, capsys, edit, says):
    folder, record = drawn
    status, out = run_generator(tmp_path, folder / "vm.gds", edited_layout(tmp_path, record, edit))
    assert status == 1 and not out.exists()
    assert says in capsys.readouterr().err


def test_the_generator_refuses_pins_that_the_gds_does_not_bear(tmp_path, drawn, capsys):
    def edit(ports):
        ports["en"]["layer"] = "Metal2"
        ports["vdd"].update(box=ports["vss"]["box"], layer=ports["vss"]["layer"])

    folder, record = drawn
    status, out = run_generator(tmp_path, folder / "vm.gds", edited_layout(tmp_path, record, edit))
    assert status == 1 and not out.exists()
    error = capsys.readouterr().err
    assert "pin en: its shape" in error and "not all on Metal2" in error
    assert "pin vdd: the Metal1 under its shape carries vss" in error
