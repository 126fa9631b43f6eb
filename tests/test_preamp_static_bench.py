"""Tests of bench preamp_static (benches/preamp_static.sp and its post
script), run in ngspice on a stand-in for the bias cell, the chopper and
the preamplifier (tests/cases/preamp_static_standin.spice) whose bias
current, gain, output resistance, npn nodes and input noise are set here,
so that every figure is known by hand."""
import math
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import PDK_ROOT, ROOT, bench_may_fail, run_bench_deck

DECK = ROOT / "benches" / "preamp_static.sp"
POST = ROOT / "benches" / "preamp_static_post.py"
STANDIN = (ROOT / "tests" / "cases" / "preamp_static_standin.spice").read_text()
INCLUDE = ".include $ROOT/build/spice/readout.spice"
MODELS = pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models"
MAY_FAIL = bench_may_fail("preamp_static", none_listed=True)
K_B = 1.380649e-23
# the stand-in's switches are the kit's nfet_unit at V_CM, so the sizing's
# on-resistance of the conducting pair (chop_ron) is theirs
SIZING = ("pre_gm_tt_27c_us = 15.0\npre_idda_tt_27c_ua = 1.2\npre_vn_white_tt_27c_nv = 42.0\n"
          "pre_gm_tt_85c_us = 14.9\npre_idda_tt_85c_ua = 1.4\npre_vn_white_tt_85c_nv = 47.0\n"
          "chop_ron_tt_27c_kohm = 3.07824\nchop_ron_tt_85c_kohm = 3.82568\n")


def param(name, params=()):
    given = dict(params)
    if name in given:
        return float(given[name])
    return float(re.search(rf"^\.param {name} = (\S+)$", STANDIN, re.M).group(1))


def run(tmp_path, params=(), temp_c=27):
    """the deck's figures on the stand-in with PARAMS at tt and TEMP_C, its
    log in tmp_path/run.log; an ngspice error fails"""
    standin = STANDIN
    for name, value in params:
        standin, n = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", standin, flags=re.M)
        assert n == 1, name
    deck = DECK.read_text()
    assert deck.count(INCLUDE) == 1
    title, body = deck.replace(INCLUDE, ".include standin.spice").split("\n", 1)
    head = (f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerRES.lib res_typ\n"
            f".lib {MODELS}/cornerCAP.lib cap_typ\n.lib {MODELS}/cornerHBT.lib hbt_typ\n.temp {temp_c}\n")
    (tmp_path / "standin.spice").write_text(standin)
    (tmp_path / "bench.sp").write_text(f"{title}\n{head}{body}")
    return run_bench_deck(tmp_path, "bench.sp", MAY_FAIL)[1]


