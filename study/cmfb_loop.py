"""Loop gain of the preamplifier's common-mode feedback, broken at the
trims' gates: prints t0 (DC loop gain), fu_hz and pm_deg at one corner and
temperature. The loop is opened by a 1 GH inductor from CM to the trims'
gates (the DC point stays closed) and driven there through 1 F.

Usage: python3 study/cmfb_loop.py BUILD PROCESS CAP TEMP_C IB_NA [RUN_DIR]
BUILD holds spice/pre_*.spice and spice/preamp.spice and spice/readout.spice
(for V_CM); CAP is the MiM corner (typ, bcs, wcs); IB_NA is the bias cell's
current into IB at that point.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROWS = ("pre_n1", "pre_n2", "pre_p1", "pre_p2", "pre_p3", "pre_p4", "pre_cap")
TRIMS = ("XM9a", "XM9b", "XM10a", "XM10b")


def broken_netlist(build):
    """The preamplifier's subcircuits with the trims' gates on a port CMX
    of the rows that hold them."""
    spice = pathlib.Path(build) / "spice"
    texts, broken, found = [], set(), 0
    for row in ROWS:
        lines = (spice / f"{row}.spice").read_text().splitlines()
        trims = [k for k, ln in enumerate(lines) if ln.split()[:1] and ln.split()[0] in TRIMS]
        for k in trims:
            words = lines[k].split()
            if words[2] != "CM":
                raise ValueError(f"{row}: {words[0]}'s gate is {words[2]}, not CM")
            words[2] = "CMX"
            lines[k] = " ".join(words)
        if trims:
            broken.add(row)
            lines = [ln + " CMX" if ln.split()[:1] == [".subckt"] else ln for ln in lines]
        found += len(trims)
        texts.append("\n".join(lines) + "\n")
    if found != len(TRIMS):
        raise ValueError(f"{found} trims found, {len(TRIMS)} expected")
    out = []
    for line in (spice / "preamp.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            line += " CM CMX"
        elif words and words[-1] in broken:
            line = " ".join(words[:-1] + ["CMX", words[-1]])
        out.append(line)
    texts.append("\n".join(out) + "\n")
    return "\n".join(texts)


def vcm(build):
    text = (pathlib.Path(build) / "spice" / "readout.spice").read_text()
    found = re.findall(r"^\.csparam chop_vcm_v = (\S+)$", text, re.M)
    if len(found) != 1:
        raise ValueError("readout.spice: no single .csparam chop_vcm_v line")
    return float(found[0])


def deck(build, process, cap, temp_c, ib_na):
    return f"""cmfb_loop
.lib cornerMOSlv.lib mos_{process}
.lib cornerCAP.lib cap_{cap}
.temp {temp_c}
{broken_netlist(build)}
Vdda vdda 0 1.2
Ib 0 ib dc {ib_na}n
Vg1 g1 0 {vcm(build)}
Vg2 g2 0 {vcm(build)}
X1 vdda 0 ib g1 g2 po1 po2 cm cmx preamp
Lb cm cmx 1e9
Cb inj cmx 1
Vinj inj 0 dc 0 ac 1
.control
op
ac dec 40 1 1e9
let t = -v(cm)/v(cmx)
let tdb = db(t)
meas ac fu_hz when tdb=0 fall=1
let ph = 180/pi*cph(t)
meas ac ph_u find ph at=fu_hz
let t0 = mag(t[0])
let pm_deg = 180 + ph_u - ph[0]
echo "t0 = $&t0"
echo "fu = $&fu_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
"""


def run(build, process, cap, temp_c, ib_na, run_dir=None):
    """{t0, fu_hz, pm_deg} of one run; ValueError when ngspice fails or a
    figure is missing."""
    run_dir = pathlib.Path(run_dir or tempfile.mkdtemp(prefix="cmfb_loop_"))
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "cmfb_loop.sp").write_text(deck(build, process, cap, temp_c, ib_na))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(pathlib.Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir)
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    res = subprocess.run(["ngspice", "-b", "cmfb_loop.sp"], cwd=run_dir, env=env,
                         capture_output=True, text=True, timeout=600)
    out = res.stdout + res.stderr
    if res.returncode != 0:
        raise ValueError(f"ngspice exited {res.returncode}:\n{out[-2000:]}")
    figs = {}
    for name, key in (("t0", "t0"), ("fu", "fu_hz"), ("pm_deg", "pm_deg")):
        found = re.findall(rf"^{name} = (\S+)$", out, re.M)
        if len(found) != 1:
            raise ValueError(f"no single '{name} = number' in the run's output:\n{out[-2000:]}")
        figs[key] = float(found[0])
    return figs


if __name__ == "__main__":
    if len(sys.argv) not in (6, 7):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        figs = run(*sys.argv[1:6], *(sys.argv[6:7]))
    except (OSError, ValueError) as exc:
        print(f"cmfb_loop: {exc}", file=sys.stderr)
        sys.exit(1)
    for key, value in figs.items():
        print(f"{key} = {value:.6g}")
