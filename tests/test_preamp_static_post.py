"""Tests of benches/preamp_static_post.py on run logs, noise spectra and
sizing files written here: the figures against the made-up spectra, the
sizing's prediction for the run's own corner and temperature, errors just
past the rows' 15 %, and missing or garbled input, which must fail with
nothing printed."""
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

POST = ROOT / "benches" / "preamp_static_post.py"
K_B = 1.380649e-23
F = 10 * 10 ** (np.arange(251) / 50)
# the conducting switches' on-resistance whose 4kTR at 27 C is (7 nV/rtHz)^2
RON_7NV = 49e-18 / (4 * K_B * 300.15) / 1e3
SIZING = ("pre_gm_tt_27c_us = 15.0\npre_idda_tt_27c_ua = 1.2\npre_vn_white_tt_27c_nv = 45.0\n"
          "pre_gm_ss_cold_m20c_us = 13.0\npre_idda_ss_cold_m20c_ua = 0.9\npre_vn_white_ss_cold_m20c_nv = 48.0\n"
          "pre_gm_ss_cold_85c_us = 14.0\npre_idda_ss_cold_85c_ua = 1.3\npre_vn_white_ss_cold_85c_nv = 55.0\n"
          f"chop_ron_tt_27c_kohm = {RON_7NV:.9g}\nchop_ron_ss_cold_m20c_kohm = 3.0\nchop_ron_ss_cold_85c_kohm = 3.0\n")
LOG = {"temp_c": 27, "op_ok": 1, "idda_ua": 1.3, "gm_us": 16.0, "ibias_na": 104.0, "vce_max_v": 0.82}


def log_text(fig=LOG, cpu="Total analysis time (seconds) = 1.6\n"):
    return "".join(f"{k} = {v}\n" for k, v in fig.items()) + cpu


def noise_text(white_nv=45.0, corner_hz=6000.0, sw_nv=7.0, temp_c=27.0, gain=500.0, det_scale=1.0):
    """noise.txt as the deck writes it: the total input-referred density
    (the switches' white SW_NV in it), the output density and the
    detector's own"""
    pre = (white_nv * 1e-9) ** 2 * (1 + corner_hz / F)
    sw = (sw_nv * 1e-9) ** 2 * np.ones_like(F)
    det = 4 * K_B * (temp_c + 273.15) * 100e3 * det_scale * np.ones_like(F)
    total = pre + sw + det
    cols = {"inoise_spectrum": np.sqrt(total), "onoise_spectrum": gain * np.sqrt(total),
            "onoise_rdet": gain * np.sqrt(det)}
    rows = [" ".join(f"{x:.9e}" for x in r) for r in np.column_stack([F, *cols.values()])]
    return " ".join(["frequency", *cols]) + "\n" + "\n".join(rows) + "\n"


