"""The preamplifier's sizing (sizing/preamp.tcl): the kit's noise constants
against benches/noise_dev.sp, the one-device noise formula against the
kit's .noise (within 10 %), hand arithmetic of the supply, gm and noise at
tt, 27 C, the pair's type and area from the noise, the worst points named,
the CMFB's phase-margin model against a loop-break simulation at a point it
was not fitted at, and given values past their bounds stopping the sizing."""
import math
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, run_ngspice, sized_netlists

sys.path.insert(0, str(ROOT / "study"))
import cmfb_loop  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
TAGS = ("m20", "27", "85")
K_B, Q_E = 1.380649e-23, 1.602176634e-19


def table(text, form):
    return {m.group(1): float(m.group(2)) for m in re.finditer(form, text, re.M)}


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    sized_netlists(build, "readout", "preamp", "pre_n1", "pre_n2", "pre_p1", "pre_p2",
                   "pre_p3", "pre_p4", "pre_cap")
    params = table((build / "params.tcl").read_text(), r"^set (\w+) (\S+)$")
    figs = table((build / "sizing.txt").read_text(), r"^(\w+) = (\S+)$")
    return params, figs, build


def tcl(script):
    """stdout of tclsh running SCRIPT after the sizing's common part and the
    preamplifier's block"""
    body = f"source {ROOT}/sizing/common.tcl\nsource {ROOT}/sizing/preamp.tcl\n{script}"
    wrapped = f"if {{[catch {{\n{body}\n}} err]}} {{ puts stderr $err; exit 1 }}\n"
    return subprocess.run(["tclsh"], input=wrapped, capture_output=True, text=True, timeout=30)


def kit_given():
    res = tcl("puts $pre_kit")
    assert res.returncode == 0, res.stderr
    words = res.stdout.replace("{", " ").replace("}", " ").split()
    out, k = {}, 0
    while k < len(words):
        dev = words[k]
        out[dev] = {words[k + 1 + 2 * j]: float(words[k + 2 + 2 * j]) for j in range(3)}
        k += 7
    return out


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    title, body = (ROOT / "benches/noise_dev.sp").read_text().split("\n", 1)
    deck = "\n".join([title, ".lib cornerMOSlv.lib mos_sf", ".temp 85", body])
    run = tmp_path_factory.mktemp("noise_dev")
    (run / "noise_dev.sp").write_text(deck)
    out = run_ngspice(run, "noise_dev.sp")
    figs = table(out, r"^(\w+) = (\S+)$")
    for name in ("n_gm_us", "p_gm_us", "n_id_ua", "p_id_ua", "n_f1k_hz",
                 "n_vn1k_nv", "n_vn1m_nv", "p_vn1k_nv", "p_vn1m_nv"):
        assert name in figs, f"noise_dev printed no {name}:\n{out[-1500:]}"
    return figs


def test_kit_constants_are_the_kits(kit_run):
    """gamma, n and kf of sizing/preamp.tcl from the rerun deck, within 2 %"""
    given = kit_given()
    ut = K_B * (85 + 273.15) / Q_E
    assert kit_run["n_f1k_hz"] == pytest.approx(1000.0, rel=1e-6)
    for dev in ("n", "p"):
        i = kit_run[f"{dev}_id_ua"] * 1e-6
        assert i == pytest.approx(0.545e-6, rel=0.01)
        gm = kit_run[f"{dev}_gm_us"] * 1e-6
        white = kit_run[f"{dev}_vn1m_nv"] * 1e-9
        s1k = (kit_run[f"{dev}_vn1k_nv"] * 1e-9) ** 2 - white ** 2
        got = {"gamma": (white * gm) ** 2 / (2 * Q_E * i), "n": i / (gm * ut), "kf": s1k * 1e3 * 32.0}
        for key, value in got.items():
            assert given[dev][key] == pytest.approx(value, rel=0.02), (dev, key)


