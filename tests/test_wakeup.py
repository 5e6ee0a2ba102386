"""Power-down and wake-up measurement tests"""

import numpy as np
import pytest

from measure import wakeup
from measure.table import MeasureError

US = 1e-6
DARK = 0.25
PULSE = 10e-6
ZT = 4e3
FLOOR = 3.5e3


def grid(end=12 * US, step=1e-9):
    return np.linspace(0, end, int(round(end / step)) + 1)


def enable(time, rise=2 * US, edge=1e-9, vdd=1.8):
    return vdd * np.clip((time - rise) / edge, 0, 1)


def recovery(time, start, tau, amplitude=-DARK):
    """Output that reaches DARK from DARK + amplitude with one time constant."""
    return DARK + amplitude * np.exp(-np.clip(time - start, 0, None) / tau)


def closing_pulse(time, start=10.5 * US, height=PULSE, width=200e-9, edge=150e-12):
    """Photocurrent of the light pulse that ends a run."""
    rising = np.clip((time - start) / edge, 0, 1)
    falling = np.clip((time - start - width) / edge, 0, 1)
    return height * (rising - falling)


def first_order(time, light, tau=2e-9, start=10.5 * US, width=200e-9):
    """Response of one time constant to the closing pulse, per ampere."""
    def rise(moment):
        return 1 - np.exp(-np.clip(time - moment, 0, None) / tau)
    return rise(start) - rise(start + width)


def answer(time, light, dark=DARK, zt=ZT, tau=2e-9):
    """Output at a dark level that answers the closing pulse with zt and one time constant."""
    return dark + zt * light.max() * first_order(time, light, tau)


def run_end(end=11 * US):
    """A time grid, fine around the closing pulse, the pulse on it and a twin that answers it."""
    time = np.concatenate((grid(10.4 * US)[:-1], np.linspace(10.4 * US, end, int(round((end - 10.4 * US) / 20e-12)) + 1)))
    light = closing_pulse(time)
    return time, light, answer(time, light)


def test_last_crossing_in_each_direction():
    time = grid(4 * US)
    pulse = 1.8 * ((time > 1 * US) & (time < 3 * US))
    rising = wakeup.last_crossing(time, pulse, 0.9, rising=True)
    falling = wakeup.last_crossing(time, pulse, 0.9, rising=False)
    assert rising == pytest.approx(1 * US, abs=2e-9)
    assert falling == pytest.approx(3 * US, abs=2e-9)
    with pytest.raises(MeasureError, match="no rising crossing"):
        wakeup.last_crossing(time, np.zeros_like(time), 0.9, rising=True)


def test_exponential_settling_time():
    time = grid()
    vout = recovery(time, 2 * US, 0.5 * US)
    # 250 mV decays to 5 mV after tau ln 50
    expected = 0.5 * US * np.log(DARK / wakeup.BAND)
    assert wakeup.settling_time(time, vout, 2 * US) == pytest.approx(expected, abs=2e-9)

    # A time constant twice as long doubles the figure, on a run long enough to settle
    time = grid(24 * US)
    slow = recovery(time, 2 * US, 1.0 * US)
    assert wakeup.settling_time(time, slow, 2 * US) == pytest.approx(2 * expected, abs=2e-9)


def test_settling_from_above_and_below_alike():
    time = grid()
    below = recovery(time, 2 * US, 0.5 * US, amplitude=-0.2)
    above = recovery(time, 2 * US, 0.5 * US, amplitude=0.2)
    assert wakeup.settling_time(time, below, 2 * US) == pytest.approx(
        wakeup.settling_time(time, above, 2 * US), abs=2e-9)


def test_late_reentry_is_timed():
    # Settled by 3.6 us, then a 20 mV bump from 5 to 5.5 us
    time = grid()
    vout = recovery(time, 2 * US, 0.5 * US)
    vout += 0.02 * ((time > 5 * US) & (time < 5.5 * US))
    assert wakeup.settling_time(time, vout, 2 * US) == pytest.approx(3.5 * US, abs=2e-9)


def test_signal_that_never_settles_fails():
    time = grid()
    drifting = DARK + 0.02 * time / US
    with pytest.raises(MeasureError, match="never settles"):
        wakeup.settling_time(time, drifting, 2 * US)


def test_short_run_fails():
    time = grid(2.5 * US)
    with pytest.raises(MeasureError, match="too soon"):
        wakeup.settling_time(time, recovery(time, 2 * US, 0.1 * US), 2 * US)


