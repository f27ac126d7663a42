import math

import numpy as np
import pytest

from herds import constellation, theory
from herds.errors import HerdsError


def brute_force_sic(weights, step=0.05):
    """Second computation of the nominal-code figure on a grid of phasors over the disc."""
    segments = weights.shape[0]
    slices = 2 ** segments - 1
    radius = slices + 1
    points = constellation.code_points(weights)
    actual = points / constellation.common_gain(points, constellation.ideal_points(segments))
    axis = np.arange(-radius, radius + step / 2, step)
    x, y = np.meshgrid(axis, axis)
    phasor = (x + 1j * y)[x ** 2 + y ** 2 <= radius ** 2]
    code_i = np.clip(np.rint((phasor.real + slices) / 2), 0, slices).astype(int)
    code_q = np.clip(np.rint((phasor.imag + slices) / 2), 0, slices).astype(int)
    residual = np.abs(phasor - actual[code_i, code_q]).max()
    return 20 * math.log10(radius / residual)


def points_by_loop(weights):
    """Code points built bit by bit from the select table of the architecture."""
    select = {(1, 1): 0, (0, 1): 1, (0, 0): 2, (1, 0): 3}
    segments = weights.shape[0]
    levels = 2 ** segments
    points = np.zeros((levels, levels), dtype=complex)
    for code_i in range(levels):
        for code_q in range(levels):
            for bit in range(segments):
                points[code_i, code_q] += weights[bit, select[(code_i >> bit) & 1, (code_q >> bit) & 1]]
    return points


def distance_to_nearest(phasors, sites, chunk=1024):
    best = np.empty(len(phasors))
    for start in range(0, len(phasors), chunk):
        part = phasors[start:start + chunk]
        best[start:start + chunk] = np.abs(part[:, None] - sites[None, :]).min(axis=1)
    return best


def onto_disc(phasors, radius):
    # projecting onto the disc brings no two phasors further apart, so a clipped grid still covers it
    return phasors * (radius / np.maximum(np.abs(phasors), radius))


def brute_force_nearest_sic(weights, coarse=0.1, fine=0.002):
    """Second computation of the best-code figure on a coarse grid, refined near its maximum."""
    segments = weights.shape[0]
    slices = 2 ** segments - 1
    radius = slices + 1
    points = points_by_loop(weights)
    # ideal points in half steps, in the frame turned by 45 degrees
    axis = 2.0 * np.arange(slices + 1) - slices
    ideal = axis[:, None] + 1j * axis[None, :]
    gain = (np.conj(ideal) * points).sum() / (np.abs(ideal) ** 2).sum()
    sites = (points / gain).ravel()
    line = np.arange(-radius, radius + coarse / 2, coarse)
    grid = (line[:, None] + 1j * line[None, :]).ravel()
    residual = distance_to_nearest(onto_disc(grid, radius), sites)
    circle = radius * np.exp(2j * np.pi * np.arange(2 ** 16) / 2 ** 16)
    worst = max(residual.max(), distance_to_nearest(circle, sites).max())
    # the distance is 1-Lipschitz, so the worst phasor lies in the cell of a point within this of the top
    offset = np.arange(-coarse / 2, coarse / 2 + fine / 2, fine)
    square = (offset[:, None] + 1j * offset[None, :]).ravel()
    for centre in grid[residual >= residual.max() - coarse / math.sqrt(2)]:
        worst = max(worst, distance_to_nearest(onto_disc(centre + square, radius), sites).max())
    return 20 * math.log10(radius / worst)


def scaled_lsb(factor):
    weights = constellation.ideal_weights(5)
    weights[0] *= factor
    return weights


@pytest.mark.parametrize("segments, expected", [(5, 27.09), (2, 9.03)])
def test_ideal_weights_give_equation_2(segments, expected):
    unit = 0.37 * np.exp(1.1j)
    figures = constellation.evaluate(constellation.ideal_weights(segments, unit))
    assert figures.sic_db == pytest.approx(expected, abs=0.01)
    assert figures.sic_db == pytest.approx(theory.sic_db(2 ** segments - 1), abs=1e-9)
    assert figures.nearest_sic_db == pytest.approx(expected, abs=0.01)
    assert figures.gain_spread_db == pytest.approx(0, abs=1e-9)
    assert figures.weight_error_lsb == pytest.approx(0, abs=1e-9)
    assert not figures.degenerate


def test_ideal_code_points_follow_the_45_degree_frame():
    points = constellation.code_points(constellation.ideal_weights(5))
    assert points[31, 31] == pytest.approx(31)
    assert points[0, 31] == pytest.approx(31j)
    assert points[0, 0] == pytest.approx(-31)
    assert points[31, 0] == pytest.approx(-31j)
    turned = points * (1 + 1j)
    assert turned[5, 20] == pytest.approx((2 * 5 - 31) + 1j * (2 * 20 - 31))


def test_open_resistor_in_one_slice_segment_fails_sic():
    figures = constellation.evaluate(scaled_lsb(0.5))
    assert figures.sic_db < 25
    assert figures.nearest_sic_db >= figures.sic_db
    assert figures.sic_db == pytest.approx(brute_force_sic(scaled_lsb(0.5)), abs=0.02)


def test_crossed_selects_of_sixteen_slice_segment_fail_sic_and_spread():
    weights = constellation.ideal_weights(5)
    weights[4] = weights[4][[0, 3, 2, 1]]
    figures = constellation.evaluate(weights)
    assert figures.sic_db < 25
    assert figures.gain_spread_db > 0.3
    assert figures.gain_spread_db == pytest.approx(20 * math.log10(31), abs=1e-6)


