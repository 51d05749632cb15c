"""Small layouts typed out in tests/cases as text, turned into GDS for the layout scripts' tests."""
from pathlib import Path

import klayout.db as db

CASES = Path(__file__).resolve().parent / "cases"


def _lines(case):
    """Rectangles LAYER DATATYPE x1 y1 x2 y2 and labels LAYER DATATYPE x y TEXT, in um, a line each, # for
    comments."""
    boxes, labels = [], []
    for number, line in enumerate((CASES / f"{case}.txt").read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        assert len(fields) in (5, 6), f"{case}.txt:{number}: {line}"
        if len(fields) == 6:
            boxes.append((int(fields[0]), int(fields[1]), *map(float, fields[2:])))
        else:
            labels.append((int(fields[0]), int(fields[1]), float(fields[2]), float(fields[3]), fields[4]))
    assert boxes, f"{case}.txt has no rectangle"
    return boxes, labels


def rectangles(case):
    """The case's rectangles: (layer, datatype, x1, y1, x2, y2)."""
    return _lines(case)[0]


def labels(case):
    """The case's labels: (layer, datatype, x, y, text)."""
    return _lines(case)[1]


def draw(layout, cell, case):
    boxes, texts = _lines(case)
    for layer, datatype, *box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for layer, datatype, x, y, text in texts:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))


def gds(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, layout.create_cell(case), case)
    path = folder / f"{case}.gds"
    layout.write(str(path))
    return path
