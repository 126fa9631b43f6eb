#!/usr/bin/env python3
"""Own layout rule check of dautile (the plan (architecture), section 6; the
design review, R8), on GDS files written by Magic from layout/tile.tcl cells:
  ring         a ring cell X__ring is labelled ring_X alone, its tap is one
               closed loop, and it is an ntap or a ptap;
  device-ring  every device's nearest enclosing ring is its owner's own ring
               (owner: nearest placing cell that is not a helper X__*), of
               the tap its kind needs;
  dummy        every matched array of a tiled cell has dummies on all open sides;
               the members of one unit are split into arrays where a gap
               between two of them leaves room for another unit (clusters),
               and an active member standing alone has no dummy;
  detector     the detector cell is one device (one active, one gate poly,
               two gates, D1 | G | S | G | D2 contact columns);
  device       a device shape no single leaf cell draws cannot be checked; a
               poly resistor body partly under nSD is neither rhigh nor rppd.
Device kinds: a MOS gate is NMOS or PMOS by the NWell around it; a poly
resistor body (poly under SalBlock, off the active) is an rhigh when nSD
(7/0) covers it and an rppd when no nSD touches it, as the kit's LVS deck
tells them apart (rhigh: PolyRes, pSD, nSD and SalBlock; rppd: the same
without nSD). The nSD is read flattened in the top cell's coordinates, since
layout/markers.py writes it there, not in the leaf; a GDS that has not been
through layout/markers.py shows its rhigh as rppd.
Usage: python3 layout/rules.py GDS [GDS ...] [--detector-cell NAME]
Exit 0: no findings; 1: findings; 2: a file could not be checked."""
import argparse
import os
import re
import sys
import traceback

import numpy as np
import klayout.db as db

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1_text": (8, 25),
          "psd": (14, 0), "salblock": (28, 0), "nwell": (31, 0), "emwind": (33, 0),
          "mim": (36, 0), "polyres": (128, 0)}
# a poly resistor body that nSD covers in part: neither rhigh nor rppd
PARTLY_NSD = "poly resistor partly under nSD"
# the layers a device is recognised from
DEVICE_LAYERS = ("activ", "gatpoly", "salblock", "mim", "polyres", "emwind")
# the plan, section 1: p-tap rings for NMOS and resistors, n-tap rings for n-wells
NEEDS = {"PMOS": "ntap", "NMOS": "ptap", "rhigh": "ptap", "rppd": "ptap", "MiM": "ptap",
         "npn": "ptap", PARTLY_NSD: "ptap"}
RING = re.compile(r"^(.+)__ring$")
# closing distance that locates a ring's gap for the message (gaps up to 2x this)
GAP_PROBE_UM = 0.1


class InputError(Exception):
    """A file that cannot be checked; never a pass."""


def region(ly, shapes_of, name):
    """Layer NAME as a Region; shapes_of is cell.shapes (own shapes) or
    cell.begin_shapes_rec (flattened into the cell)."""
    li = ly.find_layer(*LAYERS[name])
    return db.Region() if li is None else db.Region(shapes_of(li))


def at(ly, box):
    c = box.center()
    return f"({c.x * ly.dbu:.3f}, {c.y * ly.dbu:.3f}) um"


def occurrences(ly, cell):
    """Every placement of every cell under CELL, array members expanded:
    (cell index, path of cell indexes from CELL, ICplxTrans into CELL)."""
    stack = [(cell.cell_index(), (cell.cell_index(),), db.ICplxTrans())]
    while stack:
        ci, path, t = stack.pop()
        yield ci, path, t
        for inst in ly.cell(ci).each_inst():
            for it in inst.cell_inst.each_cplx_trans():
                stack.append((inst.cell_index, path + (inst.cell_index,), t * it))


def own_devices(ly, cell):
    """Devices drawn in CELL's own shapes, in its coordinates: [(kind, Polygon)].
    A gate is 'MOS' here; the well in top coordinates makes it PMOS or NMOS.
    A poly resistor body is 'res'; nSD in top coordinates makes it rhigh or rppd."""
    own = {n: region(ly, cell.shapes, n) for n in DEVICE_LAYERS}
    found = [("MOS", p) for p in (own["activ"] & own["gatpoly"]).merged().each()]
    found += [("res", p) for p in res_body(own).each()]
    # an npn13G2 by its emitter window
    found += [("npn", p) for p in own["emwind"].merged().each()]
    return found + [("MiM", p) for p in own["mim"].merged().each()]


