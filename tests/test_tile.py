"""Tests of layout/tile.tcl and layout/build.tcl, run inside Magic in a
temporary folder: grid refusal, argument refusal, the common-centroid order,
the ring's owner label in the GDS, and a failing build exiting non-zero;
and, in tclsh, that layout/tile.tcl sources its parts from its own folder,
leaves no global variable behind and fails on a missing part."""
import shutil
import subprocess

from conftest import ROOT, run_magic

PREAMBLE = f"""
addpath {ROOT}/layout/leaf
source {ROOT}/layout/tile.tcl
"""


def magic_tcl(tmp_path, body):
    script = tmp_path / "t.tcl"
    script.write_text(PREAMBLE + body + "\nquit -noprompt\n")
    res = run_magic(script, tmp_path)
    return res.stdout + res.stderr


def test_off_grid_micron_value_is_refused(tmp_path):
    out = magic_tcl(tmp_path, """
puts "ON [tile::i 0.005]"
puts "OFF [catch {tile::i 0.0025} e] $e"
""")
    assert "ON 1" in out
    assert "OFF 1 tile: 0.0025 um is not on the 5 nm grid" in out


def test_bad_arguments_are_refused(tmp_path):
    out = magic_tcl(tmp_path, """
tile::new_cell t1
puts "ODD [catch {tile::cc_pair pfet_unit 3 1 1.6} e] $e"
puts "NODUM [catch {tile::cc_pair pfet_unit 4 0 1.6} e] $e"
puts "KIND [catch {tile::guard_ring nwell t1 0.6} e] $e"
puts "EMPTY [catch {tile::guard_ring ptap t1 0.6} e] $e"
""")
    assert "ODD 1 tile::cc_pair: fingers per side must be even" in out
    assert "NODUM 1 tile::cc_pair: a matched row needs at least one dummy" in out
    assert "KIND 1 tile::guard_ring: kind must be ntap or ptap" in out
    assert "EMPTY 1 tile::guard_ring: cell t1 is empty" in out


def test_new_wiring_procs_refuse_bad_arguments(tmp_path):
    (tmp_path / "c.mag").write_text("magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal1 >>\n"
                                    "rect 0 0 100 100\n<< labels >>\n"
                                    "rlabel metal1 50 50 50 50 0 A\n<< end >>\n")
    out = magic_tcl(tmp_path, """
tile::new_cell t4
puts "UP [catch {tile::via_stack s 0 0 metal1 metal3} e] $e"
puts "M8 [catch {tile::via_stack s 0 0 metal8 metal3} e] $e"
puts "BELOW [catch {tile::rise r metal2 0 5 4} e] $e"
puts "LAYER [catch {tile::rise r metal5 0 5 9} e] $e"
puts "NOBUS [catch {tile::bus_span c A} e] $e"
puts "LONG [catch {tile::fet_x pfet_long} e] $e [tile::fet_tops pfet_long] [tile::fet_tops pfet_unit]"
""")
    assert "UP 1 tile::via_stack: cannot stack from metal1 down to metal3" in out
    assert "M8 1 tile::via_stack: cannot stack from metal8 down to metal3" in out
    assert "BELOW 1 tile::rise: track at 4 um is not above the port at 5 um" in out
    assert "LAYER 1 tile::rise: a port on metal5 is not handled" in out
    assert "NOBUS 1 tile: label A of cell c lies on no Metal2 wire of its own" in out
    assert "LONG 0 0.15 10.53 5.34 0.48 1.25 1.98 2.75" in out


def test_stale_cell_is_refused(tmp_path):
    (tmp_path / "old.mag").write_text("magic\ntech ihp-sg13g2\n<< end >>\n")
    out = magic_tcl(tmp_path, 'puts "STALE [catch {tile::new_cell old} e] $e"')
    assert "STALE 1 tile: cell old exists already" in out


def slot_order(out):
    line = next(l for l in out.splitlines() if l.startswith("KIDS "))
    names = line.split()[1:]
    fingers = [n for n in names if n.startswith("f")]
    return sorted(fingers, key=lambda n: int(n[1:].split("_")[0]))


