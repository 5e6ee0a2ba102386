"""PRBS7 stimulus tests"""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from measure import prbs
from measure.eye import longest_run
from measure.table import read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_sequence_is_maximal_length():
    bits = prbs.prbs7()
    assert len(bits) == 127
    assert bits.sum() == 64
    assert "".join(map(str, bits[:16])) == "1111111000000100"

    # Walk the register through one period and see every nonzero state once
    state, seen = 0x7F, set()
    for _ in range(127):
        seen.add(state)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    assert state == 0x7F and len(seen) == 127


def test_longest_runs():
    bits = prbs.prbs7()
    assert longest_run(bits, 1) == (0, 7)
    assert longest_run(bits, 0) == (7, 6)


def test_stimulus_levels_and_edges():
    bits = prbs.prbs7()
    ui = prbs.UNIT_INTERVAL
    mid_bit = prbs.START + (np.arange(127) + 0.5) * ui
    assert np.array_equal(prbs.stimulus(mid_bit), bits)
    assert prbs.stimulus([0.0, 100e-9, 199.9e-9]).tolist() == [0, 0, 0]

    # Check a rising and a falling edge
    assert prbs.stimulus(prbs.START + 75e-12) == pytest.approx(0.5)
    assert prbs.stimulus(prbs.START + 150e-12) == pytest.approx(1.0)
    fall = prbs.START + 7 * ui
    assert prbs.stimulus(fall) == pytest.approx(1.0)
    assert prbs.stimulus(fall + 30e-12) == pytest.approx(0.8)

    # Check the dark tail
    assert prbs.STOP == pytest.approx(728e-9)
    assert prbs.stimulus([710e-9, 728e-9]).tolist() == [0, 0]
    assert prbs.stimulus(fall, amplitude=60e-6) == pytest.approx(60e-6)


def test_include_file_is_current():
    committed = (ROOT / "benches" / "prbs7.inc").read_text()
    assert committed == prbs.include_text()
    lines = committed.splitlines()
    assert lines[0].startswith("*")
    assert any("python3 -m measure.prbs > benches/prbs7.inc" in line for line in lines)
    assert "ipd in 0 pwl(" in lines
    body = lines[lines.index("ipd in 0 pwl(") + 1:]
    assert body and all(line.startswith("+ ") for line in body)
    assert "{ipp}" in committed


def test_repeated_patterns_run_back_to_back():
    bits = np.tile(prbs.prbs7(), 3)
    mid_bit = prbs.START + (np.arange(3 * 127) + 0.5) * prbs.UNIT_INTERVAL
    assert np.array_equal(prbs.stimulus(mid_bit, repeats=3), bits)

    # The second pattern is the first one a period later
    time = prbs.START + np.linspace(0, prbs.PERIOD, 5001)[:-1]
    assert np.allclose(prbs.stimulus(time + prbs.PERIOD, repeats=2), prbs.stimulus(time, repeats=2),
                       rtol=0, atol=1e-6)
    assert prbs.PERIOD == pytest.approx(508e-9)

    # Dark after the last pattern
    end = prbs.START + 3 * prbs.PERIOD
    assert prbs.stimulus([end + 1e-9, end + prbs.TAIL], repeats=3).tolist() == [0, 0]
    assert prbs.corners(3)[-1][0] == pytest.approx(end + prbs.TAIL)


def test_long_include_file_is_current():
    committed = (ROOT / "benches" / "prbs7_long.inc").read_text()
    first = committed.splitlines()[0]
    repeats = int(first.split(",")[1].split()[0])
    assert repeats > 1
    assert committed == prbs.include_text(repeats=repeats)
    assert f"--repeats {repeats} > benches/prbs7_long.inc" in committed


def test_ngspice_reads_include(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the include file"
    deck = tmp_path / "check.sp"
    deck.write_text(
        "prbs include check\n"
        ".param ipp=1m\n"
        f".include {ROOT / 'benches' / 'prbs7.inc'}\n"
        "rload in 0 1k\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 50p 728n\n"
        "let vin = v(in)\n"
        "wrdata check.txt vin\n"
        ".endc\n"
        ".end\n")
    print("running ngspice on the include file")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    table = read_table(tmp_path / "check.txt", ["time", "vin"])

    # Photocurrent leaves node in, so the load voltage is negative
    expected = -prbs.stimulus(table["time"], amplitude=1.0)
    assert table["time"][-1] == pytest.approx(728e-9)
    assert np.max(np.abs(table["vin"] - expected)) < 1e-6
