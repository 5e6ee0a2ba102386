"""Supply rejection tests"""

import numpy as np
import pytest

from benchfiles import run_post, write_netlists, write_table

from measure import supply
from measure.table import MeasureError

FREQUENCY = np.logspace(5, 9, 161)


def sweep(response, frequency=FREQUENCY):
    return frequency, response.real, response.imag


def flat(value, frequency=FREQUENCY):
    return sweep(np.full(frequency.shape, value, dtype=complex), frequency)


def test_flat_gain_and_transimpedance():
    results = supply.rejection(flat(0.01), flat(5e3))
    assert [result["frequency"] for result in results] == [1e6, 10e6, 100e6]
    for result in results:
        assert result["gain_db"] == pytest.approx(-40, abs=1e-9)
        assert result["zt_dbohm"] == pytest.approx(20 * np.log10(5e3), abs=1e-9)
        # 1 mV of ripple gives 10 uV at out, which 2 nA through 5 kohm also gives
        assert result["input_na_per_mv"] == pytest.approx(2.0, rel=1e-9)


def test_half_the_transimpedance_doubles_the_input_figure():
    full = supply.rejection(flat(0.01), flat(5e3))
    half = supply.rejection(flat(0.01), flat(2.5e3))
    for a, b in zip(full, half):
        assert b["input_na_per_mv"] == pytest.approx(2 * a["input_na_per_mv"], rel=1e-9)
        assert b["gain_db"] == pytest.approx(a["gain_db"], abs=1e-12)


def test_rising_gain_read_at_each_frequency():
    # A zero at 10 MHz: sqrt(2) times the low-frequency gain there, sqrt(101) at 100 MHz
    gain = 0.01 * (1 + 1j * FREQUENCY / 10e6)
    zt = 5e3 / (1 + 1j * FREQUENCY / 200e6)
    results = supply.rejection(sweep(gain), sweep(zt))
    expected_gain = [0.01 * np.sqrt(1.01), 0.01 * np.sqrt(2), 0.01 * np.sqrt(101)]
    expected_zt = [5e3 / np.sqrt(1 + (f / 200e6) ** 2) for f in (1e6, 10e6, 100e6)]
    for result, g, z in zip(results, expected_gain, expected_zt):
        assert result["gain_db"] == pytest.approx(20 * np.log10(g), abs=0.01)
        assert result["input_na_per_mv"] == pytest.approx(g / z * 1e6, rel=2e-3)


def test_sign_of_either_response_does_not_matter():
    plain = supply.rejection(flat(0.01), flat(5e3))
    for gain, zt in ((-0.01, 5e3), (0.01, -5e3), (-0.01j, 5e3j)):
        for a, b in zip(plain, supply.rejection(flat(gain), flat(zt))):
            assert b["input_na_per_mv"] == pytest.approx(a["input_na_per_mv"], rel=1e-9)


def test_swapped_sweeps_fail():
    with pytest.raises(MeasureError, match="swapped"):
        supply.rejection(flat(5e3), flat(0.01))


def test_sweep_short_of_100_mhz_fails():
    short = np.logspace(5, 7.9, 100)
    with pytest.raises(MeasureError, match="frequency runs"):
        supply.rejection(flat(0.01, short), flat(5e3))


def test_zero_response_fails():
    with pytest.raises(MeasureError, match="zero"):
        supply.rejection(flat(0.0), flat(5e3))


def test_labels():
    assert [supply.label(f) for f in (1e6, 10e6, 100e6, 1e9, 2.5e3, 50)] == [
        "1mhz", "10mhz", "100mhz", "1ghz", "2.5khz", "50hz"]




@pytest.fixture
def folder(tmp_path):
    write_table(tmp_path / "bias.txt", {"time": [0.0, 1e-9], "ibias": [19e-6, 20e-6]})
    write_netlists(tmp_path)
    frequency, real, imaginary = flat(0.01)
    write_table(tmp_path / "supply.txt", {"frequency": frequency, "supply_re": real, "supply_im": imaginary})
    frequency, real, imaginary = flat(4e3)
    write_table(tmp_path / "zt.txt", {"frequency": frequency, "zt_re": real, "zt_im": imaginary})
    return tmp_path


def test_post_supply(folder):
    result, figures = run_post("supply", folder)
    assert result.returncode == 0, result.stderr
    for name in ("1mhz", "10mhz", "100mhz"):
        assert figures[f"supply_gain_{name}_db"] == pytest.approx(-40, abs=1e-4)
        assert figures[f"supply_in_{name}_na_per_mv"] == pytest.approx(2.5, rel=1e-5)


def test_post_supply_missing_and_garbled(folder):
    (folder / "zt.txt").unlink()
    result, figures = run_post("supply", folder)
    assert result.returncode != 0 and not figures
    assert "zt.txt" in result.stderr

    frequency, real, imaginary = flat(4e3)
    write_table(folder / "zt.txt", {"frequency": frequency, "zt_re": real, "zt_im": imaginary})
    text = (folder / "supply.txt").read_text().splitlines()
    text[20] = " ".join(text[20].split()[:2])
    (folder / "supply.txt").write_text("\n".join(text) + "\n")
    result, figures = run_post("supply", folder)
    assert result.returncode != 0 and not figures
    assert "fields where the header has" in result.stderr