def test_wakeup_from_the_enable_edge():
    time, light, twin = run_end()
    ven = enable(time, rise=2 * US, edge=1 * US)
    # en passes vdd/2 half-way up its 1 us edge
    vout = recovery(time, 2.5 * US, 0.4 * US) + ZT * PULSE * first_order(time, light)
    result = wakeup.wakeup(time, vout, ven, 1.8, light, twin, FLOOR)
    assert result["rise"] == pytest.approx(2.5 * US, abs=2e-9)
    assert result["wakeup"] == pytest.approx(0.4 * US * np.log(DARK / wakeup.BAND), abs=2e-9)
    assert result["excursion"] == 0.0
    assert result["step"] == pytest.approx(ZT * PULSE, rel=1e-3)


def test_excursion_above_the_dark_level():
    time, light, twin = run_end()
    vout = recovery(time, 2 * US, 0.2 * US) + 0.6 * np.exp(-((time - 2.3 * US) / (50e-9)) ** 2)
    vout += ZT * PULSE * first_order(time, light)
    result = wakeup.wakeup(time, vout, enable(time), 1.8, light, twin, FLOOR)
    assert result["excursion"] == pytest.approx(0.6 - DARK * np.exp(-1.5), abs=2e-3)

    # An excursion before en rises does not count
    early = vout + 0.9 * np.exp(-((time - 1 * US) / (50e-9)) ** 2)
    assert wakeup.excursion(time, early, 2 * US) == pytest.approx(result["excursion"], abs=1e-9)


def held(time, out_first, out_second, fall=3 * US, vdd=1.8):
    """A run that powers down at fall, with two output glitches in the held window."""
    ven = vdd * (time < fall)
    ivdd = np.where(time < fall, -1.5e-3, -0.2e-6)
    vout = np.where(time < fall, 0.25, 0.0)
    vout = vout + out_first * ((time > 8.5 * US) & (time < 8.6 * US))
    vout = vout + out_second * ((time > 9.0 * US) & (time < 9.1 * US))
    ibias = np.where(time < fall, 10e-6, 0.0)
    return ven, ivdd, vout, ibias


@pytest.mark.parametrize("first, second", [(0.03, -0.01), (-0.01, 0.03), (-0.03, 0.01), (0.01, -0.03)])
def test_powerdown_levels(first, second):
    time = grid(10 * US)
    ven, ivdd, vout, ibias = held(time, first, second)
    result = wakeup.powerdown(time, ivdd, vout, ven, ibias, 1.8, 2e-6)
    assert result["fall"] == pytest.approx(3 * US, abs=2e-9)
    assert result["current"] == pytest.approx(0.2e-6, rel=1e-6)
    assert result["out"] == pytest.approx(0.03, abs=1e-12)
    assert result["bias_before"] == pytest.approx(10e-6)


def test_powerdown_window_starts_after_the_hold_time():
    # Current settling 4 us after en falls is outside the window
    time = grid(10 * US)
    ven, ivdd, vout, ibias = held(time, 0.0, 0.0)
    ivdd = ivdd - 50e-6 * ((time > 3 * US) & (time < 7.9 * US))
    result = wakeup.powerdown(time, ivdd, vout, ven, ibias, 1.8, 2e-6)
    assert result["current"] == pytest.approx(0.2e-6, rel=1e-6)


def test_powerdown_needs_the_bias_up_before():
    time = grid(10 * US)
    ven, ivdd, vout, ibias = held(time, 0.0, 0.0)
    with pytest.raises(MeasureError, match="bias not up"):
        wakeup.powerdown(time, ivdd, vout, ven, 0 * ibias, 1.8, 2e-6)


def test_powerdown_run_too_short_fails():
    time = grid(8 * US)
    ven, ivdd, vout, ibias = held(time, 0.0, 0.0)
    with pytest.raises(MeasureError, match="run ends"):
        wakeup.powerdown(time, ivdd, vout, ven, ibias, 1.8, 2e-6)


def test_mismatched_lengths_fail():
    time, light, twin = run_end()
    with pytest.raises(MeasureError, match="samples"):
        wakeup.wakeup(time, np.zeros(10), enable(time), 1.8, light, twin, FLOOR)


