import contextlib
import io
import json
from pathlib import Path

import numpy as np
import pytest

from herds import gmid, resistor, spice
from herds.cli import main
from herds.errors import HerdsError
from herds.spec import load_vm_spec
from herds.vm import sizing

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"


def size(tmp_path, *extra, spec=ROOT / "specs" / "vm.toml"):
    return main(["size", "vm", "--spec", str(spec), "--tables", str(TABLES), "--out", str(tmp_path), *extra])


@pytest.fixture(scope="module")
def sized():
    """The build's own run, herds size vm --lo 2.4e9 --slices 31 (Makefile, build/vm/sizing.json), and the table
    that the command prints from its record: a second run here took 60 s, most of it the driver bench's nine
    ngspice runs."""
    out = ROOT / "build" / "vm"
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        sizing.print_table(json.loads((out / "sizing.json").read_text()))
    return out, printed.getvalue()


@pytest.fixture(scope="module")
def record(sized):
    return json.loads((sized[0] / "sizing.json").read_text())


def test_prediction_and_driver_tables_are_printed(sized):
    out, text = sized
    lines = text.splitlines()
    for name in ("slice_ohm_tt", "lo_gate_load_f", "lo_current_a", "decoder_output_ohm", "select_time_constant_s"):
        assert any(line.startswith(name) for line in lines), name
    for point in ("tt_27", "ss_85", "ff_-40"):
        assert any(line.startswith(point) for line in lines), point
    assert (out / "vm.spice").is_file() and (out / "vm_slice.spice").is_file()


def test_overrides_are_recorded(record):
    assert record["design"]["overrides"] == {"slices": 31, "lo_hz": 2.4e9}
    assert record["design"]["segments"] == 5


def test_every_prediction_carries_its_basis(record):
    for name, item in record["predictions"].items():
        assert set(item) == {"value", "unit", "basis"}, name
        assert isinstance(item["value"], float) and len(item["basis"]) > 10, name


def test_switches_meet_their_share_at_the_worst_corner(record):
    design, predictions = record["design"], record["predictions"]
    slice_ohm = design["r_total_ohm"] * design["slices"]

    # widths sit on a 10 nm grid, so the target is met within half a step of about 1.9 um
    assert predictions["switch_ron_worst_ohm"]["value"] == pytest.approx(design["switch_share"] * slice_ohm, rel=0.005)
    assert predictions["rotator_ron_worst_ohm"]["value"] == pytest.approx(
        design["rotator_share"] * slice_ohm, rel=0.005)
    assert "ss 85 C" in predictions["switch_ron_worst_ohm"]["basis"]


def test_resistor_takes_the_rest_of_the_slice(record):
    design, predictions = record["design"], record["predictions"]
    rest = design["r_total_ohm"] * design["slices"] * (1 - design["switch_share"] - design["rotator_share"])
    # 10 nm of length is 2.6 Ohm
    assert predictions["rm_ohm"]["value"] == pytest.approx(rest, abs=1.5)


def test_switched_capacitance_current_is_four_phase_loads(record):
    # 4 x 366.7 fF x 1.2 V x 2.4 GHz = 4.22 mA at the design point
    predictions = record["predictions"]
    load = predictions["lo_gate_load_f"]["value"]
    assert predictions["lo_current_cvf_a"]["value"] == pytest.approx(4 * load * 1.2 * 2.4e9, rel=1e-9)
    assert 62 * 2.18 * 1.5e-15 + 0.1e-12 < load < 62 * 2.18 * 2.5e-15 + 0.1e-12


def test_lo_predictions_are_the_bench_at_their_points(record):
    bench = record["lo_driver_bench"]
    predictions = record["predictions"]
    assert predictions["lo_current_a"]["value"] == bench["points"]["ff_-40"]["current_a"]
    assert predictions["lo_current_tt_a"]["value"] == bench["points"]["tt_27"]["current_a"]
    assert predictions["lo_duty_tt_pct"]["value"] == bench["points"]["tt_27"]["duty_pct"]
    assert bench["runs"] == 9 and bench["driver"] == record["design"]["lo_driver"]


