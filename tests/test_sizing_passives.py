"""The sizing's predictions for the passive cells, the PTAT string's
resistance and the timing capacitance, against ngspice on the netlists that
the netlister writes from the same sizing (benches/passives_op.sp), at tt.
Tolerances are tight enough to fail a factor of 2, a segment count off by
one in 50 or a capacitor count off by a quarter."""
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT, run_ngspice, sized_netlists

R_TOL = 0.02   # rppd: the sizing sums the kit model's own terms; 2 %
C_TOL = 0.10   # area and edge capacitance as the extraction counts them; 10 %


def figures(text, names):
    out = {}
    for name in names:
        m = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
        if not m:
            raise AssertionError(f"{name} missing from the output")
        out[name] = float(m.group(1))
    return out


@pytest.fixture(scope="module")
def sized_and_simulated(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    sized_netlists(build, "rptat", "ctime")
    pred = figures((build / "sizing.txt").read_text(), ["rptat_kohm", "ctime_pf", "bias_i_na"])
    out = run_ngspice(build / "run", "passives_op.sp",
                      [build / "spice/rptat.spice", build / "spice/ctime.spice",
                       ROOT / "benches/passives_op.sp"], timeout=120)
    sim = figures(out, ["rptat_kohm", "ctime_pf"])
    return pred, sim


def test_ptat_string_resistance_matches_ngspice(sized_and_simulated):
    pred, sim = sized_and_simulated
    assert sim["rptat_kohm"] == pytest.approx(pred["rptat_kohm"], rel=R_TOL)


def test_timing_capacitance_matches_ngspice(sized_and_simulated):
    pred, sim = sized_and_simulated
    assert sim["ctime_pf"] == pytest.approx(pred["ctime_pf"], rel=C_TOL)


def test_bias_current_is_the_hand_formula(sized_and_simulated):
    # UT ln 8 / R_P with the simulated R_P, against the sizing's figure
    pred, sim = sized_and_simulated
    ut = 1.380649e-23 * 300.15 / 1.602176634e-19
    i_na = ut * 2.0794415416798357 / (sim["rptat_kohm"] * 1e3) * 1e9
    assert i_na == pytest.approx(pred["bias_i_na"], rel=R_TOL)


def test_cmim_leaf_of_another_size_stops_the_sizing(tmp_path):
    leaves = tmp_path / "leaf"
    shutil.copytree(ROOT / "layout/leaf", leaves)
    mag = leaves / "cmim_unit.mag"
    mag.write_text(mag.read_text().replace("rect 0 920 1000 1000", "rect 0 920 1000 1010"))
    res = subprocess.run(["tclsh", str(ROOT / "sizing/sizing.tcl"), str(tmp_path / "out"),
                          "--leaf-dir", str(leaves)], capture_output=True, text=True, timeout=60)
    assert res.returncode != 0
    assert "cmim_unit" in res.stderr and "5 x 5.05" in res.stderr
    assert not (tmp_path / "out" / "params.tcl").exists()


def test_sizing_corners_are_the_locked_specifications():
    # the bias predictions per corner take res and temp from a copy of the
    # corner list in the sizing's bias block; it must equal the locked limits
    spec = tomllib.loads((ROOT / "signoff/readout.limits.toml").read_text())
    locked = {c["name"]: (c["res"], c["temp"]) for c in spec["corner"]}
    line = next(l for l in (ROOT / "sizing/bias.tcl").read_text().splitlines()
                if l.startswith("set corners {"))
    pairs = re.findall(r"(\w+) \{(\w+) (-?\d+)\}", line)
    ours = {name: (res, int(temp)) for name, res, temp in pairs}
    assert ours == locked
