import math

import pytest

from herds import theory
from herds.cli import main
from herds.errors import HerdsError


@pytest.mark.parametrize("slices, text", [("31", "27.1 dB"), ("3", "9.0 dB")])
def test_sic_prints_equation_2(capsys, slices, text):
    assert main(["sic", "--slices", slices]) == 0
    assert text in capsys.readouterr().out


@pytest.mark.parametrize("slices", ["0", "-3", "2.5", "many"])
def test_sic_refuses_bad_slice_count(capsys, slices):
    assert main(["sic", "--slices", slices]) == 1
    assert "integer" in capsys.readouterr().err


def test_sic_hand_value():
    # 20 log10((1/2 + 1/62) / (sqrt(2)/62)) for 31 slices
    assert theory.sic_db(31) == pytest.approx(20 * math.log10((0.5 + 1 / 62) / (math.sqrt(2) / 62)), abs=1e-12)
    assert theory.sic_db(1) == pytest.approx(20 * math.log10(2 / math.sqrt(2)), abs=1e-12)


def test_delay_prints_paper_values(capsys):
    assert main(["delay", "--sic", "20", "30", "--bw", "16.25e6", "--integrated"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[2:]]
    assert rows == [["20.0", "3.4", "3.4"], ["30.0", "1.1", "1.1"]]


def test_delay_hand_value():
    # band edge, 20 dB, 16.25 MHz: 2/(pi BW) asin(0.05)
    exact, small = theory.group_delay_s(20, 16.25e6)
    assert exact == pytest.approx(2 / (math.pi * 16.25e6) * math.asin(0.05), rel=1e-12)
    assert small == pytest.approx(0.1 / (math.pi * 16.25e6), rel=1e-12)
    integrated, _ = theory.group_delay_s(20, 16.25e6, integrated=True)
    assert integrated / exact == pytest.approx(math.sqrt(3), rel=1e-12)


@pytest.mark.parametrize("bandwidth", ["0", "-1e6"])
def test_delay_refuses_bandwidth(capsys, bandwidth):
    assert main(["delay", "--sic", "20", f"--bw={bandwidth}"]) == 1
    assert "bandwidth" in capsys.readouterr().err


@pytest.mark.parametrize("sic", ["0", "-0.01", "-6", "-6.02", "-10"])
def test_delay_refuses_every_cancellation_not_above_0_db(capsys, sic):
    assert main(["delay", f"--sic={sic}", "--bw", "16.25e6"]) == 1
    assert "must lie above 0 dB" in capsys.readouterr().err


def test_delay_takes_a_cancellation_just_above_0_db():
    # 10^(-0.01/20)/2 = 0.49942, asin of it 0.52293 rad, times 2/(pi 16.25 MHz)
    exact, _ = theory.group_delay_s(0.01, 16.25e6)
    assert exact == pytest.approx(20.487e-9, rel=1e-4)


def test_delay_refuses_a_cancellation_that_is_not_a_number():
    with pytest.raises(HerdsError):
        theory.group_delay_s(math.nan, 16.25e6)
