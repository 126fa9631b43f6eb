"""Tests of the clock bench: its post script (benches/clock_post.py) on logs
written here, and the deck's own search (benches/clock.sp) run in ngspice
against a behavioural stand-in for readout (tests/cases/clock_standin.spice),
whose frequency at every code and temperature is known here."""
import importlib.util
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, run_ngspice

CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "clock_post.py"
DECK = ROOT / "benches" / "clock.sp"
INCLUDE = ".include $ROOT/build/spice/readout.spice"
SEG = (138, 128, 115, 105, 88, 78, 65, 55)
AIM_KHZ = 94.1


def table(a=2, b=5, seg=SEG):
    lines = [f".csparam osc_seg_c{c} = {s}" for c, s in enumerate(seg)]
    lines += [f".csparam osc_search_a = {a}", f".csparam osc_search_b = {b}",
              f".csparam osc_f_aim_khz = {AIM_KHZ}"]
    return "\n".join(lines) + "\n"


# a run at ff_hot's row temperature with the figures of the tt run of this
# bench (codes 2 and 5 at 72.702 and 102.3 kHz give code 4)
GOOD = {"temp_row_c": 85, "temp_search_a_c": 27, "temp_search_b_c": 27, "temp_check_c": 27,
        "temp_meas_c": 85, "fclk_a_khz": 72.702, "fph_a_khz": 72.701, "fclk_b_khz": 102.3,
        "fph_b_khz": 102.3, "search_ok": 1, "code_chosen": 4, "fclk_check_khz": 92.066,
        "fchop_khz": 104.2, "clkout_max_v": 0.00024344, "vce_max_v": 1.0215}


def log_text(fig, extra=""):
    return "".join(f"{k} = {v}\n" for k, v in fig.items()) + extra


# the sizing's predictions the post script sets the run beside
SIZING = "fchop_ff_hot_m20c_khz = 83.7\nfchop_ff_hot_27c_khz = 93.3\nfchop_ff_hot_85c_khz = 106.6\nosc_code_ff_hot = 4\n"


def post(tmp_path, fig=GOOD, row="85", log=None, run_sp=None, readout_spice=None,
         corner="ff_hot", sizing=SIZING):
    run_dir = tmp_path / "run"
    run_dir.mkdir(exist_ok=True)
    if sizing is not None:
        (tmp_path / "build").mkdir(exist_ok=True)
        (tmp_path / "build" / "sizing.txt").write_text(sizing)
    text = log_text(fig) if log is None else log
    if text is not False:
        (run_dir / "run.log").write_text(text)
    sp = table() if run_sp is None else run_sp
    if sp is not False:
        (run_dir / "run.sp").write_text("clock\n" + sp + ".end\n")
    if readout_spice is not None:
        (tmp_path / "build" / "spice").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "spice" / "readout.spice").write_text(readout_spice)
    env = {"SIGNOFF_DIR": str(run_dir), "PATH": "/usr/bin:/bin"}
    if corner is not None:
        env["SIGNOFF_CORNER"] = corner
    if row is not None:
        env["SIGNOFF_TEMP"] = row
    return subprocess.run([sys.executable, str(POST)], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=60)


def passes(res):
    return res.returncode == 0 and res.stdout.startswith("search_check = 1\n")


def printed(res):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", res.stdout, re.M)}


def fails(res):
    return res.returncode != 0 and res.stdout == "" and "clock_post:" in res.stderr


# ---- the post script

def test_good_log_passes(tmp_path):
    assert passes(post(tmp_path))


def test_prediction_beside_the_run_by_hand(tmp_path):
    # 104.2 kHz against the sizing's 106.6 at ff_hot, 85 C: -2.2514 %; code 4 against 4
    fig = printed(post(tmp_path))
    assert fig["fchop_pred_khz"] == 106.6 and fig["code_pred"] == 4 and fig["code_step"] == 0
    assert abs(fig["fpred_err_pct"] - 100 * (104.2 / 106.6 - 1)) < 1e-4
    # the row's temperature picks the prediction: -20 C reads 83.7
    cold = dict(GOOD, temp_row_c=-20, temp_meas_c=-20, fchop_khz=92.07)
    fig = printed(post(tmp_path, fig=cold, row="-20"))
    assert fig["fchop_pred_khz"] == 83.7 and abs(fig["fpred_err_pct"] - 10.0) < 1e-3


