import contextlib
import io
import json
import math

import numpy as np
import pytest

from herds import pelgrom, spice
from herds.cli import main
from herds.errors import HerdsError
from herds.spice import SpiceError

AREAS = [width * length for width, length in pelgrom.SIZES_UM]


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    patch = pytest.MonkeyPatch()
    patch.setattr(pelgrom, "DEVICES_PER_RUN", pelgrom.MIN_SAMPLES)
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed):
            status = main(["gmid", "pelgrom", "--out", str(out)])
    finally:
        patch.undo()
    assert status == 0
    return out, json.loads((out / "pelgrom.json").read_text()), printed.getvalue()


def synthetic_spread(rng, coefficient_mv, beta_percent, area, count):
    single = coefficient_mv / math.sqrt(2 * area)
    vth = 0.4 + rng.normal(0, single * 1e-3, count)
    current = 1e-5 * (1 + rng.normal(0, beta_percent / math.sqrt(2 * area) / 100, count))
    return pelgrom.spread(vth, current)


def short_run(seed, folder, count=4):
    samples = pelgrom.measure("sg13_lv_nmos", 0.5, 0.13, count, seed, folder)
    return samples.vth, samples.current


# fit

def test_fit_recovers_a_known_coefficient_from_synthetic_samples():
    rng = np.random.default_rng(20)
    count = 400
    spreads = [synthetic_spread(rng, 5.0, 0.8, area, count) for area in AREAS]
    vt = pelgrom.fit_through_origin(AREAS, [item.vt_pair_mv for item in spreads])
    beta = pelgrom.fit_through_origin(AREAS, [item.beta_pair_percent for item in spreads])
    tolerance = 3 / math.sqrt(2 * (count - 1))
    assert vt.coefficient == pytest.approx(5.0, rel=tolerance)
    assert beta.coefficient == pytest.approx(0.8, rel=tolerance)


def test_fit_of_exact_points_has_no_residual():
    sigmas = [4.2 / math.sqrt(area) for area in AREAS]
    fit = pelgrom.fit_through_origin(AREAS, sigmas)
    assert fit.coefficient == pytest.approx(4.2, rel=1e-12)
    assert np.allclose(fit.residuals, 0, atol=1e-12)


def test_fit_and_residuals_match_the_hand_calculation():
    # numpy.linalg.lstsq of these sigmas on 1/sqrt(WL) gave 5.50631 and the residuals below
    fit = pelgrom.fit_through_origin(AREAS, [22.0, 10.0, 5.5, 2.8, 1.1])
    assert fit.coefficient == pytest.approx(5.50631, rel=1e-5)
    assert fit.residuals == pytest.approx([0.40249, -0.79875, -0.00631, 0.04685, -0.13125], abs=1e-5)


@pytest.mark.parametrize("span, refused", [(9.99, True), (10.01, False)])
def test_area_span_just_either_side_of_its_limit(span, refused):
    areas = [1.0, 2.0, 4.0, span]
    sigmas = [1.0 / math.sqrt(area) for area in areas]
    if refused:
        with pytest.raises(HerdsError, match="span"):
            pelgrom.fit_through_origin(areas, sigmas)
    else:
        assert pelgrom.fit_through_origin(areas, sigmas).coefficient == pytest.approx(1.0, rel=1e-12)


def test_fewer_sizes_than_required_are_refused():
    areas = AREAS[:pelgrom.MIN_SIZES - 1]
    with pytest.raises(HerdsError, match="sizes"):
        pelgrom.fit_through_origin(areas, [1.0 / math.sqrt(area) for area in areas])


def test_a_narrow_span_of_areas_is_refused():
    areas = [1.0, 1.5, 2.0, 3.0]
    with pytest.raises(HerdsError, match="span"):
        pelgrom.fit_through_origin(areas, [1.0 / math.sqrt(area) for area in areas])


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -1.0])
def test_a_bad_sigma_is_refused(bad):
    sigmas = [1.0 / math.sqrt(area) for area in AREAS]
    sigmas[2] = bad
    with pytest.raises(HerdsError):
        pelgrom.fit_through_origin(AREAS, sigmas)


