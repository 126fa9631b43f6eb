import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import noise_fit  # noqa: E402

# Post script of bench preamp_static. The noise figures are input-referred
# densities of the amplifier alone (the total less the detector's resistor,
# the input chopper's switches included) unless named otherwise. A band
# figure is the rms over 100 Hz to 1 kHz: the square root of the mean PSD
# over the band in linear frequency. vnwhite_pre_nv leaves the switches out
# too, as the sizing's pre_vn_white does: their 4kT R_on with the sizing's
# on-resistance of the conducting pair (chop_ron), since signoff renumbers
# the devices of an extracted cell and their own .noise shares cannot be
# named.

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_FIGURES = ("temp_c", "op_ok", "idda_ua", "gm_us")
DETECTOR = "onoise_rdet"
R_DET = 100e3
BAND = (100.0, 1e3)
SPOT_HZ = {"vn100_nv": 100.0, "vn1k_nv": 1e3, "vn100k_nv": 100e3}
TEMP_TOL_C = 0.5
FAIL_NV = 1e6
CPU_LINE = re.compile(rf"^Total analysis time \(seconds\) = ({NUMBER})\s*$", re.M)


def values(text, names, source):
    """name -> float for each of NAMES, each given once as 'name = number'"""
    out = {}
    for name in names:
        got = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M)
        if len(got) != 1:
            raise ValueError(f"{source}: expected one '{name} = number', found {len(got)}")
        if not re.fullmatch(NUMBER, got[0]):
            raise ValueError(f"{source}: {name} = {got[0]!r} is not a number")
        out[name] = float(got[0])
    return out


def temp_tag(temp_c):
    tags = {-20.0: "m20", 27.0: "27", 85.0: "85"}
    if temp_c not in tags:
        raise ValueError(f"no sizing prediction at {temp_c:g} C (only -20, 27 and 85)")
    return tags[temp_c]


def predictions(text, corner, temp_c, source):
    tag = f"{corner}_{temp_tag(temp_c)}c"
    names = {"gm": f"pre_gm_{tag}_us", "idda": f"pre_idda_{tag}_ua", "vnwhite": f"pre_vn_white_{tag}_nv",
             "ron": f"chop_ron_{tag}_kohm"}
    got = values(text, names.values(), source)
    for name in names.values():
        if got[name] <= 0:
            raise ValueError(f"{source}: {name} = {got[name]:g} is not positive")
    return {k: got[v] for k, v in names.items()}


def spectra(run_dir):
    """frequency and the input-referred PSDs (V2/Hz) of noise.txt: the
    total, the detector's resistor and the amplifier alone (the total less
    the detector); a contribution is its output noise over the gain,
    onoise / inoise"""
    f, col = noise_fit.read_spectrum(run_dir / "noise.txt", ("inoise_spectrum", "onoise_spectrum", DETECTOR))
    vin, vout = col["inoise_spectrum"], col["onoise_spectrum"]
    if np.any(vin <= 0) or np.any(vout <= 0):
        raise ValueError("noise.txt: a density is not positive")
    gain2 = (vout / vin) ** 2
    psd = {"total": vin ** 2, "det": col[DETECTOR] ** 2 / gain2}
    psd["amp"] = psd["total"] - psd["det"]
    if np.any(psd["amp"] <= 0):
        raise ValueError("noise.txt: the detector's share is not below the total")
    return f, psd


def noise_figures(run_dir, temp_c, ron_kohm):
    f, psd = spectra(run_dir)
    nv = lambda p: float(np.sqrt(p) * 1e9)
    fig = {name: nv(noise_fit.density_at(f, psd["amp"], f0)) for name, f0 in SPOT_HZ.items()}
    fig["vnband_nv"] = nv(noise_fit.band_mean(f, psd["amp"], *BAND))
    w, k, rms = noise_fit.fit_white_flicker(f, psd["amp"])
    fig.update(vnwhite_nv=nv(w), kf_v2=k, fcorner_hz=k / w, fit_rms_pct=100 * rms)
    sw = noise_fit.thermal_psd(ron_kohm * 1e3, temp_c)
    if sw >= w:
        raise ValueError(f"the switches' {nv(sw):.4g} nV/rtHz are not below the white level {nv(w):.4g}")
    fig["vnwhite_pre_nv"] = nv(w - sw)
    fig["vnsw_nv"] = nv(sw)
    fig["vnband_total_nv"] = nv(noise_fit.band_mean(f, psd["total"], *BAND))
    det = nv(noise_fit.band_mean(f, psd["det"], *BAND))
    hand = nv(noise_fit.thermal_psd(R_DET, temp_c))
    fig.update(vndet_nv=det, vndet_hand_nv=hand, det_err_pct=100 * (det / hand - 1))
    return fig


