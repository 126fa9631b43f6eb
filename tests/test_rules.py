"""Tests of layout/rules.py, the own layout rule check (the plan (architecture),
section 6; the design review, R8). Layouts are drawn at test time by
tests/cases/rules_cases.py into tmp_path; the real cells come from `make cells`."""
import re
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

from conftest import ROOT

sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "tests/cases")]
import rules  # noqa: E402
import rules_cases  # noqa: E402

SUMMARY = re.compile(r"^layout rules: (\d+) findings in (\d+) files \((\d+) cells, (\d+) rings, "
                     r"(\d+) arrays, (\d+) devices checked\)$")


def case(tmp_path, name):
    return str(rules_cases.write(name, tmp_path / f"{name}.gds"))


def check(capsys, *args):
    """The check run in this process: (exit code, finding lines, summary match, stderr)."""
    rc = rules.main(list(args))
    out, err = capsys.readouterr()
    lines = out.splitlines()
    return rc, lines[:-1], SUMMARY.match(lines[-1]) if lines else None, err


def cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), *args],
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("name", [
    "single_ok", "nested_ok_outer_first", "nested_ok_inner_first", "stage_ok", "grid_ok",
    "two_arrays_ok", "same_unit_grids_ok", "same_unit_grids_offset_ok", "same_unit_rows_ok",
    "rhigh_ok", "rhigh_polyres_ok", "rppd_ok", "rhigh_and_rppd_ok",
    "mim_ptap_ok", "detector_ok"])
def test_correct_layouts_pass(tmp_path, capsys, name):
    rc, found, summary, err = check(capsys, case(tmp_path, name))
    assert (rc, found) == (0, []), err
    assert summary and summary.group(1) == "0" and int(summary.group(6)) > 0


# (case, rule, words every finding of that rule holds, least number of such findings)
FAILING = [
    ("ring_gap", "ring", ["guard ring", "pair_in__ring", "not one closed loop", "gap near"], 1),
    ("ring_gap", "device-ring", ["guard ring", "PMOS", "pair_in", " um"], 4),
    ("ring_two_holes", "ring", ["guard ring", "pair_in__ring", "1 piece(s) with 2 hole(s)"], 1),
    ("ring_extra_piece", "ring", ["guard ring", "pair_in__ring", "2 piece(s) with 1 hole(s)"], 1),
    ("ring_label_missing", "ring", ["guard ring", "pair_in__ring", "no label"], 1),
    ("ring_label_other", "ring", ["guard ring", "pair_in__ring", "ring_preamp"], 1),
    ("ring_kind_wrong", "device-ring", ["guard ring", "PMOS", "pair_in", "needs a ntap"], 4),
    ("nested_inner_removed_outer_first", "device-ring",
     ["guard ring", "NMOS", "pair_in", "preamp__ring", " um"], 4),
    ("nested_inner_removed_inner_first", "device-ring",
     ["guard ring", "NMOS", "pair_in", "preamp__ring", " um"], 4),
    ("nested_outer_removed_outer_first", "device-ring",
     ["guard ring", "NMOS", "preamp", "no closed guard ring", " um"], 4),
    ("nested_outer_removed_inner_first", "device-ring",
     ["guard ring", "NMOS", "preamp", "no closed guard ring", " um"], 4),
    ("rhigh_no_ring", "device-ring", ["guard ring", "rhigh", "rstring"], 5),
    ("rhigh_polyres_in_ntap", "device-ring", ["guard ring", "rhigh", "rstring", "needs a ptap"], 5),
    ("rppd_no_ring", "device-ring", ["guard ring", "rppd", "rstring", "no closed guard ring"], 5),
    ("rppd_in_ntap", "device-ring", ["guard ring", "rppd", "rstring", "needs a ptap"], 5),
    ("rppd_no_left_dummy", "dummy", ["dummy", "rstring", "rppd_unit", "left end", "(0.000, 0.000) um"], 1),
    ("rppd_no_right_dummy", "dummy", ["dummy", "rstring", "rppd_unit", "right end", "(3.600, 0.000) um"], 1),
    ("rppd_partly_nsd", "device", ["poly resistor partly under nSD", "rppd_unit", "neither an rhigh"], 1),
    ("mim_in_ntap", "device-ring", ["guard ring", "MiM", "cap", "needs a ptap"], 1),
    ("row_no_left_dummy", "dummy", ["dummy", "mirror", "nfet_unit", "left end", "(0.000, 0.000) um"], 1),
    ("row_no_right_dummy", "dummy", ["dummy", "mirror", "nfet_unit", "right end", "(3.600, 0.000) um"], 1),
    ("column_no_bottom_dummy", "dummy", ["dummy", "mirror", "bottom end", "(0.000, 0.000) um"], 1),
    ("column_no_top_dummy", "dummy", ["dummy", "mirror", "top end", "(0.000, 6.000) um"], 1),
    ("grid_no_left_column", "dummy", ["dummy", "mirror", "nfet_unit", "boundary", "(1.200, "], 2),
    ("grid_no_right_column", "dummy", ["dummy", "mirror", "nfet_unit", "boundary", "(3.600, "], 2),
    ("grid_one_dummy_missing", "dummy", ["dummy", "mirror", "(4.800, 6.000) um", "empty"], 1),
    ("two_arrays_bad_first", "dummy", ["dummy", "mirror", "nfet_unit", "right end"], 1),
    ("two_arrays_bad_second", "dummy", ["dummy", "mirror", "nfet_unit", "right end"], 1),
    ("row_gap_inside", "dummy", ["dummy", "mirror", "nfet_unit", "end of the row", "active element"], 2),
    ("row_stray_element", "dummy", ["dummy", "mirror", "(8.400, 0.000) um", "stands apart"], 1),
    ("detector_two_actives", "detector", ["detector", "2 active islands"], 1),
    ("detector_split_poly", "detector", ["detector", "2 gate poly pieces"], 1),
    ("detector_no_source", "detector", ["detector", "2 strips, not three"], 1),
    ("across_cells", "device", ["formed across cells", "stray"], 1),
]