def res_body(reg):
    """Poly under SalBlock off the active: an rhigh or rppd body; Magic writes
    it on PolyRes (128/0), not GatPoly, so both count as poly here."""
    return (((reg["gatpoly"] + reg["polyres"]) & reg["salblock"]) - reg["activ"]).merged()


def owner_of(ly, path):
    """The cell a device belongs to: the nearest cell on PATH (device's cell
    last) that places other cells and is not a helper X__something."""
    for ci in reversed(path):
        c = ly.cell(ci)
        if not c.is_leaf() and "__" not in c.name:
            return c.name
    return None


def res_kind(body, nsd):
    """rhigh if nSD covers the resistor body BODY (a Region), rppd if no nSD
    touches it, PARTLY_NSD otherwise."""
    if (body - nsd).is_empty():
        return "rhigh"
    return "rppd" if body.interacting(nsd).is_empty() else PARTLY_NSD


def devices(ly, occ, nwell, nsd, cache):
    """Every device under a top cell, in top coordinates."""
    out = []
    for ci, path, t in occ:
        if ci not in cache:
            cache[ci] = own_devices(ly, ly.cell(ci))
        for kind, p in cache[ci]:
            pt = p.transformed(t)
            if kind == "MOS":
                kind = "NMOS" if db.Region(pt).inside(nwell).is_empty() else "PMOS"
            elif kind == "res":
                kind = res_kind(db.Region(pt), nsd)
            out.append({"kind": kind, "poly": pt, "box": pt.bbox(), "cell": ly.cell(ci),
                        "owner": owner_of(ly, path)})
    return sorted(out, key=lambda d: (d["box"].left, d["box"].bottom))


def stray_devices(ly, top, devs):
    """Device shapes of TOP that no single cell draws (formed across cells):
    [(kind, Polygon)]. They have no leaf to own them, so they are found, not skipped."""
    flat = {n: region(ly, top.begin_shapes_rec, n) for n in DEVICE_LAYERS}
    want = {("PMOS", "NMOS"): flat["activ"] & flat["gatpoly"],
            ("rhigh", "rppd", PARTLY_NSD): res_body(flat),
            ("MiM",): flat["mim"]}
    out = []
    for kinds, reg in want.items():
        got = db.Region([d["poly"] for d in devs if d["kind"] in kinds])
        out += [("/".join(kinds), p) for p in (reg - got).merged().each()]
    return out


def device_cell_findings(ly, top, devs, strays):
    found = [("device", f"{d['kind']} at {at(ly, d['box'])} is drawn in cell "
              f"{d['cell'].name}, which places other cells; devices belong in leaves")
             for d in devs if not d["cell"].is_leaf()]
    found += [("device", f"{PARTLY_NSD} at {at(ly, d['box'])} (leaf {d['cell'].name}): nSD (7/0) "
               "covers part of its body, so it is neither an rhigh (all under nSD) nor an rppd (none)")
              for d in devs if d["kind"] == PARTLY_NSD]
    return found + [("device", f"{kind} shape at {at(ly, p.bbox())} in {top.name} is formed "
                     "across cells, not by one leaf; its ring and array cannot be checked")
                    for kind, p in strays]


def ring_shape(ly, cell):
    """A ring cell's tap (merged Activ, flattened) and its hole, None unless closed."""
    tap = region(ly, cell.begin_shapes_rec, "activ").merged()
    polys = list(tap.each())
    if len(polys) == 1 and polys[0].holes() == 1:
        return tap, db.Polygon(list(polys[0].each_point_hole(0)))
    return tap, None


