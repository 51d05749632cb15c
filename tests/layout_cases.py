"""Small layouts typed out in tests/cases as text, turned into GDS for the layout scripts' tests."""
from pathlib import Path

import klayout.db as db

CASES = Path(__file__).resolve().parent / "cases"


def rectangles(case):
    """The case's rectangles: LAYER DATATYPE x1 y1 x2 y2 in um, a line each, # for comments."""
    found = []
    for number, line in enumerate((CASES / f"{case}.txt").read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        assert len(fields) == 6, f"{case}.txt:{number}: {line}"
        found.append((int(fields[0]), int(fields[1]), *map(float, fields[2:])))
    assert found, f"{case}.txt has no rectangle"
    return found


def draw(layout, cell, case):
    for layer, datatype, *box in rectangles(case):
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))


def gds(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, layout.create_cell(case), case)
    path = folder / f"{case}.gds"
    layout.write(str(path))
    return path
