"""Tests of bench clock_supply (benches/clock_supply.sp), run in ngspice
against a behavioural stand-in for the bias cell, the oscillator and the
clock generator (tests/cases/clock_supply_standin.spice), whose currents,
frequency at every code and npn nodes are set here."""
import re

import pytest

from conftest import ROOT, bench_may_fail, run_standin_deck

DECK = ROOT / "benches" / "clock_supply.sp"
STANDIN = (ROOT / "tests" / "cases" / "clock_supply_standin.spice").read_text()
INCLUDE = ".include $ROOT/build/spice/readout.spice"
MAY_FAIL = bench_may_fail("clock_supply")


def run(tmp_path, params=(), res="typ", cap="typ", temp_c=27, deck_text=None, base=None, timeout=120):
    """the bench's figures at the kit's tt MOS models and the RES and CAP
    corners, on the stand-in (or BASE) with PARAMS; its log in tmp_path/run.log.
    An ngspice error, or a failed measure the bench does not list, fails."""
    deck = DECK.read_text() if deck_text is None else deck_text
    return run_standin_deck(tmp_path, deck, ((INCLUDE, ".include standin.spice"),),
                            STANDIN if base is None else base, params, MAY_FAIL, res, cap, temp_c, timeout)


def param(name):
    return float(re.search(rf"^\.param {name} = (\S+)$", STANDIN, re.M).group(1))


def f_khz(code, f4=None):
    return (param("ss_f4") if f4 is None else f4) * (1 + param("ss_step") * (code - 4))


def close(a, b, rel):
    return abs(a - b) <= rel * abs(b)


@pytest.mark.parametrize("ib,io,ic", [(0.21e-6, 0.83e-6, 0.37e-6), (0.37e-6, 0.83e-6, 0.21e-6)])
def test_each_block_reads_its_own_source(tmp_path, ib, io, ic):
    # unequal currents, the bias cell's and the clock generator's swapped in
    # the second case; the mean is over whole periods of phase 1
    fig = run(tmp_path, [("ss_ib", ib), ("ss_io", io), ("ss_ic", ic)])
    assert close(fig["idd_bias_ua"], ib * 1e6, 0.005)
    assert close(fig["idd_osc_ua"], io * 1e6, 0.005)
    assert close(fig["idd_clk_ua"], ic * 1e6, 0.005)
    assert close(fig["idd_sum_ua"], (ib + io + ic) * 1e6, 0.005)
    assert fig["code"] == 4 and close(fig["fchop_khz"], f_khz(4), 0.002)
    assert abs(fig["temp_c"] - 27) < 0.01


def test_a_current_while_phase_1_is_high_counts_by_its_duty(tmp_path):
    # phase 1 is high half of each period: 0.4 uA then adds 0.2 uA to the mean
    fig = run(tmp_path, [("ss_ic_hi", 0.4e-6)])
    assert close(fig["idd_clk_ua"], param("ss_ic") * 1e6 + 0.2, 0.01)


@pytest.mark.parametrize("res,cap,code", [("bcs", "wcs", 3), ("wcs", "bcs", 5), ("bcs", "bcs", 1),
                                          ("wcs", "wcs", 6)])
def test_the_code_follows_the_kit_corner(tmp_path, res, cap, code):
    fig = run(tmp_path, res=res, cap=cap)
    assert fig["code"] == code and close(fig["fchop_khz"], f_khz(code), 0.002)


@pytest.mark.parametrize("f4,real", [(69.5, False), (70.5, True), (129.5, True), (130.5, False)])
def test_a_clock_outside_70_to_130_khz_reads_1000_ua_a_block(tmp_path, f4, real):
    fig = run(tmp_path, [("ss_f4", f4)])
    assert close(fig["fchop_khz"], f4, 0.002)
    if real:
        assert close(fig["idd_osc_ua"], param("ss_io") * 1e6, 0.005)
    else:
        assert fig["idd_bias_ua"] == fig["idd_osc_ua"] == fig["idd_clk_ua"] == 1000
        assert fig["idd_sum_ua"] == 3000


def test_dead_clock_reads_zero_and_1000_ua_without_error(tmp_path):
    fig = run(tmp_path, [("ss_run", 0)])
    assert fig["fchop_khz"] == 0 and fig["idd_sum_ua"] == 3000


@pytest.mark.parametrize("a,gp,e2,en1,vce", [(0.7, 0.9, 0.1, 0.01, 0.8), (0.85, 0.9, 0.1, 0.01, 0.85),
                                             (0.6, 0.9, 0.1, 1.0, 1.0)])
def test_vce_is_the_greatest_of_the_three_npns(tmp_path, a, gp, e2, en1, vce):
    # Q1 (A), Q2 (GP - E2) and the sense QS (EN1), each the greatest once
    fig = run(tmp_path, [("ss_a", a), ("ss_gp", gp), ("ss_e2", e2), ("ss_en1", en1)])
    assert abs(fig["vce_max_v"] - vce) < 1e-3


def test_autostop_ends_the_run_at_the_11th_rise_and_keeps_every_figure(tmp_path):
    (tmp_path / "stop").mkdir()
    (tmp_path / "full").mkdir()
    fig = run(tmp_path / "stop")
    stops = re.findall(r"Note: Autostop after (\S+) s", (tmp_path / "stop" / "run.log").read_text())
    deck = DECK.read_text()
    assert deck.count("\nset autostop\n") == 1
    ref = run(tmp_path / "full", deck_text=deck.replace("\nset autostop\n", "\n", 1))
    assert "Autostop" not in (tmp_path / "full" / "run.log").read_text()
    # the run ends at phase 1's 11th rise after 3 us, within one 50 ns step
    assert len(stops) == 1 and 0 <= float(stops[0]) - ref["t11_s"] < 0.05e-6
    for name in ("fchop_khz", "idd_bias_ua", "idd_osc_ua", "idd_clk_ua", "idd_sum_ua", "vce_max_v", "code"):
        assert fig[name] == ref[name], name


def test_a_missing_code_for_the_corner_fails(tmp_path):
    base = STANDIN.replace(".csparam osc_code_typ_typ = 4\n", "")
    assert base != STANDIN
    with pytest.raises(AssertionError, match="osc_code_typ_typ"):
        run(tmp_path, base=base)
