"""The bias cell's output current, simulated by ngspice from the netlists the
netlister writes (benches/bias.sp run alone, models added here), against the
sizing's UT ln(8) / R_P, at tt and at the two corners that bound its spread.
The tolerance, 20 %, is the error the bias cell is held to (doc/bias.md) and
fails a factor of 2 either way or a swapped sign; the ratio of the ff_hot
current to the ss_cold one must stay at most 2.2 (the rhigh cell's was 4.1)."""
import re

import pytest

from conftest import BIAS_CELLS, ROOT, run_ngspice, sized_netlists

TOL = 0.20
SPREAD_MAX = 2.2
CELLS = BIAS_CELLS
# the locked specification's corners: model sections and temperature
CORNERS = {"tt": ("tt", "typ", "typ", 27), "ss_cold": ("ss", "wcs", "wcs", -20),
           "ff_hot": ("ff", "bcs", "bcs", 85)}


def simulate(tmp_path, corner):
    """iout_na of benches/bias.sp at CORNER and the sizing's ipred for it."""
    build = tmp_path / "build"
    if not (build / "spice" / "bias.spice").is_file():
        sized_netlists(build, *CELLS)
    pred = float(re.search(rf"^ipred_{corner}_na = (\S+)$", (build / "sizing.txt").read_text(), re.M).group(1))
    mos, res, hbt, temp = CORNERS[corner]
    title, body = (ROOT / "benches/bias.sp").read_text().split("\n", 1)
    head = [title, f".lib cornerMOSlv.lib mos_{mos}", f".lib cornerRES.lib res_{res}",
            f".lib cornerHBT.lib hbt_{hbt}", f".lib cornerCAP.lib cap_{res}", f".temp {temp}"]
    head += [f".include {build / 'spice' / (c + '.spice')}" for c in CELLS]
    run = tmp_path / f"run_{corner}"
    run.mkdir()
    (run / "bias.sp").write_text("\n".join(head) + "\n" + body)
    stdout = run_ngspice(run, "bias.sp")
    found = re.findall(r"^iout_na = (\S+)$", stdout, re.M)
    assert len(found) == 1, stdout[-2000:]
    return float(found[0]), pred


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("bias")
    return {c: simulate(tmp, c) for c in CORNERS}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_bias_current_matches_the_hand_formula(currents, corner):
    sim, pred = currents[corner]
    assert sim == pytest.approx(pred, rel=TOL)


def test_bias_spread_over_the_corners(currents):
    assert currents["ff_hot"][0] / currents["ss_cold"][0] <= SPREAD_MAX
