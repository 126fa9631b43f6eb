"""Tests of the clock bench: its post script (benches/clock_post.py) on logs
and chopper drives written here, and the deck's own search and non-overlap
(benches/clock.sp) run in ngspice against a behavioural stand-in for readout
(tests/cases/clock_standin.spice), whose frequency at every code and
temperature and whose gaps are known here; likewise the slow-ramp bench's
post script (benches/clock_slow_post.py) and its deck (benches/clock_slow.sp)."""
import importlib.util
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, bench_may_fail, run_bench_deck
from test_clock_gaps import wrdata_text, waves

CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "clock_post.py"
SLOW_POST = ROOT / "benches" / "clock_slow_post.py"
DECK = ROOT / "benches" / "clock.sp"
SLOW_DECK = ROOT / "benches" / "clock_slow.sp"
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
GOOD = {"temp_row_c": 85, "temp_search_c": 27,
        "temp_meas_c": 85, "fclk_a_khz": 72.702, "fph_a_khz": 72.701, "fclk_b_khz": 102.3,
        "fph_b_khz": 102.3, "search_ok": 1, "code_chosen": 4,
        "fchop_khz": 104.2, "clkout_max_v": 0.00024344, "vce_max_v": 1.0215,
        "phases_t_start_s": 3e-06, "vdd_v": 1.2}
# its chopper drives (phases.txt): 12 cycles of 10 us from 4 us, gap 12 of
# 60 ns and gap 21 of 80 ns (tests/test_clock_gaps.py builds them)
PHASES = wrdata_text(*waves(60, 80, t0=4e-6))


def log_text(fig, extra=""):
    return "".join(f"{k} = {v}\n" for k, v in fig.items()) + extra


# the sizing's predictions the post script sets the run beside
SIZING = ("fchop_ff_hot_m20c_khz = 83.7\nfchop_ff_hot_27c_khz = 93.3\nfchop_ff_hot_85c_khz = 106.6\nosc_code_ff_hot = 4\n"
          "nonoverlap_ff_hot_m20c_ns = 104\nnonoverlap_ff_hot_27c_ns = 88.3\nnonoverlap_ff_hot_85c_ns = 75\n")


def post(tmp_path, fig=GOOD, row="85", log=None, run_sp=None, readout_spice=None,
         corner="ff_hot", sizing=SIZING, phases=PHASES, script=POST):
    """runs SCRIPT on a run folder of the log of FIG (or the text LOG; False:
    none), the trim table RUN_SP (False: no run.sp), the chopper drives PHASES
    (False: no phases.txt) and build/sizing.txt SIZING (None: none)"""
    run_dir = tmp_path / "run"
    run_dir.mkdir(exist_ok=True)
    if phases is not False:
        (run_dir / "phases.txt").write_text(phases)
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
    return subprocess.run([sys.executable, str(script)], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=60)


def passes(res):
    return res.returncode == 0 and res.stdout.startswith("search_check = 1\n")


def printed(res):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", res.stdout, re.M)}


def fails(res, tag="clock_post:"):
    return res.returncode != 0 and res.stdout == "" and tag in res.stderr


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


TT = "fchop_tt_27c_khz = 92.5\nosc_code_tt = 4\nnonoverlap_tt_27c_ns = 62.5\n"


def search_for(code, td_ms=0.7e-3):
    """Search frequencies (kHz) at codes 2 and 5 of a clock whose CODE lands
    on the aim: T_half = k R + t_d with T_half(CODE) = 0.5 / 94.1 kHz."""
    k = (0.5 / AIM_KHZ - td_ms) / SEG[code]
    fa, fb = 0.5 / (k * SEG[2] + td_ms), 0.5 / (k * SEG[5] + td_ms)
    return {"fclk_a_khz": round(fa, 4), "fph_a_khz": round(fa, 4),
            "fclk_b_khz": round(fb, 4), "fph_b_khz": round(fb, 4)}
TT_LOG = dict(GOOD, temp_row_c=27, temp_meas_c=27)


@pytest.mark.parametrize("fchop,code,err,step", [
    (92.5 * 1.095, 4, 9.5, 0), (92.5 * 1.105, 4, 10.5, 0),      # just inside and past +10 %
    (92.5 * 0.905, 4, -9.5, 0), (92.5 * 0.895, 4, -10.5, 0),    # and -10 %
    (92.5, 5, 0, 1), (92.5, 3, 0, -1), (92.5, 6, 0, 2), (92.5, 2, 0, -2)])   # one code, two
