"""Supply ripple to the output"""

from measure.response import db_at, magnitude_db
from measure.table import MeasureError

FREQUENCIES = (1e6, 10e6, 100e6)


def label(frequency):
    """Short name of a frequency for a figure, such as 10mhz."""
    for scale, unit in ((1e9, "ghz"), (1e6, "mhz"), (1e3, "khz")):
        if frequency >= scale:
            return f"{frequency / scale:g}{unit}"
    return f"{frequency:g}hz"


def rejection(supply, transimpedance, frequencies=FREQUENCIES):
    """Gain from vdd to out, and the same referred to the input, at each frequency.

    supply and transimpedance are (frequency, real, imaginary) sweeps of the
    same output, one driven by a 1 V source in series with vdd and one by a
    1 A photocurrent. Returns a list of dicts with frequency, gain_db,
    zt_dbohm and input_na_per_mv, the input current that gives the same
    output as 1 mV of ripple.
    """
    gain_frequency, gain_db = magnitude_db(*supply)
    zt_frequency, zt_db = magnitude_db(*transimpedance)
    results = []
    for frequency in frequencies:
        gain = db_at(gain_frequency, gain_db, frequency)
        zt = db_at(zt_frequency, zt_db, frequency)
        if zt < 0:
            raise MeasureError(f"transimpedance {zt:.3g} dBohm at {frequency:g} Hz: below 1 ohm, "
                               "so the sweeps are swapped or the photocurrent is missing")
        results.append({"frequency": frequency, "gain_db": gain, "zt_dbohm": zt,
                        "input_na_per_mv": 10 ** ((gain - zt) / 20) * 1e6})
    return results
