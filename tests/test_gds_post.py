"""EXTBlock over rppd bodies, EXTBlock and nSD over labelled rhigh bodies by layout/gds_post.py, on small layouts
typed out in tests/cases."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tests.layout_cases import draw, gds, labels, rectangles

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "gds_post.py"
EXTBLOCK = (111, 0)
NSD = (7, 0)


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def extblock(path, cell_name, layer=EXTBLOCK):
    """Boxes of the cell's own EXTBlock (or another layer) in um, sorted, with a check that each polygon is a box."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    index = layout.find_layer(*layer)
    if index is None:
        return []
    boxes = []
    for polygon in db.Region(cell.shapes(index)).merged().each():
        assert polygon.is_box(), polygon
        b = polygon.bbox().to_dtype(layout.dbu)
        boxes.append((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
    return sorted(boxes)


def test_rppd_gains_extblock_over_body_and_heads(tmp_path):
    path = gds("gds_post_rppd", tmp_path)
    code, out = run(path)
    assert code == 0, out
    assert "gds_post_rppd: EXTBlock over 1 rppd body" in out
    assert extblock(path, "gds_post_rppd") == [(-0.68, -10.71, 0.68, 10.71)]


def posted(case, tmp_path):
    """The case's cell after gds_post, checked to keep every rectangle that the case draws."""
    path = gds(case, tmp_path)
    run(path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(case)
    for layer, datatype, *box in rectangles(case):
        region = db.Region(cell.shapes(layout.find_layer(layer, datatype)))
        assert (db.Region(db.DBox(*box).to_itype(layout.dbu)) - region).is_empty(), (layer, box)
    return layout, cell


def test_other_layers_are_kept(tmp_path):
    posted("gds_post_rppd", tmp_path)


def test_close_bodies_share_extblock_far_ones_do_not(tmp_path):
    path = gds("gds_post_rows", tmp_path)
    code, out = run(path)
    assert code == 0, out
    assert "gds_post_rows: EXTBlock over 3 rppd bodies" in out
    assert extblock(path, "gds_post_rows") == [(-0.18, -0.18, 2.74, 4.18), (3.14, -0.18, 4.5, 4.18)]


@pytest.mark.parametrize("case", ["gds_post_rows", "gds_post_rhigh"])
def test_second_run_changes_nothing(case, tmp_path):
    path = gds(case, tmp_path)
    run(path)
    first = path.read_bytes()
    code, out = run(path)
    assert code == 0, out
    assert path.read_bytes() == first


def test_extblock_goes_in_the_cell_that_holds_the_resistor(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    child = layout.create_cell("gds_post_rppd")
    draw(layout, child, "gds_post_rppd")
    parent = layout.create_cell("top")
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(5000, 0))))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    code, out = run(path)
    assert code == 0, out
    assert extblock(path, "gds_post_rppd") == [(-0.68, -10.71, 0.68, 10.71)]
    assert extblock(path, "top") == []


def test_cell_without_rppd_is_left_unchanged(tmp_path):
    path = gds("gds_post_none", tmp_path)
    before = path.read_bytes()
    code, out = run(path)
    assert code == 0, out
    assert f"{path}: no rppd or labelled rhigh body, left unchanged" in out
    assert path.read_bytes() == before


def test_rhigh_gains_extblock_and_nsd_rppd_extblock_alone(tmp_path):
    path = gds("gds_post_rhigh", tmp_path)
    code, out = run(path)
    assert code == 0, out
    assert "gds_post_rhigh: EXTBlock over 1 rppd body" in out
    assert "gds_post_rhigh: EXTBlock and nSD over 2 rhigh bodies" in out
    assert extblock(path, "gds_post_rhigh") == [(-0.92, -3.11, 0.92, 3.11), (3.57, -3.11, 4.43, 3.11)]
    assert extblock(path, "gds_post_rhigh", NSD) == [(-0.92, -3.11, 0.92, 3.11)]


def test_rhigh_labels_are_taken_away_other_shapes_kept(tmp_path):
    layout, cell = posted("gds_post_rhigh", tmp_path)
    texts = [s.text_string for i in layout.layer_indexes() for s in cell.shapes(i).each(db.Shapes.STexts)]
    assert len(labels("gds_post_rhigh")) == 2
    assert texts == []


def test_rhigh_label_on_no_body_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gds_post_rhigh")
    draw(layout, cell, "gds_post_rhigh")
    cell.shapes(layout.layer(52, 0)).insert(db.DText("rhigh", 10, 1))
    path = tmp_path / "stray.gds"
    layout.write(str(path))
    before = path.read_bytes()
    code, out = run(path)
    assert code == 1
    assert "gds_post_rhigh: label 'rhigh' at (10, 1) um lies on no poly resistor body" in out
    assert path.read_bytes() == before


def test_missing_file_fails(tmp_path):
    code, out = run(tmp_path / "absent.gds")
    assert code == 1
    assert "absent.gds: no such file" in out


def test_garbled_file_fails():
    before = (CASES / "gds_post_garbled.dat").read_bytes()
    code, out = run(CASES / "gds_post_garbled.dat")
    assert code == 1
    assert "gds_post_garbled.dat: not a GDS file" in out
    assert (CASES / "gds_post_garbled.dat").read_bytes() == before


def test_truncated_gds_fails(tmp_path):
    path = gds("gds_post_rppd", tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    code, out = run(path)
    assert code == 1
    assert "not readable as GDS" in out
    assert path.read_bytes() == data[: len(data) // 2]


@pytest.mark.parametrize("arguments", [[], ["a.gds", "b.gds"]])
def test_one_file_is_required(arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert done.returncode == 1
    assert "usage: gds_post.py FILE.gds" in done.stdout