def test_mirrored_constellation_fails_without_raising():
    figures = constellation.evaluate(np.conj(constellation.ideal_weights(5)))
    assert figures.degenerate
    assert figures.sic_db < 25
    assert math.isfinite(figures.sic_db)


def test_weights_differing_by_a_null_vector_give_the_same_points():
    weights = constellation.ideal_weights(5) * np.exp(0.3j)
    moved = weights.copy()
    moved[3] += 0.5 * np.exp(0.3j)
    moved[4] -= 0.5 * np.exp(0.3j)
    first, second = constellation.evaluate(weights), constellation.evaluate(moved)
    np.testing.assert_allclose(constellation.code_points(weights), constellation.code_points(moved), atol=1e-12)
    assert first.sic_db == pytest.approx(second.sic_db, abs=1e-9)
    assert first.gain_spread_db == pytest.approx(second.gain_spread_db, abs=1e-9)
    # the per-segment error sees what the code points cannot
    assert second.weight_error_lsb == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("select_a, select_b", [(1, 3), (0, 2)])
def test_unequal_quadrant_gains_in_both_orders(select_a, select_b):
    spreads = []
    for high, low in ((select_a, select_b), (select_b, select_a)):
        weights = constellation.ideal_weights(5)
        weights[:, high] *= 1.05
        weights[:, low] *= 0.98
        spreads.append(constellation.gain_spread_db(weights))
    assert spreads[0] == pytest.approx(spreads[1], abs=1e-12)
    assert spreads[0] == pytest.approx(20 * math.log10(1.05 / 0.98), abs=1e-9)


@pytest.mark.parametrize("factor, above", [(0.752, True), (0.738, False)])
def test_sic_each_side_of_25_db(factor, above):
    # the factors put the figure about 0.05 dB above and below the limit
    figure = constellation.evaluate(scaled_lsb(factor)).sic_db
    assert (figure >= 25) is above
    assert abs(figure - 25) < 0.1
    assert figure == pytest.approx(brute_force_sic(scaled_lsb(factor)), abs=0.02)


@pytest.mark.parametrize("spread, above", [(0.29, False), (0.31, True)])
def test_gain_spread_each_side_of_03_db(spread, above):
    weights = constellation.ideal_weights(5)
    weights[:, 2] *= 10 ** (spread / 20)
    figure = constellation.gain_spread_db(weights)
    assert figure == pytest.approx(spread, abs=1e-9)
    assert (figure > 0.3) is above


@pytest.mark.parametrize("error, above", [(0.49, False), (0.51, True)])
def test_weight_error_each_side_of_half_lsb(error, above):
    weights = constellation.ideal_weights(5)
    weights[2, 1] += error * np.exp(0.4j)
    figure = constellation.weight_error_lsb(weights)
    assert figure == pytest.approx(error, abs=1e-9)
    assert (figure > 0.5) is above


def test_worst_weight_error_found_in_either_segment_order():
    for first, second in ((1, 3), (3, 1)):
        weights = constellation.ideal_weights(5)
        weights[first, 2] += 0.2
        weights[second, 1] += 0.45j
        assert constellation.weight_error_lsb(weights) == pytest.approx(0.45, abs=1e-9)


def test_missing_segment_is_refused():
    table = {(b, r): complex(2 ** b) * 1j ** r for b in range(5) for r in range(4)}
    del table[(3, 2)]
    with pytest.raises(HerdsError, match="segment 3 in select 2"):
        constellation.weights_from_table(table, 5)
    with pytest.raises(HerdsError, match="4 selects"):
        constellation.evaluate(constellation.ideal_weights(5)[:, :3])


def test_nan_weight_is_refused():
    weights = constellation.ideal_weights(5)
    weights[2, 1] = complex(math.nan, 0)
    with pytest.raises(HerdsError, match="segment 2 in select 1"):
        constellation.evaluate(weights)


# seed 6 puts the worst point on a circumcentre, seed 40 on a cell edge met with the circle, and
# seed 4 on a Voronoi vertex whose three points were not all among 12 nearest neighbours
@pytest.mark.parametrize("seed", [4, 6, 40])
def test_nearest_figure_of_uneven_weights_matches_a_dense_grid(seed):
    rng = np.random.default_rng(seed)
    sign = rng.choice([-1.0, 1.0], (5, 4))
    gain = 1 + sign * rng.uniform(0.01, 0.03, (5, 4))
    phase = np.deg2rad(rng.uniform(-3, 3, (5, 4)))
    weights = constellation.ideal_weights(5) * gain * np.exp(1j * phase)
    figure = constellation.evaluate(weights).nearest_sic_db
    # the fine step finds a worst residual of about 2.3 to within 0.002 / sqrt(2), which is 0.006 dB
    assert figure == pytest.approx(brute_force_nearest_sic(weights), abs=0.01)


@pytest.mark.parametrize("select", [0, 2])
def test_select_whose_full_code_sum_is_zero_gives_infinite_figures(select):
    # the 16-slice segment at -15 or +15 cancels 1 + 2 + 4 + 8 of the others
    weights = constellation.ideal_weights(5)
    weights[4, select] = -weights[:4, select].sum()
    assert weights[:, select].sum() == 0
    assert constellation.gain_spread_db(weights) == math.inf
    if select == 0:
        assert constellation.weight_error_lsb(weights) == math.inf


@pytest.mark.parametrize("segments, taken", [(0, False), (1, True), (8, True), (9, False)])
def test_segment_count_just_either_side_of_its_bounds(segments, taken):
    weights = np.ones((segments, 4), dtype=complex)
    if taken:
        assert constellation.check_weights(weights).shape == (segments, 4)
    else:
        with pytest.raises(HerdsError, match="1 to 8 binary segments"):
            constellation.check_weights(weights)
