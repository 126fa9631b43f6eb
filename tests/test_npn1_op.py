"""The npn1 cell's netlist simulates: VBE of the cell diode connected at
100 nA, tt, 27 C (benches/npn1_op.sp), against the hand figure from the
kit's model card for Nx = 1 (sg13g2_hbt_mod.lib: is = 4.81e-17 * Nx * 0.25,
nf = 1.018, ver = 5.3, pe = 0.92, me = 0.12). The tolerance, 1 mV, fails an
IS off by a factor of 2 (18 mV) or a reversed current (no forward VBE)."""
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

I_A = 100e-9
IS_A = 4.81e-17 * 0.25
NF, VER, PE, ME = 1.018, 5.3, 0.92, 0.12
UT_V = 1.380649e-23 * 300.15 / 1.602176634e-19
TOL_V = 1e-3


def figure(text, name):
    m = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
    if not m:
        raise AssertionError(f"{name} missing from the output")
    return float(m.group(1))


def vbe_hand():
    """NF UT ln(I q1 / IS): the collector current divided by VBIC's q1 =
    1 + qje / VER (the base-emitter depletion charge), solved by iteration;
    the base current (beta near 600) and the series resistances are left out."""
    vbe = NF * UT_V * math.log(I_A / IS_A)
    for _ in range(20):
        qje = PE * (1.0 - (1.0 - vbe / PE) ** (1.0 - ME)) / (1.0 - ME)
        vbe = NF * UT_V * math.log(I_A * (1.0 + qje / VER) / IS_A)
    return vbe


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    res = subprocess.run(["tclsh", str(ROOT / "sizing/sizing.tcl"), str(build)],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    res = subprocess.run(["tclsh", str(ROOT / "schematic/netlist.tcl"), str(build), "npn1"],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    run = build / "run"
    run.mkdir()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(f"{pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", run)
    shutil.copy(build / "spice/npn1.spice", run)
    shutil.copy(ROOT / "benches/npn1_op.sp", run)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    res = subprocess.run(["ngspice", "-b", "npn1_op.sp"], cwd=run, env=env,
                         capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, res.stdout[-2000:] + res.stderr[-2000:]
    return res.stdout


def test_vbe_matches_the_hand_figure(simulated):
    assert figure(simulated, "vbe_v") == pytest.approx(vbe_hand(), abs=TOL_V)


def test_hand_figure_tells_a_factor_of_two_in_is():
    # the tolerance is tight enough: IS doubled moves VBE by NF UT ln 2
    assert NF * UT_V * math.log(2.0) > 10 * TOL_V


def test_missing_figure_fails():
    with pytest.raises(AssertionError, match="vbe_v missing"):
        figure("vbe = 0.6\n", "vbe_v")
