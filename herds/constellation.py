"""Behavioural cancellation loop over the code constellation of the VM.

Weights are a (segments, 4) complex array: w[b, r] is the weight of segment b
(2^b slices) in select r. Select r multiplies by j^r, and a code pair
(code_i, code_q) puts segment b in the select of its two bits.
"""

import math
from dataclasses import dataclass

import numpy as np

from herds.errors import HerdsError

# select of a segment for its bits (code_i[b], code_q[b])
SELECT = {(1, 1): 0, (0, 1): 1, (0, 0): 2, (1, 0): 3}
NEIGHBOURS = 16
DEGENERATE_GAIN = 1e-6
TIE = 1e-9


@dataclass(frozen=True)
class Figures:
    sic_db: float
    nearest_sic_db: float
    gain_spread_db: float
    weight_error_lsb: float
    degenerate: bool
    common_gain: complex
    worst_residual: float
    worst_phasor: complex


def check_weights(weights):
    try:
        array = np.asarray(weights, dtype=complex)
    except (TypeError, ValueError):
        raise HerdsError("segment weights must be complex numbers") from None
    if array.ndim != 2 or array.shape[1] != 4:
        raise HerdsError(f"segment weights must be a table of 4 selects a segment, not shape {array.shape}")
    if not 1 <= array.shape[0] <= 8:
        raise HerdsError(f"{array.shape[0]} segments: HERDS handles 1 to 8 binary segments")
    bad = np.argwhere(~np.isfinite(array))
    if bad.size:
        segment, select = bad[0]
        raise HerdsError(f"weight of segment {segment} in select {select} is not a finite number")
    return array


def weights_from_table(table, segments):
    """Builds the weight array from {(segment, select): complex}, refusing gaps."""
    array = np.empty((segments, 4), dtype=complex)
    for segment in range(segments):
        for select in range(4):
            if (segment, select) not in table:
                raise HerdsError(f"no weight for segment {segment} in select {select}")
            array[segment, select] = table[(segment, select)]
    extra = set(table) - {(b, r) for b in range(segments) for r in range(4)}
    if extra:
        raise HerdsError(f"weights for unknown segment and select pairs: {sorted(extra)}")
    return check_weights(array)


def ideal_weights(segments=5, unit=1.0):
    scale = np.array([2.0 ** b for b in range(segments)])[:, None]
    return scale * unit * np.array([1, 1j, -1, -1j])[None, :]


def code_points(weights):
    """Actual point of every code pair, indexed [code_i, code_q]."""
    weights = check_weights(weights)
    segments = weights.shape[0]
    levels = 2 ** segments
    codes = np.arange(levels)
    bits = (codes[:, None] >> np.arange(segments)[None, :]) & 1
    table = np.zeros((2, 2), dtype=int)
    for (bit_i, bit_q), select in SELECT.items():
        table[bit_i, bit_q] = select
    chosen = table[bits[:, None, :], bits[None, :, :]]
    return weights[np.arange(segments)[None, None, :], chosen].sum(axis=2)


def ideal_points(segments):
    """Ideal points in units of half a constellation step, in the frame turned by 45 degrees."""
    slices = 2 ** segments - 1
    axis = 2.0 * np.arange(slices + 1) - slices
    return axis[:, None] + 1j * axis[None, :]


def common_gain(points, ideal):
    """Least-squares complex gain g of points = g * ideal over every code."""
    return complex(np.vdot(ideal.ravel(), points.ravel()) / np.vdot(ideal.ravel(), ideal.ravel()).real)


def _codes_of(coordinate, slices):
    """Code or codes whose decision interval holds the coordinate (both codes on a boundary)."""
    position = (coordinate + slices) / 2
    lower = math.floor(position)
    fraction = position - lower
    if abs(fraction - 0.5) < TIE:
        found = {lower, lower + 1}
    else:
        found = {round(position)}
    return sorted({min(max(code, 0), slices) for code in found})


def _worst_nominal(actual, slices):
    """Worst residual over the disc when each phasor takes the code an ideal VM would use."""
    radius = slices + 1
    boundaries = 2.0 * np.arange(slices) - slices + 1
    worst = (-1.0, 0j)

    def consider(phasor, codes_i, codes_q):
        nonlocal worst
        for code_i in codes_i:
            for code_q in codes_q:
                residual = abs(phasor - actual[code_i, code_q])
                if residual > worst[0]:
                    worst = (residual, phasor)

    # cell corners inside the disc
    for index_x, x in enumerate(boundaries):
        for index_y, y in enumerate(boundaries):
            if x * x + y * y <= radius * radius:
                consider(complex(x, y), (index_x, index_x + 1), (index_y, index_y + 1))

    # cell boundaries meeting the circle
    for index, line in enumerate(boundaries):
        if abs(line) >= radius:
            continue
        span = math.sqrt(radius * radius - line * line)
        for other in (span, -span):
            consider(complex(line, other), (index, index + 1), _codes_of(other, slices))
            consider(complex(other, line), _codes_of(other, slices), (index, index + 1))

    # the circle point opposite a code's own point, where it falls in that code's cell
    for code_i in range(slices + 1):
        for code_q in range(slices + 1):
            point = actual[code_i, code_q]
            if abs(point) == 0:
                continue
            phasor = -radius * point / abs(point)
            if code_i in _codes_of(phasor.real, slices) and code_q in _codes_of(phasor.imag, slices):
                consider(phasor, (code_i,), (code_q,))
    return worst


