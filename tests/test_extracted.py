from types import SimpleNamespace

import pytest

from herds.errors import HerdsError
from herds.vm import extracted

CASE = "tests/cases/extracted_small.spice"


def test_the_wire_of_a_net_against_its_hand_sum(in_root):
    # 0.5 fF and 1.25 fF to vss, 0.2 fF to ph_1 and 50 fF to bb_0; the 3 fF between its own pieces is not wire
    assert extracted.net_capacitance(CASE, "ph_0") == pytest.approx(52.45e-15, rel=1e-12)
    assert extracted.net_capacitance(CASE, "ph_1") == pytest.approx(7.2e-15, rel=1e-12)


def test_a_net_the_netlist_does_not_hold_fails(in_root):
    with pytest.raises(HerdsError, match="no net ph_3"):
        extracted.net_capacitance(CASE, "ph_3")


def test_a_missing_netlist_or_a_garbled_value_fails(in_root, tmp_path):
    with pytest.raises(HerdsError, match="no such extracted netlist"):
        extracted.net_capacitance(tmp_path / "absent.spice", "ph_0")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("Cw0 ph_0 vss lots\n")
    with pytest.raises(HerdsError, match="not a SPICE number"):
        extracted.net_capacitance(garbled, "ph_0")
    short = tmp_path / "short.spice"
    short.write_text("Cw0 ph_0 vss\n")
    with pytest.raises(HerdsError, match="two nodes and a value"):
        extracted.net_capacitance(short, "ph_0")


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-16", 2e-16), ("0.1p", 1e-13), ("3meg", 3e6),
                                         ("4pF", 4e-12)])
def test_spice_numbers(text, value):
    assert extracted.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_the_driver_bench_takes_each_phase_wire_from_the_extraction(tmp_path):
    from herds.vm import sizing

    netlist = tmp_path / "vm.spice"
    netlist.write_text("".join(f"Cw{phase} ph_{phase}__label{phase}xt0 vss {phase + 1}0f\n" for phase in range(4)))
    devices = {"mixer_switch": {"w_um": 2.18, "l_um": 0.13, "ng": 1}}
    spec = SimpleNamespace(vcm_v=0.15, slices=31)
    settings = sizing.bench_settings(spec, devices, netlist)
    assert settings["wire_f"] == pytest.approx([10e-15, 20e-15, 30e-15, 40e-15], rel=1e-12)
    assert settings["wire_source"] == f"extracted, {netlist}"
    assert sizing.bench_settings(spec, devices)["wire_f"] == [0.1e-12] * 4

    netlist.write_text("Cw0 ph_0 vss 1f\nCw1 ph_1 vss 1f\nCw3 ph_3 vss 1f\n")
    with pytest.raises(HerdsError, match="no net ph_2"):
        sizing.bench_settings(spec, devices, netlist)
