"""Adds the marker layers that Magic does not write over rhigh and rppd
resistors and npn13G2 transistors.

Magic's GDS of an rhigh carries GatPoly, pSD, SalBlock and PolyRes but no
nSD (7/0) and no EXTBlock (111/0), which the kit's deck wants over the whole
resistor, body and heads (the plan, section 3, F6). Magic's GDS of an rppd
carries the same layers (GatPoly heads, PolyRes body, pSD grown 0.18 um,
SalBlock, HeatRes) and likewise no EXTBlock; the kit's LVS deck extracts an
rppd from PolyRes and EXTBlock over GatPoly, under pSD and SalBlock, with no
nSD (7/0) and no nSD block (7/21), so an rppd gets EXTBlock alone (plan, F6
and F7). This script finds every instance of the rhigh and rppd leaf cells,
grows their poly by the same 0.18 um that Magic's own pSD rule uses, closes
gaps under 0.31 um between neighbours (as Magic's EXTBLOCK rule would),
and writes EXTBlock over both kinds and nSD over the rhigh alone into the
top cell. An rppd that nSD then touches would not extract as one: that
fails.

Magic's GDS of the hand-drawn npn13G2 leaf has the device's own layers
(EmWind, Activ:mask, nSD:block, Activ, Cont) but not what the deck needs to
know it as one: it writes nBuLay (32/0) from the base type, which the kit's
cell has not (NBL.a, NBL.e, NBL.f), a TRANS (26/0) computed from the leaf
alone, with holes at the contacts (CntB.g, nSDB.e), and no TEXT (63/0) and
no Metal2 pin (10/2). In each npn leaf cell this script removes that nBuLay
and TRANS, adds HeatTrans (51/0, the window grown 0.05 um, as the kit's cell
has it), a Metal2 pin over the emitter's Metal2 with a TEXT "E", and a TEXT
"npn13G2"; in the top cell it writes TRANS as the hole of the p-tap ring's
pSD around each emitter, as the kit's cell has it.

    python3 layout/markers.py IN.gds OUT.gds [--rhigh-cell NAME ...] [--rppd-cell NAME ...]
                              [--npn-cell NAME ...]

Exit 0 with a summary line a device kind; exit 2 on a missing, garbled or
empty GDS, an rhigh or rppd cell without a resistor body, nSD over an rppd,
an npn cell without one emitter window under Metal2, an npn with no pSD
ring around it, or nBuLay left inside an npn's TRANS.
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

NBULAY = (32, 0)
TRANS = (26, 0)
EMWIND = (33, 0)
HEATTRANS = (51, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
PSD = (14, 0)
TEXT = (63, 0)
HEAT_UM = 0.05
NPN_TEXT = "npn13G2"

# leaf cells of one resistor each
RHIGH_CELLS = ("rhigh_unit", "rhigh_long")
RPPD_CELLS = ("rppd_unit", "rppd_long")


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


def resistor_poly(layout, top, names, kind):
    """Poly of every instance of the resistor cells NAMES (of KIND, for the
    message), heads (GatPoly) and body (Magic writes the body on PolyRes
    alone), in top coordinates; and the number of instances."""
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    region = db.Region()
    count = 0
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            continue
        if cell.shapes(body).is_empty():
            raise MarkerError(f"{kind} cell {name} has no resistor body on PolyRes 128/0")
        local = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        for trans in instances(top, cell):
            region += local.transformed(trans)
            count += 1
    return region.merged(), count


def instances(top, cell):
    """Transformations of every instance of CELL in TOP (identity if CELL is TOP)."""
    if cell.cell_index() == top.cell_index():
        return [db.ICplxTrans()]
    found = []
    it = top.begin_instances_rec()
    it.targets = [cell.cell_index()]
    while not it.at_end():
        found.append(db.ICplxTrans(it.trans() * it.inst_trans()))
        it.next()
    return found


def marker(layout, poly):
    """POLY grown as Magic grows pSD, gaps under 2 x CLOSE_UM closed."""
    grow = int(round(GROW_UM / layout.dbu))
    close = int(round(CLOSE_UM / layout.dbu))
    return poly.sized(grow).sized(close).sized(-close)


def mark_resistors(layout, top, rhigh_names, rppd_names):
    """nSD over the rhigh, EXTBlock over both kinds (merged across them, as
    Magic's EXTBLOCK rule merges all resistors); counts (rhigh, rppd)."""
    rhigh, n_rhigh = resistor_poly(layout, top, rhigh_names, "rhigh")
    rppd, n_rppd = resistor_poly(layout, top, rppd_names, "rppd")
    if n_rhigh:
        top.shapes(layout.layer(*NSD)).insert(marker(layout, rhigh))
    if n_rhigh or n_rppd:
        top.shapes(layout.layer(*EXTBLOCK)).insert(marker(layout, rhigh + rppd))
    if n_rppd:
        nsd = db.Region(top.begin_shapes_rec(layout.layer(*NSD))).merged()
        hit = rppd.interacting(nsd)
        if not hit.is_empty():
            b = hit.bbox()
            raise MarkerError(f"nSD 7/0 touches an rppd at ({b.center().x * layout.dbu:.3f}, "
                              f"{b.center().y * layout.dbu:.3f}) um: the kit would not extract it as rppd")
    return n_rhigh, n_rppd


def npn_window(layout, cell):
    """The one emitter window of npn cell CELL and the Metal2 over it."""
    window = db.Region(cell.shapes(layout.layer(*EMWIND))).merged()
    if window.count() != 1:
        raise MarkerError(f"npn cell {cell.name} has {window.count()} emitter windows on EmWind 33/0, expected 1")
    metal2 = db.Region(cell.shapes(layout.layer(*METAL2))).merged().interacting(window)
    if metal2.is_empty():
        raise MarkerError(f"npn cell {cell.name} has no Metal2 over its emitter window")
    return window, metal2


def mark_npn_cell(layout, cell, window, metal2):
    """Replaces Magic's nBuLay and TRANS of one npn cell by its markers."""
    for layer in (NBULAY, TRANS):
        cell.shapes(layout.layer(*layer)).clear()
    cell.shapes(layout.layer(*HEATTRANS)).insert(window.sized(int(round(HEAT_UM / layout.dbu))))
    cell.shapes(layout.layer(*METAL2_PIN)).insert(metal2)
    centre = window.bbox().center()
    text = cell.shapes(layout.layer(*TEXT))
    for name in (NPN_TEXT, "E"):
        text.insert(db.Text(name, db.Trans(centre.x, centre.y)))


def ring_holes(layout, top, windows):
    """The holes of the pSD layer that hold the emitter windows WINDOWS (top
    coordinates, a list of (cell name, region)): each npn's TRANS area. An
    outer ring's hole holds the window too; the npn's own ring is the least."""
    holes = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged().holes()
    holes.merged_semantics = False   # nested holes stay apart, not one
    trans = db.Region()
    for name, window in windows:
        around = list(holes.covering(window).each())
        if not around:
            c = window.bbox().center()
            raise MarkerError(f"npn {name} at ({c.x * layout.dbu:.3f}, {c.y * layout.dbu:.3f}) um "
                              "has no p-tap ring: no pSD hole around its emitter")
        trans.insert(min(around, key=lambda p: p.area()))
    return trans.merged()


def mark_npn(layout, top, names):
    windows = []
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            continue
        window, metal2 = npn_window(layout, cell)
        mark_npn_cell(layout, cell, window, metal2)
        windows += [(name, window.transformed(t)) for t in instances(top, cell)]
    if not windows:
        return 0
    trans = ring_holes(layout, top, windows)
    left = db.Region(top.begin_shapes_rec(layout.layer(*NBULAY))).merged() & trans
    if not left.is_empty():
        raise MarkerError("nBuLay 32/0 left inside an npn's TRANS area, outside the npn cells")
    top.shapes(layout.layer(*TRANS)).insert(trans)
    return len(windows)


def add_markers(path_in, path_out, rhigh_names, npn_names, rppd_names=RPPD_CELLS):
    """Counts (rhigh, rppd, npn) marked."""
    layout, top = read_layout(path_in)
    counts = (*mark_resistors(layout, top, rhigh_names, rppd_names), mark_npn(layout, top, npn_names))
    layout.write(path_out)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds_in")
    parser.add_argument("gds_out")
    parser.add_argument("--rhigh-cell", action="append", dest="cells",
                        help="name of a cell drawing one rhigh (default: rhigh_unit, rhigh_long)")
    parser.add_argument("--rppd-cell", action="append", dest="rppds",
                        help="name of a cell drawing one rppd (default: rppd_unit, rppd_long)")
    parser.add_argument("--npn-cell", action="append", dest="npns",
                        help="name of a cell drawing one npn13G2 (default: npn13g2)")
    args = parser.parse_args(argv)
    try:
        rhigh, rppd, npn = add_markers(args.gds_in, args.gds_out, args.cells or RHIGH_CELLS,
                                       args.npns or ["npn13g2"], args.rppds or RPPD_CELLS)
    except MarkerError as exc:
        print(f"markers: {exc}", file=sys.stderr)
        return 2
    print(f"markers: {rhigh} rhigh resistors marked with nSD 7/0 and EXTBlock 111/0, "
          f"{rppd} rppd resistors with EXTBlock 111/0 alone, in {args.gds_out}")
    print(f"markers: {npn} npn13G2 marked with TRANS 26/0, TEXT 63/0, Metal2 pin 10/2 and HeatTrans 51/0, "
          f"nBuLay 32/0 removed, in {args.gds_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