def test_cross_check_at_tt_27c_is_printed_for_its_rows(tmp_path, fchop, code, err, step):
    # the post script prints the figures; the own rows chop_frequency_vs_sizing
    # and chop_frequency_code judge them (test_cross_check_rows_bind_at_tt_27c)
    log = dict(TT_LOG, fchop_khz=fchop, code_chosen=code, **search_for(code))
    fig = printed(post(tmp_path, fig=log, row="27", corner="tt", sizing=TT))
    assert abs(fig["fpred_err_pct"] - err) < 1e-3 and fig["code_step"] == step


def signoff_rows():
    import tomllib
    with open(ROOT / "signoff/readout.toml", "rb") as fh:
        return {r["name"]: r for r in tomllib.load(fh)["spec"]}


@pytest.mark.parametrize("name,figure,bound", [
    ("chop_frequency_vs_sizing", "clock.fpred_err_pct", 10),
    ("chop_frequency_code", "clock.code_step", 1),
    ("nonoverlap_vs_sizing", "clock.nonoverlap_err_pct", 30)])
def test_cross_check_rows_bind_at_tt_27c(name, figure, bound):
    row = signoff_rows()[name]
    assert row["figure"] == figure and not row.get("stretch", False)
    assert (row["min"], row["max"]) == (-bound, bound)
    assert row["corners"] == ["tt"] and row["at"] == {"temp": [27]} and row["cell"] == "readout"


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
    res = post(tmp_path, dict(GOOD, temp_search_c=85))
    assert fails(res) and "temp_search_c" in res.stderr


def test_measurement_at_27_on_an_85_row_fails(tmp_path):
    res = post(tmp_path, dict(GOOD, temp_meas_c=27))
    assert fails(res) and "temp_meas_c" in res.stderr


def test_row_temperature_misread_fails(tmp_path):
    assert fails(post(tmp_path, dict(GOOD, temp_row_c=27)))


@pytest.mark.parametrize("name,base", [("temp_search_c", 27), ("temp_meas_c", 85), ("temp_row_c", 85)])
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
    assert passes(post(tmp_path, dict(GOOD, fchop_khz=f_khz)))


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


# ---- the post script's non-overlap, from phases.txt

def test_phase_figures_by_hand(tmp_path):
    # PHASES: gap 12 of 60 ns, gap 21 of 80 ns; each 200 ns ramp passes VDD / 2
    # 80 ns from its 10 % point, so P1 is above VDD / 2 for 5000 - 80 - 160 ns
    # of each 10 us cycle (47.6 %), P2 for 5000 - 60 - 160 ns (47.8 %); 12
    # rises of P1 after 3 us, 11 whole cycles; 60 ns against ff_hot's 75 ns at
    # 85 C is -20 %
    fig = printed(post(tmp_path))
    assert fig["nonoverlap_ns"] == 60 and fig["gap12_ns"] == 60 and fig["gap21_ns"] == 80
    assert fig["gapdiff_ns"] == -20 and fig["cycles_n"] == 11
    assert fig["duty1_pct"] == 47.6 and fig["duty2_pct"] == 47.8
    assert fig["nonoverlap_pred_ns"] == 75 and fig["nonoverlap_err_pct"] == -20


def test_gaps_in_both_orders(tmp_path):
    fig = printed(post(tmp_path, phases=wrdata_text(*waves(80, 60, t0=4e-6))))
    assert fig["nonoverlap_ns"] == 60 and fig["gap12_ns"] == 80 and fig["gap21_ns"] == 60
    assert fig["gapdiff_ns"] == 20


TT_GAP = "fchop_tt_27c_khz = 92.5\nosc_code_tt = 4\nnonoverlap_tt_27c_ns = 100\n"
# a tt, 27 C run on the sizing's frequency, so that only the non-overlap is judged
TT_OK = dict(TT_LOG, fchop_khz=92.5)


@pytest.mark.parametrize("least,ok", [(129.5, True), (130.5, False),    # just inside and past +30 %
                                      (70.5, True), (69.5, False)])     # and -30 %