def ring_cell_findings(ly, cell, tap, hole):
    """Label and closure of ring cell X__ring, in its own coordinates."""
    name, owner = cell.name, RING.match(cell.name).group(1)
    li = ly.find_layer(*LAYERS["metal1_text"])
    texts = [] if li is None else [s.text_string for s in cell.shapes(li).each() if s.is_text()]
    found = []
    if texts != [f"ring_{owner}"]:
        said = ", ".join(texts) if texts else "no label"
        found.append(("ring", f"guard ring {name} carries {said} on Metal1 text (8/25), "
                      f"not ring_{owner} alone: its owner is not named"))
    if hole is None:
        polys = list(tap.each())
        holes = sum(p.holes() for p in polys)
        d = int(round(GAP_PROBE_UM / ly.dbu))
        # closing the tap locates a narrow gap; only an open tap has one to show
        gaps = (tap.sized(d).sized(-d) - tap).merged() if holes == 0 else db.Region()
        where = "; gap near " + ", ".join(at(ly, g.bbox()) for g in gaps.each()) if gaps.count() else ""
        found.append(("ring", f"guard ring {name} is not one closed loop: its tap is {len(polys)} piece(s) "
                      f"with {holes} hole(s) in {name}'s coordinates, not one loop with one hole{where}"))
    return found


def tap_kind(tap, nwell, psd):
    if (tap - nwell).is_empty() and (tap & psd).is_empty():
        return "ntap"
    if (tap & nwell).is_empty() and (tap - psd).is_empty():
        return "ptap"
    return None


def rings(ly, occ, nwell, psd, shapes):
    """Every ring placed under a top cell, in top coordinates; shapes caches
    ring_shape per ring cell."""
    out, found = [], []
    for ci, _, t in occ:
        if ci not in shapes:
            continue
        tap, hole = shapes[ci]
        tap_top = tap.transformed(t)
        kind = tap_kind(tap_top, nwell, psd)
        name = ly.cell(ci).name
        if kind is None:
            found.append(("ring", f"guard ring {name} at {at(ly, tap_top.bbox())} is neither an "
                          "ntap (tap in NWell, no pSD) nor a ptap (tap under pSD, out of NWell)"))
        out.append({"name": name, "kind": kind,
                    "hole": None if hole is None else hole.transformed(t)})
    return out, found


def enclosing(devs, closed):
    """Boolean matrix (device, ring): the ring's hole holds the device's box."""
    dev = np.array([[d["box"].left, d["box"].bottom, d["box"].right, d["box"].top]
                    for d in devs], dtype=np.int64).reshape(-1, 4)
    hb = np.array([[r["hole"].bbox().left, r["hole"].bbox().bottom,
                    r["hole"].bbox().right, r["hole"].bbox().top] for r in closed],
                  dtype=np.int64).reshape(-1, 4)
    inside = ((dev[:, None, :2] >= hb[None, :, :2]).all(axis=2)
              & (dev[:, None, 2:] <= hb[None, :, 2:]).all(axis=2))
    for j, r in enumerate(closed):
        if not r["hole"].is_box():
            hole = db.Region(r["hole"])
            for i in np.flatnonzero(inside[:, j]):
                inside[i, j] = (db.Region(devs[i]["box"]) - hole).is_empty()
    return inside


def device_ring_findings(ly, devs, placed):
    """Each device's nearest enclosing closed ring (smallest hole) must be its
    owner's own ring, of the tap its kind needs (review R8)."""
    closed = [r for r in placed if r["hole"] is not None]
    inside = enclosing(devs, closed)
    area = np.array([float(r["hole"].area()) for r in closed]).reshape(1, -1)
    held = np.where(inside, area, np.inf)
    nearest = inside & (held == held.min(axis=1, initial=np.inf)[:, None])
    found = []
    for d, row in zip(devs, nearest):
        what = (f"{d['kind']} of {d['owner'] or 'no tiled cell'} (leaf {d['cell'].name}) "
                f"at {at(ly, d['box'])}")
        own = f"{d['owner']}__ring"
        names = sorted({closed[j]["name"] for j in np.flatnonzero(row)})
        kinds = {closed[j]["kind"] for j in np.flatnonzero(row)}
        if d["owner"] is None:
            found.append(("device-ring", f"{what} belongs to no tiled cell, so no guard ring is its own"))
        elif not names:
            found.append(("device-ring", f"{what} has no closed guard ring around it; "
                          f"its own would be {own}"))
        elif names != [own]:
            found.append(("device-ring", f"{what}: nearest enclosing guard ring is "
                          f"{', '.join(names)}, not its own {own}"))
        elif kinds != {NEEDS[d["kind"]]}:
            got = "/".join(sorted(k or "neither-ntap-nor-ptap" for k in kinds))
            found.append(("device-ring", f"{what} sits in guard ring {own} of kind {got}; "
                          f"a {d['kind']} needs a {NEEDS[d['kind']]} guard ring"))
    return found


