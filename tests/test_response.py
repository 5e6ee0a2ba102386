"""Transimpedance response tests"""

import pathlib

import numpy as np
import pytest

from measure.response import transimpedance
from measure.table import MeasureError, read_table

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SWEEP = np.logspace(5, 10, 5 * 50 + 1)


def one_pole(frequency, resistance, pole):
    zt = resistance / (1 + 1j * frequency / pole)
    return zt.real, zt.imag


def second_order(frequency, resistance, natural, quality):
    x = 1j * frequency / natural
    zt = resistance / (1 + x / quality + x ** 2)
    return zt.real, zt.imag


def from_db(level_db):
    """A real response with the given level in dB."""
    return 10 ** (level_db / 20), np.zeros_like(level_db)


@pytest.mark.parametrize("pole", [200e6, 100e6])
def test_one_pole_bandwidth(pole):
    print(f"one pole at {pole / 1e6:g} MHz")
    result = transimpedance(SWEEP, *one_pole(SWEEP, 5e3, pole))
    assert result["bw_mhz"] == pytest.approx(pole / 1e6, rel=0.01)
    assert result["zt_dbohm"] == pytest.approx(20 * np.log10(5e3), abs=0.01)
    assert result["peaking_db"] == 0.0


def test_ngspice_rc_table():
    table = read_table(CASES / "rc_ac.txt", ["frequency", "zt_re", "zt_im"])
    result = transimpedance(table["frequency"], table["zt_re"], table["zt_im"])
    assert result["bw_mhz"] == pytest.approx(1e-6 / (2 * np.pi * 1e3 * 1e-12), rel=0.01)
    assert result["zt_dbohm"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("quality", [1.5, 0.9, 0.5])
def test_second_order_peaking_and_bandwidth(quality):
    natural = 300e6
    result = transimpedance(SWEEP, *second_order(SWEEP, 4e3, natural, quality))

    # Peak of 1 / (1 - x^2 + j x / Q) is Q / sqrt(1 - 1 / (4 Q^2)) when Q > 1/sqrt(2)
    if quality > 2 ** -0.5:
        expected = 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality ** 2)))
    else:
        expected = 0.0
    assert result["peaking_db"] == pytest.approx(expected, abs=0.01)

    # Half power where x^4 + (1/Q^2 - 2) x^2 - 1 = 0
    b = 1 / quality ** 2 - 2
    x = np.sqrt((-b + np.sqrt(b ** 2 + 4)) / 2)
    assert result["bw_mhz"] == pytest.approx(x * natural / 1e6, rel=0.005)


@pytest.mark.parametrize("low, high", [(2.0, 1.0), (1.0, 2.0)])
def test_peaking_takes_the_higher_of_two_peaks(low, high):
    sweep = np.logspace(5, 10, 5 * 200 + 1)
    position = np.log10(sweep)
    level = (low * np.exp(-((position - np.log10(20e6)) / 0.1) ** 2)
             + high * np.exp(-((position - np.log10(100e6)) / 0.1) ** 2)
             - 20 * np.log10(np.abs(1 + 1j * sweep / 5e9)))
    result = transimpedance(sweep, *from_db(level))
    assert result["peaking_db"] == pytest.approx(max(low, high), abs=0.01)


def test_bandwidth_is_the_first_crossing():
    # A notch of 6 dB at 50 MHz comes before the roll-off
    sweep = np.logspace(5, 10, 5 * 200 + 1)
    position = np.log10(sweep)
    width = 0.1
    level = (-6 * np.exp(-((position - np.log10(50e6)) / width) ** 2)
             - 20 * np.log10(np.abs(1 + 1j * sweep / 2e9)))
    result = transimpedance(sweep, *from_db(level))
    offset = width * np.sqrt(np.log(6 / (10 * np.log10(2))))
    assert result["bw_mhz"] == pytest.approx(50 * 10 ** -offset, rel=0.005)

    # The same notch 1 dB deep leaves the roll-off as the bandwidth
    shallow = level + 5 * np.exp(-((position - np.log10(50e6)) / width) ** 2)
    assert transimpedance(sweep, *from_db(shallow))["bw_mhz"] == pytest.approx(2000, rel=0.01)


def test_sweep_must_reach_midband():
    sweep = np.logspace(np.log10(2e6), 10, 200)
    with pytest.raises(MeasureError, match="is needed"):
        transimpedance(sweep, *one_pole(sweep, 5e3, 200e6))


def test_response_must_fall_3_db():
    sweep = np.logspace(5, 8, 200)
    with pytest.raises(MeasureError, match="never falls"):
        transimpedance(sweep, *one_pole(sweep, 5e3, 200e6))


def test_garbled_sweeps_fail():
    real, imaginary = one_pole(SWEEP, 5e3, 200e6)
    with pytest.raises(MeasureError, match="does not increase"):
        transimpedance(SWEEP[::-1], real, imaginary)
    real[100] = imaginary[100] = 0.0
    with pytest.raises(MeasureError, match="zero"):
        transimpedance(SWEEP, real, imaginary)
