import math
import pathlib

import numpy as np

K_B = 1.380649e-23
# the fit's default range, and the least number of spectrum points in it
FIT_LO_HZ = 100.0
FIT_HI_HZ = 100e3
MIN_POINTS = 5
# A fitted 1/f coefficient below zero by less than this share of the white
# level at the range's start is read as zero: a spectrum that is the
# difference of two (the switches taken out) carries rounding of that size.
K_ZERO_TOL = 1e-3


def read_spectrum(path, names):
    """frequency and the columns NAMES of a wrdata file written with
    wr_singlescale and wr_vecnames (a line of names, then rows of numbers);
    a missing file or column, a garbled or non-finite number, a frequency
    that does not rise or fewer than MIN_POINTS rows raise ValueError"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no noise spectrum (the .noise run wrote none)")
    lines = [l.split() for l in path.read_text().splitlines() if l.strip()]
    if not lines:
        raise ValueError(f"{path}: empty noise spectrum")
    head = lines[0]
    for name in ("frequency", *names):
        if head.count(name) != 1:
            raise ValueError(f"{path}: expected one column '{name}' in its first line, found {head.count(name)}")
    rows = lines[1:]
    if len(rows) < MIN_POINTS:
        raise ValueError(f"{path}: {len(rows)} rows, fewer than {MIN_POINTS}")
    if any(len(r) != len(head) for r in rows):
        raise ValueError(f"{path}: rows of unequal length, or not one number a column of its first line")
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as exc:
        raise ValueError(f"{path}: garbled number ({exc})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    f = data[:, head.index("frequency")]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError(f"{path}: the frequency does not rise from above 0")
    return f, {n: data[:, head.index(n)] for n in names}


def density_at(f, psd, f0):
    """PSD at F0, interpolated in log-log between the points about it"""
    if not f[0] * (1 - 1e-9) <= f0 <= f[-1] * (1 + 1e-9):
        raise ValueError(f"{f0:g} Hz is outside the spectrum's {f[0]:g} to {f[-1]:g} Hz")
    if np.any(psd <= 0):
        raise ValueError("a density is not positive")
    return float(np.exp(np.interp(math.log(f0), np.log(f), np.log(psd))))


def band_mean(f, psd, f1, f2):
    """mean PSD over F1 to F2 in linear frequency (the integral over the
    band divided by its width), trapezoids on the points in the band and
    the band's interpolated edges"""
    if not f1 < f2:
        raise ValueError(f"band {f1:g} to {f2:g} Hz is empty")
    inside = (f > f1) & (f < f2)
    x = np.concatenate(([f1], f[inside], [f2]))
    y = np.concatenate(([density_at(f, psd, f1)], psd[inside], [density_at(f, psd, f2)]))
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)) / (f2 - f1))


def fit_white_flicker(f, psd, f_lo=FIT_LO_HZ, f_hi=FIT_HI_HZ):
    """(W, K, rms relative residual) of PSD(f) = W + K / f by least squares
    on the relative error, over the points from F_LO to F_HI; a white level
    at or below zero, a clearly negative K or too few points raise"""
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if np.count_nonzero(sel) < MIN_POINTS:
        raise ValueError(f"{np.count_nonzero(sel)} points from {f_lo:g} to {f_hi:g} Hz, fewer than {MIN_POINTS}")
    fs, ps = f[sel], psd[sel]
    if np.any(ps <= 0):
        raise ValueError("a density in the fit's range is not positive")
    a = np.column_stack((1 / ps, 1 / (fs * ps)))
    (w, k), *_ = np.linalg.lstsq(a, np.ones_like(fs), rcond=None)
    if w <= 0:
        raise ValueError(f"fitted white level {w:g} V2/Hz is not positive")
    if k < 0:
        if -k / f_lo > K_ZERO_TOL * w:
            raise ValueError(f"fitted 1/f coefficient {k:g} V2 is negative")
        k = 0.0
    rms = float(np.sqrt(np.mean(((w + k / fs) / ps - 1) ** 2)))
    return float(w), float(k), rms


def thermal_psd(r_ohm, temp_c):
    """4kTR (V2/Hz) at TEMP_C"""
    return 4 * K_B * (temp_c + 273.15) * r_ohm
