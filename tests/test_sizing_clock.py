"""The clock generator's sizing (sizing/clock.tcl): the starving fingers
leave the aim (50 ns with the plan's 30 % margin) at the fastest point and
no more fingers would, the predicted gap agrees with hand arithmetic from
the printed inputs, the fastest point is the highest bias current whichever
corner holds it, and a given value past a bound stops the sizing. A factor
of 2 in the current or in C_M, or the slowest corner taken for the fastest,
fails."""
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, sized_netlists

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
TAGS = ("m20", "27", "85")


def table(text, form):
    return {m.group(1): float(m.group(2)) for m in re.finditer(form, text, re.M)}


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    sized_netlists(build, "clkgen", "readout", "chopper")
    params = table((build / "params.tcl").read_text(), r"^set (\w+) (\S+)$")
    figs = table((build / "sizing.txt").read_text(), r"^(\w+) = (\S+)$")
    return params, figs, build


def gaps(figs):
    return {(c, t): figs[f"nonoverlap_{c}_{t}c_ns"] for c in CORNERS for t in TAGS}


def test_gap_at_tt_by_hand(sized):
    params, figs, _ = sized
    # C_M: 0.4 Cox W L of the long inverter's two gates (W 0.5 L 10 um each,
    # Cox 15.4 fF/um2) and 4 fF of drains; I_s: m fingers of the starving
    # leg, two fingers carry the bias current; the threshold VDD / 2
    cm = 0.4 * 15.4e-15 * (0.5 * 10 + 0.5 * 10) + 4e-15
    assert figs["clk_cm_ff"] == pytest.approx(cm * 1e15, rel=1e-6)
    i_s = figs["ipred_tt_na"] * 1e-9 * params["clk_starve_m"] / 2
    assert figs["nonoverlap_tt_27c_ns"] == pytest.approx(cm * 0.6 / i_s * 1e9, rel=1e-4)


def test_fingers_leave_the_aim_and_one_pair_more_would_not(sized):
    params, figs, _ = sized
    m = params["clk_starve_m"]
    low = min(gaps(figs).values())
    assert m % 2 == 0 and m >= 2
    assert figs["clk_aim_ns"] == pytest.approx(65.0)
    assert low >= 65.0 and figs["clk_nonoverlap_pred_min_ns"] == pytest.approx(low, rel=1e-6)
    # two more fingers scale every gap by m / (m + 2): under the aim
    assert low * m / (m + 2) < 65.0


def test_fastest_point_is_the_highest_current(sized):
    params, figs, _ = sized
    g = gaps(figs)
    lo = min(g, key=g.get)
    hi = max(g, key=g.get)
    # hot and low-resistance (bcs) is fastest, cold and high-resistance slowest
    assert lo[1] == "85" and lo[0] in ("ff_hot", "fs_cold")
    assert hi[1] == "m20" and hi[0] in ("ss_cold", "sf_hot")
    assert figs["clk_nonoverlap_pred_max_ns"] == pytest.approx(g[hi], rel=1e-6)
    # the slowest gap leaves each phase most of the shortest half period (130 kHz)
    assert figs["clk_phase_left_min_pct"] == pytest.approx(100 * (1 - g[hi] * 1e-9 * 2 * 130e3), rel=1e-6)


def run_tcl(script):
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)


LOAD = f"""
source {ROOT}/sizing/common.tcl
foreach b {{pair passives bias oscillator clock}} {{ source {ROOT}/sizing/$b.tcl }}
"""


@pytest.mark.parametrize("order", [("typ", "bcs"), ("bcs", "typ")])
def test_highest_current_is_found_in_either_order(order):
    # two corners only, given in both orders: the gap at the fastest must be
    # the one of the low-resistance corner at 85 C
    corners = " ".join(f"c{k} {{{res} {res} 27}}" for k, res in enumerate(order))
    script = LOAD + f"""
set osc_corners {{{corners}}}
set sized [dict create rptat_nseg 10 osc_f_aim_khz 94.1]
lassign [size::clock::size {{}} $sized] p f
set m [dict get $p clk_starve_m]
puts "$m [dict get $f clk_nonoverlap_pred_min_ns] [expr {{[size::clock::gap_s $sized $m bcs 85.0] * 1e9}}]"
"""
    res = run_tcl(script)
    assert res.returncode == 0, res.stderr
    m, low, bcs85 = map(float, res.stdout.split())
    assert low == pytest.approx(bcs85, rel=1e-6)


def sizing_with(tmp_path, old, new):
    shutil.copytree(ROOT / "sizing", tmp_path / "sizing")
    src = tmp_path / "sizing/clock.tcl"
    text = src.read_text()
    assert old in text
    src.write_text(text.replace(old, new))
    return subprocess.run(["tclsh", str(tmp_path / "sizing/sizing.tcl"), str(tmp_path / "out"),
                           "--leaf-dir", str(ROOT / "layout/leaf")], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("old,new,says", [
    ("set clk_margin 1.3\n", "set clk_margin 0.99\n", "margin below 1"),
    ("set clk_load_ff 100.0\n", "set clk_load_ff 0\n", "need a load"),
    # a load whose C V f passes the budget's 0.1 uA: 4 x 170 fF + 2 x 65.6 fF
    # at 1.2 V and 94.1 kHz is 0.0916 uA; 4 x 190 fF gives 0.101 uA
    ("set clk_load_ff 100.0\n", "set clk_load_ff 190.0\n", "over the budget"),
    # a 3000 ns aim cannot be met by two fingers
    ("set clk_nonoverlap_min_ns 50.0\n", "set clk_nonoverlap_min_ns 3000.0\n", "two fingers"),
])
def test_a_given_value_past_its_bound_stops_the_sizing(tmp_path, old, new, says):
    res = sizing_with(tmp_path, old, new)
    assert res.returncode == 1 and says in res.stderr, res.stderr
    assert not (tmp_path / "out" / "params.tcl").exists()


def test_a_load_just_inside_the_budget_passes(tmp_path):
    res = sizing_with(tmp_path, "set clk_load_ff 100.0\n", "set clk_load_ff 170.0\n")
    assert res.returncode == 0, res.stderr
    figs = table((tmp_path / "out/sizing.txt").read_text(), r"^(\w+) = (\S+)$")
    assert figs["clk_idd_ua"] < 0.1


def test_readout_stands_the_load_in_on_each_drive(sized):
    params, _, build = sized
    text = (build / "spice/readout.spice").read_text()
    m = int(params["clk_load_m"])
    sw = int(params["chop_sw_m"])
    # at least the stated load in strong inversion: m Cox W L >= 100 fF
    assert m * 15.4 * 2 * 0.5 >= params["clk_load_ff"] > (m - 1) * 15.4 * 2 * 0.5
    # the NMOS drives carry two of the input chopper's switches each, and
    # stand-ins for the rest (the same unit finger)
    for dev, net, kind, want in (("XLP1", "P1", "nmos", m - 2 * sw), ("XLP2", "P2", "nmos", m - 2 * sw),
                                 ("XLP1B", "P1B", "pmos", m), ("XLP2B", "P2B", "pmos", m)):
        line = next(ln for ln in text.splitlines() if ln.startswith(dev + " "))
        assert f" {net} " in line and f"sg13_lv_{kind}" in line and line.endswith(f"m={want}")
    chop = (build / "spice/chopper.spice").read_text()
    for net in ("P1", "P2"):
        gates = [ln for ln in chop.splitlines() if ln.startswith("XS") and ln.split()[2] == net]
        assert len(gates) == 2 and all(ln.endswith(f"m={sw}") for ln in gates)
