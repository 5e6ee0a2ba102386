"""Compression tests"""

import numpy as np
import pytest

from measure.compression import compression_db, settled_swing
from measure.table import MeasureError

TIME = np.linspace(0, 700e-9, 3501)


def square_response(current, resistance=5e3, ceiling=None, dark=1.0, tau=2e-9):
    """Output for a photocurrent square from 100 to 400 ns, first-order settling."""
    target = dark + resistance * current
    if ceiling is not None:
        target = min(target, ceiling)
    rise = np.clip(TIME - 100e-9, 0, None)
    fall = np.clip(TIME - 400e-9, 0, None)
    return dark + (target - dark) * ((1 - np.exp(-rise / tau)) - (1 - np.exp(-fall / tau)))


def test_settled_swing_of_a_square():
    assert settled_swing(TIME, square_response(60e-6)) == pytest.approx(0.3, rel=1e-6)


def test_linear_output_has_no_compression():
    small = settled_swing(TIME, square_response(2e-6))
    large = settled_swing(TIME, square_response(60e-6))
    assert compression_db(small, large) == pytest.approx(0.0, abs=1e-6)


def test_clipped_output_and_swapped_inputs():
    small = settled_swing(TIME, square_response(2e-6))
    large = settled_swing(TIME, square_response(60e-6, ceiling=1.25))
    expected = 20 * np.log10(0.3 / 0.25)
    assert large == pytest.approx(0.25, rel=1e-6)
    assert compression_db(small, large) == pytest.approx(expected, abs=1e-4)

    # Exchanging the two runs flips the sign
    assert compression_db(large, small, 60e-6, 2e-6) == pytest.approx(-expected, abs=1e-4)


def test_currents_scale_the_result():
    small = settled_swing(TIME, square_response(2e-6))
    large = settled_swing(TIME, square_response(30e-6))
    assert compression_db(small, large, 2e-6, 30e-6) == pytest.approx(0.0, abs=1e-6)
    assert compression_db(small, large) == pytest.approx(20 * np.log10(2), abs=1e-4)


def test_windows_ignore_the_edges():
    # A ringing edge inside the first 250 ns of each level must not count
    output = square_response(60e-6)
    output[(TIME > 110e-9) & (TIME < 300e-9)] += 0.2
    output[(TIME > 410e-9) & (TIME < 600e-9)] -= 0.2
    assert settled_swing(TIME, output) == pytest.approx(0.3, rel=1e-6)


def test_inverted_output_fails():
    small = settled_swing(TIME, 2.0 - square_response(2e-6))
    large = settled_swing(TIME, square_response(60e-6))
    assert small < 0
    with pytest.raises(MeasureError, match="did not rise"):
        compression_db(small, large)
    with pytest.raises(MeasureError, match="did not rise"):
        compression_db(large, 0.0)


def test_short_run_fails():
    short = TIME <= 650e-9
    with pytest.raises(MeasureError, match="is needed"):
        settled_swing(TIME[short], square_response(60e-6)[short])