@pytest.mark.parametrize("kind", ["12", "21"])
def test_nonoverlap_cross_check_at_tt_27c(tmp_path, least, ok, kind):
    # the least gap against the sizing's 100 ns, the other gap 20 ns longer
    gaps = (least, least + 20) if kind == "12" else (least + 20, least)
    res = post(tmp_path, fig=TT_OK, row="27", corner="tt", sizing=TT_GAP,
               phases=wrdata_text(*waves(*gaps, t0=4e-6)))
    # printed either way; the own row nonoverlap_vs_sizing judges it
    assert passes(res)
    assert abs(printed(res)["nonoverlap_err_pct"] - (least - 100)) < 1e-3
    assert (abs(least - 100) <= 30) == ok


ALL_PRED = "".join(f"fchop_{c}_{t}c_khz = {f}\nnonoverlap_{c}_{t}c_ns = 100\n"
                   for c in ("tt", "ff_hot") for t, f in (("m20", 83.7), ("27", 92.5), ("85", 106.6))) \
    + "osc_code_tt = 4\nosc_code_ff_hot = 4\n"


@pytest.mark.parametrize("corner,row,fchop", [("tt", "85", 106.6), ("tt", "-20", 83.7),
                                              ("ff_hot", "27", 92.5), ("ff_hot", "85", 106.6)])
def test_nonoverlap_cross_check_binds_only_at_tt_27c(tmp_path, corner, row, fchop):
    # 69.5 ns, 30.5 % under the prediction: printed, not failed, off tt 27 C
    log = dict(GOOD, temp_row_c=float(row), temp_meas_c=float(row), fchop_khz=fchop)
    res = post(tmp_path, fig=log, row=row, corner=corner, sizing=ALL_PRED,
               phases=wrdata_text(*waves(69.5, 89.5, t0=4e-6)))
    assert passes(res) and abs(printed(res)["nonoverlap_err_pct"] + 30.5) < 1e-3


@pytest.mark.parametrize("g12", [-30, 60])
def test_overlap_or_dead_clock_reads_zero_at_every_corner(tmp_path, g12):
    # an overlap (gap 12 of -30 ns) or 9 whole cycles: nonoverlap_ns = 0,
    # -100 %, printed (not a failed run) at tt 27 C too, so that the rows
    # nonoverlap and nonoverlap_vs_sizing fail and a fault is caught
    phases = wrdata_text(*waves(g12, 80, t0=4e-6, n=12 if g12 < 0 else 10))
    fig = printed(post(tmp_path, phases=phases))
    assert fig["nonoverlap_ns"] == 0 and fig["nonoverlap_err_pct"] == -100
    fig = printed(post(tmp_path, fig=TT_OK, row="27", corner="tt", sizing=TT_GAP, phases=phases))
    assert fig["nonoverlap_ns"] == 0 and fig["nonoverlap_err_pct"] == -100


def test_log_supply_and_start_reach_the_measurement(tmp_path):
    # drives of 1.0 V read with vdd_v = 1.0: 60 ns; with 1.2 V no PMOS drive
    # passes 90 %, so the phases never turn off: overlap, 0
    phases = wrdata_text(*waves(60, 80, t0=4e-6, vdd=1.0))
    assert printed(post(tmp_path, fig=dict(GOOD, vdd_v=1.0), phases=phases))["nonoverlap_ns"] == 60
    assert printed(post(tmp_path, fig=dict(GOOD, vdd_v=1.2), phases=phases))["nonoverlap_ns"] == 0
    # the first cycle overlaps: counted from 0 s, not from 13 us
    g12 = np.full(13, 60.0)
    g12[0] = -40
    phases = wrdata_text(*waves(g12, 80, t0=4e-6, n=13))
    assert printed(post(tmp_path, fig=dict(GOOD, phases_t_start_s=13e-6), phases=phases))["nonoverlap_ns"] == 60
    assert printed(post(tmp_path, fig=dict(GOOD, phases_t_start_s=0), phases=phases))["nonoverlap_ns"] == 0


def _phase_line(k, new):
    lines = PHASES.splitlines()
    lines[k] = new
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("phases", [
    False,                                                    # no phases.txt
    "",                                                       # empty
    PHASES.replace("v(xdut.p1b)", "v(xdut.p1x)"),              # another header
    PHASES.replace("v(xdut.p1b) v(xdut.p2)", "v(xdut.p2) v(xdut.p1b)"),   # columns swapped
    _phase_line(6, " ".join(PHASES.splitlines()[6].split()[:3]) + " x 0.0"),  # garbled
    _phase_line(6, " ".join(PHASES.splitlines()[6].split()[:3]) + " nan 0.0"),  # NaN
    _phase_line(6, PHASES.splitlines()[5]),                   # time repeated
    PHASES + "Error: wrdata stopped\n",                       # a message after the data
])
def test_missing_or_garbled_phases_fail(tmp_path, phases):
    assert fails(post(tmp_path, phases=phases))


