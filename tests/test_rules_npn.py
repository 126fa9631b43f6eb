"""Tests of layout/rules.py on npn13G2s: an npn is found by its emitter
window (EmWind 33/0) and needs its own p-tap ring; a row of npns, each a cell
with its own ring (layout/cells/npn1.tcl), needs dummies at both ends."""
import sys

import klayout.db as db

from conftest import ROOT

sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "tests/cases")]
import rules  # noqa: E402
import rules_cases as rc  # noqa: E402


def npn_leaf(ly):
    c = rc.cell(ly, "npn13g2")
    if c.bbox().empty():
        c.shapes(ly.layer(33, 0)).insert(db.Box(-35, -450, 35, 450))
        rc.rect(ly, c, "activ", -500, -1200, 500, 1200)
    return c


def unit(ly, name, kind="ptap"):
    """NAME: one npn leaf in its own ring of KIND, as npn1 draws it."""
    return rc.ringed(ly, name, kind, lambda ly, c: rc.place(c, npn_leaf(ly), 0, 0))


def write(tmp_path, build):
    ly = db.Layout()
    ly.dbu = 0.001
    build(ly)
    path = tmp_path / "case.gds"
    ly.write(str(path))
    return str(path)


def run(capsys, path):
    code = rules.main([path])
    out, _ = capsys.readouterr()
    return code, out.splitlines()[:-1]


def test_npn_in_its_ptap_ring_passes(tmp_path, capsys):
    assert run(capsys, write(tmp_path, lambda ly: unit(ly, "npn1"))) == (0, [])


def test_npn_in_an_ntap_ring_fails(tmp_path, capsys):
    code, lines = run(capsys, write(tmp_path, lambda ly: unit(ly, "npn1", "ntap")))
    assert code == 1
    assert any("guard ring" in l and "npn" in l for l in lines)


def test_npn_without_a_ring_fails(tmp_path, capsys):
    def build(ly):
        top = rc.cell(ly, "lonely")
        rc.place(top, npn_leaf(ly), 0, 0)
    code, lines = run(capsys, write(tmp_path, build))
    assert code == 1 and any("guard ring" in l for l in lines)


def npn_row(ly, ends):
    """qarray: a row of npn1 cells, dummies (qarray__dummy_npn1) at ENDS."""
    u = unit(ly, "npn1")
    top = rc.cell(ly, "qarray")
    d = rc.cell(ly, "qarray__dummy_npn1")
    if d.bbox().empty():
        rc.place(d, u, 0, 0)
    slots = (["d"] if "l" in ends else []) + ["a"] * 3 + (["d"] if "r" in ends else [])
    for k, s in enumerate(slots):
        rc.place(top, u if s == "a" else d, k * 5000, 0)


def test_npn_row_with_both_dummies_passes(tmp_path, capsys):
    assert run(capsys, write(tmp_path, lambda ly: npn_row(ly, "lr"))) == (0, [])


def test_npn_row_missing_its_right_dummy_fails(tmp_path, capsys):
    code, lines = run(capsys, write(tmp_path, lambda ly: npn_row(ly, "l")))
    assert code == 1
    assert any("dummy" in l and "right end" in l for l in lines)


def test_npn_row_missing_its_left_dummy_fails(tmp_path, capsys):
    code, lines = run(capsys, write(tmp_path, lambda ly: npn_row(ly, "r")))
    assert code == 1
    assert any("dummy" in l and "left end" in l for l in lines)
