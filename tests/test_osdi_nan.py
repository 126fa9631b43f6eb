"""Tests of study/osdi_nan.c, the probe that reports the OSDI evaluations
that make NaN or are given wild voltages: built here with gcc and loaded
into ngspice on one kit NMOS whose gate and drain follow set ramps."""
import os
import pathlib
import shutil
import subprocess

import pytest

from conftest import PDK_ROOT, ROOT

SOURCE = ROOT / "study" / "osdi_nan.c"
MOS = pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    out = tmp_path_factory.mktemp("probe") / "osdi_nan.so"
    if shutil.which("gcc") is None:
        raise FileNotFoundError("gcc, which builds study/osdi_nan.c, is missing")
    res = subprocess.run(["gcc", "-O1", "-shared", "-fPIC", "-o", str(out), str(SOURCE), "-ldl", "-lm"],
                         capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, res.stderr
    return out


def run(tmp_path, probe, vg, vd, wild=None):
    """ngspice with the probe on a W 2 L 0.5 um lv NMOS whose gate ramps to
    VG and drain to VD in 1 ns, 2 ns of transient; stdout and stderr, which
    must show the probe loaded"""
    (tmp_path / "n.sp").write_text(f"""probe case
.lib {MOS} mos_tt
Vg g 0 pwl(0 0 1n {vg})
Vd d 0 pwl(0 0 1n {vd})
XM1 d g 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.control
tran 0.1n 2n
.endc
.end
""")
    shutil.copy(pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", LD_PRELOAD=str(probe))
    env.pop("OSDI_WILD", None)
    if wild is not None:
        env["OSDI_WILD"] = str(wild)
    res = subprocess.run(["ngspice", "-b", "n.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=120)
    out = res.stdout + res.stderr
    # a probe that did not load would pass every case that wants no report
    assert "osdinan: wrapped PSP103VA" in out, out[-2000:]
    return out


def test_ordinary_voltages_make_no_report(tmp_path, probe):
    out = run(tmp_path, probe, 1.2, 0.6)
    assert "osdinan: wrapped PSP103VA" in out
    assert "osdinan: PSP103VA made" not in out and "osdiwild" not in out
    assert "Timestep too small" not in out


def test_psp103_makes_nan_at_a_wild_iterate_and_ngspice_stops(tmp_path, probe):
    # gate at 1e9 V and drain at -1e8 V, as a diverging Newton iterate gives
    # them: the kit's PSP103 returns NaN, and the run cannot go on
    out = run(tmp_path, probe, 1e9, -1e8)
    assert "osdinan: PSP103VA made" in out
    assert "Timestep too small" in out


def test_a_megavolt_gate_still_evaluates(tmp_path, probe):
    # 1e6 V on the gate, -1e5 V on the drain: wild, reported, but no NaN
    out = run(tmp_path, probe, 1e6, -1e5)
    assert "osdiwild" in out and "osdinan: PSP103VA made" not in out
    assert "Timestep too small" not in out


@pytest.mark.parametrize("wild,reported", [(4.9, True), (5.1, False)])
def test_wild_threshold_just_either_side(tmp_path, probe, wild, reported):
    out = run(tmp_path, probe, 5.0, 0.6, wild=wild)
    assert ("osdiwild" in out) == reported
    if reported:
        assert " G[" in out.split("osdiwild", 1)[1].split("\n", 1)[0]
