"""Pole-zero comparison tests"""

import math

import pytest

from measure.table import MeasureError
from model import roots

MHZ = 2e6 * math.pi
LIMIT = 3000e6

PZ_TEXT = """No. of Data Rows : 1
pole(1) = -6.283185307e+09,0.0000000000e+00
pole(2) = -1.000000000e+09,2.0000000000e+09
pole(3) = -1.000000000e+09,-2.000000000e+09
zero(1) = -1.256637061e+10,0.0000000000e+00
"""


def real(mhz, sign=-1):
    return complex(sign * mhz * MHZ, 0)


def test_read_pz_known_roots():
    poles, zeros = roots.read_pz(PZ_TEXT)
    assert len(poles) == 3 and len(zeros) == 1
    assert roots.hertz(poles[0]) == pytest.approx(1000e6, rel=1e-9)
    assert roots.hertz(zeros[0]) == pytest.approx(2000e6, rel=1e-9)
    assert poles[1] == complex(-1e9, 2e9)


@pytest.mark.parametrize("text, message", [
    ("", "no poles"),
    (PZ_TEXT.replace("pole(2)", "pole(5)"), "numbered"),
    (PZ_TEXT.replace("-1.000000000e+09,2.0", "-1.0x0e+09,2.0"), "not a number"),
    (PZ_TEXT + "pole(1) = -1.0e+09,0.0\n", "twice"),
    (PZ_TEXT.replace("0.0000000000e+00\npole(2)", "nan\npole(2)"), "not finite"),
])
def test_garbled_pz_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        roots.read_pz(text)


def test_matching_known_error():
    reference = [real(100), real(1000)]
    model = [real(110), real(950)]
    pairs = roots.match(reference, model, LIMIT)
    assert roots.error_pct(pairs) == pytest.approx(10.0, rel=1e-9)


def test_matching_is_order_free():
    # The same roots listed in either order pair the same way
    reference = [real(100), real(1000)]
    forward = roots.error_pct(roots.match(reference, [real(110), real(950)], LIMIT))
    backward = roots.error_pct(roots.match(reference, [real(950), real(110)], LIMIT))
    swapped = roots.error_pct(roots.match([real(1000), real(100)], [real(110), real(950)], LIMIT))
    assert forward == backward == swapped


@pytest.mark.parametrize("model, worst", [([real(100), real(1300)], 30.0),
                                          ([real(130), real(1000)], 30.0)])
def test_worst_pair_either_position(model, worst):
    pairs = roots.match([real(100), real(1000)], model, LIMIT)
    assert roots.error_pct(pairs) == pytest.approx(worst, rel=1e-9)


def test_missing_root_is_a_count_mismatch():
    with pytest.raises(MeasureError, match="count mismatch"):
        roots.match([real(100), real(1000)], [real(100)], LIMIT)
    with pytest.raises(MeasureError, match="count mismatch"):
        roots.match([real(100)], [real(100), real(1000)], LIMIT)


def test_root_far_off_is_unpaired():
    # A factor of 2.5 is beyond the partner span, so it is not taken as a match
    with pytest.raises(MeasureError, match="count mismatch"):
        roots.match([real(100)], [real(250)], LIMIT)


def test_half_plane_must_agree():
    with pytest.raises(MeasureError, match="count mismatch"):
        roots.match([real(500)], [real(500, sign=+1)], LIMIT)


def test_partner_may_lie_above_limit():
    pairs = roots.match([real(2900)], [real(3100)], LIMIT)
    assert roots.error_pct(pairs) == pytest.approx(100 * (3100 / 2900 - 1), rel=1e-9)


def test_roots_above_limit_are_ignored():
    pairs = roots.match([real(100), real(9000)], [real(105)], LIMIT)
    assert len(pairs) == 1


def test_poles_and_zeros_do_not_mix():
    # A model that calls a zero a pole fails, although the frequencies agree
    with pytest.raises(MeasureError, match="count mismatch"):
        roots.compare([real(100)], [real(500)], [real(100), real(500)], [], LIMIT)


def test_complex_pair_against_two_real_roots():
    pair = [complex(-0.3, 0.95) * 1000 * MHZ, complex(-0.3, -0.95) * 1000 * MHZ]
    pairs = roots.match(pair, [real(990), real(1010)], LIMIT)
    assert len(pairs) == 2


def test_error_needs_pairs():
    with pytest.raises(MeasureError):
        roots.error_pct([])
