"""study/bias_attempts.py: its arithmetic against a hand figure, its decks
carrying each attempt's circuit, and a missing figure, an unknown attempt
or a cell that never started failing rather than printing a table."""
import importlib.util
import subprocess

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("bias_attempts", ROOT / "study/bias_attempts.py")
ba = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ba)


def test_formula_error_by_hand():
    # 27 C: UT ln 8 = 53.78 mV; over 537.8 kohm that is 100.0 nA
    ideal, err = ba.formula_error(110.0, 537.8, 27)
    assert ideal == pytest.approx(100.0, rel=1e-3)
    assert err == pytest.approx(10.0, abs=0.02)
    # the same current read at -20 C: UT smaller, the formula lower
    ideal_cold, _ = ba.formula_error(110.0, 537.8, -20)
    assert ideal_cold == pytest.approx(100.0 * 253.15 / 300.15, rel=1e-3)


def test_spread_is_hot_over_cold_in_both_orders():
    a = {("x", "ss_cold"): {"iout_na": 80.0}, ("x", "ff_hot"): {"iout_na": 160.0}}
    b = {("x", "ss_cold"): {"iout_na": 160.0}, ("x", "ff_hot"): {"iout_na": 80.0}}
    assert ba.spread(a, "x") == pytest.approx(2.0)
    assert ba.spread(b, "x") == pytest.approx(0.5)


def test_a_cell_that_never_started_fails():
    dead = {("x", "ss_cold"): {"iout_na": 0.0}, ("x", "ff_hot"): {"iout_na": 150.0}}
    with pytest.raises(RuntimeError, match="did not start"):
        ba.spread(dead, "x")
    with pytest.raises(RuntimeError):
        ba.formula_error(100.0, 0.0, 27)


def test_decks_carry_each_attempts_circuit():
    old = ba.deck("rhigh", "tt")
    assert "XM2 GP X RT 0" in old and " rhigh w=0.5u l=10u" in old
    new = ba.deck("bipolar2", "ff_hot")
    assert "XQ2 GP A RT 0" in new and " rppd w=0.5u l=20u" in new
    assert "XMIPS2 EN1 X m1" in new and ".temp 85" in new and "mos_ff" in new
    assert "XM1C X X Y1 0" in ba.deck("cascode", "ss_cold")


def test_unknown_attempt_fails():
    with pytest.raises(RuntimeError, match="unknown attempt"):
        ba.main(["nokit"])


@pytest.mark.parametrize("stdout,says", [
    ("iout_na = 100\n", "rp_kohm"),                      # a figure missing
    ("iout_na = 1x0\nrp_kohm = 500\n", "not a number")])  # a figure garbled
def test_missing_or_garbled_figure_fails(tmp_path, monkeypatch, stdout, says):
    def fake_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout=stdout, stderr="")
    monkeypatch.setattr(ba.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError, match=says):
        ba.run("bipolar2", "tt", tmp_path)