@pytest.mark.parametrize("name", ["phases_t_start_s", "vdd_v"])
@pytest.mark.parametrize("value", ["3e-6s", "nan", ""])
def test_garbled_phase_figure_fails(tmp_path, name, value):
    log = log_text(GOOD).replace(f"{name} = {GOOD[name]}", f"{name} = {value}")
    assert log != log_text(GOOD)
    res = post(tmp_path, log=log)
    assert fails(res) and name in res.stderr


@pytest.mark.parametrize("sizing,corner,row", [
    (SIZING.replace("nonoverlap_ff_hot_85c_ns = 75\n", ""), "ff_hot", "85"),   # missing off tt 27 C
    (TT_GAP.replace("nonoverlap_tt_27c_ns = 100\n", ""), "tt", "27"),          # missing at tt 27 C
    (SIZING.replace("nonoverlap_ff_hot_85c_ns = 75", "nonoverlap_ff_hot_85c_ns = 7S"), "ff_hot", "85"),
    (SIZING.replace("nonoverlap_ff_hot_85c_ns = 75", "nonoverlap_ff_hot_85c_ns = 0"), "ff_hot", "85"),
    (SIZING.replace("nonoverlap_ff_hot_85c_ns = 75", "nonoverlap_ff_hot_85c_ns = -75"), "ff_hot", "85"),
    (SIZING + "nonoverlap_ff_hot_85c_ns = 75\n", "ff_hot", "85"),                # given twice
])
def test_missing_or_garbled_nonoverlap_prediction_fails(tmp_path, sizing, corner, row):
    log = GOOD if corner == "ff_hot" else TT_OK
    res = post(tmp_path, fig=log, row=row, corner=corner, sizing=sizing)
    assert fails(res) and "nonoverlap" in res.stderr


# ---- the deck's search, against the stand-in

STANDIN = (CASES / "clock_standin.spice").read_text()


def standin_param(name):
    return float(re.search(rf"^\.param {name} = (\S+)$", STANDIN, re.M).group(1))


def f_standin_khz(code, temp_c, k, td, tc):
    return 0.5e-3 / (k * SEG[code] * (1 + tc * (temp_c - 27)) + td)


def expected_code(k, td):
    err = [abs(math.log(f_standin_khz(c, 27, k, td, 0) / AIM_KHZ)) for c in range(8)]
    return int(np.argmin(err))


MAY_FAIL = bench_may_fail("clock")


def run_deck(tmp_path, temp_c, params=(), search=None, deck_file=DECK, timeout=120, base=None):
    """the figures of DECK_FILE run at TEMP_C on the stand-in (or BASE, a
    changed copy of its text) with PARAMS (and search codes SEARCH); the
    run's folder is tmp_path / "deck", with its standard output in run.log"""
    standin = STANDIN if base is None else base
    for name, value in params:
        standin, n = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", standin, flags=re.M)
        assert n == 1, name
    if search is not None:
        standin = re.sub(r"^\.csparam osc_search_a = \d$", f".csparam osc_search_a = {search[0]}", standin, flags=re.M)
        standin = re.sub(r"^\.csparam osc_search_b = \d$", f".csparam osc_search_b = {search[1]}", standin, flags=re.M)
    deck = deck_file.read_text()
    assert deck.count(INCLUDE) == 1
    title, body = deck.replace(INCLUDE, ".include clock_standin.spice").split("\n", 1)
    run_dir = tmp_path / "deck"
    run_dir.mkdir()
    (run_dir / "clock_standin.spice").write_text(standin)
    # as signoff does: the row's temperature as the deck's own
    (run_dir / "clock.sp").write_text(f"{title}\n.temp {temp_c}\n{body}")
    out, fig = run_bench_deck(run_dir, "clock.sp", MAY_FAIL, timeout)
    # the post script reads the standard output alone, as signoff's log
    (run_dir / "run.log").write_text(out)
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
    assert abs(fig["temp_search_c"] - 27) < 0.01
    assert abs(fig["temp_meas_c"] - temp_c) < 0.01 and abs(fig["temp_row_c"] - temp_c) < 0.01
    # both codes from one run: a before the step, b after it
    assert close(fig["fclk_a_khz"], f_standin_khz(2, 27, k, td, tc), 0.01)
    assert close(fig["fph_b_khz"], f_standin_khz(5, 27, k, td, tc), 0.01)
    assert fig["tn_ph1_a_s"] < 60e-6 < 61e-6 < fig["t1_ph1_b_s"]
    assert close(fig["fchop_khz"], f_standin_khz(code, temp_c, k, td, tc), 0.01)
    # the frequency moved with the temperature, so the measurement did not run at 27 C
    assert not close(fig["fchop_khz"], f_standin_khz(code, 27, k, td, tc), 0.05)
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