def test_common_centroid_order_and_dummies(tmp_path):
    out = magic_tcl(tmp_path, """
tile::new_cell t2
tile::cc_pair pfet_unit 4 2 1.6
select top cell
puts "KIDS [instance list children]"
""")
    order = [n.split("_")[1] for n in slot_order(out)]
    assert order == ["DL", "DL", "A", "B", "B", "A", "A", "B", "B", "A", "DR", "DR"]
    pos_a = [i for i, k in enumerate(order) if k == "A"]
    pos_b = [i for i, k in enumerate(order) if k == "B"]
    assert sum(pos_a) / len(pos_a) == sum(pos_b) / len(pos_b)


def test_ring_is_a_cell_of_its_own_labelled_with_its_owner(tmp_path):
    import klayout.db as pya
    out = magic_tcl(tmp_path, """
tile::new_cell t3
tile::place detector_fet core 0 0
set r [tile::guard_ring ptap t3 0.6]
puts "RING $r"
load t3
select top cell
gds write t3.gds
""")
    assert "RING " in out, out
    layout = pya.Layout()
    layout.read(str(tmp_path / "t3.gds"))
    ring = layout.cell("t3__ring")
    assert ring is not None, "no ring cell t3__ring in the GDS"
    top = layout.cell("t3")
    assert ring.cell_index() in [i.cell_index for i in top.each_inst()]
    m1_text = layout.find_layer(8, 25)
    assert m1_text is not None
    texts = [s.text.string for s in ring.shapes(m1_text).each() if s.is_text()]
    assert texts == ["ring_t3"]


def test_failing_cell_script_makes_build_exit_nonzero(tmp_path):
    root = tmp_path / "proj"
    for sub in ("layout", "build/mag", "build/gds"):
        (root / sub).mkdir(parents=True)
    shutil.copytree(ROOT / "layout/leaf", root / "layout/leaf")
    shutil.copy(ROOT / "layout/tile.tcl", root / "layout/tile.tcl")
    shutil.copytree(ROOT / "layout/tile", root / "layout/tile")
    shutil.copy(ROOT / "layout/build.tcl", root / "layout/build.tcl")
    (root / "layout/cells").mkdir()
    (root / "layout/cells/broken.tcl").write_text(
        "tile::new_cell broken\ntile::place no_such_leaf x 0 0\n")
    (root / "build/params.tcl").write_text("set pair_in_nf 8\n")
    res = run_magic(root / "layout/build.tcl", root / "build/mag", env={"CELL": "broken"})
    assert res.returncode != 0
    assert "leaf no_such_leaf could not be placed" in res.stderr + res.stdout
    assert not (root / "build/gds/broken.gds").exists()


def test_table_nets_buses_and_refusals(tmp_path):
    out = magic_tcl(tmp_path, """
puts "NETS [tile::table_nets {P1 VDDD n1 A 1  P2 n1 Y B 1  P3 VDDD A Y 2} VDDD {VDDD A B Y Z}]"
puts "FING [catch {tile::table_nets {P1 VDDD Y A 0} VDDD {VDDD Y A}} e] $e"
puts "GATE [catch {tile::table_nets {P1 Y A VDDD 1} VDDD {VDDD Y A}} e] $e"
puts "NOSD [catch {tile::table_nets {P1 Y A B 1} VDDD {VDDD Y A B}} e] $e"
puts "NOPORT [catch {tile::table_nets {P1 VDDD Y A 1} VDDD {Y A}} e] $e"
puts "SUB [tile::subckt_ports "* title\\n.subckt row VDDD A  Y\\nX1 a b c d\\n.ends row"]"
puts "NOSUB [catch {tile::subckt_ports "X1 a b c d"} e] $e"
""")
    # gates above in the table's order; sources and drains alone below, the
    # supply nearest; a port no device touches (Z) gets a bus below them all
    assert "NETS {VDDD n1 Z} {A B Y}" in out
    assert "FING 1 tile::table_nets: P1 has '0' fingers" in out
    assert "GATE 1 tile::table_nets: the supply VDDD is a gate" in out
    assert "NOSD 1 tile::table_nets: no source or drain on the supply VDDD" in out
    assert "NOPORT 1 tile::table_nets: the supply VDDD is not a port" in out
    assert "SUB VDDD A  Y" in out
    assert "NOSUB 1 tile::subckt_ports: no .subckt line with ports" in out


