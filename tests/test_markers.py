"""Tests of layout/markers.py: the nSD and EXTBlock markers land exactly over
an rhigh's body and heads (grown 0.18 um, the hand figure below), merge
between close neighbours and not between distant ones, stay away from a
layout without rhigh; an rppd gets EXTBlock alone, never nSD; bad input
fails with exit 2."""
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, run_magic

MARKERS = [sys.executable, str(ROOT / "layout/markers.py")]
NSD, EXTB = (7, 0), (111, 0)


def synthetic(path, xs, body=True, rppd=(), length=10.0):
    """An rhigh_unit like the leaf (heads on GatPoly, body on PolyRes, um)
    placed at each x of XS in a top cell, and an rppd_unit of body LENGTH
    at each x of RPPD; returns the path."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    poly, res = ly.layer(5, 0), ly.layer(128, 0)
    for name, places, top_y in (("rhigh_unit", xs, 10.0), ("rppd_unit", rppd, length)):
        if not places:
            continue
        unit = ly.create_cell(name)
        unit.shapes(poly).insert(db.DBox(0, -0.43, 0.5, 0))
        unit.shapes(poly).insert(db.DBox(0, top_y, 0.5, top_y + 0.43))
        if body:
            unit.shapes(res).insert(db.DBox(0, 0, 0.5, top_y))
        for x in places:
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
    ly.write(str(path))
    return path


def run(*args):
    return subprocess.run(MARKERS + [str(a) for a in args], capture_output=True, text=True, timeout=60)


def marker_boxes(path, layer):
    ly = db.Layout()
    ly.read(str(path))
    region = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*layer))).merged()
    return sorted((round(b.left * ly.dbu, 3), round(b.bottom * ly.dbu, 3),
                   round(b.right * ly.dbu, 3), round(b.top * ly.dbu, 3))
                  for b in (p.bbox() for p in region.each())), region


def test_one_rhigh_gets_markers_over_body_and_heads(tmp_path):
    src = synthetic(tmp_path / "one.gds", [0.0])
    out = tmp_path / "out.gds"
    res = run(src, out)
    assert res.returncode == 0, res.stderr
    assert "1 rhigh resistors marked" in res.stdout
    # hand figure: poly -0.43..10.43 um by 0..0.5 um, grown 0.18 um each way
    for layer in (NSD, EXTB):
        boxes, region = marker_boxes(out, layer)
        assert boxes == [(-0.18, -0.61, 0.68, 10.61)]
        assert region.count() == 1 and region.is_box()


def test_close_neighbours_merge_and_distant_ones_do_not(tmp_path):
    out = tmp_path / "out.gds"
    # 1.0 um pitch leaves 0.14 um between grown markers: closed into one
    assert run(synthetic(tmp_path / "near.gds", [0.0, 1.0]), out).returncode == 0
    assert marker_boxes(out, NSD)[0] == [(-0.18, -0.61, 1.68, 10.61)]
    # 3.0 um pitch leaves 2.14 um: two markers
    assert run(synthetic(tmp_path / "far.gds", [3.0, 0.0]), out).returncode == 0
    assert marker_boxes(out, EXTB)[0] == [(-0.18, -0.61, 0.68, 10.61), (2.82, -0.61, 3.68, 10.61)]


def test_layout_without_rhigh_gets_none(tmp_path):
    ly = db.Layout()
    top = ly.create_cell("top")
    top.shapes(ly.layer(1, 0)).insert(db.DBox(0, 0, 1, 2))
    src = tmp_path / "mos.gds"
    ly.write(str(src))
    out = tmp_path / "out.gds"
    res = run(src, out)
    assert res.returncode == 0, res.stderr
    assert "0 rhigh resistors" in res.stdout
    assert marker_boxes(out, NSD)[0] == [] and marker_boxes(out, EXTB)[0] == []


@pytest.mark.parametrize("leaf,length", [("rhigh_unit", 10.0), ("rhigh_long", 55.5)])
def test_real_leaf_from_magic(tmp_path, leaf, length):
    # marked by the default cell names
    script = tmp_path / "w.tcl"
    script.write_text(f"addpath {ROOT}/layout/leaf\nload {leaf}\ngds write leaf.gds\nquit -noprompt\n")
    res = run_magic(script, tmp_path)
    assert (tmp_path / "leaf.gds").is_file(), res.stdout + res.stderr
    before = marker_boxes(tmp_path / "leaf.gds", NSD)[0]
    assert before == [], "Magic now writes nSD over rhigh; markers.py may be obsolete"
    res = run(tmp_path / "leaf.gds", tmp_path / "out.gds")
    assert res.returncode == 0 and "1 rhigh resistors marked" in res.stdout, res.stdout + res.stderr
    for layer in (NSD, EXTB):
        assert marker_boxes(tmp_path / "out.gds", layer)[0] == [(-0.18, -0.61, 0.68, length + 0.61)]


def test_missing_file_fails(tmp_path):
    res = run(tmp_path / "none.gds", tmp_path / "out.gds")
    assert res.returncode == 2
    assert "cannot read GDS" in res.stderr
    assert not (tmp_path / "out.gds").exists()


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage" * 7)
    res = run(bad, tmp_path / "out.gds")
    assert res.returncode == 2
    assert not (tmp_path / "out.gds").exists()


def test_empty_layout_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    res = run(empty, tmp_path / "out.gds")
    assert res.returncode == 2
    assert "expected one top cell, found 0" in res.stderr


def test_rhigh_cell_without_body_fails(tmp_path):
    src = synthetic(tmp_path / "nobody.gds", [0.0], body=False)
    res = run(src, tmp_path / "out.gds")
    assert res.returncode == 2
    assert "has no resistor body" in res.stderr


def test_rppd_gets_extblock_and_no_nsd(tmp_path):
    out = tmp_path / "out.gds"
    res = run(synthetic(tmp_path / "rppd.gds", [], rppd=[0.0, 1.0], length=20.0), out)
    assert res.returncode == 0, res.stderr
    assert "0 rhigh resistors marked" in res.stdout and "2 rppd resistors with EXTBlock" in res.stdout
    # hand figure: poly -0.43..20.43 um, two at 1.0 um pitch, grown 0.18 um, the gap closed
    assert marker_boxes(out, EXTB)[0] == [(-0.18, -0.61, 1.68, 20.61)]
    assert marker_boxes(out, NSD)[0] == []


def test_rhigh_and_rppd_in_one_layout_in_both_orders(tmp_path):
    out = tmp_path / "out.gds"
    for rhigh_x, rppd_x in ((0.0, 3.0), (3.0, 0.0)):
        res = run(synthetic(tmp_path / "both.gds", [rhigh_x], rppd=[rppd_x], length=20.0), out)
        assert res.returncode == 0, res.stderr
        assert "1 rhigh resistors marked" in res.stdout and "1 rppd resistors" in res.stdout
        rh = (round(rhigh_x - 0.18, 3), -0.61, round(rhigh_x + 0.68, 3), 10.61)
        rp = (round(rppd_x - 0.18, 3), -0.61, round(rppd_x + 0.68, 3), 20.61)
        assert marker_boxes(out, NSD)[0] == [rh]
        assert marker_boxes(out, EXTB)[0] == sorted([rh, rp])


def test_rppd_named_by_option(tmp_path):
    src = synthetic(tmp_path / "rppd.gds", [], rppd=[0.0], length=20.0)
    out = tmp_path / "out.gds"
    res = run(src, out, "--rppd-cell", "rppd_long")
    assert res.returncode == 0, res.stderr
    assert "0 rppd resistors" in res.stdout and marker_boxes(out, EXTB)[0] == []
    res = run(src, out, "--rppd-cell", "rppd_long", "--rppd-cell", "rppd_unit")
    assert "1 rppd resistors" in res.stdout


def test_rppd_cell_without_body_fails(tmp_path):
    src = synthetic(tmp_path / "nobody.gds", [], body=False, rppd=[0.0], length=20.0)
    res = run(src, tmp_path / "out.gds")
    assert res.returncode == 2
    assert "rppd cell rppd_unit has no resistor body" in res.stderr
    assert not (tmp_path / "out.gds").exists()


def test_rhigh_nsd_over_a_close_rppd_fails(tmp_path):
    # 0.6 um pitch: the rhigh's nSD, grown 0.18 um to x 0.68, overlaps the rppd from x 0.6
    res = run(synthetic(tmp_path / "close.gds", [0.0], rppd=[0.6], length=20.0), tmp_path / "out.gds")
    assert res.returncode == 2
    assert "nSD 7/0 touches an rppd" in res.stderr
    # touching at x 0.68 still fails; one 5 nm step further passes
    res = run(synthetic(tmp_path / "edge.gds", [0.0], rppd=[0.68], length=20.0), tmp_path / "out.gds")
    assert res.returncode == 2 and "nSD 7/0 touches an rppd" in res.stderr
    res = run(synthetic(tmp_path / "step.gds", [0.0], rppd=[0.685], length=20.0), tmp_path / "out.gds")
    assert res.returncode == 0, res.stderr


@pytest.mark.parametrize("leaf,length", [("rppd_unit", 20.0), ("rppd_long", 105.0)])
def test_real_rppd_leaf_from_magic(tmp_path, leaf, length):
    script = tmp_path / "w.tcl"
    script.write_text(f"addpath {ROOT}/layout/leaf\nload {leaf}\ngds write leaf.gds\nquit -noprompt\n")
    res = run_magic(script, tmp_path)
    assert (tmp_path / "leaf.gds").is_file(), res.stdout + res.stderr
    assert marker_boxes(tmp_path / "leaf.gds", EXTB)[0] == [], \
        "Magic now writes EXTBlock over rppd; markers.py may be obsolete"
    # what the kit's deck reads an rppd from: the body on PolyRes under pSD and SalBlock
    assert marker_boxes(tmp_path / "leaf.gds", (128, 0))[0] == [(0.0, 0.0, 0.5, length)]
    assert marker_boxes(tmp_path / "leaf.gds", (14, 0))[0] == [(-0.18, -0.61, 0.68, length + 0.61)]
    assert marker_boxes(tmp_path / "leaf.gds", (28, 0))[0] == [(-0.2, 0.0, 0.7, length)]
    res = run(tmp_path / "leaf.gds", tmp_path / "out.gds")
    assert res.returncode == 0 and "1 rppd resistors" in res.stdout, res.stdout + res.stderr
    assert marker_boxes(tmp_path / "out.gds", EXTB)[0] == [(-0.18, -0.61, 0.68, length + 0.61)]
    assert marker_boxes(tmp_path / "out.gds", NSD)[0] == []


# --- npn13G2 (layout/leaf/npn13g2.mag): TRANS from the ring, nBuLay out

NBL, TRANS, EMW, HEAT = (32, 0), (26, 0), (33, 0), (51, 0)
M2, M2PIN, PSD, TEXT = (10, 0), (10, 2), (14, 0), (63, 0)


def npn_synthetic(path, rings, windows=1, metal2=True, nbl_top=False, outer=()):
    """npn cells like the leaf (one EmWind 0.07 x 0.9 um at its origin, Metal2
    over it, and the nBuLay and TRANS that Magic writes from the leaf alone)
    placed at each x of RINGS, a dict x -> hole half-size h (um): a pSD ring
    whose hole is x-h..x+h by -h..h; h None places the npn with no ring.
    OUTER: half-sizes of more rings about the origin, drawn first."""
    ly = db.Layout()
    ly.dbu = 0.001
    npn = ly.create_cell("npn13g2")
    for k in range(windows):
        npn.shapes(ly.layer(*EMW)).insert(db.DBox(-0.035 + k, -0.45, 0.035 + k, 0.45))
    if metal2:
        npn.shapes(ly.layer(*M2)).insert(db.DBox(-0.925, -0.78, 0.925, 0.78))
    npn.shapes(ly.layer(*NBL)).insert(db.DBox(-1.015, -2.47, 1.015, 0.98))
    npn.shapes(ly.layer(*TRANS)).insert(db.DBox(-3.2, -3.6, 3.2, 3.6))
    top = ly.create_cell("top")
    for h in outer:
        ring = db.Region(db.DBox(-h - 0.8, -h - 0.8, h + 0.8, h + 0.8).to_itype(ly.dbu))
        ring -= db.Region(db.DBox(-h, -h, h, h).to_itype(ly.dbu))
        top.shapes(ly.layer(*PSD)).insert(ring)
    for x, h in rings.items():
        top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, 0)))
        if h is not None:
            ring = db.Region(db.DBox(x - h - 0.8, -h - 0.8, x + h + 0.8, h + 0.8).to_itype(ly.dbu))
            ring -= db.Region(db.DBox(x - h, -h, x + h, h).to_itype(ly.dbu))
            top.shapes(ly.layer(*PSD)).insert(ring)
    if nbl_top:
        top.shapes(ly.layer(*NBL)).insert(db.DBox(-0.5, -0.5, 0.5, 0.5))
    ly.write(str(path))
    return path


def texts(path):
    ly = db.Layout()
    ly.read(str(path))
    found = []
    it = ly.top_cell().begin_shapes_rec(ly.layer(*TEXT))
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            found.append((t.string, round(t.x * ly.dbu, 3), round(t.y * ly.dbu, 3)))
        it.next()
    return sorted(found)


def test_npn_gets_trans_from_its_ring_and_loses_nbulay(tmp_path):
    out = tmp_path / "out.gds"
    res = run(npn_synthetic(tmp_path / "one.gds", {0.0: 2.5}), out)
    assert res.returncode == 0, res.stderr
    assert "1 npn13G2 marked" in res.stdout
    # hand figures: TRANS is the ring's hole; HeatTrans the window grown 0.05 um
    assert marker_boxes(out, TRANS)[0] == [(-2.5, -2.5, 2.5, 2.5)]
    assert marker_boxes(out, NBL)[0] == []
    assert marker_boxes(out, HEAT)[0] == [(-0.085, -0.5, 0.085, 0.5)]
    assert marker_boxes(out, M2PIN)[0] == [(-0.925, -0.78, 0.925, 0.78)]
    assert texts(out) == [("E", 0.0, 0.0), ("npn13G2", 0.0, 0.0)]


def test_two_npns_each_take_their_own_ring_in_both_orders(tmp_path):
    out = tmp_path / "out.gds"
    for rings in ({0.0: 2.5, 10.0: 3.0}, {0.0: 3.0, 10.0: 2.5}):
        res = run(npn_synthetic(tmp_path / "two.gds", rings), out)
        assert res.returncode == 0, res.stderr
        assert "2 npn13G2 marked" in res.stdout
        want = sorted((round(x - h, 3), -h, round(x + h, 3), h) for x, h in rings.items())
        assert marker_boxes(out, TRANS)[0] == want


def test_npn_in_nested_rings_takes_the_inner_one_in_both_orders(tmp_path):
    out = tmp_path / "out.gds"
    # the inner ring drawn after the outer one, then an outer one drawn after
    for rings, outer in (({0.0: 2.5}, (6.0,)), ({0.0: 6.0}, (2.5,))):
        res = run(npn_synthetic(tmp_path / "nest.gds", rings, outer=outer), out)
        assert res.returncode == 0, res.stderr
        assert marker_boxes(out, TRANS)[0] == [(-2.5, -2.5, 2.5, 2.5)]


def test_window_on_the_hole_edge_passes_and_one_step_over_fails(tmp_path):
    out = tmp_path / "out.gds"
    # the window's top edge is at 0.45 um: a hole of half-size 0.45 holds it
    assert run(npn_synthetic(tmp_path / "edge.gds", {0.0: 0.45}), out).returncode == 0
    res = run(npn_synthetic(tmp_path / "over.gds", {0.0: 0.445}), out)
    assert res.returncode == 2
    assert "has no p-tap ring" in res.stderr


def test_npn_without_ring_fails(tmp_path):
    res = run(npn_synthetic(tmp_path / "bare.gds", {0.0: None}), tmp_path / "out.gds")
    assert res.returncode == 2
    assert "npn13g2 at (0.000, 0.000) um has no p-tap ring" in res.stderr


def test_one_ring_missing_of_two_fails_in_both_orders(tmp_path):
    for rings in ({0.0: 2.5, 10.0: None}, {0.0: None, 10.0: 2.5}):
        res = run(npn_synthetic(tmp_path / "half.gds", rings), tmp_path / "out.gds")
        assert res.returncode == 2
        assert "has no p-tap ring" in res.stderr


def test_npn_cell_with_two_windows_or_no_metal2_fails(tmp_path):
    res = run(npn_synthetic(tmp_path / "two.gds", {0.0: 2.5}, windows=2), tmp_path / "out.gds")
    assert res.returncode == 2
    assert "has 2 emitter windows" in res.stderr
    res = run(npn_synthetic(tmp_path / "nom2.gds", {0.0: 2.5}, metal2=False), tmp_path / "out.gds")
    assert res.returncode == 2
    assert "no Metal2 over its emitter window" in res.stderr


def test_nbulay_left_in_trans_fails(tmp_path):
    res = run(npn_synthetic(tmp_path / "nbl.gds", {0.0: 2.5}, nbl_top=True), tmp_path / "out.gds")
    assert res.returncode == 2
    assert "nBuLay 32/0 left inside" in res.stderr


def test_real_npn_leaf_from_magic(tmp_path):
    script = tmp_path / "w.tcl"
    script.write_text(
        f"addpath {ROOT}/layout/leaf\nsource {ROOT}/layout/tile.tcl\n"
        "tile::new_cell t\ntile::place npn13g2 q 0 0\ntile::guard_ring ptap t 0.16\n"
        "save t\ngds write t.gds\nquit -noprompt\n")
    res = run_magic(script, tmp_path)
    assert (tmp_path / "t.gds").is_file(), res.stdout + res.stderr
    assert marker_boxes(tmp_path / "t.gds", NBL)[0] != [], \
        "Magic no longer writes nBuLay from the npn's base; markers.py may be obsolete"
    res = run(tmp_path / "t.gds", tmp_path / "out.gds")
    assert res.returncode == 0, res.stderr
    # hand figure: the leaf's outline x -2.59..2.59, y -2.47..3.21 um less the
    # 0.16 um gap is the ring's inner Activ edge, rounded up to 0.5 um pieces
    # on top (y 3.37); the pSD grows 0.2 um inward from it
    assert marker_boxes(tmp_path / "out.gds", TRANS)[0] == [(-2.55, -2.43, 2.55, 3.17)]
    assert marker_boxes(tmp_path / "out.gds", NBL)[0] == []
