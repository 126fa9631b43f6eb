"""Generator of small test layouts for the layout rule check (layout/rules.py),
drawn with klayout.db in nm (dbu 1 nm, every coordinate on the 5 nm grid) and
named as layout/tile.tcl names cells: X, X__ring (labelled ring_X), X__dummy_*.
Devices are minimal: an Activ rectangle crossed by a GatPoly one (NWell around
a PMOS), an rhigh body (GatPoly under SalBlock, pSD and nSD), an rppd body (as
Magic writes it: PolyRes between GatPoly heads, under SalBlock and pSD, no
nSD), a MIM plate.
Usage: python3 tests/cases/rules_cases.py OUTDIR [CASE ...] writes OUTDIR/CASE.gds."""
import pathlib
import sys

import klayout.db as db
import numpy as np

L = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
     "metal1_text": (8, 25), "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0),
     "salblock": (28, 0), "nwell": (31, 0), "mim": (36, 0), "polyres": (128, 0)}
W_RING = 400     # tap width
PITCH = 1200     # finger pitch in a row
ROW_Y = 3000     # row pitch in a 2-D array


def rect(ly, cell, layer, x0, y0, x1, y1):
    cell.shapes(ly.layer(*L[layer])).insert(db.Box(x0, y0, x1, y1))


def cell(ly, name):
    """The cell NAME, made if missing: cases pre-make cells to set their order."""
    return ly.cell(name) or ly.create_cell(name)


def place(parent, child, x, y, rot=db.Trans.R0):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(rot, db.Vector(x, y))))