def test_cell_ports_and_channel_items(tmp_path):
    (tmp_path / "c.mag").write_text("magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal2 >>\n"
                                    "rect 0 0 100 100\n<< labels >>\n"
                                    "rlabel metal2 50 50 50 50 0 B\nport 2 nsew\n"
                                    "rlabel metal2 60 60 60 60 0 A\nport 1 nsew\n"
                                    "rlabel metal2 70 70 70 70 0 note\n<< end >>\n")
    (tmp_path / "n.mag").write_text("magic\ntech ihp-sg13g2\nmagscale 1 2\n<< end >>\n")
    out = magic_tcl(tmp_path, """
puts "PORTS [tile::cell_ports c]"
puts "NONE [catch {tile::cell_ports n} e] $e"
puts "ITEMS [tile::channel_item A] | [tile::channel_item {N31 M1}] | [tile::channel_item {CT VC1 metal3 1.0 2.0}]"
puts "BAD [catch {tile::channel_item {A B C}} e] $e"
tile::new_cell t5
puts "OPT [catch {tile::channel_rows {} {} {} {} {straigth 1}} e] $e"
puts "COL [catch {tile::channel_rows {{c X1}} {} {} {}} e] $e"
""")
    assert "PORTS A B" in out
    assert "NONE 1 tile: cell n has no ports" in out
    assert "ITEMS bus A A metal2 {} {} | bus N31 M1 metal2 {} {} | fixed CT VC1 metal3 1.0 2.0" in out
    assert "BAD 1 tile::channel_rows: port item 'A B C' is neither" in out
    assert "OPT 1 tile::channel_rows: unknown option in 'straigth 1'" in out
    assert "COL 1 tile::channel_rows: column 'c X1' is not a list of CELL INST ITEMS" in out


ROWS = """
proc row {name leaf tap supply devs ports} {
    lassign [tile::table_nets $devs $supply $ports] below above
    tile::new_cell $name
    tile::table_row $leaf $tap $supply 1.6 $devs $below $above $ports
    save $name
}
row ta pfet_unit ntap VDDD {P1 VDDD A B 3  P2 VDDD A B 3} {VDDD A B}
row tb nfet_unit ptap VSS {N1 VSS A B 3  N2 VSS A B 3} {VSS A B}
tile::new_cell top
"""


def test_channel_rows_straight_and_tracks(tmp_path):
    # straight: each net of both rows one vertical through its buses, no
    # track; the default: a track each, as the oscillator routes
    out = magic_tcl(tmp_path, ROWS + """
set r [tile::channel_rows {{ta X1 {VDDD A B}}} {{tb X2 {VSS A B}}} {VDDD VSS A} {B} {straight 1}]
puts "STRAIGHT [lsort [dict keys [dict get $r straight]]] TRACKS [dict keys [dict get $r track]] YBOT [dict get $r ybot]"
tile::new_cell top2
set r [tile::channel_rows {{ta X1 {VDDD A B}}} {{tb X2 {VSS A B}}} {VDDD VSS A} {B}]
puts "PLAIN [lsort [dict keys [dict get $r track]]] [dict size [dict get $r straight]]"
""")
    assert "STRAIGHT A B VDDD VSS TRACKS  YBOT -1.0" in out, out
    assert "PLAIN A B VDDD VSS 0" in out, out


def source_in_tclsh(tile_tcl, cwd):
    script = cwd / "s.tcl"
    script.write_text("set before [info globals]\n"
                      f"source {tile_tcl}\n"
                      "puts \"PROCS [llength [info procs ::tile::*]]\"\n"
                      "puts \"NEW [lsort [lmap g [info globals] "
                      "{ expr {$g in $before || $g eq {before} ? [continue] : $g} }]]\"\n")
    return subprocess.run(["tclsh", str(script)], cwd=cwd, capture_output=True, text=True, timeout=60)


def test_tile_sources_its_parts(tmp_path):
    copy = tmp_path / "copy"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout/tile.tcl", copy / "layout/tile.tcl")
    shutil.copytree(ROOT / "layout/tile", copy / "layout/tile")
    res = source_in_tclsh(copy / "layout/tile.tcl", tmp_path)
    assert res.returncode == 0, res.stderr
    assert "PROCS 41" in res.stdout
    assert "NEW \n" in res.stdout
    (copy / "layout/tile/rings.tcl").unlink()
    res = source_in_tclsh(copy / "layout/tile.tcl", tmp_path)
    assert res.returncode != 0
    assert f"tile: part {copy}/layout/tile/rings.tcl is missing" in res.stderr
