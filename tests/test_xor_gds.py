"""Layer XOR of two drawings"""

import subprocess
import textwrap

import pytest

from benchfiles import ROOT

# Draw a 1 um square on metal1 at x, and a label on its text layer
DRAW = textwrap.dedent("""
    import sys
    import klayout.db as db
    path, x, label = sys.argv[1], float(sys.argv[2]), sys.argv[3]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    metal = layout.layer(68, 20)
    cell.shapes(metal).insert(db.DBox(x, 0, x + 1, 1))
    cell.shapes(layout.layer(68, 5)).insert(db.DText(label, x + 0.5, 0.5))
    layout.write(path)
""")


@pytest.fixture(scope="module")
def klayout_python():
    result = subprocess.run(["make", "-s", "--no-print-directory", "klayout-python"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def draw(klayout_python, path, x=0.0, label="a"):
    subprocess.run([klayout_python, "-c", DRAW, str(path), str(x), label], check=True, timeout=60)
    return path


def xor(klayout_python, before, after):
    print(f"running xor_gds on {before.name} and {after.name}")
    return subprocess.run([klayout_python, str(ROOT / "scripts" / "xor_gds.py"), str(before), str(after)],
                          capture_output=True, text=True, timeout=60)


def area(output, layer):
    for line in output.splitlines():
        if line.startswith(f"xor_gds: {layer} "):
            return float(line.split(" xor ")[1].split()[0])
    raise AssertionError(f"no line for layer {layer} in {output!r}")


def test_identical_drawings_pass(klayout_python, tmp_path):
    before = draw(klayout_python, tmp_path / "before.gds")
    after = draw(klayout_python, tmp_path / "after.gds")
    result = xor(klayout_python, before, after)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "identical on 2 layers" in result.stdout
    assert area(result.stdout, "68/20") == 0


@pytest.mark.parametrize("order", ["before_first", "after_first"])
def test_moved_square_gives_its_area(klayout_python, tmp_path, order):
    # A 1 um square moved by 0.5 um leaves two 0.5 um2 slivers
    moved = draw(klayout_python, tmp_path / "moved.gds", x=0.5)
    still = draw(klayout_python, tmp_path / "still.gds")
    pair = (still, moved) if order == "before_first" else (moved, still)
    result = xor(klayout_python, *pair)
    assert result.returncode == 1
    assert area(result.stdout, "68/20") == pytest.approx(1.0, abs=1e-6)
    assert "2 of 2 layers differ" in result.stdout


def test_renamed_label_differs(klayout_python, tmp_path):
    before = draw(klayout_python, tmp_path / "before.gds", label="vdd")
    after = draw(klayout_python, tmp_path / "after.gds", label="vss")
    result = xor(klayout_python, before, after)
    assert result.returncode == 1
    assert area(result.stdout, "68/20") == 0
    assert "1 of 2 layers differ" in result.stdout


def test_missing_drawing_fails(klayout_python, tmp_path):
    before = draw(klayout_python, tmp_path / "before.gds")
    result = xor(klayout_python, before, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "identical" not in result.stdout


def test_garbled_drawing_fails(klayout_python, tmp_path):
    before = draw(klayout_python, tmp_path / "before.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a drawing\n")
    result = xor(klayout_python, before, garbled)
    assert result.returncode != 0
    assert "identical" not in result.stdout
