"""The bias cell's output current at tt, simulated by ngspice from the
netlists the netlister writes (benches/bias.sp run alone, models added here),
against the sizing's UT ln(8) / R_P. The tolerance, 25 %, admits the
current-mirror and npn departures from the ideal cell (the first run here
read 5.7 % high) and fails a factor of 2 either way or a swapped sign."""
import re

import pytest

from conftest import ROOT, run_ngspice, sized_netlists

TOL = 0.25
CELLS = ["pcore", "ncore", "su_p", "su_n", "su_long", "rptat", "qarray", "bias"]


def test_bias_current_at_tt_matches_the_hand_formula(tmp_path):
    build = tmp_path / "build"
    sized_netlists(build, *CELLS)
    pred = float(re.search(r"^ipred_tt_na = (\S+)$", (build / "sizing.txt").read_text(), re.M).group(1))
    title, body = (ROOT / "benches/bias.sp").read_text().split("\n", 1)
    head = [title, ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
            ".lib cornerHBT.lib hbt_typ", ".temp 27"]
    head += [f".include {build / 'spice' / (c + '.spice')}" for c in CELLS]
    run = tmp_path / "run"
    run.mkdir()
    (run / "bias.sp").write_text("\n".join(head) + "\n" + body)
    stdout = run_ngspice(run, "bias.sp")
    found = re.findall(r"^iout_na = (\S+)$", stdout, re.M)
    assert len(found) == 1, stdout[-2000:]
    assert float(found[0]) == pytest.approx(pred, rel=TOL)
