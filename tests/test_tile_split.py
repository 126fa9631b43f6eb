"""The tiling procedures, split by concern into layout/tile/, build every cell
as the single file did. tests/fixtures/tile_monolithic.tcl is layout/tile.tcl
from main at commit 46ad468, before the split, kept byte for byte. Every
cell of the Makefile's CELLS is built again here with it in place of
layout/tile.tcl and its parts, as the Makefile builds a cell, and compared
with build/gds/CELL.gds of `make cells` by layout/gds_xor.py. The
comparison is tested on small GDS files made here."""
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, run_magic

sys.path.insert(0, str(ROOT / "layout"))
import gds_xor  # noqa: E402

FIXTURE = ROOT / "tests/fixtures/tile_monolithic.tcl"


# MAKEFILE

def make_database():
    """GNU make's database of the Makefile after a dry run of make cells
    (a dry run considers every target, where -q stops at the first stale one)."""
    res = subprocess.run(["make", "-pnR", "-C", str(ROOT), "cells"],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    return res.stdout


def make_variable(database, name):
    m = re.search(rf"^{name} :?= (.*)$", database, re.M)
    assert m and m.group(1).split(), f"Makefile: no {name}"
    return m.group(1).split()


def build_order(database):
    """The CELLS in an order in which every cell comes after the cells whose
    GDS its rule names; a dependency outside CELLS or a cycle fails."""
    cells = make_variable(database, "CELLS")
    needs = {}
    for cell in cells:
        m = re.search(rf"^build/gds/{cell}\.gds:(.*)$", database, re.M)
        assert m, f"Makefile: no rule for build/gds/{cell}.gds"
        needs[cell] = re.findall(r"build/gds/(\w+)\.gds", m.group(1))
        for dep in needs[cell]:
            assert dep in cells, f"{cell} needs {dep}, which is not in CELLS"
    order = []
    while len(order) < len(cells):
        ready = [c for c in cells if c not in order and all(d in order for d in needs[c])]
        assert ready, f"Makefile: cycle among {sorted(set(cells) - set(order))}"
        order.append(ready[0])
    return order


DATABASE = make_database()
CELLS = build_order(DATABASE)


# MONOLITHIC BUILD

def build_cell(root, cell):
    """One cell in ROOT as the Makefile's build/gds/%.gds rule builds it."""
    mag = root / "build/mag"
    env = {"CELL": cell}
    log = ""
    for script, extra in (("build.tcl", {}), ("gds.tcl", {"GDS_OUT": f"{cell}.magic.gds"})):
        res = run_magic(root / "layout" / script, mag, env={**env, **extra})
        log += res.stdout + res.stderr
        assert res.returncode == 0, f"{cell}: layout/{script} failed\n{log[-3000:]}"
    res = subprocess.run([sys.executable, str(ROOT / "layout/markers.py"),
                          str(mag / f"{cell}.magic.gds"), str(root / f"build/gds/{cell}.gds")],
                         capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, f"{cell}: layout/markers.py failed\n{res.stderr}"


@pytest.fixture(scope="module")
def monolithic(tmp_path_factory):
    """Every cell built with the fixture as layout/tile.tcl; the rest of the
    tree (cells, leaves, schematic tables, build/params.tcl) is this one's."""
    params = ROOT / "build/params.tcl"
    assert params.is_file(), "no build/params.tcl: run make cells first"
    root = tmp_path_factory.mktemp("monolithic")
    for sub in ("layout", "build/mag", "build/gds"):
        (root / sub).mkdir(parents=True)
    shutil.copy(FIXTURE, root / "layout/tile.tcl")
    for name in ("build.tcl", "gds.tcl"):
        shutil.copy(ROOT / "layout" / name, root / "layout" / name)
    for name in ("layout/cells", "layout/leaf", "schematic"):
        (root / name).symlink_to(ROOT / name, target_is_directory=True)
    shutil.copy(params, root / "build/params.tcl")
    for cell in CELLS:
        build_cell(root, cell)
    return root / "build/gds"


def test_fixture_is_the_monolithic_file():
    text = FIXTURE.read_text()
    assert text.startswith("# Tiling procedures of dautile, sourced inside Magic")
    assert len(re.findall(r"^proc tile::", text, re.M)) == 41


def test_makefile_names_every_part():
    tile_src = make_variable(DATABASE, "TILE_SRC")
    parts = sorted(p.relative_to(ROOT).as_posix() for p in (ROOT / "layout/tile").glob("*.tcl"))
    assert parts, "no layout/tile/*.tcl"
    assert sorted(tile_src) == sorted(["layout/tile.tcl", *parts])


def dump_procs(tile_tcl, tmp_path):
    """Every proc of namespace tile (arguments, defaults and body) and every
    namespace variable, after sourcing TILE_TCL in tclsh."""
    script = tmp_path / "dump.tcl"
    script.write_text(
        "source [lindex $argv 0]\n"
        "foreach p [lsort [info procs ::tile::*]] {\n"
        "    set a {}\n"
        "    foreach n [info args $p] {\n"
        "        if {[info default $p $n d]} { lappend a [list $n $d] } else { lappend a $n }\n"
        "    }\n"
        "    puts [list PROC $p $a [info body $p]]\n"
        "}\n"
        "foreach v [lsort [info vars ::tile::*]] { puts [list VAR $v [set $v]] }\n")
    res = subprocess.run(["tclsh", str(script), str(tile_tcl)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    return res.stdout


def test_procs_and_variables_unchanged(tmp_path):
    before = dump_procs(FIXTURE, tmp_path)
    after = dump_procs(ROOT / "layout/tile.tcl", tmp_path)
    assert len(re.findall(r"^PROC ::tile::", before, re.M)) == 41
    assert after == before


@pytest.mark.parametrize("cell", CELLS)
def test_cell_gds_unchanged(cell, monolithic):
    built = ROOT / f"build/gds/{cell}.gds"
    assert built.is_file(), f"no {built}: run make cells first"
    stale = [s for s in make_variable(DATABASE, "TILE_SRC")
             if (ROOT / s).stat().st_mtime > built.stat().st_mtime]
    assert not stale, f"{built} is older than {stale}: run make cells first"
    result = gds_xor.compare(monolithic / f"{cell}.gds", built)
    assert result["problems"] == []
    assert result["layers"] > 0 and result["labels"] > 0


# THE COMPARISON

def write_gds(path, dx=0, text="A", extra_layer=False, top_name="T", dbu=0.001):
    """A top cell with a child: a box on 8/0 in the child (moved by DX dbu),
    a box on 10/0 and a label TEXT on 8/25 in the top; with EXTRA_LAYER, a
    box on 9/0 too."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(top_name)
    child = layout.create_cell("C")
    child.shapes(layout.layer(8, 0)).insert(db.Box(dx, 0, dx + 1000, 500))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(2000, 0)))
    top.shapes(layout.layer(10, 0)).insert(db.Box(0, 0, 300, 3000))
    top.shapes(layout.layer(8, 25)).insert(db.Text(text, db.Trans(2100, 100)))
    if extra_layer:
        top.shapes(layout.layer(9, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    return path


def test_xor_identical_files_pass(tmp_path):
    a = write_gds(tmp_path / "a.gds")
    b = write_gds(tmp_path / "b.gds")
    assert gds_xor.compare(a, b) == {"layers": 3, "xor_shapes": 0, "labels": 1, "problems": []}


def test_xor_shape_moved_5nm_fails(tmp_path):
    a = write_gds(tmp_path / "a.gds")
    b = write_gds(tmp_path / "b.gds", dx=5)
    for x, y in ((a, b), (b, a)):
        result = gds_xor.compare(x, y)
        assert result["xor_shapes"] == 2
        assert result["problems"] == ["layer 8/0: 2 XOR shapes"]


def test_xor_label_text_changed_fails(tmp_path):
    a = write_gds(tmp_path / "a.gds")
    b = write_gds(tmp_path / "b.gds", text="B")
    problems = gds_xor.compare(a, b)["problems"]
    assert len(problems) == 2
    assert "label 'A' on 8/25 at (2100, 100)" in problems[0] and problems[0].endswith(str(a))
    assert "label 'B' on 8/25 at (2100, 100)" in problems[1] and problems[1].endswith(str(b))


def test_xor_layer_in_one_file_fails(tmp_path):
    a = write_gds(tmp_path / "a.gds")
    b = write_gds(tmp_path / "b.gds", extra_layer=True)
    for x, y in ((a, b), (b, a)):
        problems = gds_xor.compare(x, y)["problems"]
        assert problems == [f"layer 9/0 only in {b}", "layer 9/0: 1 XOR shapes"]


def test_xor_other_top_cell_or_unit_fails(tmp_path):
    a = write_gds(tmp_path / "a.gds")
    b = write_gds(tmp_path / "b.gds", top_name="U")
    assert gds_xor.compare(a, b)["problems"] == ["top cells differ: T and U"]
    c = write_gds(tmp_path / "c.gds", dbu=0.005)
    with pytest.raises(gds_xor.GdsError, match="database units differ"):
        gds_xor.compare(a, c)


def test_xor_missing_file_fails(tmp_path):
    a = write_gds(tmp_path / "a.gds")
    with pytest.raises(gds_xor.GdsError, match="cannot read GDS"):
        gds_xor.compare(a, tmp_path / "none.gds")
    with pytest.raises(gds_xor.GdsError, match="cannot read GDS"):
        gds_xor.compare(tmp_path / "none.gds", a)


def test_xor_garbled_file_fails(tmp_path):
    a = write_gds(tmp_path / "a.gds")
    data = a.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])
    text = tmp_path / "text.gds"
    text.write_text("not a GDS\n")
    for bad in (cut, text):
        with pytest.raises(gds_xor.GdsError, match="cannot read GDS"):
            gds_xor.compare(a, bad)


def test_xor_command_exit_codes(tmp_path):
    a = write_gds(tmp_path / "a.gds")
    b = write_gds(tmp_path / "b.gds", dx=5)
    script = str(ROOT / "layout/gds_xor.py")
    runs = {name: subprocess.run([sys.executable, script, str(a), str(other)],
                                 capture_output=True, text=True, timeout=60)
            for name, other in (("same", a), ("moved", b), ("missing", tmp_path / "none.gds"))}
    assert [runs[n].returncode for n in ("same", "moved", "missing")] == [0, 1, 2]
    assert "layer 8/0: 2 XOR shapes" in runs["moved"].stdout