@pytest.mark.parametrize("f_khz,edges", [(63.6, 11), (63.1, 10)])
def test_ten_periods_just_inside_and_past_the_measurement_run(tmp_path, f_khz, edges):
    # the stand-in's rising edges fall at 0.5 us + (0.75 + n) / f: the 11th
    # is at 169.5 us at 63.6 kHz and at 170.9 us, past the run's 170, at 63.1
    k, td = standin_param("sa_k"), standin_param("sa_td")
    tc = ((0.5e-3 / f_khz - td) / (k * SEG[4]) - 1) / (-20 - 27)
    fig = run_deck(tmp_path, -20, [("sa_tc", f"{tc:.6e}")])
    assert fig["edges_meas_n"] == edges
    assert close(fig["fchop_khz"], f_khz, 0.005) if edges == 11 else fig["fchop_khz"] == 0
    # the first edge is printed either way: 0.5 us + 0.75 / f
    assert close(fig["t1_ph1_meas_s"], 0.5e-6 + 0.75e-3 / f_khz, 0.01)


def autostop_note(run_dir):
    """the times of ngspice's autostop notes in RUN_DIR's run.log"""
    text = (run_dir / "run.log").read_text()
    return [float(t) for t in re.findall(r"Note: Autostop after (\S+) s", text)]


@pytest.mark.parametrize("k,td", [(50e-9, 0.8e-6), (25e-9, 0.4e-6)])
def test_autostop_ends_the_runs_early_and_keeps_every_figure(tmp_path, k, td):
    # the same deck without 'set autostop' runs both transients to their
    # ends (115 and 170 us) and must print the same figures
    for sub in ("stop", "full"):
        (tmp_path / sub).mkdir()
    fig = run_deck(tmp_path / "stop", 27, [("sa_k", k), ("sa_td", td)])
    stops = autostop_note(tmp_path / "stop" / "deck")
    deck = DECK.read_text()
    assert deck.count("\nset autostop\n") == 1
    full = tmp_path / "clock_full.sp"
    full.write_text(deck.replace("\nset autostop\n", "\n", 1))
    ref = run_deck(tmp_path / "full", 27, [("sa_k", k), ("sa_td", td)], deck_file=full)
    assert autostop_note(tmp_path / "full" / "deck") == []
    # the measurement run stops at P1's 12th rise after 3 us, a period after
    # phase 1's 11th, where the stand-in's P1 passes half the supply its gap
    # 21 and 0.4 of its ramp later, within one 50 ns step; the search run
    # where phase 1 has also risen 4 times after 61 us, or at its end
    t12 = (ref["tn_ph1_meas_s"] + 1e-3 / ref["fchop_khz"] + standin_param("sa_gap21")
           + 0.4 * standin_param("sa_ramp"))
    assert len(stops) >= 1 and 0 <= stops[-1] - t12 < 0.1e-6 and stops[-1] < 170e-6
    for name in ("code_chosen", "fchop_khz", "fclk_a_khz", "fclk_b_khz",
                 "tn_ph1_meas_s", "idd_ua", "vce_max_v", "search_ok"):
        assert fig[name] == ref[name], name
    # phase 1 rises 12 times by then, and more in the whole run
    assert fig["edges_meas_n"] == 12 < ref["edges_meas_n"]


def test_dead_clock_prints_zero_without_error(tmp_path):
    fig = run_deck(tmp_path, 27, [("sa_run", 0)])
    assert fig["fchop_khz"] == 0 and fig["search_ok"] == 0 and fig["code_chosen"] == 2
    assert fig["edges_meas_n"] == 0
    assert fig["fclk_a_khz"] == 0 and fig["fclk_b_khz"] == 0 and fig["idd_ua"] == 0


