"""The oscillator's sizing (sizing/oscillator.tcl): the trim ladder meets the
plan's bounds (adjacent codes at most 1.2 apart, 0.6 to 1.5 of the nominal
R_TH, R falling as the code rises), the dead time and the predicted
frequency agree with hand arithmetic from the printed inputs, and a ladder
that cannot meet a bound stops the sizing. A factor of 2 in C or R, a
swapped code order or a dead time of the wrong sense fails."""
import math
import re
import subprocess

import pytest

from conftest import ROOT, sized_netlists

K_B, Q_E = 1.380649e-23, 1.602176634e-19


def table(text, form):
    return {m.group(1): float(m.group(2)) for m in re.finditer(form, text, re.M)}


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    sized_netlists(build, "readout")
    params = table((build / "params.tcl").read_text(), r"^set (\w+) (\S+)$")
    figs = table((build / "sizing.txt").read_text(), r"^(\w+) = (\S+)$")
    return params, figs


def segs(params):
    return [params[f"osc_seg_c{c}"] for c in range(8)]


def test_ladder_meets_the_plan(sized):
    params, figs = sized
    s = segs(params)
    nominal = figs["osc_rth_nominal_seg"]
    assert all(a > b for a, b in zip(s, s[1:])), s          # R falls as the code rises
    assert max(a / b for a, b in zip(s, s[1:])) <= 1.2 + 1e-9
    assert s[7] / nominal <= 0.6 * 1.01 and s[0] / nominal >= 1.5 * 0.99
    r0, w0, w1, w2 = (params[f"osc_rth_{k}"] for k in ("r0", "w0", "w1", "w2"))
    assert s[0] == r0 + w0 + w1 + w2 and s[7] == r0 and s[6] == r0 + w0   # a bit at 1 bypasses its section


def test_dead_time_by_hand(sized):
    params, figs = sized
    # tt, 27 C: the bias current, the pair's tail (2 of the bias cell's 2
    # fingers) and the ramp's slope into C; n 1.3; Cox 15.4 fF/um2
    i = figs["ipred_tt_na"] * 1e-9
    c_eff = figs["ctime_pf"] * 1e-12 + figs["osc_cpar_ff"] * 1e-15
    ut = K_B * 300.15 / Q_E
    gm = i / 2 / (1.3 * ut)
    # the C of the iteration is the ideal one; the drawn C differs by the
    # rounding to whole rows, so allow 3 %
    t1 = math.sqrt(2 * (15.4e-15 * 1.0 + 10e-15) * 0.3 / (gm * i / c_eff))
    t2 = 0.4 * 15.4e-15 * (5 + 5) * 0.6 / i
    assert figs["osc_dead_tt_us"] == pytest.approx((t1 + t2) * 1e6, rel=0.03)


def test_predicted_frequency_by_hand(sized):
    params, figs = sized
    code = int(figs["osc_code_tt"])
    r = segs(params)[code] * figs["rhigh_long_kohm"] * 1e3
    c = figs["ctime_pf"] * 1e-12 + figs["osc_cpar_ff"] * 1e-15
    # the dead time at the drawn C differs from the iteration's a little
    f = 1 / (2 * (r * c + figs["osc_dead_tt_us"] * 1e-6))
    assert figs["fchop_tt_27c_khz"] == pytest.approx(f * 1e-3, rel=0.01)
    # the code the search picks is the best of all eight at 27 C
    errs = [abs(math.log(1 / (2 * (s * figs["rhigh_long_kohm"] * 1e3 * c + figs["osc_dead_tt_us"] * 1e-6))
                         / 94.1e3)) for s in segs(params)]
    assert code == errs.index(min(errs))


def test_rhigh_falls_with_temperature_so_hot_runs_faster(sized):
    _, figs = sized
    for corner in ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"):
        lo, mid, hi = (figs[f"fchop_{corner}_{t}c_khz"] for t in ("m20", "27", "85"))
        assert lo < mid < hi
        assert 70 < lo and hi < 130


def run_tcl(script):
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)


LOAD = f"""
source {ROOT}/sizing/common.tcl
foreach b {{pair passives bias oscillator}} {{ source {ROOT}/sizing/$b.tcl }}
"""


def test_nominal_is_a_real_number_of_long_segments(sized):
    params, figs = sized
    assert figs["osc_rth_nominal_seg"] == pytest.approx(3000 / figs["rhigh_long_kohm"], rel=1e-5)
    assert figs["osc_rth_nominal_kohm"] == pytest.approx(3000, rel=1e-5)
    assert [params[f"osc_rth_{k}"] for k in ("r0", "w0", "w1", "w2")] == [10, 2, 4, 9]
    assert segs(params) == [25, 23, 21, 19, 16, 14, 12, 10]


@pytest.mark.parametrize("n_nom,ladder", [(16.6635, "10 2 4 9"),
                                          # rounded to 17, the old rule's whole number
                                          (17, "10 2 4 10")])
def test_ladder_of_a_real_nominal(n_nom, ladder):
    res = run_tcl(LOAD + f"puts [size::oscillator::ladder {n_nom}]\n")
    assert res.returncode == 0, res.stderr
    assert res.stdout.split() == ladder.split()


@pytest.mark.parametrize("ladder,worst", [("10 2 4 8", 12 / 10),      # worst at the bottom code
                                          ("10 1 3 20", 30 / 14)])    # worst in the middle
def test_max_step_finds_the_worst_step_wherever_it_sits(ladder, worst):
    res = run_tcl(LOAD + f"puts [size::oscillator::max_step {{{ladder}}}]\n")
    assert res.returncode == 0, res.stderr
    assert float(res.stdout) == pytest.approx(worst, rel=1e-9)


def test_a_ladder_past_the_step_bound_stops_the_sizing(tmp_path):
    # a copy of the sizing with the bound tightened to 1.1: no ladder around
    # 16.7 segments meets it, so the sizing stops and writes nothing
    import shutil
    shutil.copytree(ROOT / "sizing", tmp_path / "sizing")
    src = tmp_path / "sizing/oscillator.tcl"
    text = src.read_text()
    assert "set osc_trim_step_max 1.2\n" in text
    src.write_text(text.replace("set osc_trim_step_max 1.2\n", "set osc_trim_step_max 1.1\n"))
    res = subprocess.run(["tclsh", str(tmp_path / "sizing/sizing.tcl"), str(tmp_path / "out"),
                          "--leaf-dir", str(ROOT / "layout/leaf")], capture_output=True, text=True, timeout=60)
    assert res.returncode == 1 and "more than 1.1" in res.stderr, res.stderr
    assert not (tmp_path / "out" / "params.tcl").exists()
