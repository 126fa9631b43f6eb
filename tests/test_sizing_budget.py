"""The sizing's budget (sizing/bias.tcl, step budget) against hand
arithmetic from its own printed inputs: the supply at ff_hot is the
preamplifier's 1.3 uA and the bias and oscillator legs scaled by the bias
current, plus the drivers; the amplifier's noise at ss_cold follows the
weak-inversion pair, T / sqrt(I), from its tt figure. A factor of 2, a
swapped corner or a current scaled the wrong way fails."""
import math
import re

import pytest

from conftest import sized_netlists


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    sized_netlists(build, "bias")
    return figures((build / "sizing.txt").read_text())


def test_supply_at_ff_hot_by_hand(sized):
    f = sized
    ratio = f["ipred_ff_hot_na"] / f["ipred_tt_na"]
    by_hand = (f["budget_pre_tt_ua"] * ratio
               + (f["budget_bias_legs"] + f["budget_osc_legs"]) * f["ipred_ff_hot_na"] * 1e-3
               + f["budget_clk_ua"])
    assert f["budget_i_ff_hot_over_tt"] == pytest.approx(ratio, rel=1e-5)
    assert f["budget_idd_ff_hot_ua"] == pytest.approx(by_hand, rel=1e-4)
    # the plan's section 3 puts it at 3.2 to 3.5 of 4 uA with an rhigh
    # reference; with rppd it must come out lower, and above the tt sum
    assert 1.9 < f["budget_idd_ff_hot_ua"] < 3.2


def test_amplifier_noise_at_ss_cold_by_hand(sized):
    f = sized
    # weak inversion: vn = n UT sqrt(2 q / I) a device, so it scales with
    # T / sqrt(I); the EKV correction moves it by under 2 % here
    i_ratio = f["ipred_ss_cold_na"] / f["ipred_tt_na"]
    by_hand = f["pair_vn_nv"] * (253.15 / 300.15) / math.sqrt(i_ratio)
    assert f["budget_pair_id_ss_cold_ua"] == pytest.approx(f["pair_in_id_ua"] * i_ratio, rel=1e-5)
    assert f["budget_vn_amp_ss_cold_nv"] == pytest.approx(by_hand, rel=0.03)
    det = math.sqrt(4 * 1.380649e-23 * 253.15 * 100e3) * 1e9
    total = f["budget_fold"] * math.sqrt(det ** 2 + f["budget_vn_sw_nv"] ** 2 + f["budget_vn_amp_ss_cold_nv"] ** 2)
    assert f["budget_vn_total_ss_cold_nv"] == pytest.approx(total, rel=1e-4)
