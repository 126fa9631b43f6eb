"""Adds the marker layers that Magic does not write over rhigh resistors.

Magic's GDS of an rhigh carries GatPoly, pSD, SalBlock and PolyRes but no
nSD (7/0) and no EXTBlock (111/0), which the kit's deck wants over the whole
resistor, body and heads (the plan, section 3, F6). This script finds every
instance of the rhigh leaf cells, grows their poly by the same 0.18 um that
Magic's own pSD rule uses, closes gaps under 0.31 um between neighbours (as
Magic's EXTBLOCK rule would), and writes both layers into the top cell.

    python3 layout/markers.py IN.gds OUT.gds [--rhigh-cell NAME ...]

Exit 0 with a summary line; exit 2 on a missing, garbled or empty GDS, or an
rhigh cell without a resistor body.
"""
import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18
CLOSE_UM = 0.155


class MarkerError(Exception):
    pass


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as exc:  # KLayout raises RuntimeError with the reason
        raise MarkerError(f"{path}: cannot read GDS: {exc}") from exc
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MarkerError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def rhigh_poly(layout, top, names):
    """Poly of every instance of the rhigh cells NAMES, heads (GatPoly) and
    body (Magic writes the body on PolyRes alone), in top coordinates; and
    the number of instances."""
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    region = db.Region()
    count = 0
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            continue
        if cell.shapes(body).is_empty():
            raise MarkerError(f"rhigh cell {name} has no resistor body on PolyRes 128/0")
        local = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        if cell.cell_index() == top.cell_index():
            region += local
            count += 1
            continue
        it = top.begin_instances_rec()
        it.targets = [cell.cell_index()]
        while not it.at_end():
            trans = it.trans() * it.inst_trans()
            region += local.transformed(trans)
            count += 1
            it.next()
    return region.merged(), count


def add_markers(path_in, path_out, names):
    layout, top = read_layout(path_in)
    poly, count = rhigh_poly(layout, top, names)
    if count == 0:
        layout.write(path_out)
        return 0
    grow = int(round(GROW_UM / layout.dbu))
    close = int(round(CLOSE_UM / layout.dbu))
    marker = poly.sized(grow).sized(close).sized(-close)
    for layer in (NSD, EXTBLOCK):
        target = top.shapes(layout.layer(*layer))
        target.insert(marker)
    layout.write(path_out)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds_in")
    parser.add_argument("gds_out")
    parser.add_argument("--rhigh-cell", action="append", dest="cells",
                        help="name of a cell drawing one rhigh (default: rhigh_unit)")
    args = parser.parse_args(argv)
    names = args.cells or ["rhigh_unit"]
    try:
        count = add_markers(args.gds_in, args.gds_out, names)
    except MarkerError as exc:
        print(f"markers: {exc}", file=sys.stderr)
        return 2
    print(f"markers: {count} rhigh resistors marked with nSD 7/0 and EXTBlock 111/0 in {args.gds_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