def test_one_device_formula_against_the_kits_noise(kit_run):
    """the sizing's white noise of one NMOS at 0.545 uA, sf, 85 C, within
    10 % of .noise at 1 MHz; a factor of 2 in the current or a swap of the
    two types fails"""
    res = tcl("puts [size::preamp::white n 0.545e-6 85]; puts [size::preamp::white p 0.545e-6 85]")
    assert res.returncode == 0, res.stderr
    vn, vp = (float(x) for x in res.stdout.split())
    assert vn == pytest.approx(kit_run["n_vn1m_nv"] * 1e-9, rel=0.10)
    assert vp == pytest.approx(kit_run["p_vn1m_nv"] * 1e-9, rel=0.10)


def test_supply_gm_and_noise_at_tt_by_hand(sized):
    params, figs, _ = sized
    i = figs["ipred_tt_na"] * 1e-9
    ratio = params["pre_mt_m"] / params["pre_mr_m"]
    legs = 3 * params["pre_leg_m"] / params["pre_mr_m"]
    assert figs["pre_idda_tt_27c_ua"] == pytest.approx((ratio + legs) * i * 1e6, rel=1e-4)
    assert figs["pre_iopen_tt_27c_ua"] == pytest.approx(legs * i * 1e6, rel=1e-4)
    ut = K_B * 300.15 / Q_E
    gm = ratio * i / 2 / (kit_given()["n"]["n"] * ut)
    assert figs["pre_gm_tt_27c_us"] == pytest.approx(gm * 1e6, rel=1e-4)
    white = math.sqrt(kit_given()["n"]["gamma"] * 2 * Q_E * ratio * i / 2) / gm
    assert figs["pre_vn_white_tt_27c_nv"] == pytest.approx(
        math.sqrt(2 * 1.76) * white * 1e9, rel=0.01)


def test_offset_terms_by_hand(sized):
    """the pair's 3 sigma from A_VT 3.9 mV um over two devices of 32 um2,
    and the leak Vos G / (4 A0) at tt, 27 C"""
    params, figs, _ = sized
    area = params["pre_pair_m"] * 4.0
    assert figs["pre_vos_pair_3s_mv"] == pytest.approx(3 * 3.9 * math.sqrt(2 / area), rel=1e-4)
    vos = math.hypot(figs["pre_vos_pair_3s_mv"], figs["pre_vos_load_3s_mv"]) * 1e-3
    leak = vos * figs["pre_gain_plan_tt"] / (4 * figs["pre_a0_tt_27c"])
    assert figs["pre_vos_leak_3s_uv"] == pytest.approx(leak * 1e6, rel=1e-4)
    assert figs["pre_vos_load_3s_mv"] < figs["pre_vos_pair_3s_mv"] / 5


def test_nmos_is_chosen_and_the_area_meets_the_fold(sized):
    params, figs, _ = sized
    assert figs["pre_pair_nmos"] == 1
    assert figs["pre_need_n_ua"] < figs["pre_need_p_ua"]
    assert params["pre_pair_m"] >= figs["pre_pair_m_need"] > params["pre_pair_m"] - 4
    assert params["pre_pair_m"] % 4 == 0


def test_worst_points_are_named_and_are_the_extremes(sized):
    _, figs, _ = sized
    for stem, how in (("pre_vn_amp", max), ("pre_idda", max), ("pre_cmfb_pm", min)):
        values = {}
        for k, v in figs.items():
            m = re.fullmatch(rf"{stem}_((?:{'|'.join(CORNERS)})_(?:m20|27|85)c)_\w+", k)
            if m:
                values[m.group(1)] = v
        assert len(values) == 15
        worst = [k for k in figs if k.startswith(f"{stem}_worst_")]
        assert len(worst) == 1
        tag = re.fullmatch(rf"{stem}_worst_(\w+?_(?:m20|27|85)c)_\w+", worst[0]).group(1)
        assert figs[worst[0]] == values[tag] == how(values.values())


