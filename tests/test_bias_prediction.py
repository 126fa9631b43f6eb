"""The bias cell's output current at tt, simulated by ngspice from the
netlists the netlister writes (benches/bias.sp run alone, models added here),
against the sizing's UT ln(8) / R_P. The tolerance, 25 %, admits the
current-mirror and npn departures from the ideal cell (the first run here
read 5.7 % high) and fails a factor of 2 either way or a swapped sign."""
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

TOL = 0.25
CELLS = ["pcore", "ncore", "su_p", "su_n", "su_long", "rptat", "qarray", "bias"]


def test_bias_current_at_tt_matches_the_hand_formula(tmp_path):
    build = tmp_path / "build"
    res = subprocess.run(["tclsh", str(ROOT / "sizing/sizing.tcl"), str(build)],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    pred = float(re.search(r"^ipred_tt_na = (\S+)$", (build / "sizing.txt").read_text(), re.M).group(1))
    res = subprocess.run(["tclsh", str(ROOT / "schematic/netlist.tcl"), str(build), *CELLS],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", run)
    title, body = (ROOT / "benches/bias.sp").read_text().split("\n", 1)
    head = [title, ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
            ".lib cornerHBT.lib hbt_typ", ".temp 27"]
    head += [f".include {build / 'spice' / (c + '.spice')}" for c in CELLS]
    (run / "bias.sp").write_text("\n".join(head) + "\n" + body)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    res = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=run, env=env,
                         capture_output=True, text=True, timeout=300)
    assert res.returncode == 0, res.stdout[-2000:] + res.stderr[-2000:]
    found = re.findall(r"^iout_na = (\S+)$", res.stdout, re.M)
    assert len(found) == 1, res.stdout[-2000:]
    assert float(found[0]) == pytest.approx(pred, rel=TOL)