def post(run_dir, temp_c=27, sizing=SIZING):
    """the post script on RUN_DIR as signoff runs it, beside a made-up
    build/sizing.txt; returns (figures, CompletedProcess)"""
    root = run_dir / "root"
    (root / "build").mkdir(parents=True, exist_ok=True)
    (root / "build" / "sizing.txt").write_text(sizing)
    env = {"SIGNOFF_DIR": str(run_dir), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": str(temp_c), "PATH": "/usr/bin:/bin"}
    res = subprocess.run([sys.executable, str(POST)], cwd=root, env=env, capture_output=True, text=True, timeout=60)
    fig = dict((k.strip(), float(v)) for k, v in (l.split("=") for l in res.stdout.splitlines()))
    return fig, res


def hand_noise(params, temp_c):
    """the stand-in preamplifier's input-referred white PSD and 1/f
    coefficient by hand: 4kT of RN, RFL's thermal current and its flicker
    current kf I^2 / f through RFL || RFL2"""
    kt4 = 4 * K_B * (temp_c + 273.15)
    rfl, rfl2 = param("ss_rfl", params), param("ss_rfl2", params)
    rp = rfl * rfl2 / (rfl + rfl2)
    i = param("ss_vfl", params) / (rfl + rfl2)
    white = kt4 * (param("ss_rn", params) + rp ** 2 / rfl)
    return white, param("ss_kf", params) * i ** 2 * rp ** 2


def close(a, b, rel):
    return abs(a - b) <= rel * abs(b)


@pytest.mark.parametrize("temp_c", [27, 85])
def test_figures_follow_the_standin(tmp_path, temp_c):
    fig = run(tmp_path, temp_c=temp_c)
    assert fig["op_ok"] == 1 and abs(fig["temp_c"] - temp_c) < 0.01
    assert close(fig["ibias_na"], param("ss_ib") * 1e9, 1e-3)
    assert close(fig["gm_us"], param("ss_gm") * 1e6, 1e-3)
    assert close(fig["rout_mohm"], 2 * param("ss_rse") * 1e-6, 1e-3)
    assert close(fig["a0_ac"], param("ss_gm") * param("ss_rse"), 1e-3)
    assert abs(fig["po_cm_v"] - param("ss_pocm")) < 1e-3
    assert fig["gm_us"] > 0 and fig["idda_ua"] > 0 and fig["iddd_ua"] > 0


def test_gain_and_output_resistance_are_not_swapped(tmp_path):
    # a gain and a resistance that the deck could mix up, set apart tenfold
    fig = run(tmp_path, [("ss_gm", 5e-6), ("ss_rse", 80e6)])
    assert close(fig["rout_mohm"], 160, 1e-3) and close(fig["a0_ac"], 400, 1e-3)


@pytest.mark.parametrize("a,gp,e2,en1,vce", [(0.7, 0.9, 0.1, 0.01, 0.8), (0.85, 0.9, 0.1, 0.01, 0.85),
                                             (0.6, 0.9, 0.1, 1.0, 1.0)])
def test_vce_is_the_greatest_of_the_three_npns(tmp_path, a, gp, e2, en1, vce):
    fig = run(tmp_path, [("ss_a", a), ("ss_gp", gp), ("ss_e2", e2), ("ss_en1", en1)])
    assert abs(fig["vce_max_v"] - vce) < 1e-3


@pytest.mark.parametrize("temp_c", [27, 85])
def test_noise_reproduces_the_hand_figures(tmp_path, temp_c):
    # the preamplifier's white level and 1/f coefficient from the stand-in's
    # resistors, the detector's sqrt(4kTR) at the run's temperature
    params = ()
    run(tmp_path, params, temp_c)
    fig, res = post(tmp_path, temp_c)
    assert res.returncode == 0, res.stderr
    white, kf = hand_noise(params, temp_c)
    assert close(fig["vnwhite_pre_nv"], math.sqrt(white) * 1e9, 0.01)
    assert close(fig["kf_v2"], kf, 0.01)
    # the amplifier's white level holds the switches' share too
    assert close(fig["vnwhite_nv"] ** 2, fig["vnwhite_pre_nv"] ** 2 + fig["vnsw_nv"] ** 2, 0.01)
    assert close(fig["fcorner_hz"], kf / (fig["vnwhite_nv"] * 1e-9) ** 2, 1e-3)
    det = math.sqrt(4 * K_B * (temp_c + 273.15) * 100e3) * 1e9
    assert close(fig["vndet_hand_nv"], det, 1e-4) and close(fig["vndet_nv"], det, 1e-3)
    assert close(fig["vnband_total_nv"] ** 2, fig["vnband_nv"] ** 2 + det ** 2, 1e-3)
    band = white + fig["vnsw_nv"] ** 2 * 1e-18 + kf * math.log(10) / 900
    assert close(fig["vnband_nv"], math.sqrt(band) * 1e9, 0.01)


def test_with_the_amplifier_quiet_the_total_is_the_detectors_4ktr(tmp_path):
    # the amplifier's own sources made irrelevant: the band's total less the
    # switches' share is sqrt(4kTR) of 100 kohm (40.7 nV/rtHz at 27 C)
    run(tmp_path, [("ss_rn", 1), ("ss_kf", 0)])
    fig, res = post(tmp_path)
    assert res.returncode == 0, res.stderr
    assert close(fig["vnband_total_nv"] ** 2 - fig["vnsw_nv"] ** 2, 40.71 ** 2, 0.01)


@pytest.mark.parametrize("kf_a,kf_b", [(2e-9, 8e-9), (8e-9, 2e-9)])
def test_two_corners_are_not_mixed_up(tmp_path, kf_a, kf_b):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    run(tmp_path / "a", [("ss_kf", kf_a)])
    run(tmp_path / "b", [("ss_kf", kf_b)])
    fig_a, _ = post(tmp_path / "a")
    fig_b, _ = post(tmp_path / "b")
    assert close(fig_a["kf_v2"], hand_noise([("ss_kf", kf_a)], 27)[1], 0.01)
    assert close(fig_b["kf_v2"], hand_noise([("ss_kf", kf_b)], 27)[1], 0.01)
    assert close(fig_b["fcorner_hz"] / fig_a["fcorner_hz"], kf_b / kf_a, 0.01)


def test_static_noise_file_holds_the_fit(tmp_path):
    run(tmp_path)
    fig, _ = post(tmp_path)
    got = dict((k.strip(), float(v)) for k, v in
               (l.split("=") for l in (tmp_path / "static_noise.txt").read_text().splitlines()))
    assert close(got["white_v2_hz"], (fig["vnwhite_nv"] * 1e-9) ** 2, 1e-4)
    assert close(got["kf_v2"], fig["kf_v2"], 1e-4) and got["temp_c"] == 27


def test_sizing_errors_are_the_run_against_the_prediction(tmp_path):
    fig_run = run(tmp_path)
    fig, _ = post(tmp_path)
    assert close(fig["gm_err_pct"], 100 * (fig_run["gm_us"] / 15.0 - 1), 1e-4)
    assert close(fig["idda_err_pct"], 100 * (fig_run["idda_ua"] / 1.2 - 1), 1e-4)
    assert close(fig["vnwhite_err_pct"], 100 * (fig["vnwhite_pre_nv"] / 42.0 - 1), 1e-3)


def test_dead_bias_prints_failing_values(tmp_path):
    fig = run(tmp_path, [("ss_ib", 0)])
    assert fig["op_ok"] == 0 and fig["ibias_na"] < 20
    assert fig["gm_us"] == fig["idda_ua"] == fig["rout_mohm"] == fig["a0_ac"] == 0
    post_fig, res = post(tmp_path)
    assert res.returncode == 0, res.stderr
    assert post_fig["gm_err_pct"] == -100 and post_fig["idda_err_pct"] == -100
    assert post_fig["vnwhite_err_pct"] > 1e6
    assert not (tmp_path / "static_noise.txt").exists()


def test_a_failed_operating_point_fails_the_run(tmp_path):
    with pytest.raises(AssertionError, match="(?i)error"):
        run(tmp_path, [("ss_fail", 1)])
