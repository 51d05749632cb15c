#!/usr/bin/env python3
"""Picture of a layout for the documents: the main layers of a GDS's top cell, flattened, with the outlines
and names of its subcells and the labels drawn in the top cell.

    python3 layout/plot.py FILE.gds OUT.png [--cell TOP] [--width 800]

Exit status 0 when the picture was written, 1 when the cell has none of the main layers, 2 when the file
could not be read or has no such cell.
"""

import argparse
import os
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

# name, GDS layer and datatype (the kit's layer properties), colour, opacity; drawn in this order
LAYERS = [
    ("NWell", (31, 0), "#f3e6a6", 1.0),
    ("Activ", (1, 0), "#2e9e44", 0.8),
    ("GatPoly", (5, 0), "#d62728", 0.9),
    ("PolyRes", (128, 0), "#8c564b", 0.8),
    ("Metal1", (8, 0), "#1f4fd0", 0.25),
    ("Metal2", (10, 0), "#9b30c8", 0.3),
    ("Metal3", (30, 0), "#12a6c9", 0.45),
    ("Metal4", (50, 0), "#f07f16", 0.5),
    ("Metal5", (67, 0), "#6d1c1c", 0.5),
    ("MIM", (36, 0), "#7f7f00", 0.6),
    ("TopMetal1", (126, 0), "#7f7f7f", 0.35),
]
DPI = 100


class InputError(Exception):
    pass


def read(path, cell_name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise InputError(f"{path}: not readable as a layout: {e}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path}: {len(tops)} top cells, name one with --cell")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"{path}: no cell {cell_name}")
    return layout, cell


def polygons(layout, cell, layer):
    """Merged shapes of one layer as point lists in um; holes are joined to their hull by a cut."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    out = []
    for poly in region.each():
        hull = poly.resolved_holes().to_dtype(layout.dbu)
        out.append([(p.x, p.y) for p in hull.each_point_hull()])
    return out


def labels(layout, cell):
    """Texts drawn in the cell itself (not in its subcells): name and place, one each."""
    seen = {}
    for index in layout.layer_indices():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                seen.setdefault(text.string, (text.x, text.y))
    return seen


def edge_labels(layout, cell, reach):
    """Top-cell labels within reach of the cell's box, with the side they are on: its ports."""
    box = cell.dbbox()
    out = []
    for text, (x, y) in labels(layout, cell).items():
        gaps = {"west": x - box.left, "east": box.right - x, "south": y - box.bottom, "north": box.top - y}
        side = min(gaps, key=gaps.get)
        if gaps[side] <= reach:
            out.append((text, x, y, side))
    return out


# label placement by side: offset in points, alignment, rotation
SIDES = {
    "west": ((-4, 0), "right", "center", 0),
    "east": ((4, 0), "left", "center", 0),
    "south": ((0, -4), "center", "top", 90),
    "north": ((0, 4), "center", "bottom", 90),
}


def plot(layout, cell, out, width_px):
    bbox = cell.dbbox()
    drawn = []
    for name, layer, colour, alpha in LAYERS:
        polys = polygons(layout, cell, layer)
        if polys:
            drawn.append((name, colour, alpha, polys))
    if not drawn:
        return False

    margin = 0.04 * max(bbox.width(), bbox.height())
    width_in = width_px / DPI
    left, right, legend_in, top_in = 0.07, 0.02, 1.0, 0.35
    plot_w = width_in * (1 - left - right)
    plot_h = plot_w * (bbox.height() + 2 * margin) / (bbox.width() + 2 * margin)
    height_in = plot_h + legend_in + top_in
    fig = plt.figure(figsize=(width_in, height_in), dpi=DPI)
    ax = fig.add_axes([left, legend_in / height_in, 1 - left - right, plot_h / height_in])
    for name, colour, alpha, polys in drawn:
        ax.add_collection(PolyCollection(polys, facecolors=colour, alpha=alpha, linewidths=0))

    # subcells and ports
    for inst in cell.each_inst():
        box = inst.dbbox()
        ax.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False,
                               edgecolor="black", linewidth=0.8, linestyle="--"))
        ax.text(box.left + 0.8, box.top - 0.8, inst.cell.name, ha="left", va="top", fontsize=9,
                bbox=dict(facecolor="white", edgecolor="none", alpha=0.8, pad=1))
    for text, x, y, side in edge_labels(layout, cell, reach=1.0):
        offset, ha, va, rotation = SIDES[side]
        ax.plot(x, y, marker="o", markersize=2.5, color="black")
        ax.annotate(text, (x, y), xytext=offset, textcoords="offset points", ha=ha, va=va, rotation=rotation,
                    fontsize=7)

    ax.set_xlim(bbox.left - margin, bbox.right + margin)
    ax.set_ylim(bbox.bottom - margin, bbox.top + margin)
    ax.set_aspect("equal")
    ax.set_xlabel("um", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.set_title(f"{cell.name}  {bbox.width():.2f} x {bbox.height():.2f} um", fontsize=10)
    handles = [Patch(facecolor=c, alpha=a, label=n) for n, c, a, _ in drawn]
    fig.legend(handles=handles, loc="lower center", ncol=6, fontsize=8, frameon=False)
    fig.savefig(out, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="the cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    options = parser.parse_args(argv)
    try:
        layout, cell = read(options.gds, options.cell)
    except InputError as e:
        print(f"plot: {e}", file=sys.stderr)
        return 2
    if not plot(layout, cell, options.png, options.width):
        print(f"plot: {cell.name} has none of the layers {', '.join(n for n, *_ in LAYERS)}", file=sys.stderr)
        return 1
    print(f"plot: {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