def post(tmp_path, corner="tt", temp="27", log=None, noise=None, sizing=SIZING):
    """runs the post script on a run folder holding LOG (False: none) and
    NOISE (False: none) beside build/sizing.txt SIZING (None: none)"""
    run_dir = tmp_path / "run"
    run_dir.mkdir(exist_ok=True)
    if log is not False:
        (run_dir / "run.log").write_text(log_text() if log is None else log)
    if noise is not False:
        (run_dir / "noise.txt").write_text(noise_text() if noise is None else noise)
    if sizing is not None:
        (tmp_path / "build").mkdir(exist_ok=True)
        (tmp_path / "build" / "sizing.txt").write_text(sizing)
    env = {"SIGNOFF_DIR": str(run_dir), "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp, "PATH": "/usr/bin:/bin"}
    res = subprocess.run([sys.executable, str(POST)], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=60)
    fig = dict((k.strip(), float(v)) for k, v in (l.split("=") for l in res.stdout.splitlines()))
    return fig, res


def failed(res):
    return res.returncode != 0 and res.stdout == "" and "preamp_static_post:" in res.stderr


def test_figures_of_a_made_up_run(tmp_path):
    fig, res = post(tmp_path)
    assert res.returncode == 0, res.stderr
    assert abs(fig["vnwhite_pre_nv"] - 45.0) < 0.01
    assert abs(fig["vnsw_nv"] - 7.0) < 0.01
    assert abs(fig["vnwhite_nv"] - math.hypot(45.0, 7.0)) < 0.01
    assert abs(fig["kf_v2"] / ((45e-9) ** 2 * 6000.0) - 1) < 1e-4
    assert abs(fig["vn1k_nv"] - math.sqrt(45.0 ** 2 * 7 + 49)) < 0.01
    assert abs(fig["vndet_nv"] - 40.71) < 0.01 and abs(fig["det_err_pct"]) < 1e-3
    assert fig["cpu_s"] == 1.6
    saved = dict((k.strip(), float(v)) for k, v in
                 (l.split("=") for l in (tmp_path / "run" / "static_noise.txt").read_text().splitlines()))
    assert abs(saved["white_pre_v2_hz"] / (45e-9) ** 2 - 1) < 1e-4
    assert abs(saved["switches_v2_hz"] / (7e-9) ** 2 - 1) < 1e-4


def test_the_detector_share_is_checked_against_4ktr(tmp_path):
    # a detector's share twice 4kTR, as a lost factor in the input referral
    # would give, shows as +41 %
    fig, res = post(tmp_path, noise=noise_text(det_scale=2.0))
    assert res.returncode == 0, res.stderr
    assert abs(fig["det_err_pct"] - 100 * (math.sqrt(2) - 1)) < 0.01


@pytest.mark.parametrize("over", [1.151, 0.849])
def test_errors_just_past_15_pct_are_printed_as_such(tmp_path, over):
    log = dict(LOG, gm_us=15.0 * over, idda_ua=1.2 * over)
    fig, res = post(tmp_path, log=log_text(log), noise=noise_text(white_nv=45.0 * over))
    assert res.returncode == 0, res.stderr
    for name in ("gm_err_pct", "idda_err_pct", "vnwhite_err_pct"):
        assert abs(fig[name] - 100 * (over - 1)) < 0.01, name
        assert abs(fig[name]) > 15


@pytest.mark.parametrize("corner,temp,gm,idda,vn", [("tt", "27", 15.0, 1.2, 45.0), ("ss_cold", "-20", 13.0, 0.9, 48.0),
                                                    ("ss_cold", "85", 14.0, 1.3, 55.0)])
def test_prediction_is_the_runs_corner_and_temperature(tmp_path, corner, temp, gm, idda, vn):
    log = dict(LOG, temp_c=float(temp))
    fig, res = post(tmp_path, corner=corner, temp=temp, log=log_text(log), noise=noise_text(temp_c=float(temp)))
    assert res.returncode == 0, res.stderr
    assert (fig["gm_pred_us"], fig["idda_pred_ua"], fig["vnwhite_pred_nv"]) == (gm, idda, vn)


def test_dead_bias_prints_failing_values_without_spectra(tmp_path):
    log = dict(LOG, op_ok=0, gm_us=0, idda_ua=0)
    fig, res = post(tmp_path, log=log_text(log), noise=False)
    assert res.returncode == 0, res.stderr
    assert fig["gm_err_pct"] == -100 and fig["idda_err_pct"] == -100
    assert fig["vnwhite_nv"] == 1e6 and fig["vnwhite_err_pct"] > 1e6
    assert not (tmp_path / "run" / "static_noise.txt").exists()


@pytest.mark.parametrize("case", ["no_log", "no_figure", "garbled", "twice", "no_cpu", "op_ok_half", "temp_off",
                                  "no_sizing", "no_prediction", "zero_prediction", "odd_temp", "no_noise",
                                  "garbled_noise", "no_ron", "switches_above_white", "detector_above_total",
                                  "no_corner"])
def test_missing_or_garbled_input_fails(tmp_path, case):
    kw = {}
    if case == "no_log":
        kw["log"] = False
    elif case == "no_figure":
        kw["log"] = log_text({k: v for k, v in LOG.items() if k != "gm_us"})
    elif case == "garbled":
        kw["log"] = log_text().replace("gm_us = 16.0", "gm_us = 1x6.0")
    elif case == "twice":
        kw["log"] = log_text() + "idda_ua = 1.4\n"
    elif case == "no_cpu":
        kw["log"] = log_text(cpu="")
    elif case == "op_ok_half":
        kw["log"] = log_text(dict(LOG, op_ok=0.5))
    elif case == "temp_off":
        kw["temp"] = "85"
    elif case == "no_sizing":
        kw["sizing"] = None
    elif case == "no_prediction":
        kw["sizing"] = SIZING.replace("pre_gm_tt_27c_us = 15.0\n", "")
    elif case == "zero_prediction":
        kw["sizing"] = SIZING.replace("pre_idda_tt_27c_ua = 1.2", "pre_idda_tt_27c_ua = 0")
    elif case == "odd_temp":
        kw.update(temp="50", log=log_text(dict(LOG, temp_c=50)))
    elif case == "no_noise":
        kw["noise"] = False
    elif case == "garbled_noise":
        kw["noise"] = noise_text().replace("e-0", "e-o", 3)
    elif case == "no_ron":
        kw["sizing"] = SIZING.replace("chop_ron_tt_27c_kohm", "chop_ron_tt_85c_kohm")
    elif case == "switches_above_white":
        kw["sizing"] = SIZING.replace(f"chop_ron_tt_27c_kohm = {RON_7NV:.9g}", "chop_ron_tt_27c_kohm = 1000")
    elif case == "detector_above_total":
        kw["noise"] = noise_text().replace("inoise_spectrum onoise_spectrum onoise_rdet",
                                           "inoise_spectrum onoise_rdet onoise_spectrum")
    elif case == "no_corner":
        kw["corner"] = ""
    fig, res = post(tmp_path, **kw)
    assert failed(res), (case, res.stdout, res.stderr)
    assert not (tmp_path / "run" / "static_noise.txt").exists()