def array_members(ly, cell, dev_leaves):
    """CELL's direct children that are array members: rows (unit, x, y, dummy,
    left, bottom, right, top) with the unit leaf's origin and the element's box
    in CELL (the leaf, or the child that holds it, such as an npn in its ring;
    a dummy cell's box leaves out the straps it draws itself), and findings on
    malformed dummies. A child cell that holds exactly one device leaf (a
    unit in its own ring, such as an npn13G2) is an element of that leaf's
    unit."""
    prefix = cell.name + "__dummy"
    rows, found = [], []
    for inst in cell.each_inst():
        child = ly.cell(inst.cell_index)
        box = child.bbox()
        if inst.cell_index in dev_leaves:
            unit, inner, dummy = child.name, db.ICplxTrans(), 0
        elif child.name.startswith(prefix):
            held = [(ci, t) for ci, _, t in occurrences(ly, child) if ci in dev_leaves]
            if len(held) != 1:
                found.append(("dummy", f"cell {cell.name}: dummy cell {child.name} holds "
                              f"{len(held)} device leaves, not one"))
                continue
            unit, inner, dummy = ly.cell(held[0][0]).name, held[0][1], 1
            box = db.Box()
            for sub in child.each_inst():
                box += sub.bbox()
        else:
            held = [(ci, t) for ci, _, t in occurrences(ly, child) if ci in dev_leaves]
            if len(held) != 1:
                continue
            unit, inner, dummy = ly.cell(held[0][0]).name, held[0][1], 0
        for it in inst.cell_inst.each_cplx_trans():
            d, b = (it * inner).disp, box.transformed(it)
            rows.append((unit, d.x, d.y, dummy, b.left, b.bottom, b.right, b.top))
    return rows, found


def clusters(boxes):
    """Splits one unit's members into arrays: int (n, 4) boxes (left, bottom,
    right, top) in, a list of index arrays out. Two members are neighbours when
    they share a row (same bottom and top) or a column (same left and right)
    and the gap between them is narrower than the unit along that axis, so
    that no unit fits between them; an array is a connected set of neighbours.
    A gap of one missing position therefore splits a row, and two arrays with
    a gap of at least one unit between them are judged apart."""
    n = len(boxes)
    parent = np.arange(n)

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for lo, hi, k0, k1 in ((0, 2, 1, 3), (1, 3, 0, 2)):
        order = np.lexsort((boxes[:, lo], boxes[:, k1], boxes[:, k0]))
        for i, j in zip(order[:-1], order[1:]):
            same_line = boxes[i, k0] == boxes[j, k0] and boxes[i, k1] == boxes[j, k1]
            if same_line and boxes[j, lo] - boxes[i, hi] < boxes[i, hi] - boxes[i, lo]:
                parent[root(i)] = root(j)
    labels = np.array([root(i) for i in range(n)])
    return [np.flatnonzero(labels == r) for r in np.unique(labels)]