def test_clkout_that_does_not_follow_phase_1_fails_the_search(tmp_path):
    fig = run_deck(tmp_path, 27, [("sa_clk", 0)])
    assert fig["fclk_a_khz"] == 0 and fig["fph_a_khz"] > 50
    assert fig["search_ok"] == 0 and fig["code_chosen"] == 2


def test_frequency_rising_with_r_fails_the_search(tmp_path):
    fig = run_deck(tmp_path, 27, [("sa_k", -20e-9), ("sa_td", 8e-6)])
    assert fig["fclk_a_khz"] > fig["fclk_b_khz"] > 0
    assert fig["search_ok"] == 0 and fig["code_chosen"] == 2


@pytest.mark.parametrize("a,gp,e2,en1,vce", [(0.6, 1.0, 0.1, 0.02, 0.9), (0.95, 1.0, 0.1, 0.02, 0.95),
                                             (0.6, 1.0, 0.1, 1.1, 1.1)])
def test_vce_is_the_greatest_of_the_transistors(tmp_path, a, gp, e2, en1, vce):
    # Q1 (A), Q2 (GP - E2) and the start-up's sense QS (EN1), each the
    # greatest in one case
    fig = run_deck(tmp_path, 27, [("sa_a", a), ("sa_gp", gp), ("sa_e2", e2), ("sa_en1", en1)])
    assert abs(fig["vce_max_v"] - vce) < 1e-3


@pytest.mark.parametrize("lo,hi,e_lo", [(-0.3, 0, 0), (0, 0.2, 0), (0, 0, -0.8), (-0.1, 0.05, -0.25)])
def test_rail_excursions_after_the_ramp(tmp_path, lo, hi, e_lo):
    # a stack's middle net below VSS or over the supply, a long inverter's
    # output below VSS; the ramp's first microsecond is not counted
    fig = run_deck(tmp_path, 27, [("sa_stack_lo", lo), ("sa_stack_hi", hi), ("sa_e_lo", e_lo)])
    assert abs(fig["stack_below_vss_v"] - lo) < 1e-6
    assert abs(fig["stack_above_vdd_v"] - hi) < 1e-6
    assert abs(fig["e_below_vss_v"] - e_lo) < 1e-6


@pytest.mark.parametrize("deck_file", [DECK, SLOW_DECK])
def test_vce_without_the_sense_npn_reads_q1_and_q2_only(tmp_path, deck_file):
    # the fault startup_removed's netlist: no QS, so no EN1, and bias_qs_n = 0;
    # the deck must not read EN1 (an error voids the run) and still finds Q1's
    # 0.95 V over Q2's 0.9 V
    base = STANDIN.replace(".csparam bias_qs_n = 1", ".csparam bias_qs_n = 0")
    base = "\n".join(l for l in base.split("\n") if not l.startswith("BEN1 "))
    assert "bias_qs_n = 0" in base and "EN1" not in base.split(".subckt standin_bias")[1]
    fig = run_deck(tmp_path, 27, [("sa_a", 0.95)], deck_file=deck_file, base=base)
    assert abs(fig["vce_max_v"] - 0.95) < 1e-3


# ---- the non-overlap end to end: the deck on the stand-in, then the post script

STANDIN_F27_KHZ = f_standin_khz(4, 27, 50e-9, 0.8e-6, 0)


def standin_duty_pct(gap_s, f_khz):
    # the stand-in's drive is above VDD / 2 from 0.4 of its rise past its 10 %
    # point to 0.4 of its fall before it: half a cycle less the gap and 0.8 ramps
    return 100 * (0.5 - (gap_s + 0.8 * standin_param("sa_ramp")) * f_khz * 1e3)


def post_on_deck(tmp_path, corner, row, sizing):
    """the clock bench's post script on the run in tmp_path / "deck" (its
    log and phases.txt), with the stand-in's trim table"""
    run_dir = tmp_path / "deck"
    assert (run_dir / "phases.txt").is_file(), "the deck wrote no phases.txt"
    return post(tmp_path, log=(run_dir / "run.log").read_text(), row=row, corner=corner,
                sizing=sizing, phases=(run_dir / "phases.txt").read_text())


