import json
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from herds import gmid, spice
from herds.spec import load_vm_spec
from herds.errors import HerdsError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def small_grid(monkeypatch):
    monkeypatch.setattr(gmid, "L_UM", (0.13, 0.5))
    monkeypatch.setattr(gmid, "VGS", (0.0, 1.2, 0.3))
    monkeypatch.setattr(gmid, "VDS", (0.0, 1.2, 0.6))
    monkeypatch.setattr(gmid, "VSB", (0.0, 0.3))
    monkeypatch.setattr(gmid, "TEMPS", (-40.0, 27.0))
    monkeypatch.setattr(gmid, "GATE", (0.6, 1.2, 0.3))
    monkeypatch.setattr(gmid, "CHANNEL", (0.0, 0.6, 0.3))
    monkeypatch.setattr(gmid, "SWITCH_L_UM", (0.13,))
    monkeypatch.setattr(gmid, "SWITCH_WIDTHS_UM", (1.0, 2.0, 16.0))


@pytest.fixture
def ngspice_batches(monkeypatch):
    calls = []
    real = subprocess.run

    def counting(command, *args, **kwargs):
        if command[0] == "ngspice" and "-b" in command:
            calls.append(kwargs.get("cwd"))
        return real(command, *args, **kwargs)

    monkeypatch.setattr(spice.subprocess, "run", counting)
    return calls


def build(out, corners):
    args = SimpleNamespace(corners=corners, limits=str(ROOT / "signoff" / "vm.limits.toml"), out=str(out))
    gmid.command_build(args)
    return {name: gmid.Tables.load(out / f"{name}.npz") for name in corners}


def test_one_ngspice_process_a_corner_and_repeatable(small_grid, ngspice_batches, tmp_path, capsys):
    first = build(tmp_path / "first", ["tt", "ss"])
    assert len(ngspice_batches) == 2
    second = build(tmp_path / "second", ["tt", "ss"])
    assert len(ngspice_batches) == 4
    for name in ("tt", "ss"):
        assert first[name].meta["corner"] == name
        for key, value in first[name].arrays.items():
            if key != "meta":
                np.testing.assert_array_equal(value, second[name].arrays[key], err_msg=key)
    assert first["ss"].meta["res"] == "wcs" and first["ss"].meta["cap"] == "wcs"
    assert not np.array_equal(first["tt"].arrays["nmos_id_w"], first["ss"].arrays["nmos_id_w"])
    assert "table against direct operating point" in capsys.readouterr().out


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(HerdsError, match="sf"):
        build(tmp_path, ["sf"])


def synthetic(path):
    temp, length, vsb = np.array([-40.0, 27.0, 85.0]), np.array([0.13, 0.5, 2.0]), np.array([0.0, 0.3])
    vgs, vds = np.linspace(0, 1.2, 5), np.linspace(0, 1.2, 4)
    shape = (3, 3, 2, 5, 4)
    grid = np.meshgrid(temp, length, vsb, vgs, vds, indexing="ij")
    plane = 1 + 0.01 * grid[0] + 2 * grid[1] + 3 * grid[2] + 5 * grid[3] + 7 * grid[4]
    arrays = {"meta": np.array(json.dumps({"corner": "tt"})), "temp_c": temp, "l_um": length, "vsb": vsb,
              "vgs": vgs, "vds": vds, "switch_width_um": np.array([1.0, 4.0, 16.0]),
              "switch_l_um": np.array([0.13, 0.25])}
    for device in gmid.DEVICES:
        for quantity in gmid.QUANTITIES:
            arrays[f"{device}_{quantity}"] = plane.copy()
        arrays[f"{device}_gate"] = np.linspace(0.6, 1.2, 4)
        arrays[f"{device}_channel"] = np.linspace(0.0, 0.6, 3)
        arrays[f"{device}_ron_w"] = np.full((3, 2, 3, 3, 4), 900.0)
    arrays["nmos_gm_id"][:, :, :, :, 0] = np.nan
    np.savez(path, **arrays)
    return gmid.Tables.load(path)


def test_lookup_on_grid_and_between(tmp_path):
    tables = synthetic(tmp_path / "t.npz")
    assert tables.value("nmos", "id_w", 0.5, 0.6, 0.4, 0.3, 27.0) == pytest.approx(
        1 + 0.27 + 1.0 + 0.9 + 3.0 + 2.8)
    # the table is a plane, so interpolation between points is exact
    assert tables.value("pmos", "ft", 0.3, 0.45, 0.5, 0.1, 0.0) == pytest.approx(
        1 + 0.0 + 0.6 + 0.3 + 2.25 + 3.5)
    assert tables.ron("nmos", 2.0, 0.13, 1.0, 0.2, 27.0) == pytest.approx(450.0)


EDGES = [("temp", dict(temp=-40.0), dict(temp=85.0)), ("L", dict(l_um=0.13), dict(l_um=2.0)),
         ("VSB", dict(vsb=0.0), dict(vsb=0.3)), ("VGS", dict(vgs=0.0), dict(vgs=1.2)),
         ("VDS", dict(vds=0.0), dict(vds=1.2))]


@pytest.mark.parametrize("name, low, high", EDGES)
def test_lookup_just_inside_and_outside_each_edge(tmp_path, name, low, high):
    tables = synthetic(tmp_path / "t.npz")
    base = dict(l_um=0.5, vgs=0.6, vds=0.8, vsb=0.1, temp=27.0)
    for edge, step in ((low, 1e-6), (high, -1e-6)):
        key, value = next(iter(edge.items()))
        tables.value("nmos", "id_w", **{**base, key: value + step})
        with pytest.raises(HerdsError, match=rf"{name} = .* outside the table's range"):
            tables.value("nmos", "id_w", **{**base, key: value - 1000 * step})


