#!/usr/bin/env python3
"""Two SG13G2 layout rules measured on the flattened top cell of a GDS.

    python3 layout/rules.py FILE.gds [FILE.gds ...] [--cell TOP]

LU.b (SG13G2 layout rules, section 7.2): any portion of N+ Activ in the substrate lies within
20 um of a substrate tie. As in the kit's DRC deck, N+ Activ is Activ without pSD or nSD block,
a tie is Activ with pSD, and the substrate is outside NWell and PWell block. The portions
farther away are the violations; the deck flags only N+ areas wholly out of reach.

Wide-metal spacing (sections 5.16, 5.17 and 5.25: M1.e, M1.f, M2.e to M5.f, TM2.bR): beside
the part of a line wider than a width, the space is at least a value where the two run
parallel over more than a length. As in the deck, a line is wide where it survives an opening
by half the width (shrunk, then grown back), the run is the projection of the two facing
edges onto each other, and TopMetal2 in an IND region is not wide. A metal that is not drawn
is named as not judged; a cell with none of the six fails.

For each cell and rule one line `CELL RULE violations = N`, then where the first few lie.
Exit status: 0 when every file was judged clean, 1 on any violation, 2 when a file could not
be read or a rule had nothing to judge.
"""

import argparse
import os
import sys

import klayout.db as db

CLEAN, VIOLATION, CANNOT_JUDGE = 0, 1, 2
SHOWN = 5

# GDS layer and datatype of the kit's drawing layers (its KLayout layer properties and DRC deck)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0
LU_B_STEP_UM = 0.5

# rule, layer, minimum space, line wider than, parallel run more than (um)
WIDE_METAL = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
    *[(f"M{n}.{r}", f"Metal{n}", space, width, run)
      for n in range(2, 6)
      for r, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.60, 10.0, 10.0))],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class InputError(Exception):
    pass


def read_top(path, cell_name=None):
    if not os.path.isfile(path):
        raise InputError("no such file")
    with open(path, "rb") as f:
        header = f.read(4)
    # KLayout reads other formats too; a GDS stream starts with its HEADER record.
    if header != b"\x00\x06\x00\x02":
        raise InputError("not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise InputError(f"not readable as GDS: {e}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise InputError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise InputError(f"{len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def dbu(layout, um):
    return round(um / layout.dbu)


def lu_b(layout, cell):
    """N+ Activ beyond 20 um of a substrate tie, or None where the cell has no N+ to judge."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    nplus = activ - psd - shapes(layout, cell, NSD_BLOCK) - wells
    tie = (activ & psd) - wells
    if nplus.is_empty():
        return None

    # Grown in 0.5 um octagonal steps as in the kit's deck: the reach is an octagon around
    # each tie, up to 8% beyond 20 um between the axes and the diagonals.
    reach = tie
    for _ in range(round(LU_B_UM / LU_B_STEP_UM)):
        reach = reach.sized(dbu(layout, LU_B_STEP_UM), 1)
    far = (nplus - reach).merged()
    return [(p.bbox(), f"N+ Activ beyond {LU_B_UM:g} um of a substrate tie") for p in far.each()]


def wide_metal_space(layout, metal, exempt, space, width, run):
    """Spaces under the limit beside the wide part of a line, merged into one marker a gap."""
    wide = (metal - exempt).sized(-dbu(layout, width / 2)).sized(dbu(layout, width / 2))
    rest = metal - wide
    limit, longer = dbu(layout, space), dbu(layout, run) + 1
    # Wide against wide and the rest against wide. One check of all metal against the wide
    # part, as in the kit's deck, misses two wide lines: each one's own edge shields the other.
    pairs = (wide.space_check(limit, False, db.Region.Euclidian, None, longer, None)
             + rest.separation_check(wide, limit, False, db.Region.Euclidian, None, longer, None))
    found = []
    for marker in pairs.polygons().merged().each():
        nearest = min(p.distance() for p in pairs.interacting(db.Region(marker)).each())
        found.append((marker.bbox(), f"space {nearest * layout.dbu:.3f} um"))
    return found


def report(cell, rule, found, layout):
    print(f"{cell} {rule} violations = {len(found)}")
    for box, detail in found[:SHOWN]:
        b = box.to_dtype(layout.dbu)
        print(f"  {rule} at ({b.left:.3f}, {b.bottom:.3f})-({b.right:.3f}, {b.top:.3f}) um: {detail}")
    if len(found) > SHOWN:
        print(f"  {rule} and {len(found) - SHOWN} more")
    return VIOLATION if found else CLEAN


def check_file(path, cell_name=None, rules=("lub", "wide")):
    try:
        layout, top = read_top(path, cell_name)
    except InputError as e:
        print(f"{path}: {e}")
        return CANNOT_JUDGE
    name = top.name
    status = CLEAN

    if "lub" in rules:
        far = lu_b(layout, top)
        if far is None:
            print(f"{name} LU.b: no N+ area outside a well to judge")
            status = CANNOT_JUDGE
        else:
            status = max(status, report(name, "LU.b", far, layout))
    else:
        print(f"{name} LU.b: not asked for")
    if "wide" not in rules:
        print(f"{name} wide-metal spacing: not asked for")
        return status

    exempt = {"TopMetal2": shapes(layout, top, IND)}
    judged = False
    for layer, spec in METALS.items():
        layer_rules = [r for r in WIDE_METAL if r[1] == layer]
        metal = shapes(layout, top, spec)
        if metal.is_empty():
            print(f"{name} {', '.join(r[0] for r in layer_rules)}: no {layer} drawn, not judged")
            continue
        judged = True
        for rule, _, space, width, run in layer_rules:
            found = wide_metal_space(layout, metal, exempt.get(layer, db.Region()), space, width, run)
            status = max(status, report(name, rule, found, layout))
    if not judged:
        print(f"{name} wide-metal spacing: no metal to judge ({', '.join(METALS)})")
        status = CANNOT_JUDGE
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on SG13G2 GDS files")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--cell", help="top cell to judge (default: the file's only top cell)")
    parser.add_argument("--only", choices=["lub", "wide"], help="judge one rule alone (default: both)")
    args = parser.parse_args(argv)
    rules = (args.only,) if args.only else ("lub", "wide")
    return max(check_file(path, args.cell, rules) for path in args.files)


if __name__ == "__main__":
    sys.exit(main())