@pytest.mark.parametrize("g12,g21", [(80e-9, 110e-9), (110e-9, 80e-9)])
def test_nonoverlap_end_to_end_on_the_standin(tmp_path, g12, g21):
    fig = run_deck(tmp_path, 27, [("sa_gap12", g12), ("sa_gap21", g21)])
    assert fig["code_chosen"] == 4 and close(fig["fchop_khz"], STANDIN_F27_KHZ, 0.001)
    sizing = f"fchop_tt_27c_khz = {STANDIN_F27_KHZ:.6g}\nosc_code_tt = 4\nnonoverlap_tt_27c_ns = 85\n"
    res = post_on_deck(tmp_path, "tt", "27", sizing)
    assert passes(res)
    got = printed(res)
    # wrdata's 9 digits put the points within 1 ps at 160 us
    assert abs(got["nonoverlap_ns"] - 80) < 0.01
    assert abs(got["gap12_ns"] - g12 * 1e9) < 0.01 and abs(got["gap21_ns"] - g21 * 1e9) < 0.01
    assert abs(got["gapdiff_ns"] - (g12 - g21) * 1e9) < 0.01
    assert abs(got["duty1_pct"] - standin_duty_pct(g21, fig["fchop_khz"])) < 0.01
    assert abs(got["duty2_pct"] - standin_duty_pct(g12, fig["fchop_khz"])) < 0.01
    # the run ends at P1's 12th rise after 3 us (autostop): 11 whole cycles
    assert got["cycles_n"] == 11 and abs(got["nonoverlap_err_pct"] - 100 * (80 / 85 - 1)) < 0.02
    # the same run against a prediction of 120 ns: 33 % off, printed for the
    # own row nonoverlap_vs_sizing to judge
    res = post_on_deck(tmp_path, "tt", "27", sizing.replace("= 85", "= 120"))
    assert passes(res) and abs(printed(res)["nonoverlap_err_pct"] - 100 * (80 / 120 - 1)) < 0.02


FF85 = "fchop_ff_hot_85c_khz = 106.6\nosc_code_ff_hot = 4\nnonoverlap_ff_hot_85c_ns = 75\n"


def test_lagging_pmos_drives_set_the_gaps_end_to_end(tmp_path):
    # P1B 30 ns late: phase 1 off 30 ns later, gap 12 80 - 30; P2B 45 ns late:
    # gap 21 110 - 45; at 85 C, where the stand-in runs near 108 kHz
    fig = run_deck(tmp_path, 85, [("sa_lag1b", 30e-9), ("sa_lag2b", 45e-9)])
    assert close(fig["fchop_khz"], f_standin_khz(4, 85, 50e-9, 0.8e-6, standin_param("sa_tc")), 0.01)
    got = printed(post_on_deck(tmp_path, "ff_hot", "85", FF85))
    assert abs(got["gap12_ns"] - 50) < 0.01 and abs(got["gap21_ns"] - 65) < 0.01
    assert abs(got["nonoverlap_ns"] - 50) < 0.01


def test_overlap_end_to_end_reads_zero(tmp_path):
    # P1B 100 ns late against a gap 12 of 80 ns: phase 1 still on 20 ns into phase 2
    run_deck(tmp_path, 85, [("sa_lag1b", 100e-9)])
    res = post_on_deck(tmp_path, "ff_hot", "85", FF85)
    assert passes(res)
    got = printed(res)
    assert got["nonoverlap_ns"] == 0 and got["nonoverlap_err_pct"] == -100 and got["cycles_n"] == 11


def test_dead_clock_end_to_end_reads_zero(tmp_path):
    fig = run_deck(tmp_path, 85, [("sa_run", 0)])
    assert fig["fchop_khz"] == 0
    got = printed(post_on_deck(tmp_path, "ff_hot", "85", FF85))
    assert got["nonoverlap_ns"] == 0 and got["cycles_n"] == 0 and got["fpred_err_pct"] == -100


# ---- the slow-ramp bench's post script

# the figures of the slow bench at ff_hot's row temperature, its search that
# of GOOD (code 4)
SLOW_GOOD = {"temp_row_c": 85, "temp_search_a_c": 27, "temp_search_b_c": 27, "temp_check_c": 27,
             "temp_slow_c": 85, "fclk_a_khz": 72.702, "fph_a_khz": 72.701, "fclk_b_khz": 102.3,
             "fph_b_khz": 102.3, "search_ok": 1, "code_chosen": 4, "fclk_check_khz": 92.066,
             "fchop_slow_khz": 104.1, "edges_slow_n": 21, "vce_max_v": 1.0215}


def slow_post(tmp_path, fig=SLOW_GOOD, **kw):
    # the slow bench reads neither a sizing nor phases.txt: none are given
    kw.setdefault("sizing", None)
    kw.setdefault("phases", False)
    return post(tmp_path, fig=fig, script=SLOW_POST, **kw)


