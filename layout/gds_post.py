#!/usr/bin/env python3
"""Completes the poly resistors in a GDS written by Magic, in place.

    python3 layout/gds_post.py FILE.gds

Magic writes an rppd and an rhigh alike: the PolyRes body, the GatPoly heads, pSD and
SalBlock. It leaves off the EXTBlock (111/0) that the kit's KLayout DRC and LVS decks use
to recognise a poly resistor (polyres_mk = PolyRes and EXTBlock, interacting GatPoly), and
on an rhigh the nSD (7/0) that tells it from an rppd (rhigh_res = polyres_mk and pSD and
nSD and SalBlock). As the kit's PCells and Magic's own output rules mean to draw them,
EXTBlock covers the body and its heads by 0.18 um (Rppd.d, Rhi.e) and is merged across
gaps under 0.31 um (EXTB.b); on an rhigh nSD covers the same (Rhi.b, Rhi.c).

A body is PolyRes and pSD and SalBlock outside nSD and nSD block, as in the LVS deck. Since
the GDS alone cannot tell an rhigh body from an rppd one, the layout script labels each
rhigh body with the text "rhigh"; the label is taken away once the body is completed. Each
cell is completed from its own shapes: Magic writes every layer of a device, and its
labels, into the cell that holds it. The other layers were compared with the PCells and are
all there.

Exit status 0 when the file was completed or had nothing to complete (then it is left as
it was), 1 when it could not be read or written, or an rhigh label lies on no body.
"""

import os
import sys
import tempfile

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

RHIGH_LABEL = "rhigh"
EXT_OVER_POLY_UM = 0.18  # Rppd.d, Rhi.e: EXTBlock encloses GatPoly; Rhi.c: nSD too
EXT_SPACE_UM = 0.31      # EXTB.b: space or notch


class InputError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise InputError("no such file")
    try:
        with open(path, "rb") as f:
            header = f.read(4)
    except OSError as e:
        raise InputError(f"cannot be read: {e.strerror}") from None
    # KLayout reads other formats too; a GDS stream starts with its HEADER record.
    if header != b"\x00\x06\x00\x02":
        raise InputError("not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise InputError(f"not readable as GDS: {e}") from None
    return layout


def local(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def bodies(layout, cell):
    body = local(layout, cell, POLYRES) & local(layout, cell, PSD) & local(layout, cell, SALBLOCK)
    return (body - local(layout, cell, NSD) - local(layout, cell, NSD_BLOCK)).merged()


def rhigh_labels(layout, cell):
    """The cell's "rhigh" labels, as (layer index, shape) pairs."""
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == RHIGH_LABEL:
                found.append((index, shape))
    return found


def cover(layout, cell, body, layer):
    """The layer over the bodies and their heads, joined with what the cell already has."""
    over = round(EXT_OVER_POLY_UM / layout.dbu)
    half_space = round(EXT_SPACE_UM / 2 / layout.dbu)
    resistors = body + local(layout, cell, GATPOLY).interacting(body)
    grown = resistors.sized(over) + local(layout, cell, layer)
    # closed: grown by half the space, shrunk back
    return grown.merged().sized(half_space).sized(-half_space)


def replace(layout, cell, layer, region):
    index = layout.layer(*layer)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    libname = layout.meta_info_value("libname")
    if libname:
        options.gds2_libname = libname
    folder = os.path.dirname(os.path.abspath(path))
    fd, temp = tempfile.mkstemp(suffix=".gds", dir=folder)
    os.close(fd)
    try:
        layout.write(temp, options)
        os.replace(temp, path)
    except (OSError, RuntimeError) as e:
        os.unlink(temp)
        raise InputError(f"cannot be written: {e}") from None


def post(path):
    layout = read(path)
    completed = []
    for cell in layout.each_cell():
        found = bodies(layout, cell)
        labels = rhigh_labels(layout, cell)
        texts = db.Texts()
        for _, shape in labels:
            one = db.Texts()
            one.insert(shape.text)
            if found.interacting(one).is_empty():
                x, y = shape.dtext.x, shape.dtext.y
                raise InputError(f"{cell.name}: label {RHIGH_LABEL!r} at ({x:g}, {y:g}) um lies on no poly "
                                 "resistor body")
            texts.insert(shape.text)
        if found.is_empty():
            continue
        rhigh = found.interacting(texts)
        rppd = found.not_interacting(texts)
        replace(layout, cell, EXTBLOCK, cover(layout, cell, found, EXTBLOCK))
        if not rhigh.is_empty():
            replace(layout, cell, NSD, cover(layout, cell, rhigh, NSD))
        for index, shape in labels:
            cell.shapes(index).erase(shape)
        completed.append((cell.name, rppd.count(), rhigh.count()))
    if not completed:
        print(f"{path}: no rppd or labelled rhigh body, left unchanged")
        return
    write(layout, path)
    for name, n_rppd, n_rhigh in completed:
        if n_rppd:
            print(f"{path}: {name}: EXTBlock over {n_rppd} rppd bod{'y' if n_rppd == 1 else 'ies'}")
        if n_rhigh:
            print(f"{path}: {name}: EXTBlock and nSD over {n_rhigh} rhigh bod{'y' if n_rhigh == 1 else 'ies'}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: gds_post.py FILE.gds")
        return 1
    try:
        post(argv[0])
    except InputError as e:
        print(f"{argv[0]}: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