@pytest.mark.parametrize("slices", [3, 63])
def test_every_slice_count_sizes_at_the_design_point(slices):
    # a 3-slice VM of 50 Ohm needs switches of about 22 um, folded into fingers the kit can draw
    spec = load_vm_spec(ROOT / "specs" / "vm.toml", slices=slices)
    tables = sizing.load_tables(TABLES)
    devices, predictions = sizing.size_vm(spec, tables, resistor.rppd(spec.kit))
    for name, share in (("mixer_switch", spec.switch_share), ("rotator_switch", spec.rotator_share)):
        switch = devices[name]
        finger = switch["w_um"] / switch["ng"]
        assert 1.0 <= finger <= 10.0, (name, finger)
        ron = tables["ss"].ron_w("nmos", finger, 0.13, 1.2, spec.vcm_v, 85.0) / switch["w_um"]
        assert ron == pytest.approx(share * spec.slice_ohm, rel=0.01), name
    if slices == 3:
        assert devices["mixer_switch"]["ng"] > 1 and devices["rotator_switch"]["ng"] > 2


# refused inputs

@pytest.mark.parametrize("name, words", [
    ("spec_zero_resistance.toml", "r_total_ohm"),
    ("spec_negative_resistance.toml", "r_total_ohm"),
    ("spec_share_above_one.toml", "switch_share"),
    ("spec_share_negative.toml", "rotator_share"),
    ("spec_thirty_slices.toml", "not 2^k - 1"),
    ("spec_nokit.toml", "nokit"),
    ("spec_narrow_switch.toml", "outside"),
])
def test_bad_design_point_writes_no_sizing(cases, tmp_path, capsys, name, words):
    (tmp_path / "sizing.json").write_text("{}")
    assert size(tmp_path, spec=cases / name) == 1
    error = capsys.readouterr().err
    assert words in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "sizing.json").exists()
    assert not (tmp_path / "vm.spice").exists()


def test_missing_tables_name_the_command_that_builds_them(tmp_path, capsys):
    status = main(["size", "vm", "--spec", str(ROOT / "specs" / "vm.toml"), "--tables", str(tmp_path / "none"),
                   "--out", str(tmp_path / "out")])
    assert status == 1
    assert "herds gmid build" in capsys.readouterr().err
    assert not (tmp_path / "out" / "sizing.json").exists()


# corner search

def switch_tables(level, hot):
    """Tables whose nmos ron x W is level everywhere but at 85 C, where it is hot."""
    temps = np.array([-40.0, 27.0, 85.0])
    ron = np.full((3, 1, 3, 2, 2), float(level))
    ron[2] = hot
    arrays = {"temp_c": temps, "switch_l_um": np.array([0.13]), "switch_width_um": np.array([1.0, 4.0, 16.0]),
              "nmos_channel": np.array([0.0, 0.6]), "nmos_gate": np.array([0.6, 1.2]), "nmos_ron_w": ron}
    return gmid.Tables(Path(f"{level}.npz"), {}, arrays)