def slow_passes(res):
    return res.returncode == 0 and res.stdout == "slow_check = 1\n"


def slow_fails(res):
    return fails(res, "clock_slow_post:")


def test_slow_good_log_passes(tmp_path):
    assert slow_passes(slow_post(tmp_path))


def test_slow_search_off_27c_fails(tmp_path):
    for name in ("temp_search_a_c", "temp_search_b_c", "temp_check_c"):
        res = slow_post(tmp_path, dict(SLOW_GOOD, **{name: 85}))
        assert slow_fails(res) and name in res.stderr


def test_slow_ramp_run_off_the_row_temperature_fails(tmp_path):
    res = slow_post(tmp_path, dict(SLOW_GOOD, temp_slow_c=27))
    assert slow_fails(res) and "temp_slow_c" in res.stderr
    assert slow_fails(slow_post(tmp_path, dict(SLOW_GOOD, temp_row_c=27)))


@pytest.mark.parametrize("name,base", [("temp_search_b_c", 27), ("temp_slow_c", 85), ("temp_row_c", 85)])
def test_slow_temperature_just_inside_and_past_half_a_degree(tmp_path, name, base):
    for sign in (1, -1):
        assert slow_passes(slow_post(tmp_path, dict(SLOW_GOOD, **{name: base + sign * 0.45})))
        assert slow_fails(slow_post(tmp_path, dict(SLOW_GOOD, **{name: base + sign * 0.55})))


@pytest.mark.parametrize("name", sorted(SLOW_GOOD))
def test_slow_missing_figure_fails(tmp_path, name):
    fig = dict(SLOW_GOOD)
    del fig[name]
    res = slow_post(tmp_path, fig)
    assert slow_fails(res) and name in res.stderr


@pytest.mark.parametrize("name", ["fchop_slow_khz", "temp_slow_c", "code_chosen"])
@pytest.mark.parametrize("value", ["9x2.1", "nan", "", "1.2.3"])
def test_slow_garbled_figure_fails(tmp_path, name, value):
    log = log_text(SLOW_GOOD).replace(f"{name} = {SLOW_GOOD[name]}\n", f"{name} = {value}\n")
    assert log != log_text(SLOW_GOOD)
    assert slow_fails(slow_post(tmp_path, log=log))


@pytest.mark.parametrize("extra", ["code_chosen = 4\n", "fchop_slow_khz = 104.1\n", "temp_slow_c = 85\n"])
def test_slow_twice_printed_figure_fails(tmp_path, extra):
    assert slow_fails(slow_post(tmp_path, log=log_text(SLOW_GOOD, extra=extra)))


def test_slow_wrong_code_fails(tmp_path):
    for code in (3, 5):
        res = slow_post(tmp_path, dict(SLOW_GOOD, code_chosen=code))
        assert slow_fails(res) and "code 4" in res.stderr
    assert slow_fails(slow_post(tmp_path, dict(SLOW_GOOD, search_ok=0)))


@pytest.mark.parametrize("case", [dict(log=False), dict(run_sp=False), dict(row=None), dict(row="hot"),
                                  dict(run_sp=table().replace("osc_seg_c4 = 88", "osc_seg_c4 = 8x8"))])
def test_slow_missing_log_table_or_row_fails(tmp_path, case):
    assert slow_fails(slow_post(tmp_path, **case))


def test_slow_deck_end_to_end_on_the_standin(tmp_path):
    # the deck as it is (10 ms ramp, about 15 s of CPU): the search's code 4
    # at 27 C, the ramp run at 85 C measuring the stand-in's 85 C frequency;
    # its post script passes on its log
    fig = run_deck(tmp_path, 85, deck_file=SLOW_DECK, timeout=300)
    assert fig["code_chosen"] == 4 and fig["search_ok"] == 1
    assert abs(fig["temp_slow_c"] - 85) < 0.01 and abs(fig["temp_check_c"] - 27) < 0.01
    assert close(fig["fchop_slow_khz"], f_standin_khz(4, 85, 50e-9, 0.8e-6, standin_param("sa_tc")), 0.01)
    assert fig["edges_slow_n"] >= 11 and fig["t1_ph1_slow_s"] > 10e-3
    res = slow_post(tmp_path, log=(tmp_path / "deck" / "run.log").read_text())
    assert slow_passes(res), res.stderr
