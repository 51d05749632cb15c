#!/usr/bin/env python3
"""Completes the rppd resistors in a GDS written by Magic, in place.

    python3 layout/gds_post.py FILE.gds

Magic writes an rppd as its PolyRes body, the GatPoly heads, pSD and SalBlock, but without
the EXTBlock (111/0) that the kit's KLayout DRC and LVS decks use to recognise a poly
resistor (polyres_mk = PolyRes and EXTBlock, interacting GatPoly). As the kit's rppd PCell
and Magic's own output rules mean to draw it, EXTBlock covers the body and its heads by
0.18 um (Rppd.d) and is merged across gaps under 0.31 um (EXTB.b).

A body is PolyRes and pSD and SalBlock outside nSD and nSD block, as in the LVS deck. Each
cell is completed from its own shapes: Magic writes every layer of a device into the cell
that holds it. The other layers of the rppd were compared with the PCell and are all there.

Exit status 0 when the file was completed or had no rppd (then it is left as it was),
1 when it could not be read or written.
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

EXT_OVER_POLY_UM = 0.18  # Rppd.d: EXTBlock encloses GatPoly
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


def rppd_bodies(layout, cell):
    body = local(layout, cell, POLYRES) & local(layout, cell, PSD) & local(layout, cell, SALBLOCK)
    return (body - local(layout, cell, NSD) - local(layout, cell, NSD_BLOCK)).merged()


def extblock(layout, cell, bodies):
    """EXTBlock over the bodies and their heads, joined with what the cell already has."""
    over = round(EXT_OVER_POLY_UM / layout.dbu)
    half_space = round(EXT_SPACE_UM / 2 / layout.dbu)
    resistors = bodies + local(layout, cell, GATPOLY).interacting(bodies)
    ext = resistors.sized(over) + local(layout, cell, EXTBLOCK)
    # closed: grown by half the space, shrunk back
    return ext.merged().sized(half_space).sized(-half_space)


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
        bodies = rppd_bodies(layout, cell)
        if bodies.is_empty():
            continue
        ext = extblock(layout, cell, bodies)
        index = layout.layer(*EXTBLOCK)
        cell.shapes(index).clear()
        cell.shapes(index).insert(ext)
        completed.append((cell.name, bodies.count()))
    if not completed:
        print(f"{path}: no rppd body, left unchanged")
        return
    write(layout, path)
    for name, count in completed:
        print(f"{path}: {name}: EXTBlock over {count} rppd bod{'y' if count == 1 else 'ies'}")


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
