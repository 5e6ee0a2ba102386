"""Input-referred integrated noise"""

import re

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


def input_density(noise_frequency, onoise, ac_frequency, zt_real, zt_imaginary):
    """Output noise density over |Zt| at each noise frequency, in A/sqrt(Hz).

    |Zt| is interpolated in dB against log frequency, which leaves it as
    simulated where the two sweeps share a point. Returns the frequencies and
    the density.
    """
    noise_frequency = np.asarray(noise_frequency, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    require_increasing(noise_frequency, "noise frequency")
    if noise_frequency.shape != onoise.shape:
        raise MeasureError(f"{len(noise_frequency)} noise frequencies for {len(onoise)} densities")
    if np.any(onoise <= 0):
        raise MeasureError("output noise density is zero or negative at some frequency")

    # Read |Zt| at the noise frequencies
    ac_frequency, level_db = magnitude_db(ac_frequency, zt_real, zt_imaginary)
    require_span(ac_frequency, noise_frequency[0], noise_frequency[-1], "ac frequency",
                 relative=FREQUENCY_TOLERANCE)
    level = np.interp(np.log10(noise_frequency), np.log10(ac_frequency), level_db)
    return noise_frequency, onoise / 10 ** (level / 20)


NOISE_PART = re.compile(r"\.(id|1overf|ig[bds]|rb(db|pb|pd|ps|sb)|\w+_thermal)$")


def device_shares(summary):
    """Power share of each device in an ngspice noise summary, largest first.

    The summary is the text that `print all` gives in the integrated noise plot. A device's
    partial sources (channel, flicker, gate, body resistors) are folded into its own line.
    """
    values = dict(re.findall(r"^(onoise_total\S*)\s*=\s*([0-9.eE+-]+)\s*$", summary, re.M))
    if "onoise_total" not in values:
        raise MeasureError("noise summary has no onoise_total")
    total = float(values.pop("onoise_total"))
    if not np.isfinite(total) or total <= 0:
        raise MeasureError(f"noise summary total is {total}")
    shares = []
    for name, value in values.items():
        device = name.split(".", 1)[1] if "." in name else ""
        if device and not NOISE_PART.search(name):
            shares.append((device, (float(value) / total) ** 2))
    if not shares:
        raise MeasureError("noise summary names no device")
    return total, sorted(shares, key=lambda item: -item[1])
