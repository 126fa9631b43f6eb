"""The npn1 cell's netlist simulates: VBE of the cell diode connected at
100 nA, tt, 27 C (benches/npn1_op.sp), against the hand figure from the
kit's model card for Nx = 1 (sg13g2_hbt_mod.lib: is = 4.81e-17 * Nx * 0.25,
nf = 1.018, ver = 5.3, pe = 0.92, me = 0.12). The tolerance, 1 mV, fails an
IS off by a factor of 2 (18 mV) or a reversed current (no forward VBE)."""
import math
import re

import pytest

from conftest import ROOT, run_ngspice, sized_netlists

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
    sized_netlists(build, "npn1")
    return run_ngspice(build / "run", "npn1_op.sp",
                       [build / "spice/npn1.spice", ROOT / "benches/npn1_op.sp"], timeout=120)


def test_vbe_matches_the_hand_figure(simulated):
    assert figure(simulated, "vbe_v") == pytest.approx(vbe_hand(), abs=TOL_V)


def test_hand_figure_tells_a_factor_of_two_in_is():
    # the tolerance is tight enough: IS doubled moves VBE by NF UT ln 2
    assert NF * UT_V * math.log(2.0) > 10 * TOL_V


def test_missing_figure_fails():
    with pytest.raises(AssertionError, match="vbe_v missing"):
        figure("vbe = 0.6\n", "vbe_v")
