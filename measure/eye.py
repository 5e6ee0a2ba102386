"""PRBS7 vertical eye opening"""

import itertools

import numpy as np

from measure.prbs import START, UNIT_INTERVAL, prbs7
from measure.table import (TIME_TOLERANCE, MeasureError, require_increasing, require_span,
                           window_mean)

SETTLING_BITS = 8
PHASES_PER_UI = 100
MIN_SWING = 1e-3


def longest_run(bits, value):
    """First index and length of the longest run of one value."""
    best_start, best_length, index = 0, 0, 0
    for bit, group in itertools.groupby(bits):
        length = len(list(group))
        if bit == value and length > best_length:
            best_start, best_length = index, length
        index += length
    return best_start, best_length


def settled_level(time, vout, bits, value, pattern_start=START):
    """Mean output over the last quarter of the longest run of one value."""
    start, length = longest_run(bits, value)
    end = pattern_start + (start + length) * UNIT_INTERVAL
    return window_mean(time, vout, end - length * UNIT_INTERVAL / 4, end)


def eye_opening(time, vout, start=START):
    """Vertical eye of the PRBS7 pattern that begins at start, as a share of the settled swing.

    Returns a dict with eye_pct, opening and swing in volts, and the best
    sampling phase in seconds after each bit boundary.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    require_increasing(time, "time", strict=False)
    bits = prbs7()

    # Measure the settled swing
    swing = settled_level(time, vout, bits, 1, start) - settled_level(time, vout, bits, 0, start)
    if swing < MIN_SWING:
        raise MeasureError(
            f"settled swing {swing * 1e3:.3g} mV: output flat or inverted "
            f"(light must raise it by at least {MIN_SWING * 1e3:g} mV)")

    # Sample every bit at every candidate phase
    phases = np.arange(2 * PHASES_PER_UI) * UNIT_INTERVAL / PHASES_PER_UI
    index = np.arange(SETTLING_BITS, len(bits))
    sample_times = start + index[None, :] * UNIT_INTERVAL + phases[:, None]
    require_span(time, sample_times.min(), sample_times.max(), "time", tolerance=TIME_TOLERANCE)
    samples = np.interp(sample_times, time, vout)

    # Pick the phase with the widest opening
    ones = bits[index] == 1
    openings = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    best = int(np.argmax(openings))
    return {
        "eye_pct": 100 * openings[best] / swing,
        "opening": float(openings[best]),
        "swing": float(swing),
        "phase": float(phases[best]),
    }
