"""Recovery from a photocurrent burst"""

import numpy as np

from measure.table import MeasureError, window_mean
from measure.wakeup import last_crossing, prepare, settling_time

BAND = 5e-3
DARK_SPAN = 50e-9
GUARD = 1e-9
HOLD_SPAN = 500e-9


def burst_edges(time, current):
    """Times at which a single positive burst crosses half of its peak, rising and falling."""
    time, current = prepare(time, current)
    peak = float(current.max())
    if not peak > 0:
        raise MeasureError(f"no photocurrent burst: the largest current is {peak:.4g} A")
    if abs(float(current.min())) > peak / 2:
        raise MeasureError(f"photocurrent swings to {current.min():.4g} A against a peak of {peak:.4g} A: "
                           "the burst has the wrong sign")
    half = peak / 2
    above = current > half
    if above[0] or above[-1]:
        raise MeasureError("the run starts or ends inside the burst")
    if np.count_nonzero(above[1:] & ~above[:-1]) != 1:
        raise MeasureError("more than one burst in the run")
    return (last_crossing(time, current, half, rising=True),
            last_crossing(time, current, half, rising=False))


def recovery_time(time, vout, current, band=BAND, dark_span=DARK_SPAN, hold=HOLD_SPAN):
    """Seconds from the burst's end to the last entry of the output into +/-band of its dark level.

    The dark level is the mean output over dark_span, ending GUARD before the
    burst, where the output must already stay within the band. The output must
    rise out of the band during the burst, and must stay inside it over the
    last hold of the run, or there is no figure.
    """
    time, vout, current = prepare(time, vout, current)
    start, end = burst_edges(time, current)

    # Take the dark level before the burst
    window_start, window_end = start - GUARD - dark_span, start - GUARD
    if window_start < time[0]:
        raise MeasureError(f"burst starts at {start:g} s, less than {dark_span + GUARD:g} s into the run")
    dark = window_mean(time, vout, window_start, window_end)
    before = (time >= window_start) & (time <= window_end)
    if np.any(np.abs(vout[before] - dark) > band):
        raise MeasureError(f"output not settled before the burst: it moves more than "
                           f"{band * 1e3:g} mV from its mean {dark:.4g} V")

    # Check that light raised the output
    during = (time > start) & (time < end)
    rise = float(vout[during].max() - dark) if np.any(during) else 0.0
    if rise <= band:
        raise MeasureError(f"output rises {rise * 1e3:.3g} mV during the burst, "
                           f"no more than the {band * 1e3:g} mV band")

    # Time the last entry into the band
    if time[-1] - hold < end:
        raise MeasureError(f"run ends at {time[-1]:g} s, too soon after the burst ends at {end:g} s")
    try:
        return settling_time(time, vout, end, band, hold, final=dark)
    except MeasureError as error:
        raise MeasureError(f"output never recovers to its dark level: {error}") from None