@pytest.mark.parametrize("name,rule,words,least", FAILING, ids=[f"{c[0]}-{c[1]}" for c in FAILING])
def test_faulty_layouts_fail(tmp_path, capsys, name, rule, words, least):
    path = case(tmp_path, name)
    rc, found, summary, _ = check(capsys, path)
    assert rc == 1 and summary and int(summary.group(1)) == len(found) > 0
    mine = [l for l in found if l.startswith(f"{path}: {rule}: ")]
    assert len(mine) >= least, found
    for line in mine:
        assert all(w in line for w in words), line


def test_faulty_array_is_the_only_finding_in_either_order(tmp_path, capsys):
    for name in ("two_arrays_bad_first", "two_arrays_bad_second"):
        rc, found, summary, _ = check(capsys, case(tmp_path, name))
        assert rc == 1 and len(found) == 1 and "unit nfet_unit" in found[0], found
        assert summary.group(5) == "2"


@pytest.mark.parametrize("name,where", [
    ("same_unit_grids_bad_first", "4 x 3 array position (3.600, 3.000) um is empty"),
    ("same_unit_grids_bad_second", "4 x 3 array position (10.800, 3.000) um is empty"),
    ("same_unit_rows_bad_first", "right end of the row at (3.600, 0.000) um"),
    ("same_unit_rows_bad_second", "right end of the row at (3.600, 9.000) um")])
def test_two_arrays_of_one_unit_are_judged_apart(tmp_path, capsys, name, where):
    """One unit placed as two arrays with a gap: the dummy missing at an end of
    either array is the one finding, and the gap is no finding."""
    rc, found, summary, _ = check(capsys, case(tmp_path, name))
    assert rc == 1 and len(found) == 1 and where in found[0], found
    assert summary.group(5) == "2"


@pytest.mark.xfail(strict=True, reason="listed miss (tests/misses.md): a row wrapped in a child cell is not checked for dummies")
def test_row_wrapped_in_a_child_cell_needs_dummies(tmp_path, capsys):
    rc, found, _, _ = check(capsys, case(tmp_path, "wrapped_row_no_dummies"))
    assert rc == 1 and any("dummy" in f for f in found), found


@pytest.mark.xfail(strict=True, reason="listed miss (tests/misses.md): the ring of a cell with no devices of its own is not required")
def test_outer_ring_of_a_cell_without_devices_is_required(tmp_path, capsys):
    # input_stage's case: its own ring removed, its children's rings kept
    rc, found, _, _ = check(capsys, case(tmp_path, "stage_outer_removed"))
    assert rc == 1 and any("guard ring" in f and "stage" in f for f in found), found


def test_grid_split_by_a_channel_without_its_top_row_is_flagged(tmp_path, capsys):
    # the part below the channel is judged alone: its top row, next to the
    # channel, holds active elements where a dummy row should be
    rc, found, _, _ = check(capsys, case(tmp_path, "channel_grid_no_top_row"))
    assert rc == 1 and len(found) == 3, found
    assert all("5 x 2 array boundary position" in f and "holds an active element" in f for f in found)