@pytest.mark.parametrize("how,pairs,want", [
    ("max", "a 1.0 b 2.0", "b 2.0"), ("max", "b 2.0 a 1.0", "b 2.0"),
    ("min", "a 1.0 b 2.0", "a 1.0"), ("min", "b 2.0 a 1.0", "a 1.0"),
])
def test_pick_in_both_orders(how, pairs, want):
    res = tcl(f"puts [size::preamp::pick {{{pairs}}} {how}]")
    assert res.returncode == 0, res.stderr
    assert res.stdout.split() == want.split()


@pytest.mark.parametrize("pairs,how", [("", "max"), ("a 1.0 b", "max"), ("a x", "min"), ("a 1.0", "most")])
def test_pick_refuses_bad_input(pairs, how):
    res = tcl(f"puts [size::preamp::pick {{{pairs}}} {how}]")
    assert res.returncode != 0 and "pick:" in res.stderr


def test_cmfb_margin_model_against_the_loop_break_at_ff_hot(sized, tmp_path):
    """the two-pole model was fitted at tt, 27 C; at ff_hot, 85 C it stays
    within 10 degrees of the simulated loop"""
    _, figs, build = sized
    sim = cmfb_loop.run(build, "ff", "bcs", 85, figs["ipred_ff_hot_na"], tmp_path / "run")
    assert sim["t0"] > 10
    assert figs["pre_cmfb_pm_ff_hot_85c_deg"] == pytest.approx(sim["pm_deg"], abs=10)


def test_cmfb_loop_study_refuses_a_netlist_without_trims(sized, tmp_path):
    _, _, build = sized
    bad = tmp_path / "build"
    shutil.copytree(build / "spice", bad / "spice")
    row = bad / "spice/pre_p3.spice"
    assert "XM9a" in row.read_text()
    row.write_text(row.read_text().replace("XM9a", "XQ9a"))
    with pytest.raises(ValueError, match="3 trims found, 4 expected"):
        cmfb_loop.broken_netlist(bad)


def sizing_with(tmp_path, old, new):
    shutil.copytree(ROOT / "sizing", tmp_path / "sizing")
    src = tmp_path / "sizing/preamp.tcl"
    text = src.read_text()
    assert old in text
    src.write_text(text.replace(old, new))
    return subprocess.run(["tclsh", str(tmp_path / "sizing/sizing.tcl"), str(tmp_path / "out"),
                           "--leaf-dir", str(ROOT / "layout/leaf")], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("old,new,says", [
    # a tail of 3 reference currents is under review R7's 4
    ("set pre_tail_ratio 10\n", "set pre_tail_ratio 3\n", "is under 4"),
    # a PMOS as quiet as the NMOS at less current would be chosen
    ("p {gamma 1.69 n 1.47 kf 6.21e-10}", "p {gamma 0.5 n 1.0 kf 6.21e-10}", "favours a PMOS"),
    # a garbled constant
    ("n {gamma 0.966 n 1.305 kf 1.77e-10}", "n {gamma 0.966 n 1.305}", "key \"kf\""),
])
def test_a_given_value_past_its_bound_stops_the_sizing(tmp_path, old, new, says):
    res = sizing_with(tmp_path, old, new)
    assert res.returncode == 1 and says in res.stderr, res.stderr
    assert not (tmp_path / "out" / "params.tcl").exists()


def test_a_fold_limit_just_past_the_drawn_area_adds_fingers(tmp_path, sized):
    """m_need of about 5 at a 10 % limit; just under 8 / m_need of that it
    passes 8 and the pair grows to 12 fingers a side, which the chopper's
    sizing then refuses, its kit point having been taken with 8"""
    _, figs, _ = sized
    limit = 0.10 * figs["pre_pair_m_need"] / 8.0 * 0.99
    res = sizing_with(tmp_path, "set pre_fold_max 0.10\n", f"set pre_fold_max {limit}\n")
    assert res.returncode == 1 and "the pair has 12 fingers" in res.stderr, res.stderr
    res = sizing_with(tmp_path / "inside", "set pre_fold_max 0.10\n",
                      f"set pre_fold_max {0.10 * figs['pre_pair_m_need'] / 8.0 * 1.01}\n")
    assert res.returncode == 0, res.stderr
