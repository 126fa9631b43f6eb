"""Bench chopper_ron (benches/chopper_ron.sp) run in ngspice: against a
stand-in chopper of ideal switches and resistors (tests/cases/
chopper_standin.spice), whose on-resistances are set here, and on the
built chopper schematic at tt, 27 C against the sizing's prediction
(sizing/chopper.tcl). A swapped phase, a lost series switch, a factor of 2
or a noise at the wrong temperature fails."""
import math
import pathlib
import re
import tomllib

import pytest

from conftest import PDK_ROOT, ROOT, run_bench_deck, sized_netlists

DECK = ROOT / "benches" / "chopper_ron.sp"
STANDIN = (ROOT / "tests" / "cases" / "chopper_standin.spice").read_text()
VCM = ROOT / "tests" / "cases" / "chopper_vcm.spice"
INCLUDE = ".include $ROOT/build/spice/readout.spice"
MODELS = pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models"
K_B = 1.380649e-23


def bench_entry():
    with open(ROOT / "signoff/readout.toml", "rb") as fh:
        benches = {b["name"]: b for b in tomllib.load(fh)["bench"]}
    return benches["chopper_ron"]


def run(run_dir, includes, temp_c=27, params=(), deck_text=None):
    """the bench's figures with INCLUDES (paths) in place of the readout
    netlist, at tt and TEMP_C, the stand-in's PARAMS replaced"""
    run_dir.mkdir(parents=True, exist_ok=True)
    standin = STANDIN
    for name, value in params:
        standin, n = re.subn(rf"\b{name} = \S+", f"{name} = {value}", standin, count=1)
        assert n == 1, name
    (run_dir / "standin.spice").write_text(standin)
    deck = DECK.read_text() if deck_text is None else deck_text
    assert deck.count(INCLUDE) == 1
    title, body = deck.replace(INCLUDE, "\n".join(f".include {p}" for p in includes)).split("\n", 1)
    head = f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.temp {temp_c}\n"
    (run_dir / "bench.sp").write_text(f"{title}\n{head}{body}")
    return run_bench_deck(run_dir, "bench.sp", [])[1]


def vn_nv(r_ohm, temp_c):
    return math.sqrt(4 * K_B * (temp_c + 273.15) * r_ohm) * 1e9


def test_the_bench_is_listed_for_the_chopper_with_no_may_fail():
    entry = bench_entry()
    assert entry["deck"] == "benches/chopper_ron.sp" and entry["cell"] == "chopper"
    assert not entry.get("may_fail")


@pytest.mark.parametrize("r1,r2,r3,r4", [(2e3, 5e3, 7e3, 11e3), (7e3, 11e3, 2e3, 5e3)])
def test_phase_1_pair_is_measured(tmp_path, r1, r2, r3, r4):
    # unequal resistors, phase 1's and phase 2's swapped in the second case:
    # INP to G1 plus INN to G2
    fig = run(tmp_path, [VCM, tmp_path / "standin.spice"],
              params=[("r1", r1), ("r2", r2), ("r3", r3), ("r4", r4)])
    assert fig["ron_kohm"] == pytest.approx((r1 + r2) / 1e3, rel=1e-4)
    assert fig["vn_nv"] == pytest.approx(vn_nv(r1 + r2, 27), rel=1e-4)
    assert fig["vcm_v"] == pytest.approx(0.35) and fig["temp_c"] == pytest.approx(27, abs=0.01)


@pytest.mark.parametrize("r_pair", [10.95e3, 11.05e3])
def test_values_either_side_of_the_row_read_as_they_are(tmp_path, r_pair):
    # the bench prints; the row (11 kohm) is judged by signoff
    fig = run(tmp_path, [VCM, tmp_path / "standin.spice"], params=[("r1", r_pair / 2), ("r2", r_pair / 2)])
    assert fig["ron_kohm"] == pytest.approx(r_pair / 1e3, rel=1e-4)


def test_noise_is_taken_at_the_run_temperature(tmp_path):
    fig = run(tmp_path, [VCM, tmp_path / "standin.spice"], temp_c=85)
    assert fig["temp_c"] == pytest.approx(85, abs=0.01)
    # the stand-in's resistors do not move with temperature: 7 kohm at 85 C
    assert fig["vn_nv"] == pytest.approx(vn_nv(7e3, 85), rel=1e-4)
    assert fig["vn_nv"] > vn_nv(7e3, 27) * 1.05


def test_a_missing_v_cm_fails(tmp_path):
    with pytest.raises(AssertionError, match="chop_vcm_v"):
        run(tmp_path, [tmp_path / "standin.spice"])


def test_a_garbled_v_cm_fails(tmp_path):
    bad = tmp_path / "vcm.spice"
    bad.write_text(".csparam chop_vcm_v = x4\n")
    with pytest.raises(AssertionError, match="x4"):
        run(tmp_path / "run", [bad, tmp_path / "run" / "standin.spice"])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    sized_netlists(build, "chopper", "readout")
    figs = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", (build / "sizing.txt").read_text(), re.M)}
    return build, figs


def test_schematic_at_tt_against_the_sizing(built, tmp_path):
    build, figs = built
    fig = run(tmp_path, [build / "spice/readout.spice", build / "spice/chopper.spice"])
    assert fig["vcm_v"] == pytest.approx(figs["chop_vcm_v"])
    assert fig["ron_kohm"] == pytest.approx(figs["chop_ron_tt_27c_kohm"], rel=0.10)
    assert fig["vn_nv"] == pytest.approx(figs["chop_vn_tt_27c_nv"], rel=0.05)
