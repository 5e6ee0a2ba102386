"""PRBS7 eye tests"""

import functools

import numpy as np
import pytest

from measure import prbs
from measure.eye import eye_opening
from measure.table import MeasureError

STEP = 10e-12
TIME = np.arange(int(round(prbs.STOP / STEP)) + 1) * STEP


def first_order(source, step, tau):
    """First-order response to a sampled source, exact for linear segments."""
    a = np.exp(-step / tau)
    ramp = tau / step * (1 - a)
    output = np.zeros_like(source)
    for n in range(len(source) - 1):
        output[n + 1] = (a * output[n] + source[n + 1] - a * source[n]
                         - ramp * (source[n + 1] - source[n]))
    return output


@functools.lru_cache(maxsize=None)
def filtered(tau, delay_steps=0):
    """First-order response to the unit stimulus."""
    output = first_order(prbs.stimulus(TIME), STEP, tau)
    if delay_steps:
        output = np.concatenate((np.zeros(delay_steps), output[:-delay_steps]))
    return output


def brute_force_eye(time, vout):
    """Eye in percent by plain loops over phases and bits."""
    bits = prbs.prbs7()
    ui = prbs.UNIT_INTERVAL
    mask_high = (time >= prbs.START + 5.25 * ui) & (time <= prbs.START + 7 * ui)
    mask_low = (time >= prbs.START + 11.5 * ui) & (time <= prbs.START + 13 * ui)
    swing = vout[mask_high].mean() - vout[mask_low].mean()
    best = -np.inf
    for phase_index in range(200):
        lowest_one, highest_zero = np.inf, -np.inf
        for k in range(8, 127):
            sample = np.interp(prbs.START + k * ui + phase_index * ui / 100, time, vout)
            if bits[k]:
                lowest_one = min(lowest_one, sample)
            else:
                highest_zero = max(highest_zero, sample)
        best = max(best, lowest_one - highest_zero)
    return 100 * best / swing


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_first_order_eye_matches_closed_form(tau):
    # An isolated bit after the longest run reaches 1 - (tau/tr)(e^(tr/tau) - 1) e^(-UI/tau)
    result = eye_opening(TIME, 0.9 + 0.3 * filtered(tau))
    residue = (tau / prbs.EDGE) * (np.exp(prbs.EDGE / tau) - 1) * np.exp(-prbs.UNIT_INTERVAL / tau)
    print(f"tau {tau * 1e9:g} ns: eye {result['eye_pct']:.3f} %")
    assert result["swing"] == pytest.approx(0.3, rel=2e-4)
    assert result["eye_pct"] == pytest.approx(100 * (1 - 2 * residue), abs=0.05)


def test_matches_brute_force():
    vout = 0.9 + 0.3 * filtered(1.5e-9, delay_steps=130)
    assert eye_opening(TIME, vout)["eye_pct"] == pytest.approx(brute_force_eye(TIME, vout), abs=0.02)


def test_output_delay_does_not_change_the_eye():
    # Delays of 0.3 UI and 0.9 UI are whole phase steps of 40 ps
    reference = eye_opening(TIME, filtered(1e-9))
    for steps in (120, 360):
        delayed = eye_opening(TIME, filtered(1e-9, delay_steps=steps))
        assert delayed["eye_pct"] == pytest.approx(reference["eye_pct"], abs=1e-5)
        assert delayed["phase"] == pytest.approx(reference["phase"] + steps * STEP, abs=1e-15)


def glitch(vout, bit, amount):
    """Shift the output over the two unit intervals in which a bit is sampled."""
    start = prbs.START + bit * prbs.UNIT_INTERVAL
    window = (TIME >= start) & (TIME < start + 2 * prbs.UNIT_INTERVAL)
    shifted = vout.copy()
    shifted[window] += amount
    return shifted


def test_worst_one_and_worst_zero_anywhere():
    bits = prbs.prbs7()
    clean = eye_opening(TIME, filtered(1e-9))["eye_pct"]

    # Hit a one, then a zero, early and late in the pattern, each time in
    # the same neighbourhood of bits so that the two hits must read alike
    for value, amount in ((1, -0.3), (0, 0.3)):
        places = {}
        for k in range(10, 124):
            if bits[k] == value:
                places.setdefault(tuple(bits[k - 2:k + 3]), []).append(k)
        spread = max(places.values(), key=lambda found: found[-1] - found[0])
        early, late = spread[0], spread[-1]
        first = eye_opening(TIME, glitch(filtered(1e-9), early, amount))["eye_pct"]
        last = eye_opening(TIME, glitch(filtered(1e-9), late, amount))["eye_pct"]
        print(f"bit value {value}, glitch {amount:+g}: bit {early} {first:.2f} %, bit {late} {last:.2f} %")
        assert first == pytest.approx(last, abs=0.1)
        assert first < clean - 25


def test_inverted_output_fails():
    with pytest.raises(MeasureError, match="flat or inverted"):
        eye_opening(TIME, 1.2 - 0.3 * filtered(1e-9))


def test_flat_output_fails():
    with pytest.raises(MeasureError, match="flat or inverted"):
        eye_opening(TIME, np.full_like(TIME, 0.9))


def test_closed_eye_reads_negative():
    # A 20 ns pole closes the eye but keeps a settled swing
    result = eye_opening(TIME, filtered(20e-9))
    assert result["eye_pct"] < 0


def test_short_run_fails():
    keep = TIME <= 705e-9
    with pytest.raises(MeasureError, match="is needed"):
        eye_opening(TIME[keep], filtered(1e-9)[keep])


def first_order_stream(tau, repeats, step=STEP):
    """First-order response to several patterns back to back."""
    end = prbs.START + repeats * prbs.PERIOD + prbs.TAIL
    time = np.arange(int(round(end / step)) + 1) * step
    return time, first_order(prbs.stimulus(time, repeats=repeats), step, tau)


def test_eye_of_a_later_pattern():
    # The second pattern of a stream has the same eye as the first
    time, response = first_order_stream(1e-9, 3)
    first = eye_opening(time, 0.9 + 0.3 * response)
    second = eye_opening(time, 0.9 + 0.3 * response, start=prbs.START + prbs.PERIOD)
    assert second["eye_pct"] == pytest.approx(first["eye_pct"], abs=0.05)
    assert second["swing"] == pytest.approx(0.3, rel=2e-4)


def test_eye_of_a_later_pattern_sees_its_own_damage():
    # Halve the swing of the second pattern and slow it down: only its eye moves
    time, fast = first_order_stream(1e-9, 3)
    _, slow = first_order_stream(2e-9, 3)
    second = (time >= prbs.START + prbs.PERIOD) & (time < prbs.START + 2 * prbs.PERIOD)
    vout = np.where(second, 0.9 + 0.15 * slow, 0.9 + 0.3 * fast)
    later = eye_opening(time, vout, start=prbs.START + prbs.PERIOD)
    residue = lambda tau: (tau / prbs.EDGE) * (np.exp(prbs.EDGE / tau) - 1) * np.exp(-prbs.UNIT_INTERVAL / tau)
    assert later["swing"] == pytest.approx(0.15, rel=2e-3)
    assert later["eye_pct"] == pytest.approx(100 * (1 - 2 * residue(2e-9)), abs=0.5)
    assert eye_opening(time, vout)["eye_pct"] == pytest.approx(100 * (1 - 2 * residue(1e-9)), abs=0.05)


def test_eye_of_a_pattern_past_the_run_fails():
    time, response = first_order_stream(1e-9, 2)
    with pytest.raises(MeasureError):
        eye_opening(time, response, start=prbs.START + 2 * prbs.PERIOD)
