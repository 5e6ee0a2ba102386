"""Closed-loop transimpedance response"""

import numpy as np

from measure.table import FREQUENCY_TOLERANCE, MeasureError, require_increasing, require_span

MIDBAND = 1e6
HALF_POWER_DB = 10 * np.log10(2)


def magnitude_db(frequency, real, imaginary):
    """20 log10 |Z| of a complex response, checked for a usable sweep."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.hypot(real, imaginary)
    require_increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasureError(f"frequency must be positive, starts at {frequency[0]:g}")
    if np.any(magnitude <= 0):
        raise MeasureError("response is zero at some frequency")
    return frequency, 20 * np.log10(magnitude)


def db_at(frequency, level_db, target):
    """Level at one frequency, interpolated in log frequency."""
    require_span(frequency, target, target, "frequency", relative=FREQUENCY_TOLERANCE)
    return float(np.interp(np.log10(target), np.log10(frequency), level_db))


def falling_crossing(frequency, level_db, threshold, start):
    """First frequency above start where the level falls to the threshold."""
    above = frequency > start
    grid = np.concatenate(([start], frequency[above]))
    level = np.concatenate(([db_at(frequency, level_db, start)], level_db[above]))
    below = np.nonzero(level <= threshold)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    upper = below[0]
    lower = upper - 1
    fraction = (level[lower] - threshold) / (level[lower] - level[upper])
    log_f = np.log10(grid[lower]) + fraction * np.log10(grid[upper] / grid[lower])
    return float(10 ** log_f)


def peak_db(frequency, level_db, start):
    """Highest level at or above start, refined by a parabola in log frequency."""
    keep = frequency >= start
    x = np.log10(frequency[keep])
    y = level_db[keep]
    top = int(np.argmax(y))
    if 0 < top < len(y) - 1:
        # Fit a parabola through the three points around the maximum
        x0, x1, x2 = x[top - 1:top + 2]
        y0, y1, y2 = y[top - 1:top + 2]
        slope_left = (y1 - y0) / (x1 - x0)
        slope_right = (y2 - y1) / (x2 - x1)
        curvature = (slope_right - slope_left) / (x2 - x0)
        if curvature < 0:
            vertex = (x0 + x1) / 2 - slope_left / (2 * curvature)
            return float(y1 + slope_left * (vertex - x1) + curvature * (vertex - x0) * (vertex - x1))
    return float(y[top])


def transimpedance(frequency, real, imaginary):
    """Midband Zt, -3 dB bandwidth and peaking of a transimpedance sweep."""
    frequency, level_db = magnitude_db(frequency, real, imaginary)

    # Read the midband
    midband_db = db_at(frequency, level_db, MIDBAND)

    # Find the half-power bandwidth
    bandwidth = falling_crossing(frequency, level_db, midband_db - HALF_POWER_DB, MIDBAND)
    if bandwidth is None:
        raise MeasureError(
            f"response never falls 3 dB below {midband_db:.2f} dBohm "
            f"up to {frequency[-1]:g} Hz")

    # Measure the peaking
    peaking = max(0.0, peak_db(frequency, level_db, MIDBAND) - midband_db)
    return {"zt_dbohm": midband_db, "bw_mhz": bandwidth / 1e6, "peaking_db": peaking}