@pytest.mark.parametrize("swap", [False, True])
def test_the_greatest_relative_residual_is_the_worst(swap):
    # the first size has the larger residual in mV but the smaller against its fitted sigma
    fitted, residuals, expected = [2.0, 1.0], [0.4, -0.3], 1
    if swap:
        fitted, residuals, expected = fitted[::-1], residuals[::-1], 0
    fit = pelgrom.Fit(1.0, np.array(fitted), np.array(residuals))
    assert pelgrom.worst(fit) == expected


# samples

def test_spread_matches_the_hand_calculation():
    # 100 samples of 0.45 +- 10 mV in the order + - - +, so the pairs differ by +-20 mV in turn.
    # sample sigma 10 mV sqrt(100/99), pair 14.2134 mV; pair differences 20 mV sqrt(50/49) = 20.2031 mV;
    # currents 1e-5 (1 +- 0.02) give a beta pair sigma of 2 % sqrt(2) sqrt(100/99) = 2.84268 % and
    # pair differences of 4 % sqrt(50/49) = 4.04061 %
    signs = np.tile([1.0, -1.0, -1.0, 1.0], 25)
    result = pelgrom.spread(0.45 + 0.01 * signs, 1e-5 * (1 + 0.02 * signs))
    assert result.vt_pair_mv == pytest.approx(14.2134, rel=1e-5)
    assert result.vt_difference_mv == pytest.approx(20.2031, rel=1e-5)
    assert result.beta_pair_percent == pytest.approx(2.84268, rel=1e-5)
    assert result.beta_difference_percent == pytest.approx(4.04061, rel=1e-5)


@pytest.mark.parametrize("count", [pelgrom.MIN_SAMPLES - 2, pelgrom.MIN_SAMPLES + 1])
def test_too_few_or_an_odd_count_of_samples_is_refused(count):
    with pytest.raises(HerdsError, match="samples"):
        pelgrom.spread(np.full(count, 0.4), np.full(count, 1e-5))


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_a_sample_that_is_not_finite_is_refused(bad):
    vth = np.linspace(0.4, 0.5, pelgrom.MIN_SAMPLES)
    vth[7] = bad
    with pytest.raises(HerdsError, match="finite"):
        pelgrom.spread(vth, np.full(vth.size, 1e-5))


def test_a_current_that_is_not_positive_is_refused():
    current = np.full(pelgrom.MIN_SAMPLES, 1e-5)
    current[3] = 0.0
    with pytest.raises(HerdsError, match="positive"):
        pelgrom.spread(np.linspace(0.4, 0.5, current.size), current)


# kit values

def test_kit_mismatch_values_are_read():
    text = ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n.param sg13g2_lv_pmos_factuo_mm  = 0.0033\n" \
           ".param sg13g2_lv_pmos_dw_mm = 4e-9\n.param sg13g2_lv_pmos_dl_mm = 2e-9\n"
    assert pelgrom.kit_mismatch(text, "sg13_lv_pmos") == {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}


def test_a_missing_or_garbled_kit_value_is_refused():
    text = ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_nmos_factuo_mm = 0.005\n"
    with pytest.raises(HerdsError, match="dw_mm"):
        pelgrom.kit_mismatch(text, "sg13_lv_nmos")
    text += ".param sg13g2_lv_nmos_dw_mm = four\n.param sg13g2_lv_nmos_dl_mm = 2e-9\n"
    with pytest.raises(HerdsError, match="not a number"):
        pelgrom.kit_mismatch(text, "sg13_lv_nmos")


# ngspice runs

def test_the_same_seed_gives_the_same_samples_and_another_seed_others(tmp_path):
    first = short_run(5, tmp_path / "first")
    again = short_run(5, tmp_path / "again")
    other = short_run(6, tmp_path / "other")
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert np.all(first[0] != other[0])
    assert np.unique(first[0]).size == first[0].size