@pytest.mark.parametrize("reverse", [False, True])
def test_corner_search_takes_the_highest_ron_in_either_order(reverse):
    tables = {"ff": switch_tables(800.0, 850.0), "ss": switch_tables(900.0, 1100.0)}
    if reverse:
        tables = dict(reversed(list(tables.items())))
    assert sizing.worst_ron_w(tables, "nmos", 2.0, 0.13, 1.2, 0.2) == (1100.0, "ss", 85.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_corner_search_across_temperatures(reverse):
    cold = switch_tables(1000.0, 900.0)
    cold.arrays["nmos_ron_w"][0] = 1200.0
    tables = {"tt": switch_tables(950.0, 1150.0), "ss": cold}
    if reverse:
        tables = dict(reversed(list(tables.items())))
    assert sizing.worst_ron_w(tables, "nmos", 2.0, 0.13, 1.2, 0.2) == (1200.0, "ss", -40.0)


def test_width_meets_a_flat_table_exactly():
    tables = {"ss": switch_tables(1000.0, 1000.0)}
    width, fingers, ron, corner, _ = sizing.size_width(tables, "nmos", 500.0, 1.2, 0.2)
    assert (width, fingers, corner) == (2.0, 1, "ss")
    assert ron == pytest.approx(500.0)


def test_a_switch_narrower_than_the_table_is_refused():
    with pytest.raises(HerdsError, match="outside the switch table"):
        sizing.size_width({"ss": switch_tables(1000.0, 1000.0)}, "nmos", 2000.0, 1.2, 0.2)


@pytest.mark.parametrize("target, width, fingers", [(100.0, 10.0, 1), (99.0, 10.1, 2), (10.0, 100.0, 10)])
def test_a_wide_switch_is_folded_into_fingers_the_table_and_the_kit_hold(target, width, fingers):
    # a finger holds at most 10 um, the kit's PCell's limit, which is below the table's 16 um here
    found, count, ron, _, _ = sizing.size_width({"ss": switch_tables(1000.0, 1000.0)}, "nmos", target, 1.2, 0.2)
    assert (found, count) == (pytest.approx(width), fingers)
    assert ron == pytest.approx(1000.0 / width)


def test_the_least_finger_count_is_kept():
    _, count, _, _, _ = sizing.size_width({"ss": switch_tables(1000.0, 1000.0)}, "nmos", 500.0, 1.2, 0.2, fingers=2)
    assert count == 2


# resistor model

def test_rppd_width_for_a_length_inverts_the_model():
    model = resistor.rppd()
    width = model.width_um(3.0, 97.5)
    assert model.resistance(width, 3.0) == pytest.approx(97.5, rel=1e-9)
    assert model.length_um(width, 97.5) == pytest.approx(3.0, rel=1e-9)
    with pytest.raises(HerdsError, match="no rppd of l 3 um"):
        model.width_um(3.0, 1.0)


def test_rppd_model_against_the_kit_value():
    # rsh 260 Ohm/sq over w + 6 nm + 6 nm, and two contacts of 35 Ohm um / w: 260 x 2.8 / 1.012 + 70 Ohm
    model = resistor.rppd()
    assert model.resistance(1.0, 2.8) == pytest.approx(789.368, abs=1e-3)
    assert model.length_um(1.0, 789.368) == pytest.approx(2.8, abs=1e-5)


@pytest.mark.parametrize("corner", ["typ", "wcs"])
def test_rppd_model_against_an_operating_point(tmp_path, corner):
    passives = {"typ": spice.Corner(), "wcs": spice.Corner("ss", 27.0, "wcs", "wcs")}[corner]
    deck = "\n".join(["* rppd", *spice.model_lines(passives), "v1 a 0 0.01", "xr a 0 0 rppd w=1u l=3.05u b=0 m=1",
                      ".control", "op", "let r = 0.01 / (-i(v1))", "print r", ".endc", ".end", ""])
    measured = spice.run(deck, tmp_path / "run", expect=["r"])["r"]
    assert resistor.rppd().resistance(1.0, 3.05, corner) == pytest.approx(measured, rel=1e-3)


def test_garbled_resistor_library_is_refused():
    corners = "".join(f".LIB res_{name}\n  .param rsh_rppd  = 260.0\n.ENDL res_{name}\n" for name in ("typ", "bcs", "wcs"))
    model = ".subckt rppd 1 2 bn\n+weff=w+0.006e-6\n+rzspec=35e-6\n+xw=0.006\n.ends rppd\n"
    assert resistor.parse(corners, model).contact_ohm_um == pytest.approx(35.0)
    with pytest.raises(HerdsError, match="res_wcs"):
        resistor.parse(corners.replace("res_wcs", "res_worst"), model)
    with pytest.raises(HerdsError, match="rzspec"):
        resistor.parse(corners, model.replace("+rzspec=35e-6\n", ""))
    with pytest.raises(HerdsError, match="subcircuit rppd"):
        resistor.parse(corners, model.replace("rppd", "rhigh"))


def test_sizing_that_is_missing_or_garbled_is_refused(tmp_path):
    with pytest.raises(HerdsError, match="herds size vm"):
        sizing.read(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{\"design\": ")
    with pytest.raises(HerdsError, match="not a readable sizing"):
        sizing.read(tmp_path / "garbled.json")
    (tmp_path / "short.json").write_text("{\"design\": {}, \"devices\": {}}")
    with pytest.raises(HerdsError, match="predictions"):
        sizing.read(tmp_path / "short.json")