@pytest.mark.parametrize("step", [-1, 1])
def test_code_step_in_both_senses(tmp_path, step):
    # the deck's 4 against a sizing's code below and above it
    fig = printed(post(tmp_path, sizing=SIZING.replace("osc_code_ff_hot = 4", f"osc_code_ff_hot = {4 - step}")))
    assert fig["code_step"] == step


TT = "fchop_tt_27c_khz = 92.5\nosc_code_tt = 4\n"


def search_for(code, td_ms=0.7e-3):
    """Search frequencies (kHz) at codes 2 and 5 of a clock whose CODE lands
    on the aim: T_half = k R + t_d with T_half(CODE) = 0.5 / 94.1 kHz."""
    k = (0.5 / AIM_KHZ - td_ms) / SEG[code]
    fa, fb = 0.5 / (k * SEG[2] + td_ms), 0.5 / (k * SEG[5] + td_ms)
    return {"fclk_a_khz": round(fa, 4), "fph_a_khz": round(fa, 4),
            "fclk_b_khz": round(fb, 4), "fph_b_khz": round(fb, 4)}
TT_LOG = dict(GOOD, temp_row_c=27, temp_meas_c=27)


@pytest.mark.parametrize("fchop,code,ok", [
    (92.5 * 1.095, 4, True), (92.5 * 1.105, 4, False),    # just inside and past +10 %
    (92.5 * 0.905, 4, True), (92.5 * 0.895, 4, False),    # and -10 %
    (92.5, 5, True), (92.5, 3, True), (92.5, 6, False), (92.5, 2, False)])   # one code, two
def test_cross_check_at_tt_27c(tmp_path, fchop, code, ok):
    log = dict(TT_LOG, fchop_khz=fchop, code_chosen=code, **search_for(code))
    res = post(tmp_path, fig=log, row="27", corner="tt", sizing=TT)
    assert passes(res) if ok else fails(res)


def test_cross_check_binds_only_at_tt_27c(tmp_path):
    # 20 % off at ff_hot, 85 C: printed, not failed
    far = dict(GOOD, fchop_khz=106.6 * 1.2)
    fig = printed(post(tmp_path, fig=far))
    assert abs(fig["fpred_err_pct"] - 20.0) < 1e-3


def test_dead_clock_reads_minus_100_against_the_prediction(tmp_path):
    dead = dict(GOOD, fchop_khz=0)
    assert printed(post(tmp_path, fig=dead))["fpred_err_pct"] == -100


@pytest.mark.parametrize("sizing,corner", [
    (None, "ff_hot"),                                               # no build/sizing.txt
    (SIZING.replace("fchop_ff_hot_85c_khz = 106.6\n", ""), "ff_hot"),  # its figure missing
    (SIZING.replace("106.6", "1O6.6"), "ff_hot"),                    # garbled
    (SIZING, "nokit_corner"),                                       # no prediction for the corner
    (SIZING, None)])                                                # SIGNOFF_CORNER unset
def test_missing_or_garbled_prediction_fails(tmp_path, sizing, corner):
    assert fails(post(tmp_path, sizing=sizing, corner=corner))


def test_search_at_row_temperature_fails(tmp_path):
    for name in ("temp_search_a_c", "temp_search_b_c", "temp_check_c"):
        res = post(tmp_path, dict(GOOD, **{name: 85}))
        assert fails(res) and name in res.stderr


def test_measurement_at_27_on_an_85_row_fails(tmp_path):
    res = post(tmp_path, dict(GOOD, temp_meas_c=27))
    assert fails(res) and "temp_meas_c" in res.stderr


