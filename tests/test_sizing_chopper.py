"""The input chopper's sizing (sizing/chopper.tcl): V_CM, the switch
fingers, the on-resistance and noise at every corner and temperature with
the worst named, and the offset term, by hand from the printed inputs; the
kit figures it is given (the pair's VGS, one finger's on-resistance, A_VT)
against the kit (benches/chopper_op.sp, the kit's mismatch file); and a
given value just past each bound, or missing or garbled, stopping it."""
import math
import pathlib
import re
import shutil
import subprocess

import pytest

from conftest import PDK_ROOT, ROOT, run_ngspice, sized_netlists

CORNERS = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff", "sf_hot": "sf", "fs_cold": "fs"}
TEMPS = (-20, 27, 85)
K_B, Q_E = 1.380649e-23, 1.602176634e-19
MISMATCH = pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


def tag(t):
    return f"m{-t}" if t < 0 else str(t)


def table(text, form):
    return {m.group(1): float(m.group(2)) for m in re.finditer(form, text, re.M)}


def figures(folder):
    return table((folder / "sizing.txt").read_text(), r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    sized_netlists(build, "chopper", "readout")
    return table((build / "params.tcl").read_text(), r"^set (\w+) (\S+)$"), figures(build), build


def tcl(script):
    res = subprocess.run(["tclsh"], input=f"source {ROOT}/sizing/common.tcl\n" + script,
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    return res.stdout


def givens():
    """the block's givens, read by tclsh from sizing/chopper.tcl"""
    out = tcl(f"""source {ROOT}/sizing/chopper.tcl
puts [list $chop_pair_op $chop_ron_kohm $chop_ron_vcm_v $chop_avt_n]""")
    pair_op, ron, vcm, avt = re.fullmatch(r"\{(.*)\} \{(.*)\} (\S+) (\S+)\s*", out, re.S).groups()
    words = pair_op.split()
    return dict(zip(words[::2], words[1::2])), parse_ron(ron), float(vcm), float(avt)


def parse_ron(text):
    """{(process, temp_c): kohm} from a Tcl dict PROCESS {TEMP KOHM ...};
    anything else raises ValueError"""
    if not re.fullmatch(r"\s*(?:\w+\s+\{[^{}]*\}\s*)+", text):
        raise ValueError(f"not a table of processes: {text!r}")
    out = {}
    for process, body in re.findall(r"(\w+)\s+\{([^{}]*)\}", text):
        words = body.split()
        if len(words) != 6:
            raise ValueError(f"{process}: {body!r} is not three temperatures and resistances")
        for t, r in zip(words[::2], words[1::2]):
            out[(process, int(t))] = float(r)
    return out


# --- by hand from the printed figures

def test_vcm_is_the_least_step_leaving_the_tail_5_ut(sized):
    params, figs, _ = sized
    ut = K_B * (273.15 - 20) / Q_E
    need = figs["chop_vgs_pair_v"] + 5 * ut
    assert figs["chop_tail_min_mv"] == pytest.approx(5 * ut * 1e3, rel=1e-5)
    assert figs["chop_vcm_need_v"] == pytest.approx(need, rel=1e-5)
    vcm = params["chop_vcm_v"]
    assert vcm == figs["chop_vcm_v"] and round(vcm / 0.05, 6) == round(vcm / 0.05)
    assert vcm >= need > vcm - 0.05
    assert figs["chop_tail_vds_ut"] == pytest.approx((vcm - figs["chop_vgs_pair_v"]) / ut, rel=1e-5)


def test_pair_current_is_five_bias_currents_at_ss_cold(sized):
    _, figs, _ = sized
    # the tail is 10 bias currents (pre_tail_ratio), half a side
    assert figs["chop_pair_id_ua"] == pytest.approx(figs["pre_tail_ratio"] / 2 * figs["ipred_ss_cold_na"] / 1e3,
                                                    rel=1e-5)


def test_ron_and_noise_by_hand_at_every_corner(sized):
    params, figs, _ = sized
    _, ron, _, _ = givens()
    m = params["chop_sw_m"]
    for corner, process in CORNERS.items():
        for t in TEMPS:
            r = 2 * ron[(process, t)] / m
            assert figs[f"chop_ron_{corner}_{tag(t)}c_kohm"] == pytest.approx(r, rel=1e-5)
            vn = math.sqrt(4 * K_B * (t + 273.15) * r * 1e3) * 1e9
            assert figs[f"chop_vn_{corner}_{tag(t)}c_nv"] == pytest.approx(vn, rel=1e-5)


def test_worst_is_named_and_the_fingers_are_the_least(sized):
    params, figs, _ = sized
    rons = {k: v for k, v in figs.items() if re.fullmatch(r"chop_ron_(?!worst)\w+_kohm", k)}
    vns = {k: v for k, v in figs.items() if re.fullmatch(r"chop_vn_(?!worst)\w+_nv", k)}
    assert len(rons) == len(vns) == 15
    worst = max(rons, key=rons.get)
    at = worst[len("chop_ron_"):-len("_kohm")]
    assert figs[f"chop_ron_worst_{at}_kohm"] == rons[worst] <= 11.0
    worst_vn = max(vns, key=vns.get)
    at_vn = worst_vn[len("chop_vn_"):-len("_nv")]
    assert figs[f"chop_vn_worst_{at_vn}_nv"] == vns[worst_vn] <= 15.0
    # one finger fewer passes 11 kohm, unless there is one already
    m = params["chop_sw_m"]
    assert m == figs["chop_sw_m"] >= 1
    assert m == 1 or rons[worst] * m / (m - 1) > 11.0


def test_offset_term_by_hand(sized):
    _, figs, _ = sized
    _, _, _, avt = givens()
    m = figs["chop_sw_m"]
    wl = m * 2.0 * 0.5
    # Cox 15.4 fF/um2; two switches' channel charges differ by Cox m W L
    # sqrt(2) A_VT / sqrt(m W L); 2 f R dq at the fastest clock, 3 sigma
    dq = 15.4e-15 * wl * math.sqrt(2) * avt / math.sqrt(wl)
    assert figs["chop_dq_sigma_ac"] == pytest.approx(dq * 1e18, rel=1e-5)
    vos = 3 * 2 * figs["fchop_pred_max_khz"] * 1e3 * 100e3 * dq
    assert figs["chop_vos_3s_uv"] == pytest.approx(vos * 1e6, rel=1e-5)


def test_netlist_carries_the_fingers_and_readout_v_cm(sized):
    params, _, build = sized
    chop = (build / "spice/chopper.spice").read_text()
    switches = [ln for ln in chop.splitlines() if ln.startswith("XS")]
    assert len(switches) == 4 and all(ln.endswith(f"m={int(params['chop_sw_m'])}") for ln in switches)
    readout = (build / "spice/readout.spice").read_text()
    assert re.search(rf"^\.csparam chop_vcm_v = {params['chop_vcm_v']:g}$", readout, re.M)


# --- the givens against the kit

def kit_op(tmp_path, process, temp_c, vcm_v, tail_v, pair_id_a, pair_m):
    title, body = (ROOT / "benches/chopper_op.sp").read_text().split("\n", 1)
    deck = "\n".join([title, f".lib cornerMOSlv.lib mos_{process}", f".temp {temp_c}",
                      f".param vcm_v = {vcm_v} tail_v = {tail_v} pair_id_a = {pair_id_a} pair_m = {pair_m}",
                      body])
    run = tmp_path / f"{process}_{temp_c}"
    run.mkdir()
    (run / "chopper_op.sp").write_text(deck)
    out = run_ngspice(run, "chopper_op.sp")
    got = {}
    for name in ("ron_kohm", "vgs_pair_v"):
        found = re.findall(rf"^{name} = (\S+)$", out, re.M)
        assert len(found) == 1, name
        got[name] = float(found[0])
    return got


def test_ron_table_against_the_kit(sized, tmp_path):
    params, figs, _ = sized
    _, ron, vcm_table, _ = givens()
    assert set(ron) == {(p, t) for p in CORNERS.values() for t in TEMPS}
    assert vcm_table == params["chop_vcm_v"]
    for process, temp_c in sorted(ron):
        got = kit_op(tmp_path, process, temp_c, params["chop_vcm_v"], figs["chop_tail_min_mv"] / 1e3,
                     figs["chop_pair_id_ua"] * 1e-6, int(params["pre_pair_m"]))
        # 0.1 % catches a factor of 2 and the swap of any two entries (the
        # closest, ff at 27 C and sf at -20 C, differ by 0.33 %)
        assert got["ron_kohm"] == pytest.approx(ron[(process, temp_c)], rel=0.001), (process, temp_c)


def test_pair_vgs_against_the_kit(sized, tmp_path):
    params, figs, _ = sized
    pair_op, _, _, _ = givens()
    assert pair_op["process"] == "ss" and int(pair_op["temp_c"]) == -20
    got = kit_op(tmp_path, "ss", -20, params["chop_vcm_v"], figs["chop_tail_min_mv"] / 1e3,
                 figs["chop_pair_id_ua"] * 1e-6, int(params["pre_pair_m"]))
    assert got["vgs_pair_v"] == pytest.approx(figs["chop_vgs_pair_v"], abs=0.010)


def test_avt_is_the_kit_mismatch_files():
    _, _, _, avt = givens()
    kit = re.search(r"^\.param sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)$", MISMATCH.read_text(), re.M)
    assert kit and float(kit.group(1)) == pytest.approx(avt, rel=1e-6)


@pytest.mark.parametrize("text", ["", "tt {-20 1.3 27 1.5}", "tt {-20 1.3 27 1.5 85 x}", "tt -20 1.3"])
def test_garbled_ron_table_fails_the_parser(text):
    with pytest.raises(ValueError):
        parse_ron(text)


# --- givens past a bound, missing or garbled

def sizing_with(tmp_path, *edits):
    shutil.copytree(ROOT / "sizing", tmp_path / "sizing")
    src = tmp_path / "sizing/chopper.tcl"
    text = src.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    src.write_text(text)
    return subprocess.run(["tclsh", str(tmp_path / "sizing/sizing.tcl"), str(tmp_path / "out"),
                           "--leaf-dir", str(ROOT / "layout/leaf")], capture_output=True, text=True, timeout=60)


SS85 = "ss {-20 1.48880 27 1.77157 85 2.18051}"


@pytest.mark.parametrize("finger,m", [(5.49, 1), (5.51, 2)])
def test_a_pair_just_over_11_kohm_takes_another_finger(tmp_path, finger, m):
    # one finger of 5.51 kohm: two switches 11.02 kohm, so two fingers
    res = sizing_with(tmp_path, (SS85, f"ss {{-20 1.48880 27 1.77157 85 {finger}}}"))
    assert res.returncode == 0, res.stderr
    figs = figures(tmp_path / "out")
    assert figs["chop_sw_m"] == m
    assert figs["chop_ron_worst_ss_cold_85c_kohm"] == pytest.approx(2 * finger / m, rel=1e-5)


@pytest.mark.parametrize("entry,at", [("tt {-20 1.28122", "tt {-20 3.1"), ("fs {-20 1.20250 27 1.45017",
                                                                          "fs {-20 1.20250 27 3.1")])
def test_the_worst_is_found_wherever_it_lies(tmp_path, entry, at):
    # the greatest entry moved to tt, -20 C, then to fs, 27 C
    res = sizing_with(tmp_path, (entry, at))
    assert res.returncode == 0, res.stderr
    figs = figures(tmp_path / "out")
    name = "chop_ron_worst_tt_m20c_kohm" if at.startswith("tt") else "chop_ron_worst_fs_cold_27c_kohm"
    assert figs[name] == pytest.approx(6.2, rel=1e-5)
    assert len([k for k in figs if k.startswith("chop_ron_worst_")]) == 1


@pytest.mark.parametrize("finger,ok", [(5.65, True), (5.75, False)])
def test_noise_just_over_15_nv_stops_the_sizing(tmp_path, finger, ok):
    # with the resistance aim raised to 12 kohm, 11.3 kohm at 85 C is 14.95
    # nV/rtHz and 11.5 kohm is 15.08
    res = sizing_with(tmp_path, ("set chop_ron_max_kohm 11.0\n", "set chop_ron_max_kohm 12.0\n"),
                      (SS85, f"ss {{-20 1.48880 27 1.77157 85 {finger}}}"))
    if ok:
        assert res.returncode == 0, res.stderr
        assert figures(tmp_path / "out")["chop_sw_m"] == 1
    else:
        assert res.returncode == 1 and "over 15" in res.stderr, res.stderr
        assert not (tmp_path / "out" / "params.tcl").exists()


@pytest.mark.parametrize("vgs,vcm", [(0.2909, 0.40), (0.2911, 0.45), (0.2409, 0.35), (0.2410, 0.40)])
def test_vcm_rounds_up_to_the_next_step(vgs, vcm):
    # 5 UT at -20 C is 109.07 mV: 0.2909 + 0.10907 = 0.39997, 0.2911 gives 0.40017
    out = tcl(f"""source {ROOT}/sizing/chopper.tcl
puts [size::chopper::vcm_v {vgs} [expr {{$k_b * 253.15 / $q_e}}]]""")
    assert float(out) == pytest.approx(vcm, abs=1e-9)


def test_vcm_off_the_tables_point_stops_the_sizing(tmp_path):
    # a VGS that puts V_CM at 0.45 V, where the R_on table was not taken
    res = sizing_with(tmp_path, ("vgs_v 0.2613}", "vgs_v 0.2911}"))
    assert res.returncode == 1 and "retake" in res.stderr and "0.45" in res.stderr, res.stderr


@pytest.mark.parametrize("old,new,says", [
    # the pair's current 2.2 % off the .op's point (0.4 % passes below)
    ("id_ua 0.3885", "id_ua 0.3800", "retake"),
    ("m 8 id_ua", "m 12 id_ua", "retake"),
    ("corner ss_cold process ss", "corner ss_cold process ff", "not process"),
    ("corner ss_cold process ss", "corner nokit process ss", "not process"),
    (" vgs_v 0.2613}", "}", "no vgs_v"),
    (SS85 + "\n", "", "no entry for ss"),
    (SS85, "ss {-20 1.48880 27 1.77157 85 x}", "not a resistance"),
    (SS85, "ss {-20 1.48880 27 1.77157 85 -2.1}", "not a resistance"),
    ("set chop_vn_max_nv 15.0\n", "set chop_vn_max_nv fifteen\n", "positive number"),
    ("set chop_vcm_step_v 0.05\n", "set chop_vcm_step_v 0\n", "positive number"),
])
def test_a_bad_given_stops_the_sizing(tmp_path, old, new, says):
    res = sizing_with(tmp_path, (old, new))
    assert res.returncode == 1 and says in res.stderr, res.stderr
    assert not (tmp_path / "out" / "params.tcl").exists()


def test_a_pair_current_near_the_ops_point_passes(tmp_path):
    res = sizing_with(tmp_path, ("id_ua 0.3885", "id_ua 0.3870"))
    assert res.returncode == 0, res.stderr
