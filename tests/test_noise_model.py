import math

import pytest

from herds import theory
from herds.errors import HerdsError


@pytest.mark.parametrize("index, table_i", [(0, 6.4), (1, 9.8), (2, 12.3)], ids=["disabled", "full-code", "minimum"])
def test_paper_values_give_table_i(index, table_i):
    assert theory.receiver_nf_db()[index] == pytest.approx(table_i, abs=0.2)


def test_added_nf_matches_the_hand_calculation():
    # Rsh = 4 gamma/(1 - 4 gamma) 98 = 419.34 Ohm; at full code with Rm2 + Rsw2 = 60 Ohm the shunt is
    # 419.34 || 470.69 || 110 = 73.529 Ohm; with the op-amp's 132.22 Ohm equation (3) gives F 4.3476
    # and 8.9823, which differ by 3.151 dB
    assert theory.added_nf_db(vm_series=60.0) == pytest.approx(3.151, abs=0.001)
    assert theory.added_nf_db() == pytest.approx(9.8 - 6.4, abs=0.2)


def test_minimum_amplitude_nf_rises_as_vm_resistance_falls():
    figures = [theory.receiver_nf_db(vm_series=series)[2] for series in (400, 200, 100, 48, 24, 12, 6)]
    assert all(lower < higher for lower, higher in zip(figures, figures[1:]))


def test_shunt_hand_value():
    # 4 gamma / (1 - 4 gamma) * 48 with gamma = 2/pi^2
    gamma = 2 / math.pi ** 2
    assert theory.shunt_resistance(48) == pytest.approx(4 * gamma / (1 - 4 * gamma) * 48, rel=1e-12)
    assert theory.shunt_resistance(48) == pytest.approx(205.391, abs=1e-3)


def test_matched_ideal_mixer_first_limit():
    # Rm + Rsw = Rs with a noiseless TIA gives F = pi^2/4, the 3.9 dB of Section III-B
    factor = theory.noise_factor(50, 50, theory.shunt_resistance(100), 1e15, 1e-15)
    assert factor == pytest.approx(math.pi ** 2 / 4, rel=1e-9)


@pytest.mark.parametrize("value", [0.0, -48.0, math.nan])
@pytest.mark.parametrize("name", ["vm_series", "mixer_series", "rs", "rs2", "rf"])
def test_bad_resistance_is_refused(name, value):
    with pytest.raises(HerdsError):
        theory.receiver_nf_db(**{name: value})
    with pytest.raises(HerdsError):
        theory.added_nf_db(**{name: value})


@pytest.mark.parametrize("value", [0, -1.0, math.nan])
def test_bad_shunt_input_is_refused(value):
    with pytest.raises(HerdsError):
        theory.shunt_resistance(value)