def test_clusters_split_at_room_for_one_unit():
    # unit 1000 wide at pitch 1200: a gap of 999 joins, a gap of 1000 splits
    for gap, n in ((999, 1), (1000, 2)):
        xs = [0, 1200, 2200 + gap]
        boxes = np.array([[x, 0, x + 1000, 2000] for x in xs])
        assert len(rules.clusters(boxes)) == n
        assert len(rules.clusters(boxes[::-1].copy())) == n
    # a column: the same along y; different rows never join
    boxes = np.array([[0, 0, 800, 2000], [0, 2500, 800, 4500], [0, 6500, 800, 8500],
                      [1000, 0, 1800, 2000]])
    assert sorted(map(list, rules.clusters(boxes))) == [[0, 1, 3], [2]]


def kinds_of(path):
    """Device kinds of a case's top cell, counted."""
    ly = rules.read_layout(path)
    top = ly.top_cells()[0]
    occ = list(rules.occurrences(ly, top))
    flat = lambda n: rules.region(ly, top.begin_shapes_rec, n).merged()
    devs = rules.devices(ly, occ, flat("nwell"), flat("nsd"), {})
    return sorted((k, sum(d["kind"] == k for d in devs)) for k in {d["kind"] for d in devs})


def test_rhigh_and_rppd_are_told_apart_by_nsd(tmp_path):
    # the same leaf geometry is an rppd without nSD, an rhigh under it
    assert kinds_of(case(tmp_path, "rhigh_and_rppd_ok")) == [("rhigh", 5), ("rppd", 5)]
    assert kinds_of(case(tmp_path, "rhigh_polyres_ok")) == [("rhigh", 5)]
    assert kinds_of(case(tmp_path, "rhigh_ok")) == [("rhigh", 5)]
    assert kinds_of(case(tmp_path, "rppd_ok")) == [("rppd", 5)]
    # nSD over part of one body: that one is neither
    assert kinds_of(case(tmp_path, "rppd_partly_nsd")) == [(rules.PARTLY_NSD, 1), ("rppd", 4)]


@pytest.mark.parametrize("x0,x1,kind", [(-200, 700, "rhigh"), (-200, 495, rules.PARTLY_NSD),
                                        (500, 900, rules.PARTLY_NSD), (505, 900, "rppd")])
def test_res_kind_at_the_nsd_edge(x0, x1, kind):
    body = db.Region(db.Box(0, 0, 500, 4000))
    # nSD just covering, one 5 nm step short, touching the edge, one step off
    assert rules.res_kind(body, db.Region(db.Box(x0, -200, x1, 4200))) == kind


def ring_at(name, x0, y0, x1, y1, kind="ptap"):
    return {"name": name, "kind": kind, "hole": db.Polygon(db.Box(x0, y0, x1, y1))}


@pytest.mark.parametrize("small_first", [True, False])
def test_nearest_ring_is_the_smallest_hole_in_either_order(small_first):
    ly = db.Layout()
    ly.dbu = 0.001
    leaf = ly.create_cell("nfet_unit")
    dev = {"kind": "NMOS", "box": db.Box(100, 100, 200, 200), "cell": leaf, "owner": "pair_in"}
    small, big = ring_at("pair_in__ring", 0, 0, 300, 300), ring_at("preamp__ring", -900, -900, 900, 900)
    ok = [small, big] if small_first else [big, small]
    assert rules.device_ring_findings(ly, [dev], ok) == []
    # the owner's ring made the larger one: the smaller, foreign ring is nearest
    small["name"], big["name"] = big["name"], small["name"]
    found = rules.device_ring_findings(ly, [dev], ok)
    assert len(found) == 1 and "nearest enclosing guard ring is preamp__ring" in found[0][1]


@pytest.mark.parametrize("strips,ok", [((70, 580, 1090), True), ((70, 1090, 1340), False),
                                       ((-300, 70, 1090), False)])
def test_source_strip_must_lie_between_the_gates(strips, ok):
    gates = db.Region([db.Box(300, 0, 500, 2000), db.Box(820, 0, 1020, 2000)])
    cont = db.Region([db.Box(x, y, x + 160, y + 160) for x in strips for y in (200, 600)])
    why = rules.strip_order(gates, cont)
    assert (why is None) == ok, why
    assert ok or "D1 | G | S | G | D2" in why


def test_ring_summary_counts_both_nested_rings(tmp_path, capsys):
    rc, _, summary, _ = check(capsys, case(tmp_path, "nested_ok_inner_first"))
    assert rc == 0 and summary.group(4) == "2" and summary.group(5) == "2"


