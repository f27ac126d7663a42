import json
from collections import Counter
from pathlib import Path

import pytest

from herds.cli import main
from herds.vm import cells

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def record():
    path = ROOT / "build" / "vm" / "sizing.json"
    assert path.is_file(), f"run make build first: {path} is missing"
    return json.loads(path.read_text())


@pytest.mark.parametrize("cell", ["vm_slice", "vm"])
def test_committed_netlist_equals_the_build_and_its_sizing(in_root, tmp_path, cell):
    # the build of make build ran herds size vm; the netlist command writes the same from its sizing
    committed = (in_root / "cells" / f"{cell}.spice").read_text()
    assert (in_root / "build" / "vm" / f"{cell}.spice").read_text() == committed
    assert main(["netlist", cell, "--out", str(tmp_path / f"{cell}.spice")]) == 0
    assert (tmp_path / f"{cell}.spice").read_text() == committed


def test_slice_connections(record):
    cell = cells.slice_cell(record["devices"])
    assert cell.ports == cells.SLICE_PORTS
    by_name = {instance.name: instance for instance in cell.instances}
    assert by_name["xrp"].nets == ("rf_p", "m_p", "vss")
    assert by_name["xrn"].nets == ("rf_n", "m_n", "vss")
    for phase in range(4):
        assert by_name[f"xmp{phase}"].nets == (f"bb_{phase}", f"ph_{phase}", "m_p", "vss")
        assert by_name[f"xmn{phase}"].nets == (f"bb_{(phase + 2) % 4}", f"ph_{phase}", "m_n", "vss")
    assert len(cell.instances) == 10


def test_sizes_come_from_the_sizing(record):
    cell = cells.slice_cell(record["devices"])
    switch = dict(next(i for i in cell.instances if i.name == "xmp0").params)
    resistor = dict(next(i for i in cell.instances if i.name == "xrp").params)
    assert switch["w"] == pytest.approx(record["devices"]["mixer_switch"]["w_um"] * 1e-6, abs=1e-12)
    assert resistor["l"] == pytest.approx(record["devices"]["rm"]["l_um"] * 1e-6, abs=1e-12)


def test_rotator_has_one_switch_for_every_branch_and_select(record):
    cell = cells.rotator_cell(record["devices"])
    pairs = {(instance.nets[1], instance.nets[2]): instance.nets[0] for instance in cell.instances}
    assert len(cell.instances) == 16
    for select in range(4):
        for branch in range(4):
            assert pairs[f"sel_{select}", f"bb_{branch}"] == f"vg_{(branch + select) % 4}"


@pytest.mark.parametrize("segments", [2, 5])
def test_vm_ports_and_segments(record, segments):
    cell = cells.vm_cell(segments)
    assert cell.ports[:7] == ("rf_p", "rf_n", "lo_0", "lo_90", "lo_180", "lo_270", "en")
    assert cell.ports[-7:] == ("vg_ip", "vg_qp", "vg_in", "vg_qn", "vdd_lo", "vdd", "vss")
    assert cell.ports[7:-7] == tuple([f"code_i{bit}" for bit in range(segments)] +
                                     [f"code_q{bit}" for bit in range(segments)])
    units = Counter(instance.nets[6] for instance in cell.instances if instance.model == "vm_unit")
    assert units == {f"sel{bit}_0": 2 ** bit for bit in range(segments)}


def test_device_count_of_the_whole_vm(record):
    subcircuits = {cell.name: cell for cell in cells.vm_cells(record)}

    def count(name):
        return sum(count(instance.model) if instance.model in subcircuits else 1
                   for instance in subcircuits[name].instances)

    # 31 units of 10 + 16, five decoders of 20 and four drivers of 16 devices (gate, clock, pulse gate, three
    # inverters)
    assert count("vm") == 31 * 26 + 5 * 20 + 4 * 16
