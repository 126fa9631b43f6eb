"""Tests of bench clock_pulses (benches/clock_pulses.sp), run in ngspice
against a behavioural stand-in for readout's blocks
(tests/cases/clock_pulses_standin.spice), whose frequency at every code and
whose bursts of pulses on each drive are set here."""
import re

import pytest

from conftest import ROOT, bench_may_fail, run_standin_deck

DECK = ROOT / "benches" / "clock_pulses.sp"
STANDIN = (ROOT / "tests" / "cases" / "clock_pulses_standin.spice").read_text()
INCLUDES = (".include $ROOT/build/spice/readout.spice", ".include $ROOT/build/spice/readout_blocks.spice")
MAY_FAIL = bench_may_fail("clock_pulses")
DRIVES = ("p1", "p1b", "p2", "p2b")


def run(tmp_path, params=(), res="typ", cap="typ", temp_c=27, deck_text=None, base=None, timeout=120):
    """the bench's figures at the kit's tt MOS models and the RES and CAP
    corners, on the stand-in (or BASE) with PARAMS; its log in tmp_path/run.log.
    An ngspice error, or a failed measure the bench does not list, fails."""
    deck = DECK.read_text() if deck_text is None else deck_text
    swaps = ((INCLUDES[0], ".include standin.spice"), (INCLUDES[1], ""))
    return run_standin_deck(tmp_path, deck, swaps, STANDIN if base is None else base,
                            params, MAY_FAIL, res, cap, temp_c, timeout)


def param(name):
    return float(re.search(rf"^\.param {name} = (\S+)$", STANDIN, re.M).group(1))


def f_khz(code, f4=None):
    return (param("cp_f4") if f4 is None else f4) * (1 + param("cp_step") * (code - 4))


def test_a_clean_clock_rises_once_a_period_on_every_drive(tmp_path):
    fig = run(tmp_path)
    assert all(fig[f"{d}_rises"] == 1 for d in DRIVES)
    assert fig["periods_n"] == 5 and fig["code"] == 4
    assert abs(fig["fchop_khz"] / f_khz(4) - 1) < 0.002
    assert abs(fig["temp_c"] - 27) < 0.01


@pytest.mark.parametrize("b1,b2", [(1, 0), (0, 1), (3, 1), (1, 3)])
def test_a_burst_counts_every_pulse_on_its_own_phase(tmp_path, b1, b2):
    # one extra pulse is just past the limit; unequal bursts in both orders
    fig = run(tmp_path, [("cp_burst1", b1), ("cp_burst2", b2)])
    assert fig["p1_rises"] == fig["p1b_rises"] == 1 + b1
    assert fig["p2_rises"] == fig["p2b_rises"] == 1 + b2


def test_a_burst_in_every_second_period_counts_in_those_periods(tmp_path):
    # 2 or 3 of the 5 periods hold an extra rise
    fig = run(tmp_path, [("cp_burst2", 1), ("cp_every2", 1)])
    assert fig["p2_rises"] in (1.4, 1.6) and fig["p1_rises"] == 1


@pytest.mark.parametrize("res,cap,code", [("bcs", "wcs", 3), ("wcs", "wcs", 6)])
def test_the_code_follows_the_kit_corner(tmp_path, res, cap, code):
    fig = run(tmp_path, res=res, cap=cap)
    assert fig["code"] == code and abs(fig["fchop_khz"] / f_khz(code) - 1) < 0.002


@pytest.mark.parametrize("f4,periods", [(24.0, 4), (23.0, 3)])
def test_a_slow_clock_is_counted_over_the_periods_it_gives(tmp_path, f4, periods):
    # phase 1's rises fall at 0.5 us + (0.75 + n) / f: from the first after
    # 20 us, 4 whole periods end at 198.4 us at 24 kHz, inside the run's
    # 200, and 3 at 23 kHz, where the bench reads 0 rises, a failing value
    fig = run(tmp_path, [("cp_f4", f4)])
    assert fig["periods_n"] == periods
    expect = 1 if periods >= 4 else 0
    assert all(fig[f"{d}_rises"] == expect for d in DRIVES)


def test_dead_clock_reads_zero_rises_without_error(tmp_path):
    fig = run(tmp_path, [("cp_run", 0)])
    assert fig["fchop_khz"] == 0 and all(fig[f"{d}_rises"] == 0 for d in DRIVES)


def test_autostop_ends_the_run_and_keeps_every_figure(tmp_path):
    (tmp_path / "stop").mkdir()
    (tmp_path / "full").mkdir()
    fig = run(tmp_path / "stop", [("cp_burst2", 2)])
    deck = DECK.read_text()
    assert deck.count("\nset autostop\n") == 1
    ref = run(tmp_path / "full", [("cp_burst2", 2)], deck_text=deck.replace("\nset autostop\n", "\n", 1))
    stops = re.findall(r"Note: Autostop after (\S+) s", (tmp_path / "stop" / "run.log").read_text())
    assert "Autostop" not in (tmp_path / "full" / "run.log").read_text()
    # the run ends at phase 1's 6th rise after 20 us, within one 50 ns step
    assert len(stops) == 1 and 0 <= float(stops[0]) - ref["t_last_s"] < 0.05e-6
    for name in ("fchop_khz", "periods_n", "code", *(f"{d}_rises" for d in DRIVES)):
        assert fig[name] == ref[name], name


def test_a_missing_code_for_the_corner_fails(tmp_path):
    base = STANDIN.replace(".csparam osc_code_typ_typ = 4\n", "")
    assert base != STANDIN
    with pytest.raises(AssertionError, match="osc_code_typ_typ"):
        run(tmp_path, base=base)