@pytest.mark.parametrize("key, inside, outside", [("w_um", 1.0 + 1e-6, 1.0 - 1e-3), ("w_um", 16.0 - 1e-6, 16.0 + 1e-3),
                                                  ("gate", 1.2 - 1e-6, 1.2 + 1e-3), ("channel", 0.0 + 1e-6, -1e-3),
                                                  ("l_um", 0.25 - 1e-6, 0.25 + 1e-3), ("temp", 85.0, 85.1)])
def test_switch_lookup_edges(tmp_path, key, inside, outside):
    tables = synthetic(tmp_path / "t.npz")
    base = dict(w_um=2.0, l_um=0.13, gate=1.0, channel=0.2, temp=27.0)
    tables.ron("nmos", **{**base, key: inside})
    with pytest.raises(HerdsError, match="outside the table's range"):
        tables.ron("nmos", **{**base, key: outside})


def test_undefined_gm_id_is_refused(tmp_path):
    tables = synthetic(tmp_path / "t.npz")
    with pytest.raises(HerdsError, match="not defined"):
        tables.value("nmos", "gm_id", 0.5, 0.6, 0.0)


def test_missing_and_truncated_tables_fail(tmp_path):
    with pytest.raises(HerdsError, match="no such table"):
        gmid.Tables.load(tmp_path / "absent.npz")
    synthetic(tmp_path / "whole.npz")
    data = (tmp_path / "whole.npz").read_bytes()
    (tmp_path / "cut.npz").write_bytes(data[: len(data) // 2])
    with pytest.raises(HerdsError, match="cut.npz"):
        gmid.Tables.load(tmp_path / "cut.npz")
    arrays = dict(np.load(tmp_path / "whole.npz"))
    del arrays["pmos_ft"]
    np.savez(tmp_path / "short.npz", **arrays)
    with pytest.raises(HerdsError, match="pmos_ft"):
        gmid.Tables.load(tmp_path / "short.npz")
    arrays = dict(np.load(tmp_path / "whole.npz"))
    arrays["nmos_vth"] = arrays["nmos_vth"][:, :2]
    np.savez(tmp_path / "ragged.npz", **arrays)
    with pytest.raises(HerdsError, match="nmos_vth has shape"):
        gmid.Tables.load(tmp_path / "ragged.npz")


def row(error, corner="tt", temp=27.0, width=1.9):
    return {"corner": corner, "temp_c": temp, "w_um": width, "predicted_ohm": 100 * (1 + error),
            "simulated_ohm": 100.0, "error": error}


def test_worst_accuracy_in_both_orders():
    small, large = row(0.02, "tt"), row(-0.07, "ss")
    assert gmid.worst_accuracy([small, large])["corner"] == "ss"
    assert gmid.worst_accuracy([large, small])["corner"] == "ss"


def test_accuracy_limit_and_bad_rows():
    assert gmid.accuracy_misses([row(0.0999), row(-0.0999)]) == []
    assert len(gmid.accuracy_misses([row(0.1001), row(-0.1001), row(0.05)])) == 2
    assert len(gmid.accuracy_misses([row(float("nan"))])) == 1
    with pytest.raises(HerdsError):
        gmid.accuracy_misses([])


def test_pending_lists_exactly_the_ron_misses_of_the_build():
    report = ROOT / "build" / "gmid" / "accuracy_ron.json"
    assert report.is_file(), "run make build first: build/gmid/accuracy_ron.json is missing"
    rows = json.loads(report.read_text())["rows"]
    assert len(rows) == 3 * 3 * len(gmid.RON_CHECK_WIDTHS_UM)
    misses = gmid.accuracy_misses(rows)
    pending = (ROOT / "signoff" / "pending").read_text().split("\n")
    listed = [line for line in pending if line.startswith("herds:accuracy:switch_ron")]
    if misses:
        assert len(listed) == 1
        for miss in misses:
            assert f"{miss['corner']} {miss['temp_c']:g} C W {miss['w_um']:g} um" in listed[0]
    else:
        assert listed == []


def test_the_ron_check_point_is_the_switches_own_bias():
    # gate at the supply and channel at the design's VCM; a check with the two exchanged compares nothing
    report = json.loads((ROOT / "build" / "gmid" / "accuracy_ron.json").read_text())
    vcm = load_vm_spec(ROOT / "specs" / "vm.toml").vcm_v
    assert (report["gate_v"], report["channel_v"]) == (1.2, vcm)
    for row in report["rows"]:
        tables = gmid.Tables.load(ROOT / "build" / "gmid" / f"{row['corner']}.npz")
        own = tables.ron("nmos", row["w_um"], report["l_um"], 1.2, vcm, row["temp_c"])
        assert row["predicted_ohm"] == pytest.approx(own, rel=1e-9)
        assert own == pytest.approx(row["simulated_ohm"], rel=0.10)

    # the direct operating point: gate on the 1.2 V source, drain and source on the VCM one
    deck = gmid.build_deck(spice.Corner()).splitlines()
    assert "vcheckgate cg 0 1.2" in deck and f"vcheckchannel cc 0 {vcm:g}" in deck
    checks = [line.split() for line in deck if line.startswith("xcheck")]
    assert checks and all(words[1:5] == ["cc", "cg", "cc", "0"] for words in checks)
