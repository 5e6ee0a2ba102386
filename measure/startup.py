"""Bias start-up time"""

import numpy as np

from measure.table import MeasureError, require_increasing

RAMP = 10e-6
SUPPLY_MIN = 1.62
SETTLED_AFTER = 5e-6
BRANCH_OFF_AFTER = 2e-6
BRANCH_OFF_SHARE = 0.01
BAND = 0.10
DEAD_BIAS = 2e-6
END_TOLERANCE = 10e-9


def reference_time(vdd):
    """When the 0 to vdd ramp passes the lowest supply of the specification."""
    if not vdd > 0:
        raise MeasureError(f"supply voltage must be positive, got {vdd}")
    return RAMP * SUPPLY_MIN / vdd


def last_band_entry(time, current, final, band=BAND):
    """Last time the current enters the band around its final value.

    The crossing is interpolated on the edge of the band that it passes.
    """
    outside = np.abs(current - final) > band * final
    if not np.any(outside):
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    edge = final * (1 + band) if current[last] > final else final * (1 - band)
    fraction = (current[last] - edge) / (current[last] - current[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def startup_time(time, ibias, istart, vdd):
    """Seconds from the supply reaching 1.62 V to the bias settling."""
    time = np.asarray(time, dtype=float)
    ibias = np.asarray(ibias, dtype=float)
    istart = np.asarray(istart, dtype=float)
    require_increasing(time, "time", strict=False)
    t_ref = reference_time(vdd)

    # Check the run length
    if time[-1] < t_ref + SETTLED_AFTER - END_TOLERANCE:
        raise MeasureError(
            f"run ends at {time[-1] * 1e6:.4g} us, before {(t_ref + SETTLED_AFTER) * 1e6:.4g} us")

    # Check the bias is alive
    final = ibias[-1]
    if final < DEAD_BIAS:
        raise MeasureError(f"bias not up: {final * 1e6:.4g} uA at the end of the run")

    # Check the start-up branch has let go
    # Take the magnitude, because the sign of a probed device current
    # depends on the device type and on the probe the bench uses.
    probe = t_ref + BRANCH_OFF_AFTER
    branch = abs(float(np.interp(probe, time, istart)))
    if branch > BRANCH_OFF_SHARE * final:
        raise MeasureError(
            f"start-up branch still carries {branch * 1e6:.4g} uA at {probe * 1e6:.4g} us, "
            f"over {BRANCH_OFF_SHARE:.0%} of the {final * 1e6:.4g} uA bias")

    # Time the last entry into the band
    settled = last_band_entry(time, ibias, final)
    return max(0.0, settled - t_ref)
