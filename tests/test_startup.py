"""Start-up time tests"""

import numpy as np
import pytest

from measure.startup import last_band_entry, reference_time, startup_time
from measure.table import MeasureError

US = 1e-6
FINAL = 20e-6


def run(vdd=1.8, extra=5.0):
    """Time grid from 0 to t_ref + extra us, 1 ns steps."""
    end = reference_time(vdd) + extra * US
    return np.linspace(0, end, int(round(end / 1e-9)) + 1)


def rise(time, start, tau):
    return FINAL * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def branch_off(time, off=9.3 * US):
    """Start-up branch of 5 uA that lets go at a given time."""
    return 5e-6 * np.exp(-np.clip(time - off, 0, None) / (50e-9))


def test_reference_time():
    assert reference_time(1.62) == pytest.approx(10 * US)
    assert reference_time(1.8) == pytest.approx(9 * US)
    assert reference_time(1.98) == pytest.approx(10 * US * 1.62 / 1.98)
    with pytest.raises(MeasureError):
        reference_time(0.0)


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_clean_exponential(vdd):
    time = run(vdd)
    start = reference_time(vdd) + 0.2 * US
    ibias = rise(time, start, 0.1 * US)
    delay = startup_time(time, ibias, branch_off(time, start), vdd)
    # 90 % of an exponential is reached after tau ln 10
    assert delay == pytest.approx(0.2 * US + 0.1 * US * np.log(10), abs=2e-9)


def test_bias_up_before_reference_reads_zero():
    time = run()
    assert startup_time(time, rise(time, 5 * US, 0.1 * US), branch_off(time, 5 * US), 1.8) == 0.0


def test_overshoot_is_timed_at_its_late_band_entry():
    # Linear rise to 160 % by 9.5 us, then decay to the final value
    time = run()
    ibias = np.interp(time, [0, 9.2 * US, 9.5 * US], [0, 0, 1.6 * FINAL])
    late = time > 9.5 * US
    ibias[late] = FINAL * (1 + 0.6 * np.exp(-(time[late] - 9.5 * US) / (0.5 * US)))
    delay = startup_time(time, ibias, branch_off(time), 1.8)

    # 110 % is reached when 0.6 exp(-x / 0.5 us) = 0.1
    expected = 9.5 * US + 0.5 * US * np.log(6) - 9 * US
    assert delay == pytest.approx(expected, abs=2e-9)
    first_ninety = 9.2 * US + 0.3 * US * 0.9 / 1.6 - 9 * US
    assert abs(delay - first_ninety) > 0.9 * US


def test_collapse_and_recovery_is_timed_at_the_recovery():
    time = run()
    ibias = np.interp(time, [0, 9.2 * US, 9.3 * US, 9.6 * US, 9.8 * US, 10 * US],
                      [0, 0, FINAL, FINAL, 0.1 * FINAL, 0.1 * FINAL])
    late = time > 10 * US
    ibias[late] = FINAL * (1 - 0.9 * np.exp(-(time[late] - 10 * US) / (0.1 * US)))
    delay = startup_time(time, ibias, branch_off(time), 1.8)
    assert delay == pytest.approx(1 * US + 0.1 * US * np.log(9), abs=2e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_branch_that_stays_on_fails(sign):
    time = run()
    ibias = rise(time, 9.2 * US, 0.1 * US)
    with pytest.raises(MeasureError, match="start-up branch"):
        startup_time(time, ibias, sign * np.full_like(time, 5e-6), 1.8)

    # 0.5 % of the bias at t_ref + 2 us is let through
    assert startup_time(time, ibias, sign * np.full_like(time, 0.1e-6), 1.8) > 0


def test_branch_is_probed_at_two_microseconds():
    # Off at 10.7 us passes, off at 11.1 us fails
    time = run()
    ibias = rise(time, 9.2 * US, 0.1 * US)
    startup_time(time, ibias, branch_off(time, 10.7 * US), 1.8)
    with pytest.raises(MeasureError, match="start-up branch"):
        startup_time(time, ibias, branch_off(time, 11.1 * US), 1.8)


def test_dead_bias_fails():
    time = run()
    with pytest.raises(MeasureError, match="bias not up"):
        startup_time(time, 1e-6 * np.ones_like(time), np.zeros_like(time), 1.8)


def test_short_run_fails():
    time = run(extra=4.9)
    with pytest.raises(MeasureError, match="run ends"):
        startup_time(time, rise(time, 9.2 * US, 0.1 * US), branch_off(time), 1.8)
    time = run(extra=4.995)
    assert startup_time(time, rise(time, 9.2 * US, 0.1 * US), branch_off(time), 1.8) > 0


def test_band_entry_from_either_side():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert last_band_entry(time, np.array([0.0, 0.5, 1.0, 1.0]), 1.0) == pytest.approx(1.8)
    assert last_band_entry(time, np.array([2.0, 1.5, 1.0, 1.0]), 1.0) == pytest.approx(1.8)
