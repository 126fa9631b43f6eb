"""The bias cell's attempts at a smaller corner spread (doc/bias.md), as flat
ngspice decks of the schematic: each attempt's circuit at the five corners
of the locked specification, supplies ramped 0 to 1.2 V in 1 us as in
benches/bias.sp, the output leg into 0.6 V. Prints, per attempt and corner,
the output current, UT ln 8 / R_P with R_P read off a copy of the string in
the same deck (50 mV across it), the error against it, and the ff_hot /
ss_cold ratio.

    python3 study/bias_attempts.py [ATTEMPT ...]      (default: all)

Attempts:
  rhigh      the cell at 52cbae2: NMOS pair M1 M2 on Q1 and R_P, R_P in rhigh
  rppd       the same cell, R_P in rppd (52 segments W 0.5 L 20 um)
  cascode    rppd, and an NMOS cascode on M1 and on M2 (8 fingers W 2 L 0.5)
             so that the pair's drains sit at equal voltages
  bipolar    rppd, no MOS pair in the loop: Q2's bases on Q1's collector,
             its collectors on the PMOS diode; M1 stays as a diode from X to
             A for the start-up; start-up PMOS MIP one finger W 0.5 L 10
  bipolar2   bipolar with MIP two such fingers in series (the drawn cell)

Needs ngspice and PDK_ROOT; runs two decks at a time, one thread each, in
build/study/bias_attempts/. Exit 1 when a run fails or prints no current.
"""
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {"tt": ("tt", "typ", "typ", 27), "ss_cold": ("ss", "wcs", "wcs", -20),
           "ff_hot": ("ff", "bcs", "bcs", 85), "sf_hot": ("sf", "wcs", "typ", 85),
           "fs_cold": ("fs", "bcs", "typ", -20)}
ATTEMPTS = ("rhigh", "rppd", "cascode", "bipolar", "bipolar2")
K_B, Q_E = 1.380649e-23, 1.602176634e-19

P = "sg13_lv_pmos"
N = "sg13_lv_nmos"
NPN = "npn13G2 Nx=1 le=0.9u we=0.07u"


def string(a, b, res, tag="R"):
    """R_P from A to B: 16 rhigh W 0.5 L 10 um, or 52 rppd W 0.5 L 20 um;
    devices XTAGk, inner nodes TAGk."""
    n, l = (16, 10) if res == "rhigh" else (52, 20)
    nodes = [a] + [f"{tag}{k}" for k in range(1, n)] + [b]
    return [f"X{tag}{k} {nodes[k]} {nodes[k + 1]} 0 {res} w=0.5u l={l}u m=1 b=0" for k in range(n)]


def startup(mip_fingers):
    """The DC start-up of 52cbae2: MIP (from GP, gate X) and MIN + MD sense
    X, MIN2 MIP2 invert, MS pulls X up while EN2 is low."""
    mip = [f"XMIPS{k} {'EN1' if k == mip_fingers else f'm{k}'} X {'GP' if k == 1 else f'm{k - 1}'} vddd {P} w=0.5u l=10u ng=1 m=1"
           for k in range(1, mip_fingers + 1)]
    return mip + [f"XMIN EN1 X M 0 {N} w=2u l=0.5u ng=1 m=1", f"XMD M M 0 0 {N} w=2u l=0.5u ng=1 m=1",
                  f"XMIN2 EN2 EN1 0 0 {N} w=2u l=0.5u ng=1 m=1", f"XMIP2 EN2 EN1 vddd vddd {P} w=2u l=0.5u ng=1 m=1",
                  f"XMS X EN2 vddd vddd {P} w=2u l=0.5u ng=1 m=1"]