def test_row_temperature_misread_fails(tmp_path):
    assert fails(post(tmp_path, dict(GOOD, temp_row_c=27)))


@pytest.mark.parametrize("name,base", [("temp_search_a_c", 27), ("temp_check_c", 27),
                                       ("temp_meas_c", 85), ("temp_row_c", 85)])
def test_temperature_just_inside_and_past_half_a_degree(tmp_path, name, base):
    for sign in (1, -1):
        assert passes(post(tmp_path, dict(GOOD, **{name: base + sign * 0.45})))
        assert fails(post(tmp_path, dict(GOOD, **{name: base + sign * 0.55})))


def test_missing_log_fails(tmp_path):
    assert fails(post(tmp_path, log=False))


@pytest.mark.parametrize("name", sorted(GOOD))
def test_missing_figure_fails(tmp_path, name):
    fig = dict(GOOD)
    del fig[name]
    res = post(tmp_path, fig)
    assert fails(res) and name in res.stderr


@pytest.mark.parametrize("value", ["9x2.1", "nan", "", "1.2.3", "--4"])
def test_garbled_figure_fails(tmp_path, value):
    assert fails(post(tmp_path, log=log_text(GOOD).replace("fchop_khz = 104.2", f"fchop_khz = {value}")))


def test_twice_printed_figure_fails(tmp_path):
    assert fails(post(tmp_path, log=log_text(GOOD, extra="code_chosen = 4\n")))


def test_wrong_code_fails(tmp_path):
    for code in (3, 5):
        res = post(tmp_path, dict(GOOD, code_chosen=code))
        assert fails(res) and "code 4" in res.stderr


def test_search_codes_in_both_orders_choose_the_same_code(tmp_path):
    swapped = dict(GOOD, fclk_a_khz=GOOD["fclk_b_khz"], fclk_b_khz=GOOD["fclk_a_khz"])
    assert passes(post(tmp_path, swapped, run_sp=table(a=5, b=2)))
    assert passes(post(tmp_path, GOOD, run_sp=table(a=2, b=5)))
    assert fails(post(tmp_path, dict(swapped, code_chosen=3), run_sp=table(a=5, b=2)))


def test_failed_search_holds_code_a(tmp_path):
    dead = dict(GOOD, fclk_a_khz=0, search_ok=0, code_chosen=2)
    assert passes(post(tmp_path, dead))
    assert fails(post(tmp_path, dict(dead, code_chosen=4, search_ok=1)))
    assert fails(post(tmp_path, dict(dead, code_chosen=2, search_ok=1)))
    # frequency rising with R: k <= 0
    backwards = dict(GOOD, fclk_a_khz=110.0, fclk_b_khz=90.0, search_ok=0, code_chosen=2)
    assert passes(post(tmp_path, backwards))
    assert fails(post(tmp_path, dict(backwards, search_ok=1, code_chosen=7)))


@pytest.mark.parametrize("f_khz", [69.9, 130.1, 0])
def test_frequencies_outside_the_window_are_left_as_printed(tmp_path, f_khz):
    # the post neither rejects nor reprints them: signoff judges the deck's figure
    assert passes(post(tmp_path, dict(GOOD, fchop_khz=f_khz, fclk_check_khz=f_khz)))


def test_table_from_the_readout_netlist_when_the_deck_lacks_it(tmp_path):
    assert passes(post(tmp_path, run_sp="", readout_spice=table()))


def test_missing_or_garbled_table_fails(tmp_path):
    assert fails(post(tmp_path, run_sp=False))
    assert fails(post(tmp_path, run_sp=table().replace("osc_seg_c4 = 88", "osc_seg_c4 = 8x8")))
    assert fails(post(tmp_path, run_sp=table().replace(".csparam osc_search_b = 5\n", "")))
    assert fails(post(tmp_path, run_sp=table(a=2, b=2)))


def test_missing_row_temperature_fails(tmp_path):
    assert fails(post(tmp_path, row=None))
    assert fails(post(tmp_path, row="hot"))


