"""Integrated input noise tests"""

import numpy as np
import pytest

from measure import noise
from measure.noise import input_noise, power_law_integral
from measure.table import MeasureError

LOW, HIGH = 1e6, 200e6
NOISE_SWEEP = np.logspace(5, 9, 4 * 20 + 1)
AC_SWEEP = np.logspace(5, 10, 5 * 20 + 1)


def flat_zt(magnitude, phase=0.3):
    zt = magnitude * np.exp(1j * phase) * np.ones_like(AC_SWEEP)
    return AC_SWEEP, zt.real, zt.imag


@pytest.mark.parametrize("magnitude", [1e3, 2e3])
def test_white_density(magnitude):
    onoise = np.full_like(NOISE_SWEEP, 2e-6)
    current = input_noise(NOISE_SWEEP, onoise, *flat_zt(magnitude))
    assert current == pytest.approx(2e-6 * np.sqrt(HIGH - LOW) / magnitude, rel=1e-9)


@pytest.mark.parametrize("points_per_decade", [3, 20])
def test_rising_slope_is_exact_on_any_grid(points_per_decade):
    # onoise = k f gives k^2 (f2^3 - f1^3) / 3, as in a noise-gain zero
    sweep = np.logspace(5, 9, 4 * points_per_decade + 1)
    k = 1e-14
    current = input_noise(sweep, k * sweep, *flat_zt(1e3))
    assert current == pytest.approx(k * np.sqrt((HIGH ** 3 - LOW ** 3) / 3) / 1e3, rel=1e-9)


def test_inverse_frequency_density():
    sweep = np.logspace(5, 9, 4 * 7 + 1)
    integral = power_law_integral(sweep, 4e-6 / sweep, LOW, HIGH)
    assert integral == pytest.approx(4e-6 * np.log(HIGH / LOW), rel=1e-9)


def test_midband_zt_is_read_at_1_mhz():
    # |Zt| falls from 2 kohm to 1 kohm through a pole, so only 1 MHz counts
    onoise = np.full_like(NOISE_SWEEP, 1e-6)
    zt = 2e3 / (1 + 1j * AC_SWEEP / 200e6)
    current = input_noise(NOISE_SWEEP, onoise, AC_SWEEP, zt.real, zt.imag)
    midband = 2e3 / abs(1 + 1j * 1e6 / 200e6)
    assert current == pytest.approx(1e-6 * np.sqrt(HIGH - LOW) / midband, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(2e6, 1e9), (1e5, 100e6)])
def test_noise_sweep_must_span_the_band(start, stop):
    sweep = np.logspace(np.log10(start), np.log10(stop), 60)
    with pytest.raises(MeasureError, match="is needed"):
        input_noise(sweep, np.full_like(sweep, 1e-6), *flat_zt(1e3))


def test_ac_sweep_must_reach_midband():
    sweep = np.logspace(np.log10(2e6), 10, 60)
    with pytest.raises(MeasureError, match="is needed"):
        input_noise(NOISE_SWEEP, np.full_like(NOISE_SWEEP, 1e-6), sweep, np.ones(60), np.zeros(60))


def test_garbled_density_fails():
    onoise = np.full_like(NOISE_SWEEP, 1e-6)
    onoise[30] = 0.0
    with pytest.raises(MeasureError, match="zero"):
        input_noise(NOISE_SWEEP, onoise, *flat_zt(1e3))
    with pytest.raises(MeasureError, match="does not increase"):
        input_noise(NOISE_SWEEP[::-1], np.full_like(NOISE_SWEEP, 1e-6), *flat_zt(1e3))


def test_density_over_flat_zt():
    onoise = np.full_like(NOISE_SWEEP, 3e-6)
    frequency, density = noise.input_density(NOISE_SWEEP, onoise, *flat_zt(1.5e3))
    assert np.array_equal(frequency, NOISE_SWEEP)
    assert density == pytest.approx(np.full_like(NOISE_SWEEP, 2e-9), rel=1e-12)


