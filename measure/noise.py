"""Input-referred integrated noise"""

import numpy as np

from measure.response import MIDBAND, db_at, magnitude_db
from measure.table import FREQUENCY_TOLERANCE, MeasureError, require_increasing, require_span

BAND = (1e6, 200e6)


def power_law_integral(frequency, density, low, high):
    """Integral of a density over [low, high], exact for piecewise power laws.

    The density is interpolated in log-log between the points, which is
    how .noise spectra behave between sweep points.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    require_increasing(frequency, "frequency")
    require_span(frequency, low, high, "noise frequency", relative=FREQUENCY_TOLERANCE)
    if np.any(density <= 0):
        raise MeasureError("noise density is zero or negative at some frequency")

    # Clip the sweep to the band
    inside = (frequency > low) & (frequency < high)
    log_f = np.log(frequency)
    log_s = np.log(density)
    edges = np.exp(np.interp(np.log([low, high]), log_f, log_s))
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.concatenate(([edges[0]], density[inside], [edges[1]]))

    # Integrate each segment as s1 (f / f1)^a
    ratio = f[1:] / f[:-1]
    exponent = np.log(s[1:] / s[:-1]) / np.log(ratio)
    near_inverse = np.abs(exponent + 1) < 1e-9
    power = np.where(near_inverse, 1.0, exponent + 1)
    pieces = np.where(
        near_inverse,
        s[:-1] * f[:-1] * np.log(ratio),
        s[:-1] * f[:-1] * (ratio ** power - 1) / power)
    return float(np.sum(pieces))


def input_noise(noise_frequency, onoise, ac_frequency, zt_real, zt_imaginary, band=BAND):
    """Output noise over the band divided by midband |Zt|, in A rms."""
    output_rms = np.sqrt(power_law_integral(noise_frequency, np.square(onoise), *band))
    ac_frequency, level_db = magnitude_db(ac_frequency, zt_real, zt_imaginary)
    midband = 10 ** (db_at(ac_frequency, level_db, MIDBAND) / 20)
    return output_rms / midband