def test_each_file_is_checked(tmp_path, capsys):
    good, bad = case(tmp_path, "single_ok"), case(tmp_path, "row_no_right_dummy")
    for order in ((good, bad), (bad, good)):
        rc, found, summary, _ = check(capsys, *order)
        assert rc == 1 and summary.group(2) == "2"
        assert [l.split(":")[0] for l in found] == [bad]


@pytest.mark.parametrize("name,message", [
    ("missing", "no such file"),
    ("empty", "no top cell"),
    ("garbled", "not a readable layout"),
    ("truncated", "not a readable layout"),
    ("no_devices", "no devices"),
])
def test_unreadable_input_exits_2(tmp_path, name, message):
    path = str(tmp_path / "missing.gds") if name == "missing" else case(tmp_path, name)
    res = cli(path)
    assert res.returncode == 2, res.stdout + res.stderr
    assert f"{path}: error: {message}" in res.stderr
    assert "could not be checked" in res.stderr


def test_unreadable_file_beside_a_good_one_still_exits_2(tmp_path, capsys):
    rc, _, _, err = check(capsys, case(tmp_path, "single_ok"), str(tmp_path / "none.gds"))
    assert rc == 2 and "1 of 2 files could not be checked" in err


def test_crash_exits_2(tmp_path, capsys, monkeypatch):
    def boom(*_):
        raise ValueError("probe")
    monkeypatch.setattr(rules, "check_file", boom)
    rc, _, _, err = check(capsys, case(tmp_path, "single_ok"))
    assert rc == 2 and "crashed" in err and "ValueError: probe" in err


def test_named_detector_cell_must_exist(tmp_path, capsys):
    det = case(tmp_path, "detector_ok")
    assert check(capsys, det, "--detector-cell", "detector")[0] == 0
    rc, _, _, err = check(capsys, det, "--detector-cell", "detectr")
    assert rc == 2 and "no cell detectr in any file" in err
    rc, found, _, _ = check(capsys, case(tmp_path, "detector_no_source"), "--detector-cell", "detector")
    assert rc == 1 and "detector" in found[0]


def test_no_arguments_exits_2():
    assert cli().returncode == 2


def test_real_cells_pass():
    gds = [ROOT / "build/gds/pair_in.gds", ROOT / "build/gds/detector.gds"]
    missing = [str(p) for p in gds if not p.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run `make cells` first")
    res = cli(*map(str, gds))
    assert res.returncode == 0, res.stdout + res.stderr
    summary = SUMMARY.match(res.stdout.splitlines()[-1])
    assert summary.group(1, 2) == ("0", "2")
    assert int(summary.group(4)) == 2 and int(summary.group(5)) >= 1 and int(summary.group(6)) > 2


def real_string(name):
    path = ROOT / f"build/gds/{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} missing: run `make cells` first")
    return path


def params():
    text = (ROOT / "build/params.tcl").read_text()
    return {k: float(v) for k, v in re.findall(r"^set (\w+) (\S+)$", text, re.M)}


def without(path, out, child, end="left"):
    """A copy of PATH with the leftmost or rightmost (END) instance of CHILD
    taken out of the top cell."""
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    insts = [i for i in top.each_inst() if ly.cell(i.cell_index).name == child]
    assert insts, f"no {child} in {path}"
    pick = {"left": min, "right": max}[end](insts, key=lambda i: i.bbox().left)
    pick.delete()
    ly.write(str(out))
    return str(out)


@pytest.mark.parametrize("cell,leaf,nseg", [
    ("rth", "rhigh_long", lambda p: p["osc_rth_r0"] + p["osc_rth_w0"] + p["osc_rth_w1"] + p["osc_rth_w2"]),
    ("rptat", "rppd_long", lambda p: p["rptat_nseg"])])
def test_real_strings_of_long_leaves_are_judged(tmp_path, capsys, cell, leaf, nseg):
    path = real_string(cell)
    rc, found, summary, _ = check(capsys, str(path))
    assert (rc, found) == (0, [])
    assert summary.group(4, 5) == ("1", "1") and int(summary.group(6)) == nseg(params()) + 2
    # an end dummy taken away at either end
    for end in ("left", "right"):
        rc, found, _, _ = check(capsys, without(path, tmp_path / f"{end}.gds", f"{cell}__dummy_{leaf}", end))
        assert rc == 1 and any("dummy" in f and f"{end} end" in f and leaf in f for f in found), found
    # the ring taken away: every segment and dummy has none
    rc, found, _, _ = check(capsys, without(path, tmp_path / "noring.gds", f"{cell}__ring"))
    assert rc == 1 and sum("device-ring" in f for f in found) == nseg(params()) + 2, found
