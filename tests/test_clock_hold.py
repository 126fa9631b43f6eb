"""HOLD on the readout schematic (the plan, section 1 item 4): with HOLD = 1
the oscillator holds phase 1 and the clock generator holds phase 1 on and
phase 2 off, on all four drives; with HOLD = 0 both phases run. One tt,
27 C ngspice run of 40 us each, supplies ramped from 0 in 1 us; the
phases' drives are read after 20 us (the bias cell and the clock are up by
10 us at every corner, doc/clock.md)."""
import re

import pytest

from conftest import READOUT_CELLS, run_ngspice, sized_netlists

CELLS = READOUT_CELLS
VDD = 1.2


def deck(build, hold):
    inc = "\n".join(f".include {build / 'spice' / (c + '.spice')}" for c in CELLS)
    return f"""hold: the readout schematic with HOLD = {hold}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
{inc}
Vdda vdda 0 pwl(0 0 1u {VDD})
Vddd vddd 0 pwl(0 0 1u {VDD})
Vhold hold 0 pwl(0 0 1u {hold * VDD})
Vinp inp 0 dc 0.6
Vinn inn 0 dc 0.6
Vt0 trim0 0 dc 0
Vt1 trim1 0 dc 0
Vt2 trim2 0 pwl(0 0 1u {VDD})
Vten trimen 0 dc 0
Xdut vdda vddd 0 inp inn outp outn hold trim0 trim1 trim2 trimen clkout readout
.options method=gear chgtol=1e-16 rshunt=1e12 reltol=2e-3 abstol=1e-11
.control
save v(xdut.ph1) v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b)
tran 50n 40u
let late = time ge 20u
foreach sig ph1 p1 p1b p2 p2b
  let w = v(xdut.$sig)
  let lo = vecmin(w + 9*(1 - late))
  let hi = vecmax(w - 9*(1 - late))
  echo "min_$sig = $&lo"
  echo "max_$sig = $&hi"
end
.endc
.end
"""


def figures(out):
    got = dict(re.findall(r"^(m(?:in|ax)_\w+) = (\S+)$", out, re.M))
    assert len(got) == 10, out[-2000:]
    return {k: float(v) for k, v in got.items()}


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    b = tmp_path_factory.mktemp("build")
    sized_netlists(b, *CELLS)
    return b


def test_hold_holds_phase_1_on_and_phase_2_off(build, tmp_path):
    (tmp_path / "hold.sp").write_text(deck(build, 1))
    f = figures(run_ngspice(tmp_path, "hold.sp"))
    assert f["min_ph1"] > 0.9 * VDD
    assert f["min_p1"] > 0.9 * VDD and f["max_p1b"] < 0.1 * VDD
    assert f["max_p2"] < 0.1 * VDD and f["min_p2b"] > 0.9 * VDD


def test_without_hold_both_phases_run(build, tmp_path):
    (tmp_path / "run.sp").write_text(deck(build, 0))
    f = figures(run_ngspice(tmp_path, "run.sp"))
    for sig in ("ph1", "p1", "p1b", "p2", "p2b"):
        assert f[f"min_{sig}"] < 0.1 * VDD and f[f"max_{sig}"] > 0.9 * VDD, sig
