"""wrdata table reader tests"""

import pathlib

import numpy as np
import pytest

from measure import table
from measure.table import MeasureError, read_table, require_increasing, spice_number, window_mean

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GOOD = " time            vout           \n 0.0e+00  1.0e+00 \n 1.0e-09  2.0e+00 \n 2.0e-09  4.0e+00 \n"


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_ngspice_ac_table():
    table = read_table(CASES / "rc_ac.txt", ["frequency", "zt_re", "zt_im"])
    assert len(table["frequency"]) == 101
    assert table["frequency"][0] == pytest.approx(1e5)
    assert table["frequency"][-1] == pytest.approx(1e10)

    # The deck drives 1 kohm in parallel with 1 pF
    impedance = 1e3 / (1 + 2j * np.pi * table["frequency"] * 1e3 * 1e-12)
    assert np.allclose(table["zt_re"], impedance.real, rtol=1e-6, atol=1e-6)
    assert np.allclose(table["zt_im"], impedance.imag, rtol=1e-6, atol=1e-6)


def test_reads_one_row_operating_point():
    table = read_table(CASES / "rc_op.txt", ["ibias"], min_rows=1)
    assert table["ibias"].tolist() == [pytest.approx(4e-6)]
    with pytest.raises(MeasureError, match="at least 2"):
        read_table(CASES / "rc_op.txt", ["ibias"])


def test_reads_columns_by_name(tmp_path):
    table = read_table(write(tmp_path, GOOD), ["vout", "time"])
    assert table["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert table["vout"].tolist() == [1.0, 2.0, 4.0]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time vout\n", "0 data rows"),
    (" time vout\n 0 1\n", "1 data rows"),
    (" time vout\n 0 1\n 1e-9\n", "1 fields"),
    (" time vout\n 0 1\n 1e-9 2 3\n", "3 fields"),
    (" time vout\n 0 1\n 1e-9 2.0.1\n", "not a number"),
    (" time vout\n 0 1\n 1e-9 nan\n", "non-finite"),
    (" time vout\n 0 1\n 1e-9 -inf\n", "non-finite"),
    (" 0 1\n 1e-9 2\n 2e-9 3\n", "header holds a number"),
    (" time time\n 0 1\n 1e-9 2\n", "repeated column"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    print(f"garbled case: {message}")
    with pytest.raises(MeasureError, match=message):
        read_table(write(tmp_path, text), ["time", "vout"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column ibias"):
        read_table(write(tmp_path, GOOD), ["time", "ibias"])


def test_scale_must_increase():
    require_increasing(np.array([0.0, 1.0, 1.0, 2.0]), "time", strict=False)
    with pytest.raises(MeasureError, match="does not increase"):
        require_increasing(np.array([0.0, 1.0, 1.0, 2.0]), "frequency")
    with pytest.raises(MeasureError, match="does not increase"):
        require_increasing(np.array([0.0, 2.0, 1.0]), "time", strict=False)


def test_window_mean_weights_by_time():
    # Many samples on the flat part must not outweigh the short ramp
    time = np.concatenate((np.linspace(0, 1, 1001), [2.0]))
    level = np.concatenate((np.zeros(1001), [1.0]))
    assert window_mean(time, level, 0.0, 2.0) == pytest.approx(0.25)
    assert window_mean(time, level, 1.0, 2.0) == pytest.approx(0.5)
    assert window_mean(time, level, 1.5, 2.0) == pytest.approx(0.75)
    with pytest.raises(MeasureError, match="is needed"):
        window_mean(time, level, 1.5, 2.5)
    with pytest.raises(MeasureError, match="empty"):
        window_mean(time, level, 1.5, 1.5)


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3p", 3e-12),
                                         ("0.25F", 0.25e-15), ("4.0fF", 4e-15), ("150f", 150e-15),
                                         ("2meg", 2e6), ("3m", 3e-3), ("5.7kohm", 5.7e3)])
def test_spice_numbers_with_suffixes(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1.2.3f", "", "f", "1x", "2pq"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(MeasureError):
        spice_number(text)


def test_spice_lines_join_continuations_and_drop_comments():
    text = ("* title\n"
            "R1 A B 1k $ load\n"
            "+ tc1=0.1 ; first order\n"
            "\n"
            ".include $ROOT/cells.spice\n"
            "C1 a 0 1f $\n")
    assert table.spice_lines(text) == ["r1 a b 1k tc1=0.1", ".include $root/cells.spice", "c1 a 0 1f"]


def test_spice_lines_refuse_a_leading_continuation():
    with pytest.raises(table.MeasureError, match="deck.sp: continuation with nothing before it"):
        table.spice_lines("* title\n+ w=1\n", "deck.sp")
