"""Tests of layout/markers.py: the nSD and EXTBlock markers land exactly over
an rhigh's body and heads (grown 0.18 um, the hand figure below), merge
between close neighbours and not between distant ones, stay away from a
layout without rhigh, and bad input fails with exit 2."""
import subprocess
import sys

import klayout.db as db

from conftest import ROOT, run_magic

MARKERS = [sys.executable, str(ROOT / "layout/markers.py")]
NSD, EXTB = (7, 0), (111, 0)


def synthetic(path, xs, body=True):
    """An rhigh_unit like the leaf (heads on GatPoly, body on PolyRes, um)
    placed at each x of XS in a top cell; returns the path."""
    ly = db.Layout()
    ly.dbu = 0.001
    unit = ly.create_cell("rhigh_unit")
    poly, res = ly.layer(5, 0), ly.layer(128, 0)
    unit.shapes(poly).insert(db.DBox(0, -0.43, 0.5, 0))
    unit.shapes(poly).insert(db.DBox(0, 10.0, 0.5, 10.43))
    if body:
        unit.shapes(res).insert(db.DBox(0, 0, 0.5, 10.0))
    top = ly.create_cell("top")
    for x in xs:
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


def test_real_leaf_from_magic(tmp_path):
    script = tmp_path / "w.tcl"
    script.write_text(f"addpath {ROOT}/layout/leaf\nload rhigh_unit\ngds write leaf.gds\nquit -noprompt\n")
    res = run_magic(script, tmp_path)
    assert (tmp_path / "leaf.gds").is_file(), res.stdout + res.stderr
    before = marker_boxes(tmp_path / "leaf.gds", NSD)[0]
    assert before == [], "Magic now writes nSD over rhigh; markers.py may be obsolete"
    assert run(tmp_path / "leaf.gds", tmp_path / "out.gds").returncode == 0
    assert marker_boxes(tmp_path / "out.gds", EXTB)[0] == [(-0.18, -0.61, 0.68, 10.61)]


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
