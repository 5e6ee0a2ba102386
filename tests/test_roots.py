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


def poles_only(reference, model):
    """Worst error and unpaired roots of a comparison of poles alone."""
    worst, pole_pairs, _, lonely = roots.compare(reference, [], model, [], LIMIT)
    return worst, pole_pairs, lonely


def test_matching_known_error():
    worst, pairs, lonely = poles_only([real(100), real(1000)], [real(110), real(950)])
    assert worst == pytest.approx(10.0, rel=1e-9)
    assert roots.error_pct(pairs) == pytest.approx(10.0, rel=1e-9)
    assert not lonely


def test_matching_is_order_free():
    # The same roots listed in either order pair the same way
    reference = [real(100), real(1000)]
    forward = poles_only(reference, [real(110), real(950)])[0]
    backward = poles_only(reference, [real(950), real(110)])[0]
    swapped = poles_only([real(1000), real(100)], [real(110), real(950)])[0]
    assert forward == backward == swapped


@pytest.mark.parametrize("model, worst", [([real(100), real(1300)], 30.0),
                                          ([real(130), real(1000)], 30.0)])
def test_worst_pair_either_position(model, worst):
    assert poles_only([real(100), real(1000)], model)[0] == pytest.approx(worst, rel=1e-9)


def test_halved_root_is_caught():
    # A model pole at half the frequency is a 50 % error, whichever side holds it
    assert poles_only([real(400)], [real(200)])[0] == pytest.approx(50.0, rel=1e-9)
    assert poles_only([real(200)], [real(400)])[0] == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("reference, model, side", [
    ([real(100), real(1000)], [real(100)], "ngspice"),
    ([real(100)], [real(100), real(1000)], "model"),
])
def test_missing_root_counts_as_unpaired(reference, model, side):
    worst, pairs, lonely = poles_only(reference, model)
    assert worst == roots.UNPAIRED_PCT
    assert len(pairs) == 1 and roots.error_pct(pairs) == 0.0
    assert [(kind, where) for kind, where, _ in lonely] == [("pole", side)]
    assert roots.hertz(lonely[0][2]) == pytest.approx(1000e6, rel=1e-9)


def test_root_far_off_is_unpaired():
    # A factor of 2.5 is beyond the partner span, so it is not taken as a match
    worst, pairs, lonely = poles_only([real(100)], [real(250)])
    assert worst == roots.UNPAIRED_PCT and not pairs and len(lonely) == 2


def test_half_plane_must_agree():
    worst, pairs, lonely = poles_only([real(500)], [real(500, sign=+1)])
    assert worst == roots.UNPAIRED_PCT and not pairs


def test_partner_may_lie_above_limit():
    worst, _, lonely = poles_only([real(2900)], [real(3100)])
    assert worst == pytest.approx(100 * (3100 / 2900 - 1), rel=1e-9) and not lonely


def test_roots_above_limit_are_ignored():
    worst, pairs, lonely = poles_only([real(100), real(9000)], [real(105)])
    assert len(pairs) == 1 and not lonely
    assert worst == pytest.approx(5.0, rel=1e-9)


def test_poles_and_zeros_do_not_mix():
    # A model that calls a zero a pole fails, although the frequencies agree
    worst, pole_pairs, zero_pairs, lonely = roots.compare([real(100)], [real(500)],
                                                          [real(100), real(500)], [], LIMIT)
    assert worst == roots.UNPAIRED_PCT
    assert sorted((kind, side) for kind, side, _ in lonely) == [("pole", "model"), ("zero", "ngspice")]


def test_complex_pair_against_two_real_roots():
    pair = [complex(-0.3, 0.95) * 1000 * MHZ, complex(-0.3, -0.95) * 1000 * MHZ]
    worst, pairs, lonely = poles_only(pair, [real(990), real(1010)])
    assert len(pairs) == 2 and not lonely


def test_error_needs_pairs():
    with pytest.raises(MeasureError):
        roots.error_pct([])
    with pytest.raises(MeasureError, match="no roots"):
        roots.compare([real(9000)], [], [real(9100)], [], LIMIT)