def fet(ly, name="nfet_unit", pmos=False, w=800):
    """A unit finger: Activ W x 2 um crossed by a 0.2 um GatPoly; NWell around a PMOS."""
    c = cell(ly, name)
    if c.bbox().empty():
        rect(ly, c, "activ", 0, 0, w, 2000)
        rect(ly, c, "gatpoly", w // 2 - 100, -200, w // 2 + 100, 2200)
        rect(ly, c, "psd" if pmos else "nsd", -100, -100, w + 100, 2100)
        if pmos:
            rect(ly, c, "nwell", -300, -300, w + 300, 2300)
    return c


def rhigh(ly, as_magic=False):
    """An rhigh segment: a GatPoly strip under SalBlock and nSD, or as Magic
    writes it, the body on PolyRes (128/0) between two GatPoly heads, with no
    nSD in the leaf (nsd_over then draws it in the owner, as markers.py does)."""
    c = cell(ly, "rhigh_unit")
    if c.bbox().empty():
        rect(ly, c, "salblock", -200, 500, 700, 3500)
        rect(ly, c, "psd", -200, -200, 700, 4200)
        if not as_magic:
            rect(ly, c, "nsd", -200, -200, 700, 4200)
        if as_magic:
            rect(ly, c, "polyres", 0, 500, 500, 3500)
            rect(ly, c, "gatpoly", 0, 0, 500, 500)
            rect(ly, c, "gatpoly", 0, 3500, 500, 4000)
        else:
            rect(ly, c, "gatpoly", 0, 0, 500, 4000)
    return c


def rppd(ly):
    """An rppd segment as Magic writes it: the body on PolyRes between two
    GatPoly heads, under SalBlock and pSD; no nSD."""
    c = cell(ly, "rppd_unit")
    if c.bbox().empty():
        rect(ly, c, "salblock", -200, 500, 700, 6500)
        rect(ly, c, "psd", -200, -200, 700, 7200)
        rect(ly, c, "polyres", 0, 500, 500, 6500)
        rect(ly, c, "gatpoly", 0, 0, 500, 500)
        rect(ly, c, "gatpoly", 0, 6500, 500, 7000)
    return c


def nsd_over(ly, owner, x0=None, x1=None):
    """nSD drawn in OWNER over the cells placed so far, grown 180 nm, as
    layout/markers.py writes it over an rhigh string; X0, X1 (nm) narrow it
    to part of the width."""
    b = owner.bbox().enlarged(180, 180)
    rect(ly, owner, "nsd", b.left if x0 is None else x0, b.bottom,
         b.right if x1 is None else x1, b.top)


def rstring(kind, ends="lr", ring_kind="ptap", nsd=None, **ring_args):
    """A case: cell rstring holding a row of three KIND ('rhigh', 'rhigh_magic'
    or 'rppd') segments with dummies at ENDS, in a RING_KIND ring; the
    Magic-written rhigh gets nSD over the row as markers.py writes it; NSD
    (x0, x1) draws nSD over part of the row instead."""
    def build(ly, c):
        unit = {"rhigh": lambda: rhigh(ly), "rhigh_magic": lambda: rhigh(ly, True),
                "rppd": lambda: rppd(ly)}[kind]()
        row(ly, c, unit, 3, ends=ends)
        if nsd is not None:
            nsd_over(ly, c, *nsd)
        elif kind == "rhigh_magic":
            nsd_over(ly, c)
    return lambda ly: ringed(ly, "rstring", ring_kind, build, **ring_args)


def rhigh_and_rppd(ly):
    """An rhigh row (as Magic writes it, nSD over it) and above it an rppd row
    in one cell and one p-tap ring."""
    def build(ly, c):
        row(ly, c, rhigh(ly, True), 3)
        nsd_over(ly, c)
        row(ly, c, rppd(ly), 3, y=6000)
    ringed(ly, "rstring", "ptap", build)


def cmim(ly):
    c = cell(ly, "cap_cmim")
    if c.bbox().empty():
        rect(ly, c, "mim", 0, 0, 2000, 2000)
    return c


def via(ly):
    c = cell(ly, "via_m1m2")
    if c.bbox().empty():
        for layer, h in (("metal1", 145), ("via1", 95), ("metal2", 145)):
            rect(ly, c, layer, -h, -h, h, h)
    return c


def detector_fet(ly, split_active=False, split_poly=False, no_source=False):
    """D1 | G | S | G | D2: one Activ, two poly fingers joined above it, three
    contact strips; each flag breaks one of these."""
    c = cell(ly, "detector_fet")
    if split_active:
        rect(ly, c, "activ", 0, 0, 640, 2000)
        rect(ly, c, "activ", 680, 0, 1320, 2000)
    else:
        rect(ly, c, "activ", 0, 0, 1320, 2000)
    for x in (300, 820):
        rect(ly, c, "gatpoly", x, -200, x + 200, 2300)
    if not split_poly:
        rect(ly, c, "gatpoly", 300, 2100, 1020, 2300)
        rect(ly, c, "cont", 580, 2120, 740, 2280)
    rect(ly, c, "nsd", -100, -100, 1420, 2100)
    for x in ((70, 1090) if no_source else (70, 580, 1090)):
        for y in range(120, 1900, 400):
            rect(ly, c, "cont", x, y, x + 160, y + 160)
            rect(ly, c, "metal1", x - 10, 100, x + 170, 1900)
    return c


def dummy(ly, owner, unit, side):
    """OWNER__dummy_SIDE: one UNIT instance and the Metal1 that joins its terminals;
    OWNER__dummy_SIDE_UNIT when OWNER's first dummy of that side holds another unit."""
    c = cell(ly, f"{owner.name}__dummy_{side}")
    if not c.bbox().empty() and next(c.each_inst()).cell.name != unit.name:
        c = cell(ly, f"{owner.name}__dummy_{side}_{unit.name}")
    if c.bbox().empty():
        place(c, unit, 0, 0)
        rect(ly, c, "metal1", 0, -500, unit.bbox().right, -340)
    return c


def ring(ly, owner, kind, margin=600, gap=0, label="own", extra=None):
    """OWNER__ring: a closed tap of KIND around OWNER's box grown by MARGIN,
    with a GAP (nm) cut in its top side if asked, labelled ring_OWNER (or
    LABEL, or nothing when LABEL is None), placed in OWNER at (0, 0). EXTRA
    'bar' splits the hole with a tap bar, 'piece' adds a tap square outside."""
    b = owner.bbox().enlarged(margin, margin)
    x0, y0 = b.left // 5 * 5, b.bottom // 5 * 5
    x1, y1 = -(-b.right // 5) * 5, -(-b.top // 5) * 5
    r = cell(ly, f"{owner.name}__ring")
    w = W_RING
    bars = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    mid = (x0 + x1) // 10 * 5
    bars += [(x0 - w, y1, mid, y1 + w), (mid + gap, y1, x1 + w, y1 + w)] if gap else \
        [(x0 - w, y1, x1 + w, y1 + w)]
    bars += {None: [], "bar": [(x1 - 300, y0, x1 - 200, y1)],
             "piece": [(x1 + w + 60, y0, x1 + w + 160, y0 + 100)]}[extra]
    for bar in bars:
        rect(ly, r, "activ", *bar)
        rect(ly, r, "metal1", *bar)
    if kind == "ptap":
        # a frame, so that the ring's inside keeps no pSD
        frame = db.Region(db.Box(x0 - w - 30, y0 - w - 30, x1 + w + 30, y1 + w + 30)) \
            - db.Region(db.Box(x0 + 30, y0 + 30, x1 - 30, y1 - 30))
        r.shapes(ly.layer(*L["psd"])).insert(frame)
    else:
        rect(ly, r, "nwell", x0 - w - 240, y0 - w - 240, x1 + w + 240, y1 + w + 240)
    if label is not None:
        text = f"ring_{owner.name}" if label == "own" else label
        r.shapes(ly.layer(*L["metal1_text"])).insert(db.Text(text, x0 - w // 2, y0 - w // 2))
    place(owner, r, 0, 0)
    return r


def row(ly, owner, unit, n, y=0, ends="lr", column=False, x=0, skip=()):
    """A one-row (or one-column) array from (X, Y): dummies at the ENDS asked
    for ('l' left or bottom, 'r' right or top), N active elements between;
    slots (counted from 0 at the first placed) in SKIP left empty."""
    slots = (["l"] if "l" in ends else []) + ["a"] * n + (["r"] if "r" in ends else [])
    for k, s in enumerate(slots):
        if k in skip:
            continue
        xk, yk = (x, y + k * ROW_Y) if column else (x + k * PITCH, y)
        place(owner, unit if s == "a" else dummy(ly, owner, unit, s), xk, yk)


def grid(ly, owner, unit, nx, ny, skip=(), x=0, y=0):
    """A 2-D array from (X, Y): boundary positions dummies, inside active;
    positions (i, j) in SKIP left empty."""
    d = dummy(ly, owner, unit, "edge")
    for i in range(nx):
        for j in range(ny):
            if (i, j) in skip:
                continue
            edge = i in (0, nx - 1) or j in (0, ny - 1)
            place(owner, d if edge else unit, x + i * PITCH, y + j * ROW_Y)


def ringed(ly, name, kind, build, **ring_args):
    """Cell NAME filled by build(ly, cell), closed by its own ring (unless
    ring_args has no_ring)."""
    c = cell(ly, name)
    build(ly, c)
    if not ring_args.pop("no_ring", False):
        ring(ly, c, kind, **ring_args)
    return c


# ---- cases: each fills a fresh Layout ----

def single(ly, **ring_args):
    ringed(ly, "pair_in", "ntap", lambda ly, c: row(ly, c, fet(ly, "pfet_unit", pmos=True), 4),
           **ring_args)


def nested(ly, outer_first=True, inner_ring=True, outer_ring=True, rot=db.Trans.R0):
    """preamp (P) with its own NMOS row places pair_in (X, an NMOS row); both
    ptap rings, so that only ownership tells them apart."""
    if outer_first:
        cell(ly, "preamp")
        if outer_ring:
            cell(ly, "preamp__ring")
    nf = fet(ly)
    x = ringed(ly, "pair_in", "ptap", lambda ly, c: row(ly, c, nf, 2), no_ring=not inner_ring)

    def outer(ly, p):
        row(ly, p, nf, 2)
        place(p, x, 1000, 8000, rot)
    ringed(ly, "preamp", "ptap", outer, no_ring=not outer_ring)


def stage(ly, outer_ring=True):
    """stage (as input_stage) places two ringed cells, pair_in and tail, and
    has no device of its own, inside its own ring."""
    nf = fet(ly)
    a = ringed(ly, "pair_in", "ptap", lambda ly, c: row(ly, c, nf, 2))
    b = ringed(ly, "tail", "ptap", lambda ly, c: row(ly, c, nf, 2))

    def build(ly, s):
        place(s, a, 0, 0)
        place(s, b, 0, 8000)
    ringed(ly, "stage", "ptap", build, no_ring=not outer_ring)


def two_arrays(ly, bad=None, bad_first=True):
    """Two rows of different NMOS units in one cell; BAD ('nfet_unit') loses its
    right dummy. The faulty row's leaf is made and placed first or second."""
    names = ["nfet_unit", "nfet_long"] if bad_first else ["nfet_long", "nfet_unit"]
    units = [fet(ly, n, w=800 if n == "nfet_unit" else 1000) for n in names]

    def build(ly, c):
        for k, u in enumerate(units):
            row(ly, c, u, 2, y=k * ROW_Y, ends="l" if u.name == bad else "lr")
    ringed(ly, "mirror", "ptap", build)


def same_unit_grids(ly, bad=None, dy=0):
    """Two 4 x 3 grids of one unit in one cell, the second 2 pitches (room for
    one unit and more) right of the first and DY higher; BAD (0 or 1) loses
    the right-end dummy of its middle row."""
    def build(ly, c):
        for k in (0, 1):
            skip = {(3, 1)} if k == bad else ()
            grid(ly, c, fet(ly), 4, 3, skip, x=k * 6 * PITCH, y=k * dy)
    ringed(ly, "mirror", "ptap", build)


def same_unit_rows(ly, bad=None):
    """Two rows of one unit in one cell, 3 row pitches apart (room for more
    than one unit between), each with its end dummies; BAD (0 or 1) loses its
    right dummy."""
    def build(ly, c):
        for k in (0, 1):
            row(ly, c, fet(ly), 3, y=k * 3 * ROW_Y, ends="l" if k == bad else "lr")
    ringed(ly, "mirror", "ptap", build)


def detector(ly, **flags):
    ringed(ly, "detector", "ptap", lambda ly, c: place(c, detector_fet(ly, **flags), 0, 0))


def no_devices(ly):
    ringed(ly, "pad", "ptap", lambda ly, c: rect(ly, c, "metal1", 0, 0, 2000, 2000))


def across_cells(ly):
    """A tiled cell draws GatPoly across a leaf's Activ: a gate no leaf owns,
    beside a correct row."""
    def build(ly, c):
        row(ly, c, fet(ly), 2, y=4000)
        a = cell(ly, "activ_strip")
        rect(ly, a, "activ", 0, 0, 800, 2000)
        place(c, a, 0, 0)
        place(c, via(ly), 2000, 0)
        rect(ly, c, "gatpoly", 300, -200, 500, 2200)
    ringed(ly, "stray", "ptap", build)


def wrapped_row(ly):
    """A matched row of two NMOS units with no end dummies, wrapped in a child
    cell mirror__stack of the ringed cell mirror (a listed miss: a child cell
    that holds two or more device leaves is not checked for dummies)."""
    def build(ly, c):
        stack = cell(ly, "mirror__stack")
        row(ly, stack, fet(ly), 2, ends="")
        place(c, stack, 0, 0)
    ringed(ly, "mirror", "ptap", build)


def channel_grid(ly):
    """A 5 x 4 grid of one unit whose upper two rows stand one row pitch
    higher (a routing channel), with its top dummy row left out: the rows
    either side of the channel are judged as separate arrays, and the lower
    one's top row holds active elements."""
    def build(ly, c):
        d = dummy(ly, c, fet(ly), "edge")
        u = fet(ly)
        for i in range(5):
            for j in range(3):
                edge = i in (0, 4) or j == 0
                place(c, d if edge else u, i * PITCH, (j + (j >= 2)) * ROW_Y)
    ringed(ly, "mirror", "ptap", build)


CASES = {
    "single_ok": single,
    "channel_grid_no_top_row": channel_grid,
    "wrapped_row_no_dummies": wrapped_row,
    "ring_gap": lambda ly: single(ly, gap=5),
    "ring_two_holes": lambda ly: single(ly, extra="bar"),
    "ring_extra_piece": lambda ly: single(ly, extra="piece"),
    "ring_label_missing": lambda ly: single(ly, label=None),
    "ring_label_other": lambda ly: single(ly, label="ring_preamp"),
    "ring_kind_wrong": lambda ly: ringed(ly, "pair_in", "ptap",
                                         lambda ly, c: row(ly, c, fet(ly, "pfet_unit", pmos=True), 2)),
    "nested_ok_outer_first": lambda ly: nested(ly, outer_first=True),
    "nested_ok_inner_first": lambda ly: nested(ly, outer_first=False, rot=db.Trans.R90),
    "nested_inner_removed_outer_first": lambda ly: nested(ly, True, inner_ring=False),
    "nested_inner_removed_inner_first": lambda ly: nested(ly, False, inner_ring=False),
    "nested_outer_removed_outer_first": lambda ly: nested(ly, True, outer_ring=False),
    "nested_outer_removed_inner_first": lambda ly: nested(ly, False, outer_ring=False),
    "stage_ok": stage,
    "stage_outer_removed": lambda ly: stage(ly, outer_ring=False),
    "row_no_left_dummy": lambda ly: ringed(ly, "mirror", "ptap",
                                           lambda ly, c: row(ly, c, fet(ly), 3, ends="r")),
    "row_no_right_dummy": lambda ly: ringed(ly, "mirror", "ptap",
                                            lambda ly, c: row(ly, c, fet(ly), 3, ends="l")),
    "column_no_bottom_dummy": lambda ly: ringed(
        ly, "mirror", "ptap", lambda ly, c: row(ly, c, fet(ly), 2, ends="r", column=True)),
    "column_no_top_dummy": lambda ly: ringed(
        ly, "mirror", "ptap", lambda ly, c: row(ly, c, fet(ly), 2, ends="l", column=True)),
    "grid_ok": lambda ly: ringed(ly, "mirror", "ptap", lambda ly, c: grid(ly, c, fet(ly), 5, 4)),
    "grid_no_left_column": lambda ly: ringed(
        ly, "mirror", "ptap", lambda ly, c: grid(ly, c, fet(ly), 5, 4, {(0, j) for j in range(4)})),
    "grid_no_right_column": lambda ly: ringed(
        ly, "mirror", "ptap", lambda ly, c: grid(ly, c, fet(ly), 5, 4, {(4, j) for j in range(4)})),
    "grid_one_dummy_missing": lambda ly: ringed(
        ly, "mirror", "ptap", lambda ly, c: grid(ly, c, fet(ly), 5, 4, {(4, 2)})),
    "two_arrays_ok": lambda ly: two_arrays(ly),
    "same_unit_grids_ok": lambda ly: same_unit_grids(ly),
    "same_unit_grids_offset_ok": lambda ly: same_unit_grids(ly, dy=ROW_Y // 2),
    "same_unit_grids_bad_first": lambda ly: same_unit_grids(ly, bad=0),
    "same_unit_grids_bad_second": lambda ly: same_unit_grids(ly, bad=1),
    "same_unit_rows_ok": lambda ly: same_unit_rows(ly),
    "same_unit_rows_bad_first": lambda ly: same_unit_rows(ly, bad=0),
    "same_unit_rows_bad_second": lambda ly: same_unit_rows(ly, bad=1),
    "row_gap_inside": lambda ly: ringed(ly, "mirror", "ptap",
                                        lambda ly, c: row(ly, c, fet(ly), 4, skip={3})),
    "row_stray_element": lambda ly: ringed(ly, "mirror", "ptap", lambda ly, c: (
        row(ly, c, fet(ly), 3), place(c, fet(ly), 7 * PITCH, 0))),
    "two_arrays_bad_first": lambda ly: two_arrays(ly, "nfet_unit", bad_first=True),
    "two_arrays_bad_second": lambda ly: two_arrays(ly, "nfet_unit", bad_first=False),
    "rhigh_ok": rstring("rhigh"),
    "rhigh_no_ring": rstring("rhigh", no_ring=True),
    "rhigh_polyres_ok": rstring("rhigh_magic"),
    "rhigh_polyres_in_ntap": rstring("rhigh_magic", ring_kind="ntap"),
    "rppd_ok": rstring("rppd"),
    "rppd_no_ring": rstring("rppd", no_ring=True),
    "rppd_in_ntap": rstring("rppd", ring_kind="ntap"),
    "rppd_no_left_dummy": rstring("rppd", ends="r"),
    "rppd_no_right_dummy": rstring("rppd", ends="l"),
    "rppd_partly_nsd": rstring("rppd", nsd=(1450, 1600)),
    "rhigh_and_rppd_ok": rhigh_and_rppd,
    "mim_ptap_ok": lambda ly: ringed(ly, "cap", "ptap", lambda ly, c: place(c, cmim(ly), 0, 0)),
    "mim_in_ntap": lambda ly: ringed(ly, "cap", "ntap", lambda ly, c: place(c, cmim(ly), 0, 0)),
    "detector_ok": detector,
    "detector_two_actives": lambda ly: detector(ly, split_active=True),
    "detector_split_poly": lambda ly: detector(ly, split_poly=True),
    "detector_no_source": lambda ly: detector(ly, no_source=True),
    "across_cells": across_cells,
    "no_devices": no_devices,
    "empty": lambda ly: None,
}


def write(name, path):
    """Writes case NAME to PATH; 'garbled' and 'truncated' are bytes, not layouts."""
    path = pathlib.Path(path)
    if name == "garbled":
        path.write_bytes(np.random.default_rng(1).integers(0, 256, 4096, dtype=np.uint8).tobytes())
        return path
    if name == "truncated":
        write("single_ok", path)
        data = path.read_bytes()
        path.write_bytes(data[: len(data) // 2])
        return path
    ly = db.Layout()
    ly.dbu = 0.001
    CASES[name](ly)
    ly.write(str(path))
    return path


if __name__ == "__main__":
    out = pathlib.Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[2:] or [*CASES, "garbled", "truncated"]:
        print(write(name, out / f"{name}.gds"))