def array_findings(ly, cell, unit, pts):
    """Dummies on all open sides of one unit's array; pts int (n, 3): x, y, dummy."""
    um = lambda x, y: f"({x * ly.dbu:.3f}, {y * ly.dbu:.3f}) um"
    xs, ys = np.unique(pts[:, 0]), np.unique(pts[:, 1])
    head = f"cell {cell}, unit {unit}"
    if xs.size == 1 or ys.size == 1:
        axis = 0 if xs.size > 1 else 1
        sides = ("left", "right") if axis == 0 else ("bottom", "top")
        found = []
        for side, v in zip(sides, (pts[:, axis].min(), pts[:, axis].max())):
            end = pts[pts[:, axis] == v]
            if not end[:, 2].all():
                found.append(("dummy", f"{head}: the {side} end of the row at "
                              f"{um(*end[0, :2])} holds an active element, not a dummy"))
        return found
    ix, iy = np.searchsorted(xs, pts[:, 0]), np.searchsorted(ys, pts[:, 1])
    count = np.zeros((ys.size, xs.size), int)
    active = np.zeros_like(count)
    np.add.at(count, (iy, ix), 1)
    np.add.at(active, (iy, ix), 1 - pts[:, 2])
    edge = np.zeros_like(count, dtype=bool)
    edge[[0, -1], :] = True
    edge[:, [0, -1]] = True
    grid = f"{xs.size} x {ys.size} array"
    found = [("dummy", f"{head}: {grid} position {um(xs[i], ys[j])} is empty "
              "(a missing dummy or element)") for j, i in zip(*np.nonzero(count == 0))]
    return found + [("dummy", f"{head}: {grid} boundary position {um(xs[i], ys[j])} holds an "
                     "active element, not a dummy") for j, i in zip(*np.nonzero(edge & (active > 0)))]


def dummy_findings(ly, cell, dev_leaves):
    """Groups a tiled cell's children by unit and splits each unit's members
    into arrays (clusters); every array of two or more members is a matched
    array, and an active member standing alone beside other members of its
    unit has no dummy. Returns findings and the number of arrays."""
    rows, found = array_members(ly, cell, dev_leaves)
    units = sorted({r[0] for r in rows})
    n = 0
    for unit in units:
        pts = np.array([r[1:] for r in rows if r[0] == unit], dtype=np.int64)
        if len(pts) < 2:
            continue
        for idx in clusters(pts[:, 3:7]):
            if len(idx) >= 2:
                n += 1
                found += array_findings(ly, cell.name, unit, pts[idx, :3])
            elif not pts[idx[0], 2]:
                x, y = pts[idx[0], :2] * ly.dbu
                found.append(("dummy", f"cell {cell.name}, unit {unit}: the element at "
                              f"({x:.3f}, {y:.3f}) um stands apart from the unit's other "
                              "members, with no dummy beside it"))
    return found, n


def columns(lo, hi):
    """Clusters intervals [lo, hi] that overlap along one axis: (starts, ends)."""
    order = np.argsort(lo)
    lo, hi = lo[order], np.maximum.accumulate(hi[order])
    brk = np.flatnonzero(lo[1:] > hi[:-1])
    return np.r_[lo[0], lo[brk + 1]], np.r_[hi[brk], hi[-1]]


def detector_regions(ly, cell):
    """Activ, GatPoly and Cont of CELL flattened, its own ring cell left out."""
    ring = ly.cell(cell.name + "__ring")
    out = []
    for name in ("activ", "gatpoly", "cont"):
        li = ly.find_layer(*LAYERS[name])
        si = cell.begin_shapes_rec(li) if li is not None else None
        if si is not None and ring is not None:
            si.unselect_cells([ring.cell_index()])
        out.append(db.Region() if si is None else db.Region(si))
    return out


def strip_order(gates, cont):
    """Why two gates and the contacts are not D1 | G | S | G | D2, or None:
    contacts cluster into strips across the gates' axis, three of them, the
    middle one (the one source strip) between the two gates."""
    g = sorted((p.bbox() for p in gates.each()), key=lambda b: (b.left, b.bottom))
    axis = 0 if g[0].right <= g[1].left else 1
    span = lambda b: ((b.left, b.right), (b.bottom, b.top))[axis]
    g = sorted((span(b) for b in g))
    boxes = [p.bbox() for p in cont.each()]
    if not boxes:
        return "no contacts on the active"
    starts, ends = columns(*(np.array([span(b)[k] for b in boxes]) for k in (0, 1)))
    if starts.size != 3:
        return f"contacts on the active form {starts.size} strips, not three (D1 | S | D2)"
    if not (ends[0] <= g[0][0] and g[0][1] <= starts[1] and ends[1] <= g[1][0] and g[1][1] <= starts[2]):
        return ("contact strips and gates are not in the order D1 | G | S | G | D2 "
                "(one source strip between the two gates)")
    return None