def test_pulse_window():
    time, light, _ = run_end()
    start, end, height = wakeup.pulse_window(time, light)
    assert start == pytest.approx(10.5 * US + 75e-12, abs=1e-12)
    assert end == pytest.approx(10.7 * US + 75e-12, abs=1e-12)
    assert height == pytest.approx(PULSE)

    # No pulse, or two, gives no window
    with pytest.raises(MeasureError, match="no light pulse"):
        wakeup.pulse_window(time, np.zeros_like(time))
    with pytest.raises(MeasureError, match="one pulse expected"):
        wakeup.pulse_window(time, light + closing_pulse(time, start=9 * US))


def test_pulse_response():
    time, light, twin = run_end()
    dark, step = wakeup.pulse_response(time, twin, *wakeup.pulse_window(time, light)[:2])
    assert dark == pytest.approx(DARK, abs=1e-5)
    assert step == pytest.approx(ZT * PULSE, rel=1e-4)

    # A pulse too close to the start of the run leaves no dark window
    with pytest.raises(MeasureError, match="no room"):
        wakeup.pulse_response(time, twin, 50e-9, 250e-9)


def test_working_ip_matches_its_twin():
    time, light, twin = run_end()
    vout = answer(time, light, dark=DARK + 1e-3, tau=3e-9)
    result = wakeup.check_on(time, vout, twin, light, FLOOR)
    assert result["dark"] == pytest.approx(DARK + 1e-3, abs=1e-5)
    assert result["twin_step"] == pytest.approx(ZT * PULSE, rel=1e-4)


@pytest.mark.parametrize("vout, reason", [
    (lambda time, light: np.zeros_like(time), "dark output"),
    (lambda time, light: np.full_like(time, DARK), "pulse step"),
    (lambda time, light: answer(time, light, zt=ZT / 2), "pulse step"),
    (lambda time, light: answer(time, light, zt=2 * ZT), "pulse step"),
    (lambda time, light: answer(time, light, zt=-ZT), "pulse step"),
])
def test_output_that_does_not_answer_as_the_twin(vout, reason):
    # Stuck at 0 V, stuck at the dark level, half or twice the step, the step inverted
    time, light, twin = run_end()
    with pytest.raises(MeasureError, match=reason):
        wakeup.check_on(time, vout(time, light), twin, light, FLOOR)


@pytest.mark.parametrize("offset, passes", [(4e-3, True), (-4e-3, True), (6e-3, False), (-6e-3, False)])
def test_dark_level_within_five_millivolts_either_way(offset, passes):
    time, light, twin = run_end()
    vout = answer(time, light, dark=DARK + offset)
    if passes:
        assert wakeup.check_on(time, vout, twin, light, FLOOR)["dark"] == pytest.approx(DARK + offset, abs=1e-5)
    else:
        with pytest.raises(MeasureError, match="dark output"):
            wakeup.check_on(time, vout, twin, light, FLOOR)


@pytest.mark.parametrize("ratio, passes", [(1.09, True), (0.91, True), (1.11, False), (0.89, False)])
def test_step_within_ten_percent_either_way(ratio, passes):
    time, light, twin = run_end()
    vout = answer(time, light, zt=ratio * ZT)
    if passes:
        assert wakeup.check_on(time, vout, twin, light, FLOOR)["step"] == pytest.approx(ratio * ZT * PULSE, rel=1e-4)
    else:
        with pytest.raises(MeasureError, match="pulse step"):
            wakeup.check_on(time, vout, twin, light, FLOOR)


@pytest.mark.parametrize("zt", [0.0, FLOOR * 0.9, -ZT])
def test_twin_that_is_not_on_gives_no_figure(zt):
    # A fault in the schematic holds the twin as well, so matching it is not enough
    time, light, _ = run_end()
    twin = answer(time, light, zt=zt)
    with pytest.raises(MeasureError, match="not on"):
        wakeup.check_on(time, twin.copy(), twin, light, FLOOR)


def test_pulse_before_the_enable_edge_fails():
    time, light, twin = run_end()
    ven = enable(time, rise=10.8 * US)
    with pytest.raises(MeasureError, match="before en rises"):
        wakeup.wakeup(time, twin.copy(), ven, 1.8, light, twin, FLOOR)


def test_pattern_after():
    first, period = 200e-9, 508e-9
    assert wakeup.pattern_after(0.0, first, period) == first
    assert wakeup.pattern_after(first + period, first, period) == pytest.approx(first + period)
    assert wakeup.pattern_after(first + period + 1e-12, first, period) == pytest.approx(first + 2 * period)
    assert wakeup.pattern_after(7.002e-6, first, period) == pytest.approx(first + 14 * period)
    with pytest.raises(MeasureError):
        wakeup.pattern_after(1e-6, first, 0.0)
