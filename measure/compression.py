"""Transimpedance compression"""

import numpy as np

from measure.table import MeasureError, require_increasing, window_mean

LIGHT_OFF = 400e-9
RUN_END = 700e-9
WINDOW = 50e-9
SMALL_CURRENT = 2e-6
LARGE_CURRENT = 60e-6


def settled_swing(time, vout, light_off=LIGHT_OFF, run_end=RUN_END, window=WINDOW):
    """Output with light minus output in the dark, each at the end of its level."""
    time = np.asarray(time, dtype=float)
    require_increasing(time, "time", strict=False)
    lit = window_mean(time, vout, light_off - window, light_off)
    dark = window_mean(time, vout, run_end - window, run_end)
    return lit - dark


def compression_db(small, large, small_current=SMALL_CURRENT, large_current=LARGE_CURRENT):
    """Loss of transimpedance from the small to the large signal, in dB.

    ``small`` and ``large`` are settled swings in volts. Positive means the
    large signal is compressed.
    """
    for name, swing in (("small", small), ("large", large)):
        if swing <= 0:
            raise MeasureError(
                f"{name}-signal swing is {swing * 1e3:.4g} mV, so the output did not rise with light")
    return float(20 * np.log10((small / small_current) / (large / large_current)))
