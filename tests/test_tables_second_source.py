import json
import math
from pathlib import Path
from typing import NamedTuple

import pytest

from herds import gmid, pelgrom, spice
from herds.kit import kit_path

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gmid"

STEP = 0.005


class Point(NamedTuple):
    device: str
    temp: float
    length_um: float
    vgs: float
    vds: float
    vsb: float


# bias points in magnitudes, each measured by its own ngspice op and ac run apart from the table build;
# the pmos bulk sits 0.4 V above its source, since at VSB 0 a bulk on the wrong bias source would pass
POINTS = {
    "nmos": Point("nmos", 27.0, 0.13, 0.7, 0.6, 0.0),
    "pmos_body_bias": Point("pmos", 27.0, 0.18, 0.8, 0.5, 0.4),
    "nmos_body_bias": Point("nmos", 27.0, 0.25, 0.7, 0.5, 0.4),
    "nmos_cold": Point("nmos", -40.0, 0.13, 0.7, 0.6, 0.0),
    "nmos_hot": Point("nmos", 85.0, 0.13, 0.7, 0.6, 0.0),
}


def built(name):
    path = BUILT / name
    assert path.is_file(), f"run make build first: {path} is missing"
    return path


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables.load(built("tt.npz"))


@pytest.fixture(scope="module", params=list(POINTS))
def direct(request, tmp_path_factory):
    point = POINTS[request.param]
    folder = tmp_path_factory.mktemp(f"direct_{request.param}")
    width = gmid.WIDTH_UM

    # the pmos circuit is the nmos one mirrored about ground, as the table's inverting sources bias it
    sign = 1 if point.device == "nmos" else -1
    deck = "\n".join([
        f"* second source for the tt table, {request.param}",
        *spice.model_lines(spice.Corner("tt", point.temp)),
        f"xm d g 0 b {gmid.DEVICES[point.device]} w={width:g}u l={point.length_um:g}u ng=1 m=1",
        f"vg g 0 dc {sign * point.vgs:g} ac 1",
        f"vd d 0 {sign * point.vds:g}",
        f"vb b 0 {-sign * point.vsb:g}",
        ".control",
        "op",
        f"let id_mid = {-sign} * i(vd)",
        "print id_mid",
        f"alter vg dc = {sign * (point.vgs + STEP):g}",
        "op",
        f"let id_high = {-sign} * i(vd)",
        "print id_high",
        f"alter vg dc = {sign * (point.vgs - STEP):g}",
        "op",
        f"let id_low = {-sign} * i(vd)",
        "print id_low",
        f"alter vg dc = {sign * point.vgs:g}",
        "ac lin 1 1e8 1e8",
        "let cin = imag(-i(vg)) / (2 * pi * 1e8)",
        "print cin",
        ".endc",
        ".end",
        ""])
    figures = spice.run(deck, folder / "run", expect=["id_mid", "id_high", "id_low", "cin"])
    gm = (figures["id_high"] - figures["id_low"]) / (2 * STEP)
    return point, {"id_w": figures["id_mid"] / width, "gm_id": gm / figures["id_mid"],
                   "cgg_w": figures["cin"] / width, "ft": gm / (2 * math.pi * figures["cin"])}


@pytest.mark.parametrize("quantity", ["id_w", "gm_id", "cgg_w", "ft"])
def test_table_agrees_with_a_separate_operating_point_and_ac_run(tables, direct, quantity):
    point, measured = direct
    table = tables.value(point.device, quantity, point.length_um, point.vgs, point.vds, point.vsb, point.temp)
    assert table == pytest.approx(measured[quantity], rel=0.02, abs=0)


def test_pelgrom_vth_coefficient_against_the_kit_parameter():
    data = json.loads(built("pelgrom.json").read_text())
    text = (kit_path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / pelgrom.MISMATCH_FILE).read_text()
    for device in pelgrom.DEVICES:
        # the kit's delvto sigma is per device and per sqrt(um2); a pair spreads sqrt(2) wider
        kit_pair_mv_um = math.sqrt(2) * pelgrom.kit_mismatch(text, device)["delvto"] * 1e3
        assert data["devices"][device]["a_vt_pair_mv_um"] == pytest.approx(kit_pair_mv_um, rel=0.15)
