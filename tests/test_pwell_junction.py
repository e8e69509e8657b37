"""p-well junction measurement"""

import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts", "pwell_junction.py")
DNWELL = (64, 18)
NWELL = (64, 20)
LABEL = (68, 5)


def write_gds(path, wells, labels, with_dnwell=True):
    """A deep n-well 40 x 20 um covered by n-well except for the given holes (um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lusca_core")
    if with_dnwell:
        top.shapes(layout.layer(*DNWELL)).insert(db.DBox(0, 0, 40, 20))
    nwell = db.Region(db.Box(0, 0, 40000, 20000))
    for box in wells:
        nwell -= db.Region(db.DBox(*box).to_itype(layout.dbu))
    top.shapes(layout.layer(*NWELL)).insert(nwell)
    for text, x, y in labels:
        top.shapes(layout.layer(*LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return str(path)


def measure(path):
    result = subprocess.run([sys.executable, SCRIPT, path, "--json"], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


# measure by labels
def test_labelled_wells(tmp_path):
    # B: 6 x 6 um (36 um2, 24 um); X: 6 x 5 um (30 um2, 22 um)
    path = write_gds(tmp_path / "a.gds", [(2, 2, 8, 8), (12, 2, 18, 7)], [("B", 5, 5), ("X", 15, 4)])
    status, out, err = measure(path)
    assert status == 0, err
    wells = json.loads(out)
    assert wells["B"] == pytest.approx({"area_um2": 36.0, "perimeter_um": 24.0, "wells": 1})
    assert wells["X"] == pytest.approx({"area_um2": 30.0, "perimeter_um": 22.0, "wells": 1})
    assert "labels" in err


def test_labels_swapped(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(2, 2, 8, 8), (12, 2, 18, 7)], [("X", 5, 5), ("B", 15, 4)])
    status, out, err = measure(path)
    assert status == 0, err
    wells = json.loads(out)
    assert wells["X"]["area_um2"] == pytest.approx(36.0)
    assert wells["B"]["area_um2"] == pytest.approx(30.0)


# measure by position in the crossed quad
def test_crossed_quad_by_position(tmp_path):
    # upper left and lower right are B (M2a, M2b); upper right and lower left are X
    wells = [(2, 12, 8, 18), (12, 12, 20, 18), (2, 2, 10, 8), (12, 2, 18, 8)]
    path = write_gds(tmp_path / "a.gds", wells, [])
    status, out, err = measure(path)
    assert status == 0, err
    totals = json.loads(out)
    assert totals["B"]["area_um2"] == pytest.approx(36.0 + 36.0)
    assert totals["X"]["area_um2"] == pytest.approx(48.0 + 48.0)
    assert totals["X"]["perimeter_um"] == pytest.approx(28.0 + 28.0)
    assert totals["B"]["wells"] == 2 and totals["X"]["wells"] == 2
    assert "position" in err


# refuse what it cannot measure
def test_three_unlabelled_wells_fail(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(2, 2, 8, 8), (12, 2, 18, 8), (22, 2, 28, 8)], [])
    status, out, _ = measure(path)
    assert status != 0 and out == ""


def test_no_deep_nwell_fails(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(2, 2, 8, 8)], [("B", 5, 5)], with_dnwell=False)
    status, out, _ = measure(path)
    assert status != 0 and out == ""


def test_missing_gds_fails(tmp_path):
    status, out, _ = measure(str(tmp_path / "none.gds"))
    assert status != 0 and out == ""


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a GDS file")
    status, out, _ = measure(str(path))
    assert status != 0 and out == ""