def detector_findings(ly, cell):
    """The detector is one device: one active, one gate poly, two gates, one
    source strip between them (the plan, section 1.3)."""
    act, poly, cont = detector_regions(ly, cell)
    act, poly = act.merged(), poly.merged()
    gates = (act & poly).merged()
    head = f"detector cell {cell.name}"
    found = [("detector", f"{head}: {n} {what}, not one") for n, what in
             ((act.count(), "active islands"), (poly.count(), "gate poly pieces")) if n != 1]
    if gates.count() != 2:
        return found + [("detector", f"{head}: {gates.count()} gates, not two")]
    why = strip_order(gates, cont.interacting(act))
    return found + ([("detector", f"{head}: {why}")] if why else [])


def read_layout(path):
    if not os.path.isfile(path):
        raise InputError("no such file")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise InputError(f"not a readable layout: {str(e).splitlines()[0]}") from None
    if not ly.top_cells():
        raise InputError("no top cell: the layout is empty")
    return ly


def check_file(path, detector_cell):
    """All findings of one file, and counts (cells, rings, arrays, devices,
    detector cells)."""
    ly = read_layout(path)
    found, counts, cells, cache = [], np.zeros(5, int), set(), {}
    ring_cells = {c.cell_index(): ring_shape(ly, c) for c in ly.each_cell() if RING.match(c.name)}
    for top in ly.top_cells():
        occ = list(occurrences(ly, top))
        cells |= {ci for ci, _, _ in occ}
        nwell = region(ly, top.begin_shapes_rec, "nwell").merged()
        psd = region(ly, top.begin_shapes_rec, "psd").merged()
        nsd = region(ly, top.begin_shapes_rec, "nsd").merged()
        devs = devices(ly, occ, nwell, nsd, cache)
        placed, ring_found = rings(ly, occ, nwell, psd, ring_cells)
        found += ring_found + device_ring_findings(ly, devs, placed)
        strays = stray_devices(ly, top, devs)
        found += device_cell_findings(ly, top, devs, strays)
        counts[1] += len(placed)
        counts[3] += len(devs) + len(strays)
    if counts[3] == 0:
        raise InputError("no devices (MOS gate, rhigh or rppd body, npn13G2 or MiM) under any top cell: nothing to check")
    dev_leaves = {ci for ci in cells if ly.cell(ci).is_leaf() and cache.get(ci)}
    for ci in sorted(cells):
        c = ly.cell(ci)
        if ci in ring_cells:
            found += ring_cell_findings(ly, c, *ring_cells[ci])
        if not c.is_leaf() and "__" not in c.name:
            f, n = dummy_findings(ly, c, dev_leaves)
            found += f
            counts[2] += n
        if c.name == detector_cell:
            found += detector_findings(ly, c)
            counts[4] += 1
    counts[0] = len(cells)
    return found, counts


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="+", help="GDS files; the top cells of each are checked")
    ap.add_argument("--detector-cell", help="name of the detector cell (default detector); "
                    "when given, some file must hold it")
    args = ap.parse_args(argv)
    total, checked, counts = 0, 0, np.zeros(5, int)
    for path in args.gds:
        try:
            found, c = check_file(path, args.detector_cell or "detector")
        except InputError as e:
            print(f"{path}: error: {e}", file=sys.stderr)
            continue
        except Exception:
            traceback.print_exc()
            print(f"{path}: error: the layout rule check crashed", file=sys.stderr)
            continue
        for rule, msg in found:
            print(f"{path}: {rule}: {msg}")
        total += len(found)
        checked += 1
        counts += c
    print(f"layout rules: {total} findings in {checked} files ({counts[0]} cells, "
          f"{counts[1]} rings, {counts[2]} arrays, {counts[3]} devices checked)")
    if checked < len(args.gds):
        print(f"layout rules: {len(args.gds) - checked} of {len(args.gds)} files could not "
              "be checked", file=sys.stderr)
        return 2
    if args.detector_cell and not counts[4]:
        # a misspelt name would otherwise leave the detector unchecked
        print(f"layout rules: no cell {args.detector_cell} in any file: the detector was "
              "not checked", file=sys.stderr)
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