def test_density_takes_zt_point_by_point_on_a_shared_sweep():
    # One pole at 200 MHz, on the noise bench's own grid
    zt = 2e3 / (1 + 1j * NOISE_SWEEP / 200e6)
    onoise = 1e-6 * (1 + NOISE_SWEEP / 1e8)
    _, density = noise.input_density(NOISE_SWEEP, onoise, NOISE_SWEEP, zt.real, zt.imag)
    assert density == pytest.approx(onoise / np.abs(zt), rel=1e-9)


def test_density_on_a_coarser_ac_sweep_follows_a_power_law():
    # |Zt| = 1e11 / f is a straight line in dB against log f, so it interpolates exactly
    sweep = np.logspace(5, 10, 6)
    zt = 1e11 / sweep
    _, density = noise.input_density(NOISE_SWEEP, np.full_like(NOISE_SWEEP, 1e-6), sweep, zt, np.zeros(6))
    assert density == pytest.approx(1e-6 * NOISE_SWEEP / 1e11, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(2e5, 1e10), (1e5, 5e8)])
def test_density_needs_zt_over_the_noise_sweep(start, stop):
    sweep = np.logspace(np.log10(start), np.log10(stop), 60)
    with pytest.raises(MeasureError, match="is needed"):
        noise.input_density(NOISE_SWEEP, np.full_like(NOISE_SWEEP, 1e-6), sweep, np.ones(60), np.zeros(60))


def test_garbled_density_sweep_fails():
    onoise = np.full_like(NOISE_SWEEP, 1e-6)
    for value in (0.0, -1e-9):
        onoise[10] = value
        with pytest.raises(MeasureError, match="zero or negative"):
            noise.input_density(NOISE_SWEEP, onoise, *flat_zt(1e3))
    onoise[10] = 1e-6
    with pytest.raises(MeasureError, match="densities"):
        noise.input_density(NOISE_SWEEP, onoise[:-1], *flat_zt(1e3))
    with pytest.raises(MeasureError, match="does not increase"):
        noise.input_density(NOISE_SWEEP[::-1], onoise, *flat_zt(1e3))


SUMMARY = """onoise_total = 5.000000e-04
onoise_total.m.x1.xm1.msky130_fd_pr__nfet_01v8 = 3.000000e-04
onoise_total.m.x1.xm1.msky130_fd_pr__nfet_01v8.id = 2.900000e-04
onoise_total.m.x1.xm1.msky130_fd_pr__nfet_01v8.1overf = 7.000000e-05
onoise_total_r.x1.xrf.rbody = 4.000000e-04
onoise_total_r.x1.xrf.rbody_thermal = 4.000000e-04
"""


def test_device_shares_fold_parts():
    total, shares = noise.device_shares(SUMMARY)
    assert total == 5e-4
    assert shares == [("x1.xrf.rbody", pytest.approx(0.64)), ("m.x1.xm1.msky130_fd_pr__nfet_01v8", pytest.approx(0.36))]


def test_device_shares_order_follows_size():
    swapped = SUMMARY.replace("3.000000e-04", "4.500000e-04").replace("rbody = 4.000000e-04", "rbody = 2.000000e-04")
    _, shares = noise.device_shares(swapped)
    assert [device for device, _ in shares] == ["m.x1.xm1.msky130_fd_pr__nfet_01v8", "x1.xrf.rbody"]
    assert shares[0][1] == pytest.approx(0.81) and shares[1][1] == pytest.approx(0.16)


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-4\n", SUMMARY.replace("onoise_total = 5.000000e-04\n", ""),
                                  SUMMARY.replace("onoise_total = 5.000000e-04", "onoise_total = 0")])
def test_device_shares_need_a_summary(text):
    with pytest.raises(MeasureError):
        noise.device_shares(text)