def circuit(attempt):
    """Device lines of ATTEMPT, and a copy of its R_P across 50 mV in VRP."""
    res = "rhigh" if attempt == "rhigh" else "rppd"
    probe = ["VRP rpa 0 dc 0.05", *string("rpa", "0", res, "RP")]
    mirror = [f"XM3 X GP vddd vddd {P} w=2u l=2u ng=1 m=2", f"XM4 GP GP vddd vddd {P} w=2u l=2u ng=1 m=2",
              f"XM5 iout GP vddd vddd {P} w=2u l=2u ng=1 m=2"]
    if attempt in ("rhigh", "rppd"):
        core = [f"XM1 X X Q1 0 {N} w=2u l=2u ng=1 m=2", f"XM2 GP X RT 0 {N} w=2u l=2u ng=1 m=2",
                *string("RT", "Q2", attempt), f"XQ1 Q1 Q1 0 0 {NPN}", f"XQ2 Q2 Q2 0 0 {NPN} m=8"]
        return mirror + core + startup(1) + probe
    if attempt == "cascode":
        core = [f"XM1C X X Y1 0 {N} w=2u l=0.5u ng=1 m=8", f"XM1 Y1 X Q1 0 {N} w=2u l=2u ng=1 m=2",
                f"XM2C GP X Y2 0 {N} w=2u l=0.5u ng=1 m=8", f"XM2 Y2 X RT 0 {N} w=2u l=2u ng=1 m=2",
                *string("RT", "Q2", "rppd"), f"XQ1 Q1 Q1 0 0 {NPN}", f"XQ2 Q2 Q2 0 0 {NPN} m=8"]
        return mirror + core + startup(1) + probe
    core = [f"XM1 X X A 0 {N} w=2u l=2u ng=1 m=2", f"XQ1 A A 0 0 {NPN}", f"XQ2 GP A RT 0 {NPN} m=8",
            *string("RT", "0", "rppd")]
    return mirror + core + startup(2 if attempt == "bipolar2" else 1) + probe


def deck(attempt, corner):
    mos, res, hbt, temp = CORNERS[corner]
    return "\n".join([
        f"bias attempt {attempt} at {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}", f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}", f".temp {temp}",
        "Vdd vddd 0 pwl(0 0 1u 1.2)", "Vout iout 0 dc 0.6", *circuit(attempt),
        ".control", "tran 20n 200u",
        "meas tran iout_a avg i(vout) from=150u to=200u",
        "meas tran irp_a avg i(vrp) from=150u to=200u",
        "let iout_na = iout_a*1e9", "let rp_kohm = -0.05/irp_a/1e3",
        'echo "iout_na = $&iout_na"', 'echo "rp_kohm = $&rp_kohm"',
        ".endc", ".end", ""])


def run(attempt, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    name = f"{attempt}_{corner}.sp"
    (folder / name).write_text(deck(attempt, corner))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    out = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=600).stdout
    got = {}
    for key in ("iout_na", "rp_kohm"):
        found = re.findall(rf"^{key}\s*=\s*(\S+)", out, re.M)
        if len(found) != 1:
            raise RuntimeError(f"{attempt} at {corner}: no single '{key}' in the ngspice output")
        try:
            got[key] = float(found[0])
        except ValueError:
            raise RuntimeError(f"{attempt} at {corner}: '{key} = {found[0]}' is not a number") from None
    return got


def formula_error(iout_na, rp_kohm, temp_c):
    """UT ln 8 / R_P (nA) at TEMP_C, and IOUT_NA's error against it (%)."""
    if rp_kohm <= 0:
        raise RuntimeError(f"R_P of {rp_kohm} kohm is not positive")
    ideal = K_B * (temp_c + 273.15) / Q_E * math.log(8) / (rp_kohm * 1e3) * 1e9
    return ideal, 100.0 * (iout_na / ideal - 1.0)


def spread(results, attempt):
    """The ff_hot over ss_cold ratio of ATTEMPT's output currents."""
    low = results[(attempt, "ss_cold")]["iout_na"]
    if low <= 0:
        raise RuntimeError(f"{attempt}: no current at ss_cold ({low} nA); the cell did not start")
    return results[(attempt, "ff_hot")]["iout_na"] / low


def main(argv):
    attempts = argv or list(ATTEMPTS)
    unknown = [a for a in attempts if a not in ATTEMPTS]
    if unknown:
        raise RuntimeError(f"unknown attempt(s) {', '.join(unknown)}; known: {', '.join(ATTEMPTS)}")
    folder = ROOT / "build/study/bias_attempts"
    jobs = [(a, c) for a in attempts for c in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = dict(zip(jobs, pool.map(lambda j: run(*j, folder), jobs)))
    print("| attempt | corner | iout_na | UT ln 8 / R_P, nA | error % |")
    print("|---|---|---|---|---|")
    for a in attempts:
        for c in CORNERS:
            r = results[(a, c)]
            ideal, err = formula_error(r["iout_na"], r["rp_kohm"], CORNERS[c][3])
            print(f"| {a} | {c} | {r['iout_na']:.1f} | {ideal:.1f} | {err:+.1f} |")
        print(f"| {a} | ff_hot / ss_cold | {spread(results, a):.2f} | | |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, RuntimeError, subprocess.TimeoutExpired) as exc:
        print(f"bias_attempts: {exc}", file=sys.stderr)
        sys.exit(1)