def _nearest_distance(phasors, sites):
    best = np.empty(len(phasors))
    for start in range(0, len(phasors), 4096):
        chunk = phasors[start:start + 4096]
        best[start:start + 4096] = np.abs(chunk[:, None] - sites[None, :]).min(axis=1)
    return best


def _worst_nearest(actual, slices):
    """Worst residual over the disc when each phasor takes its best code.

    The maximum of the distance to the nearest point lies at a Voronoi vertex, where a
    Voronoi edge meets the circle, or on the circle opposite a point. Candidates are
    built from each point's nearest neighbours.
    """
    radius = slices + 1
    sites = np.unique(actual.ravel())
    count = len(sites)
    keep = min(NEIGHBOURS, count - 1)
    candidates = [radius * np.exp(2j * np.pi * np.arange(4096) / 4096)]
    nonzero = sites[np.abs(sites) > 0]
    candidates.append(-radius * nonzero / np.abs(nonzero))
    if keep >= 1:
        distance = np.abs(sites[:, None] - sites[None, :])
        order = np.argsort(distance, axis=1)[:, 1:keep + 1]
        for first in range(keep):
            near = sites[order[:, first]]

            # bisector of a point and a neighbour, met with the circle
            middle = (sites + near) / 2
            direction = 1j * (near - sites) / np.abs(near - sites)
            along = (middle * np.conj(direction)).real
            reach = np.abs(middle) ** 2 - along ** 2
            inside = reach <= radius * radius
            root = np.sqrt(np.maximum(radius * radius - reach, 0))
            for sign in (1, -1):
                candidates.append((middle - (along - sign * root) * direction)[inside])

            # circumcentres with every later neighbour
            for second in range(first + 1, keep):
                other = sites[order[:, second]]
                a, b = near - sites, other - sites
                cross = (np.conj(a) * b).imag
                ok = np.abs(cross) > 1e-12
                centre = 1j * (np.abs(b) ** 2 * a - np.abs(a) ** 2 * b) / (2 * np.where(ok, cross, 1))
                candidates.append((sites + centre)[ok])
    phasors = np.concatenate(candidates)
    phasors = phasors[np.abs(phasors) <= radius * (1 + 1e-12)]
    residual = _nearest_distance(phasors, sites)
    worst = int(np.argmax(residual))
    return float(residual[worst]), complex(phasors[worst])


def gain_spread_db(weights):
    weights = check_weights(weights)
    sums = np.abs(weights.sum(axis=0))
    if sums.min() == 0:
        return math.inf
    return float(20 * math.log10(sums.max() / sums.min()))


def weight_error_lsb(weights):
    weights = check_weights(weights)
    segments = weights.shape[0]
    slices = 2 ** segments - 1
    full = weights[:, 0].sum()
    if abs(full) == 0:
        return math.inf
    unit = abs(full) / slices
    ideal = ideal_weights(segments, unit) * full / abs(full)
    return float(np.abs(weights - ideal).max() / unit)


def evaluate(weights):
    weights = check_weights(weights)
    segments = weights.shape[0]
    slices = 2 ** segments - 1
    radius = slices + 1
    points = code_points(weights)
    ideal = ideal_points(segments)
    gain = common_gain(points, ideal)
    scale = math.sqrt((np.abs(points) ** 2).sum() / (np.abs(ideal) ** 2).sum())
    degenerate = scale == 0 or abs(gain) <= DEGENERATE_GAIN * scale
    if degenerate:
        # a loop that cannot lock cancels nothing
        sic, nearest, residual, phasor = 0.0, 0.0, float(radius), complex(radius, 0)
    else:
        actual = points / gain
        residual, phasor = _worst_nominal(actual, slices)
        nearest_residual, _ = _worst_nearest(actual, slices)
        sic = 20 * math.log10(radius / residual)
        nearest = 20 * math.log10(radius / nearest_residual)
    return Figures(
        sic_db=float(sic),
        nearest_sic_db=float(nearest),
        gain_spread_db=gain_spread_db(weights),
        weight_error_lsb=weight_error_lsb(weights),
        degenerate=bool(degenerate),
        common_gain=gain,
        worst_residual=float(residual),
        worst_phasor=phasor,
    )
