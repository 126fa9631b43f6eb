"""Tests of benches/noise_fit.py on made-up spectra whose white level and
1/f corner are known, and on missing and garbled wrdata files."""
import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import noise_fit  # noqa: E402

F = 10 * 10 ** (np.arange(251) / 50)          # 10 Hz to 1 MHz, 50 a decade, as the bench


def spectrum(white_nv, corner_hz, ripple=0.0):
    """PSD (V2/Hz) of W + K / f, with a deterministic ripple of RIPPLE about it"""
    w = (white_nv * 1e-9) ** 2
    return w * (1 + corner_hz / F) * (1 + ripple * np.sin(np.arange(F.size) * 1.3))


def wrdata(path, columns):
    names = ["frequency", *columns]
    rows = [" ".join(f"{x:.8e}" for x in r) for r in np.column_stack([F, *columns.values()])]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("white_nv,corner_hz", [(47.0, 6000.0), (30.0, 800.0)])
def test_white_level_and_corner_recovered_within_1_pct(white_nv, corner_hz):
    w, k, rms = noise_fit.fit_white_flicker(F, spectrum(white_nv, corner_hz, ripple=0.02))
    assert abs(math.sqrt(w) * 1e9 / white_nv - 1) < 0.01
    assert abs(k / w / corner_hz - 1) < 0.01
    assert 0.005 < rms < 0.03


def test_fit_by_a_second_method():
    # two points far apart on an exact spectrum give W and K by hand
    p = spectrum(52.0, 4000.0)
    i1, i2 = np.argmin(abs(F - 100)), np.argmin(abs(F - 1e5))
    k = (p[i1] - p[i2]) / (1 / F[i1] - 1 / F[i2])
    w = p[i2] - k / F[i2]
    wf, kf, rms = noise_fit.fit_white_flicker(F, p)
    assert abs(wf / w - 1) < 1e-6 and abs(kf / k - 1) < 1e-6 and rms < 1e-9


@pytest.mark.parametrize("first,second", [(500.0, 9000.0), (9000.0, 500.0)])
def test_two_spectra_keep_their_own_corners(first, second):
    fits = [noise_fit.fit_white_flicker(F, spectrum(40.0, c)) for c in (first, second)]
    assert abs(fits[0][1] / fits[0][0] / first - 1) < 1e-6
    assert abs(fits[1][1] / fits[1][0] / second - 1) < 1e-6


def test_the_range_is_the_one_given():
    # a 1/f^2 rise below 100 Hz is outside the default range and ignored
    p = spectrum(40.0, 2000.0) + (40e-9) ** 2 * (50.0 / F) ** 2 * (F < 100)
    w, k, _ = noise_fit.fit_white_flicker(F, p)
    assert abs(k / w / 2000.0 - 1) < 1e-3
    w2, k2, _ = noise_fit.fit_white_flicker(F, p, f_lo=10.0)
    assert abs(k2 / w2 / 2000.0 - 1) > 0.01


def test_white_spectrum_gives_zero_and_a_negative_coefficient_fails():
    w, k, _ = noise_fit.fit_white_flicker(F, spectrum(40.0, 0.0))
    assert k == 0.0 and abs(math.sqrt(w) * 1e9 - 40.0) < 1e-6
    falling = (40e-9) ** 2 * (1 - 50.0 / F)
    with pytest.raises(ValueError, match="negative"):
        noise_fit.fit_white_flicker(F, falling)


def test_too_few_points_fail():
    with pytest.raises(ValueError, match="fewer than"):
        noise_fit.fit_white_flicker(F, spectrum(40.0, 100.0), f_lo=1e5, f_hi=1.1e5)


def test_band_mean_against_the_integral():
    # mean of W + K / f over 100 Hz to 1 kHz is W + K ln 10 / 900
    w, corner = (40e-9) ** 2, 6000.0
    got = noise_fit.band_mean(F, spectrum(40.0, corner), 100.0, 1e3)
    assert abs(got / (w + w * corner * math.log(10) / 900) - 1) < 1e-3


def test_band_edges_between_points_are_interpolated():
    got = noise_fit.band_mean(F, spectrum(40.0, 0.0), 123.4, 876.5)
    assert abs(got / (40e-9) ** 2 - 1) < 1e-9


def test_density_at_follows_a_power_law_and_refuses_outside():
    p = 1e-12 / F
    assert abs(noise_fit.density_at(F, p, 333.0) * 333.0 / 1e-12 - 1) < 1e-9
    with pytest.raises(ValueError, match="outside"):
        noise_fit.density_at(F, p, 2e6)


def test_thermal_psd_is_4ktr():
    # 100 kohm at 27 C: 40.7 nV/rtHz by hand
    assert abs(math.sqrt(noise_fit.thermal_psd(100e3, 27.0)) * 1e9 - 40.71) < 0.01


def test_read_spectrum_returns_the_named_columns(tmp_path):
    a, b = spectrum(40.0, 100.0), spectrum(60.0, 9000.0)
    wrdata(tmp_path / "n.txt", {"x": np.sqrt(a), "y": np.sqrt(b)})
    f, col = noise_fit.read_spectrum(tmp_path / "n.txt", ("y", "x"))
    assert np.allclose(f, F) and np.allclose(col["x"] ** 2, a, rtol=1e-7) and np.allclose(col["y"] ** 2, b, rtol=1e-7)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ValueError, match="no noise spectrum"):
        noise_fit.read_spectrum(tmp_path / "noise.txt", ("inoise_spectrum",))


@pytest.mark.parametrize("damage,message", [
    (lambda t: t.replace("inoise_spectrum", "onoise_spectrum", 1), "one column 'inoise_spectrum'"),
    (lambda t: t.replace("e-08", "e-0x", 1), "garbled"),
    (lambda t: "\n".join(t.splitlines()[:4]) + "\n", "fewer than"),
    (lambda t: t.replace("1.00000000e+01 ", "2.00000000e+04 ", 1), "does not rise"),
    (lambda t: t.replace("e-08\n", "e-08 7\n", 1), "unequal length"),
    (lambda t: "", "empty"),
])
def test_garbled_spectrum_fails(tmp_path, damage, message):
    wrdata(tmp_path / "noise.txt", {"inoise_spectrum": np.sqrt(spectrum(40.0, 100.0))})
    text = damage((tmp_path / "noise.txt").read_text())
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(ValueError, match=message):
        noise_fit.read_spectrum(tmp_path / "noise.txt", ("inoise_spectrum",))


def test_nan_in_spectrum_fails(tmp_path):
    v = np.sqrt(spectrum(40.0, 100.0))
    v[7] = np.nan
    wrdata(tmp_path / "noise.txt", {"inoise_spectrum": v})
    with pytest.raises(ValueError, match="not finite"):
        noise_fit.read_spectrum(tmp_path / "noise.txt", ("inoise_spectrum",))
