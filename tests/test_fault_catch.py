"""The clock faults at one point each, on the readout schematic built from a
patched copy of the sizing and netlisters: the check that stands in while
signoff's faults check cannot judge them (ngspice stops some of the
fifteen runs of the row under a fault, signoff/pending). Each run is the
clock bench's measurement run alone, the trim code the search chose there
in the signoff run held, 160 us, TRIMEN = 0:

- nonoverlap_shorted at tt, 27 C, code 4: the gaps collapse to the gates'
  own delays, under the specification's 50 ns (95 ns without the fault);
- rhigh_halved at ff_hot, 27 C, code 0 (the top code, which the search
  picks under the fault): the clock runs near 158 kHz, over 130 kHz
  (92 kHz at code 1 without the fault).

Both also run without the patch, so each test sees the figure move across
its bound and not only land past it."""
import re
import shutil
import subprocess
import sys

import pytest

from conftest import READOUT_CELLS, ROOT, run_ngspice

sys.path.insert(0, str(ROOT / "benches"))
import clock_gaps  # noqa: E402

CELLS = READOUT_CELLS
VDD = 1.2
CORNERS = {"tt": ("tt", "typ", 27), "ff_hot": ("ff", "bcs", 27)}


def build(tmp_path, patch):
    """sizing and netlists of a copy of the sources, PATCH applied if given"""
    src = tmp_path / "src"
    for d in ("sizing", "schematic", "layout/leaf"):
        shutil.copytree(ROOT / d, src / d)
    if patch:
        res = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / patch)], cwd=src,
                             capture_output=True, text=True, timeout=60)
        assert res.returncode == 0, res.stdout + res.stderr
    out = src / "build"
    res = subprocess.run(["tclsh", str(src / "sizing/sizing.tcl"), str(out)], capture_output=True,
                         text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    res = subprocess.run(["tclsh", str(src / "schematic/netlist.tcl"), str(out), *CELLS],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    return out


def measure(tmp_path, patch, corner, code):
    out = build(tmp_path, patch)
    mos, res, temp = CORNERS[corner]
    bits = [VDD * ((code >> k) & 1) for k in range(3)]
    inc = "\n".join(f".include {out / 'spice' / (c + '.spice')}" for c in CELLS)
    deck = f"""fault catch: the clock bench's measurement run, code {code}
.lib cornerMOSlv.lib mos_{mos}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{res}
.lib cornerHBT.lib hbt_{res}
.temp {temp}
{inc}
Vdda vdda 0 pwl(0 0 1u {VDD})
Vddd vddd 0 pwl(0 0 1u {VDD})
Vhold hold 0 dc 0
Vinp inp 0 dc 0.6
Vinn inn 0 dc 0.6
Vt0 trim0 0 pwl(0 0 1u {bits[0]})
Vt1 trim1 0 pwl(0 0 1u {bits[1]})
Vt2 trim2 0 pwl(0 0 1u {bits[2]})
Vten trimen 0 dc 0
Cclk clkout 0 10p
Xdut vdda vddd 0 inp inn outp outn hold trim0 trim1 trim2 trimen clkout readout
.options method=gear chgtol=1e-16 rshunt=1e12 reltol=2e-3 abstol=1e-11
.control
save v(xdut.ph1) v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b)
tran 50n 160u
meas tran t1 when v(xdut.ph1)=0.6 rise=2
meas tran t11 when v(xdut.ph1)=0.6 rise=12
let f = 10/(t11 - t1)*1e-3
echo "f_khz = $&f"
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b)
.endc
.end
"""
    run = tmp_path / "run"
    run.mkdir()
    (run / "fault.sp").write_text(deck)
    stdout = run_ngspice(run, "fault.sp", timeout=900)
    found = re.findall(r"^f_khz = (\S+)$", stdout, re.M)
    assert len(found) == 1, stdout[-2000:]
    t, p1, p1b, p2, p2b = clock_gaps.read_phases((run / "phases.txt").read_text(), "phases.txt")
    return float(found[0]), clock_gaps.measure(t, p1, p1b, p2, p2b, VDD, 3e-6)["nonoverlap_ns"]


@pytest.mark.parametrize("patch", [None, "nonoverlap_shorted.patch"])
def test_nonoverlap_shorted_is_caught(tmp_path, patch):
    _, gap = measure(tmp_path, patch, "tt", 4)
    if patch:
        assert gap < 50, gap
    else:
        assert gap > 50, gap


@pytest.mark.parametrize("patch,code", [(None, 1), ("rhigh_halved.patch", 0)])
def test_rhigh_halved_is_caught(tmp_path, patch, code):
    f, _ = measure(tmp_path, patch, "ff_hot", code)
    if patch:
        assert f > 130, f
    else:
        assert 70 < f < 130, f