def test_a_missing_vth_figure_is_reported(tmp_path, monkeypatch):
    real = spice.run

    def run(deck, *args, **kwargs):
        return real(deck.replace("print vth2\n", ""), *args, **kwargs)

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(SpiceError, match="vth2"):
        short_run(5, tmp_path / "missing")


def test_command_reports_the_pair_fits_seeds_bias_and_run(report):
    _, data, _ = report
    assert set(data["devices"]) == set(pelgrom.DEVICES)
    assert data["samples_per_size"] == pelgrom.MIN_SAMPLES
    assert data["seeds"] == {device: list(seeds) for device, seeds in pelgrom.SEEDS.items()}
    assert data["bias"]["vds_v"] == pelgrom.VDS_V and data["bias"]["vov_v"] == pelgrom.VOV_V
    assert data["run"]["section"] == "mos_tt_mismatch"
    assert data["run"]["ngspice"].startswith("ngspice-")
    for entry in data["devices"].values():
        assert entry["a_vt_pair_mv_um"] > 0 and entry["a_beta_pair_percent_um"] > 0
        assert len(entry["sizes"]) == len(pelgrom.SIZES_UM)
        greatest = max(entry["sizes"], key=lambda size: abs(size["residual_vt_pair_mv"]) / size["fit_vt_pair_mv"])
        worst = entry["worst_vt_residual"]
        assert (worst["w_um"], worst["l_um"]) == (greatest["w_um"], greatest["l_um"])
        assert worst["residual_mv"] == greatest["residual_vt_pair_mv"]


def test_fitted_sigma_at_one_size_matches_its_own_samples(report):
    _, data, _ = report
    size = data["devices"]["sg13_lv_nmos"]["sizes"][0]
    table = np.loadtxt(f"{size['folder']}/samples.txt", skiprows=1)
    vth, current = table[:, 0], table[:, 1]
    assert vth.size == size["samples"] == pelgrom.MIN_SAMPLES
    assert size["sigma_vt_pair_mv"] == pytest.approx(math.sqrt(2) * np.std(vth, ddof=1) * 1e3, rel=1e-9)
    beta = current / current.mean() - 1
    assert size["sigma_beta_pair_percent"] == pytest.approx(math.sqrt(2) * np.std(beta, ddof=1) * 100, rel=1e-9)
    assert size["fit_vt_pair_mv"] + size["residual_vt_pair_mv"] == pytest.approx(size["sigma_vt_pair_mv"], rel=1e-12)


def test_command_prints_the_table_and_cpu_time(report):
    out, data, printed = report
    assert "pair coefficients" in printed and "pair coefficients" in data["definition"]
    assert printed.count("sg13_lv_nmos ") == len(pelgrom.SIZES_UM)
    assert "cpu time:" in printed and data["cpu_s"]["ngspice"] > 0
    assert (out / "pelgrom" / "sg13_lv_pmos_10x2" / "deck.sp").is_file()


def test_seeds_that_do_not_cover_the_sizes_are_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(pelgrom, "SEEDS", {"sg13_lv_nmos": (1, 2), "sg13_lv_pmos": (3, 4)})
    assert main(["gmid", "pelgrom", "--out", str(tmp_path / "gmid")]) == 1
    assert "seeds" in capsys.readouterr().err


def test_kit_without_its_mismatch_library_gives_one_line(tmp_path, capsys, monkeypatch):
    (tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    earlier = tmp_path / "gmid" / "pelgrom.json"
    earlier.parent.mkdir()
    earlier.write_text("{}")
    assert main(["gmid", "pelgrom", "--out", str(tmp_path / "gmid")]) == 1
    error = capsys.readouterr().err
    assert pelgrom.MISMATCH_FILE in error and len(error.strip().splitlines()) == 1
    assert not earlier.exists()