def write_static_noise(path, fig, temp_c):
    """The figures the transient noise bench sizes its trnoise sources from,
    name = value in SI units: the amplifier's white PSD and 1/f coefficient
    as fitted, the preamplifier's white PSD without the switches and the
    switches' own. Written beside run.log for a run with op_ok = 1 only."""
    lines = {"temp_c": temp_c,
             "white_v2_hz": (fig["vnwhite_nv"] * 1e-9) ** 2,
             "kf_v2": fig["kf_v2"],
             "fcorner_hz": fig["fcorner_hz"],
             "white_pre_v2_hz": (fig["vnwhite_pre_nv"] * 1e-9) ** 2,
             "switches_v2_hz": (fig["vnsw_nv"] * 1e-9) ** 2,
             "fit_lo_hz": noise_fit.FIT_LO_HZ,
             "fit_hi_hz": noise_fit.FIT_HI_HZ}
    path.write_text("".join(f"{k} = {v:.6g}\n" for k, v in lines.items()))


def main(environ=os.environ, root=pathlib.Path(".")):
    run_dir, corner, row = (environ.get(k, "") for k in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"))
    if not run_dir or not corner or not re.fullmatch(NUMBER, row.strip()):
        raise ValueError(f"SIGNOFF_DIR, SIGNOFF_CORNER and a numeric SIGNOFF_TEMP must be set (got {row!r})")
    run_dir, row = pathlib.Path(run_dir), float(row)
    log = run_dir / "run.log"
    if not log.is_file():
        raise ValueError(f"{log}: missing")
    run = values(log.read_text(), LOG_FIGURES, str(log))
    cpu = CPU_LINE.findall(log.read_text())
    if len(cpu) != 1:
        raise ValueError(f"{log}: expected one line of ngspice's rusage time, found {len(cpu)}")
    if abs(run["temp_c"] - row) > TEMP_TOL_C:
        raise ValueError(f"temp_c = {run['temp_c']:g}: not the run's temperature {row:g}")
    if run["op_ok"] not in (0.0, 1.0):
        raise ValueError(f"{log}: op_ok = {run['op_ok']:g} is neither 0 nor 1")
    sizing = pathlib.Path(root) / "build" / "sizing.txt"
    if not sizing.is_file():
        raise ValueError(f"{sizing}: missing")
    pred = predictions(sizing.read_text(), corner, row, str(sizing))

    if run["op_ok"] == 1:
        fig = noise_figures(run_dir, run["temp_c"], pred["ron"])
    else:
        fig = dict.fromkeys(("vn100_nv", "vn1k_nv", "vn100k_nv", "vnband_nv", "vnwhite_nv", "vnwhite_pre_nv",
                             "vnsw_nv", "vnband_total_nv", "vndet_nv"), FAIL_NV)
        hand = float(np.sqrt(noise_fit.thermal_psd(R_DET, run["temp_c"])) * 1e9)
        fig.update(kf_v2=1.0, fcorner_hz=1e12, fit_rms_pct=100.0, vndet_hand_nv=hand,
                   det_err_pct=100 * (FAIL_NV / hand - 1))
    fig.update(gm_pred_us=pred["gm"], idda_pred_ua=pred["idda"], vnwhite_pred_nv=pred["vnwhite"],
               gm_err_pct=100 * (run["gm_us"] / pred["gm"] - 1),
               idda_err_pct=100 * (run["idda_ua"] / pred["idda"] - 1),
               vnwhite_err_pct=100 * (fig["vnwhite_pre_nv"] / pred["vnwhite"] - 1))
    if run["op_ok"] == 1:
        write_static_noise(run_dir / "static_noise.txt", fig, run["temp_c"])
    fig["cpu_s"] = float(cpu[0])
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as exc:
        print(f"preamp_static_post: {exc}", file=sys.stderr)
        sys.exit(1)
