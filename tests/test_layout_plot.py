"""layout/plot.py on small layouts built here: where the layers land, the picture's width, and bad inputs."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "plot.py"

_spec = importlib.util.spec_from_file_location("layout_plot", SCRIPT)
plot = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plot)

COLOUR = {name: (colour, alpha) for name, _, colour, alpha in plot.LAYERS}


def gds(path, shapes, texts=()):
    """One top cell, 'top', with rectangles (layer, datatype, x1, y1, x2, y2 in um) and texts (string, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, *box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for string, x, y in texts:
        top.shapes(layout.layer(30, 25)).insert(db.DText(string, x, y))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def centroid(png, name):
    """Mean pixel (column, row) of one layer's colour over white, rows counted downwards."""
    colour, alpha = COLOUR[name]
    rgb = [int(colour[i:i + 2], 16) for i in (1, 3, 5)]
    want = [round(c * alpha + 255 * (1 - alpha)) for c in rgb]
    image = Image.open(png).convert("RGB")
    width, height = image.size
    pixels = image.load()
    hits = [(x, y) for x in range(width) for y in range(height)
            if all(abs(p - w) <= 3 for p, w in zip(pixels[x, y], want))]
    assert len(hits) > 100, f"{name} is hardly drawn ({len(hits)} pixels)"
    return sum(x for x, _ in hits) / len(hits), sum(y for _, y in hits) / len(hits)


def test_layers_land_where_drawn(tmp_path):
    # Activ south-west, Metal4 north-east, in a cell twice as tall as wide
    src = gds(tmp_path / "two.gds", [(1, 0, 0, 0, 10, 20), (50, 0, 30, 60, 40, 80)], [("vdd", 0, 40)])
    out = tmp_path / "two.png"
    result = run(src, out)
    assert result.returncode == 0, result.stderr
    ax, ay = centroid(out, "Activ")
    mx, my = centroid(out, "Metal4")
    assert ax < mx and ay > my
    # 30 um across and 60 um up between the centres: the picture keeps the aspect
    assert (ay - my) / (mx - ax) == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("width", [800, 400])
def test_width(tmp_path, width):
    src = gds(tmp_path / "one.gds", [(8, 0, 0, 0, 50, 10)])
    out = tmp_path / "one.png"
    assert run(src, out, "--width", width).returncode == 0
    assert Image.open(out).size[0] == width


def test_edge_labels_only(tmp_path):
    layout = db.Layout()
    layout.read(str(gds(tmp_path / "t.gds", [(8, 0, 0, 0, 50, 10)],
                        [("west", 0.2, 5), ("inner", 25, 5), ("north", 30, 9.5)])))
    found = {text: side for text, _, _, side in plot.edge_labels(layout, layout.top_cell(), reach=1.0)}
    assert found == {"west": "west", "north": "north"}


def test_missing_file(tmp_path):
    result = run(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert not (tmp_path / "none.png").exists()


def test_garbled_file(tmp_path):
    src = tmp_path / "garbled.gds"
    src.write_bytes(b"\x00\x06\x00\x02 not a layout")
    result = run(src, tmp_path / "garbled.png")
    assert result.returncode == 2
    assert not (tmp_path / "garbled.png").exists()


def test_no_main_layer(tmp_path):
    src = gds(tmp_path / "other.gds", [(99, 0, 0, 0, 10, 10)])
    result = run(src, tmp_path / "other.png")
    assert result.returncode == 1
    assert "none of the layers" in result.stderr
    assert not (tmp_path / "other.png").exists()