def test_fit_against_a_hand_calculation():
    # by hand: T_half = 0.5/72.702 kHz = 6.87739 us at 115 segments and
    # 0.5/102.3 kHz = 4.88759 us at 78, so k = 1.98980 us / 37 = 53.778 ns a
    # segment, t_d = 6.87739 - 115 k = 0.69291 us; code 4 (88 segments):
    # 5.42535 us, 92.160 kHz; code 3 (105): 6.33961 us, 78.869 kHz
    spec = importlib.util.spec_from_file_location("clock_post", POST)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    err = mod.code_errors(np.array(SEG, float), 2, 5, AIM_KHZ, 72.702, 102.3)
    assert abs(err[4] - abs(math.log(92.160 / AIM_KHZ))) < 1e-4
    assert abs(err[3] - abs(math.log(78.869 / AIM_KHZ))) < 1e-4
    assert int(np.argmin(err)) == 4


# ---- the deck's search, against the stand-in

STANDIN = (CASES / "clock_standin.spice").read_text()
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def standin_param(name):
    return float(re.search(rf"^\.param {name} = (\S+)$", STANDIN, re.M).group(1))


def f_standin_khz(code, temp_c, k, td, tc):
    return 0.5e-3 / (k * SEG[code] * (1 + tc * (temp_c - 27)) + td)


def expected_code(k, td):
    err = [abs(math.log(f_standin_khz(c, 27, k, td, 0) / AIM_KHZ)) for c in range(8)]
    return int(np.argmin(err))


def run_deck(tmp_path, temp_c, params=(), search=None):
    standin = STANDIN
    for name, value in params:
        standin, n = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", standin, flags=re.M)
        assert n == 1, name
    if search is not None:
        standin = re.sub(r"^\.csparam osc_search_a = \d$", f".csparam osc_search_a = {search[0]}", standin, flags=re.M)
        standin = re.sub(r"^\.csparam osc_search_b = \d$", f".csparam osc_search_b = {search[1]}", standin, flags=re.M)
    deck = DECK.read_text()
    assert deck.count(INCLUDE) == 1
    title, body = deck.replace(INCLUDE, ".include clock_standin.spice").split("\n", 1)
    run_dir = tmp_path / "deck"
    run_dir.mkdir()
    (run_dir / "clock_standin.spice").write_text(standin)
    # as signoff does: the row's temperature as the deck's own
    (run_dir / "clock.sp").write_text(f"{title}\n.temp {temp_c}\n{body}")
    out = run_ngspice(run_dir, "clock.sp", timeout=120)
    bad = [l for l in out.splitlines() if re.search(r"error|failed|aborted", l, re.I)]
    assert not bad, bad
    fig = {}
    for name, value in FIGURE.findall(out):
        assert name not in fig, f"{name} printed twice"
        fig[name] = float(value)
    return fig


def close(a, b, rel):
    return abs(a - b) <= rel * abs(b)


@pytest.mark.parametrize("k,td,code", [(50e-9, 0.8e-6, 4), (65e-9, 0.8e-6, 6)])
@pytest.mark.parametrize("temp_c", [85, -20])
def test_search_chooses_the_code_and_measures_at_the_row_temperature(tmp_path, k, td, code, temp_c):
    tc = standin_param("sa_tc")
    assert expected_code(k, td) == code and code not in (2, 5)
    fig = run_deck(tmp_path, temp_c, [("sa_k", k), ("sa_td", td)])
    assert fig["code_chosen"] == code and fig["search_ok"] == 1
    for name in ("temp_search_a_c", "temp_search_b_c", "temp_check_c"):
        assert abs(fig[name] - 27) < 0.01
    assert abs(fig["temp_meas_c"] - temp_c) < 0.01 and abs(fig["temp_row_c"] - temp_c) < 0.01
    assert close(fig["fclk_a_khz"], f_standin_khz(2, 27, k, td, tc), 0.01)
    assert close(fig["fph_b_khz"], f_standin_khz(5, 27, k, td, tc), 0.01)
    assert close(fig["fclk_check_khz"], f_standin_khz(code, 27, k, td, tc), 0.01)
    assert close(fig["fchop_khz"], f_standin_khz(code, temp_c, k, td, tc), 0.01)
    # the frequency moved with the temperature, so the measurement did not run at 27 C
    assert not close(fig["fchop_khz"], fig["fclk_check_khz"], 0.05)
    assert fig["clkout_max_v"] < 0.01 and fig["edges_meas_n"] >= 11


