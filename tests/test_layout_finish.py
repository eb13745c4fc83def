"""layout/finish.py on a small GDS and on bad resistor lists, run by the Python that has KLayout."""

import os
import shutil
import subprocess
import textwrap

import pytest

from sst_tx.spice import ROOT

FINISH = ROOT / "layout" / "finish.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def klayout_python():
    if not shutil.which(PYTHON_EXE):
        pytest.fail(f"{PYTHON_EXE} is missing: it is the Python with KLayout's module")
    return PYTHON_EXE


def run_finish(*args):
    return subprocess.run([klayout_python(), str(FINISH), *map(str, args)], capture_output=True, text=True)


def make_gds(path):
    script = textwrap.dedent(f"""
        import klayout.db as db
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("tx_outstage")
        cell.shapes(layout.layer(128, 0)).insert(db.DBox(0, 0, 2, 1.4))
        cell.shapes(layout.layer(128, 0)).insert(db.DBox(5, 0, 5.5, 6.655))
        layout.write({str(path)!r})
    """)
    subprocess.run([klayout_python(), "-c", script], check=True)


def layer_boxes(path, layer):
    script = textwrap.dedent(f"""
        import klayout.db as db
        layout = db.Layout()
        layout.read({str(path)!r})
        cell = layout.cell("tx_outstage")
        region = db.Region(cell.begin_shapes_rec(layout.layer({layer[0]}, {layer[1]})))
        for box in sorted(region.merged().each(), key=lambda p: p.bbox().left):
            b = box.bbox()
            print(b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu)
    """)
    out = subprocess.run([klayout_python(), "-c", script], check=True, capture_output=True, text=True).stdout
    return [tuple(round(float(v), 3) for v in line.split()) for line in out.splitlines()]


def test_layers_added_around_each_resistor(tmp_path):
    gds = tmp_path / "tx_outstage.gds"
    make_gds(gds)
    resistors = tmp_path / "tx_outstage.resistors"
    resistors.write_text("rppd 0.000 -0.430 2.000 1.830\nrhigh 5.000 -0.430 5.500 7.085\n")
    result = run_finish(gds, resistors)
    assert result.returncode == 0, result.stderr
    # EXTBlock and pSD over both resistors, grown by 0.18 um; nSD over the rhigh leg only
    expected = [(-0.18, -0.61, 2.18, 2.01), (4.82, -0.61, 5.68, 7.265)]
    assert layer_boxes(gds, (111, 0)) == expected
    assert layer_boxes(gds, (14, 0)) == expected
    assert layer_boxes(gds, (7, 0)) == [expected[1]]


def test_bad_resistor_lists_fail(tmp_path):
    gds = tmp_path / "tx_outstage.gds"
    make_gds(gds)
    resistors = tmp_path / "tx_outstage.resistors"
    for text in ("rsil 0 0 1 1\n", "rppd 0 0 1\n", "rppd 0 0 x 1\n", "rppd 1 0 1 1\n", ""):
        resistors.write_text(text)
        result = run_finish(gds, resistors)
        assert result.returncode == 1, text
        assert "finish:" in result.stderr
    assert run_finish(gds, tmp_path / "missing.resistors").returncode == 1
    resistors.write_text("rppd 0 0 1 1\n")
    assert run_finish(tmp_path / "missing.gds", resistors).returncode == 1
    assert run_finish(gds, resistors, "--cell", "missing_cell").returncode == 1
