"""Layout size reader tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import sizes  # noqa: E402

from measure.table import MeasureError  # noqa: E402

CELL = """* test cell
.subckt demo a b vdd vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=1 as=1 pd=1 ps=1 $ six fingers
xm2 a a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1 as=1 pd=1 ps=1
xr a b vss sky130_fd_pr__res_high_po w=1.41 l=23.55
xc a b sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
cw a vss 2f
.ends demo
"""


def test_sizes_of_each_device(tmp_path):
    path = tmp_path / "demo.spice"
    path.write_text(CELL)
    found = sizes.devices("demo", path)
    print(f"read {sorted(found)} from {path}")
    assert found["xm1"] == dict(kind="n", d="a", g="b", s="vss", b="vss", w=10.0, l=0.15, nf=6)
    assert found["xm2"]["kind"] == "p" and found["xm2"]["w"] == 8.0 and found["xm2"]["nf"] == 1
    assert found["xr"] == dict(kind="res", nets=("a", "b", "vss"), w=1.41, l=23.55)
    assert found["xc"]["kind"] == "mim" and found["xc"]["nets"] == ("a", "b")
    assert "cw" not in found


def test_core_fingers_from_its_cell():
    found = sizes.devices("tia_core")
    assert found["xtail"]["w"] == 2.0 and found["xtail"]["nf"] == 40
    assert found["xrf"]["l"] == 23.55


def test_missing_cell_and_garbled_size_fail(tmp_path):
    path = tmp_path / "demo.spice"
    path.write_text(CELL)
    with pytest.raises(ValueError, match="no subcircuit other"):
        sizes.devices("other", path)
    path.write_text(CELL.replace("w=60", "w=6x0"))
    with pytest.raises(MeasureError, match="not a number"):
        sizes.devices("demo", path)