def test_search_codes_in_both_orders_give_the_same_code(tmp_path):
    fig = run_deck(tmp_path, 85, search=(5, 2))
    assert fig["code_chosen"] == 4 and fig["search_ok"] == 1
    assert close(fig["fclk_a_khz"], f_standin_khz(5, 27, 50e-9, 0.8e-6, 0), 0.01)


@pytest.mark.parametrize("temp_c,f_khz", [(85, 131.0), (-20, 69.5)])
def test_frequency_just_outside_the_window_is_printed_as_it_is(tmp_path, temp_c, f_khz):
    k, td = standin_param("sa_k"), standin_param("sa_td")
    tc = ((0.5e-3 / f_khz - td) / (k * SEG[4]) - 1) / (temp_c - 27)
    fig = run_deck(tmp_path, temp_c, [("sa_tc", f"{tc:.6e}")])
    assert fig["code_chosen"] == 4
    assert close(fig["fchop_khz"], f_khz, 0.005)


@pytest.mark.parametrize("f_khz,edges", [(47.0, 11), (46.7, 10)])
def test_ten_periods_just_inside_and_past_the_measurement_run(tmp_path, f_khz, edges):
    # the stand-in's rising edges fall at 0.5 us + (0.75 + n) / f: the 11th
    # is at 229.2 us at 47 kHz and at 230.7 us, past the run's 230, at 46.7
    k, td = standin_param("sa_k"), standin_param("sa_td")
    tc = ((0.5e-3 / f_khz - td) / (k * SEG[4]) - 1) / (-20 - 27)
    fig = run_deck(tmp_path, -20, [("sa_tc", f"{tc:.6e}")])
    assert fig["edges_meas_n"] == edges
    assert close(fig["fchop_khz"], f_khz, 0.005) if edges == 11 else fig["fchop_khz"] == 0
    # the first edge is printed either way: 0.5 us + 0.75 / f
    assert close(fig["t1_ph1_meas_s"], 0.5e-6 + 0.75e-3 / f_khz, 0.01)


def test_dead_clock_prints_zero_without_error(tmp_path):
    fig = run_deck(tmp_path, 27, [("sa_run", 0)])
    assert fig["fchop_khz"] == 0 and fig["search_ok"] == 0 and fig["code_chosen"] == 2
    assert fig["edges_meas_n"] == 0
    assert fig["fclk_a_khz"] == 0 and fig["fclk_check_khz"] == 0


def test_clkout_that_does_not_follow_phase_1_fails_the_search(tmp_path):
    fig = run_deck(tmp_path, 27, [("sa_clk", 0)])
    assert fig["fclk_a_khz"] == 0 and fig["fph_a_khz"] > 50
    assert fig["search_ok"] == 0 and fig["code_chosen"] == 2


def test_frequency_rising_with_r_fails_the_search(tmp_path):
    fig = run_deck(tmp_path, 27, [("sa_k", -20e-9), ("sa_td", 8e-6)])
    assert fig["fclk_a_khz"] > fig["fclk_b_khz"] > 0
    assert fig["search_ok"] == 0 and fig["code_chosen"] == 2


@pytest.mark.parametrize("a,gp,e2,vce", [(0.6, 1.0, 0.1, 0.9), (0.95, 1.0, 0.1, 0.95)])
def test_vce_is_the_greater_of_both_transistors(tmp_path, a, gp, e2, vce):
    fig = run_deck(tmp_path, 27, [("sa_a", a), ("sa_gp", gp), ("sa_e2", e2)])
    assert abs(fig["vce_max_v"] - vce) < 1e-3
