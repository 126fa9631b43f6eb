"""Tests of the non-overlap measurement (benches/clock_gaps.py) on
piecewise-linear chopper drives built here, whose gaps between the 10 % and
90 % points are known exactly. Every edge is a straight ramp over RAMP (0 to
VDD), sampled only at its corners, so each crossing lies between two points
and must be interpolated. tests/test_clock_bench.py builds its phases.txt
with waves() and wrdata_text() from here."""
import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("clock_gaps", ROOT / "benches" / "clock_gaps.py")
cg = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cg)

VDD = 1.2
PERIOD = 10e-6
RAMP = 200e-9
NS = 1e-9
HEADER = "time v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b)"


def _trapezoids(intervals, ramp, high):
    """breakpoints (t, v) of a drive that is HIGH over each (a, b): its rise
    passes 10 % of the swing at a, its fall at b"""
    pts = []
    for a, b in intervals:
        pts += [(a - 0.1 * ramp, 0.0), (a + 0.9 * ramp, high), (b - 0.9 * ramp, high), (b + 0.1 * ramp, 0.0)]
    return pts


def waves(g12_ns, g21_ns, n=12, duty=0.5, ramp=RAMP, vdd=VDD, shift_ns=(0, 0, 0, 0), t0=2e-6):
    """(t, p1, p1b, p2, p2b) of N cycles from T0: in cycle k phase 1 is on
    from its 10 % point at T0 + k PERIOD + G21 to T0 + (k + DUTY) PERIOD,
    phase 2 from there + G12 to the next cycle's start (G12 and G21 in ns, a
    number or one per cycle). Phase 2 is on before the first cycle and after
    the last, to T0 + (N + 0.5) PERIOD. Each PMOS drive is its NMOS drive's
    complement. SHIFT_NS moves P1, P1B, P2 and P2B later by so many ns.
    Points only at the drives' corners."""
    g12 = np.broadcast_to(np.asarray(g12_ns, float) * NS, (n,))
    g21 = np.broadcast_to(np.asarray(g21_ns, float) * NS, (n,))
    start = t0 + PERIOD * np.arange(n)
    t_end = t0 + (n + 0.5) * PERIOD
    p1 = [(0.0, 0.0)] + _trapezoids([(s + a, s + duty * PERIOD) for s, a in zip(start, g21)], ramp, vdd)
    on2 = [(s + duty * PERIOD + b, s + PERIOD) for s, b in zip(start, g12)]
    on2[-1] = (on2[-1][0], t_end + 10 * ramp)
    p2 = [(0.0, vdd), (t0 - 0.9 * ramp, vdd), (t0 + 0.1 * ramp, 0.0)] + _trapezoids(on2, ramp, vdd)
    drives = []
    for pts, comp, shift in ((p1, False, shift_ns[0]), (p1, True, shift_ns[1]),
                             (p2, False, shift_ns[2]), (p2, True, shift_ns[3])):
        tt = np.array([p[0] for p in pts]) + shift * NS
        vv = np.array([p[1] for p in pts])
        drives.append((tt, vdd - vv if comp else vv))
    t = np.unique(np.concatenate([[0.0, t_end]] + [d[0] for d in drives]))
    t = t[(t >= 0) & (t <= t_end)]
    return (t,) + tuple(np.interp(t, tt, vv) for tt, vv in drives)


def wrdata_text(t, *drives):
    """the waveforms as ngspice's wrdata writes them (wr_singlescale, wr_vecnames)"""
    rows = np.column_stack((t,) + drives)
    return f" {HEADER}\n" + "".join(" " + " ".join(f"{x:.8e}" for x in r) + "\n" for r in rows)


def measure(w, t_start=0.0, vdd=VDD):
    return cg.measure(*w, vdd, t_start)


def ns(x):
    return pytest.approx(x, abs=1e-6)


# ---- the gaps

@pytest.mark.parametrize("g12,g21", [(60, 80), (80, 60)])
def test_unequal_gaps_in_both_orders(g12, g21):
    fig = measure(waves(g12, g21))
    assert fig["nonoverlap_ns"] == ns(60)
    assert fig["gap12_ns"] == ns(g12) and fig["gap21_ns"] == ns(g21)
    assert fig["gapdiff_ns"] == ns(g12 - g21)
    assert fig["cycles_n"] == 11


@pytest.mark.parametrize("gap", [49.9, 50.1])
def test_gap_just_under_and_over_50_ns_is_measured_as_it_is(gap):
    # the 50 ns limit is signoff's; the figure must be exact on both sides of it
    for g12, g21 in ((gap, 70), (70, gap)):
        assert measure(waves(g12, g21))["nonoverlap_ns"] == ns(gap)


@pytest.mark.parametrize("kind", ["12", "21"])
@pytest.mark.parametrize("cycle", [0, 5, 11])
def test_one_short_gap_sets_the_least(kind, cycle):
    # one cycle's gap of 55 ns among 60 and 80: first, middle and last cycle
    g12, g21 = np.full(12, 60.0), np.full(12, 80.0)
    if kind == "12":
        g12[cycle] = 55.0
    else:
        g21[cycle] = 55.0
    fig = measure(waves(g12, g21))
    assert fig["nonoverlap_ns"] == ns(55)
    assert fig["gap12_ns"] == ns(g12.min()) and fig["gap21_ns"] == ns(g21.min())
    assert fig["gapdiff_ns"] == ns(g12.mean() - g21.mean())


@pytest.mark.parametrize("g12,g21", [(-30, 80), (80, -30)])
def test_overlap_gives_zero(g12, g21):
    # a phase turns on 30 ns before the other's 10 % point: both on together
    fig = measure(waves(g12, g21))
    assert fig["nonoverlap_ns"] == 0 and fig["gap12_ns"] == 0 and fig["gap21_ns"] == 0
    assert fig["duty1_pct"] == 0 and fig["gapdiff_ns"] == 0


def test_overlap_in_one_cycle_gives_zero():
    g12 = np.full(12, 60.0)
    g12[7] = -5.0
    assert measure(waves(g12, 80))["nonoverlap_ns"] == 0


def test_overlap_before_t_start_is_not_counted():
    # the first cycle overlaps; t_start after its end leaves 11 clean cycles
    g12 = np.full(13, 60.0)
    g12[0] = -40.0
    t_start = 2e-6 + PERIOD - 1e-6
    fig = measure(waves(g12, 80, n=13), t_start=t_start)
    assert fig["nonoverlap_ns"] == ns(60) and fig["cycles_n"] == 11
    assert measure(waves(g12, 80, n=13))["nonoverlap_ns"] == 0


def test_gaps_after_t_start_outside_the_whole_cycles_count_too():
    # t_start at 0.7 of cycle 0: the whole cycles run from cycle 1's rise of
    # P1 to cycle 11's. The 21 gap just before cycle 1's rise and the 12 gap
    # after cycle 11's lie outside them but after t_start, and each sets the
    # least when short: every gap after t_start is a gap between the phases
    # (stricter than whole cycles only; the module's docstring says "every
    # whole cycle", its code counts every whole gap)
    t_start = 2e-6 + 0.7 * PERIOD
    g21 = np.full(12, 80.0)
    g21[1] = 55.0
    fig = measure(waves(60, g21), t_start=t_start)
    assert fig["cycles_n"] == 10 and fig["gap21_ns"] == ns(55)
    g12 = np.full(12, 70.0)
    g12[11] = 58.0
    fig = measure(waves(g12, 80), t_start=t_start)
    assert fig["cycles_n"] == 10 and fig["gap12_ns"] == ns(58)


def test_overlap_after_t_start_before_the_clock_runs_gives_zero():
    # both phases on (P1 half way, phase 2 on) from 0 until 1 us before the
    # first cycle, points every 100 ns there: an overlap after t_start, though
    # outside the cycles, gives 0 ("anywhere after t_start")
    t, *d = waves(60, 80, t0=5e-6)
    t2 = np.union1d(t, np.linspace(0, 5e-6, 51))
    p1, p1b, p2, p2b = (np.interp(t2, t, v) for v in d)
    p1 = np.where(t2 <= 4e-6, VDD / 2, p1)
    assert measure((t2, p1, p1b, p2, p2b), t_start=3e-6)["nonoverlap_ns"] == 0
    assert measure((t2, p1, p1b, p2, p2b), t_start=4.5e-6)["nonoverlap_ns"] == ns(60)


def test_overlap_right_after_t_start_between_two_points_gives_zero():
    # P1 falls linearly from VDD / 2 at 0 s to 0 at 4.82 us (no point between):
    # above 10 % until 3.86 us, while phase 2 is on, so the phases overlap
    # from t_start (3 us) to 3.86 us
    t, p1, p1b, p2, p2b = waves(60, 80, t0=5e-6)
    p1 = np.where(t == 0, VDD / 2, p1)
    assert t[1] > 4.8e-6 and p1[1] == 0
    assert measure((t, p1, p1b, p2, p2b), t_start=3e-6)["nonoverlap_ns"] == 0


@pytest.mark.parametrize("n,cycles,alive", [(11, 10, True), (10, 9, False)])
def test_ten_whole_cycles_just_enough_and_one_short(n, cycles, alive):
    fig = measure(waves(60, 80, n=n))
    assert fig["cycles_n"] == cycles
    assert fig["nonoverlap_ns"] == (ns(60) if alive else 0)


def test_dead_clock_gives_zero():
    t = np.linspace(0, 100e-6, 50)
    on, off = np.full_like(t, VDD), np.zeros_like(t)
    fig = measure((t, on, off, off, on))      # phase 1 held on, phase 2 off
    assert fig["nonoverlap_ns"] == 0 and fig["cycles_n"] == 0


@pytest.mark.parametrize("shift,g12,g21", [
    ((0, 25, 0, 0), 55, 80),     # P1B late: phase 1 off later, gap 12 shorter
    ((0, -20, 0, 0), 80, 60),    # P1B early: phase 1 on sooner, gap 21 shorter
    ((0, 0, 0, 35), 80, 45),     # P2B late: phase 2 off later, gap 21 shorter
    ((0, 0, 0, -15), 65, 80),    # P2B early: phase 2 on sooner, gap 12 shorter
    ((10, 0, 0, 0), 70, 80),     # P1 late against its PMOS: its fall sets gap 12
    ((0, 0, -12, 0), 68, 80)])   # P2 early: its rise sets gap 12
def test_each_of_the_four_drives_can_set_the_gap(shift, g12, g21):
    fig = measure(waves(80, 80, shift_ns=shift))
    assert fig["gap12_ns"] == ns(g12) and fig["gap21_ns"] == ns(g21)
    assert fig["nonoverlap_ns"] == ns(min(g12, g21))


def test_pmos_level_is_90_percent_not_10():
    # P1B rising to only 0.85 VDD never lets phase 1 turn off: it overlaps phase 2
    t, p1, p1b, p2, p2b = waves(60, 80)
    fig = measure((t, p1, np.minimum(p1b, 0.85 * VDD), p2, p2b))
    assert fig["nonoverlap_ns"] == 0
    # and an NMOS drive that falls only to 0.15 VDD keeps phase 2 on
    fig = measure((t, p1, p1b, np.maximum(p2, 0.15 * VDD), p2b))
    assert fig["nonoverlap_ns"] == 0


def test_levels_follow_the_supply():
    # the same drives at 1.0 V measured with vdd 1.0: the same gaps
    fig = measure(waves(60, 80, vdd=1.0), vdd=1.0)
    assert fig["gap12_ns"] == ns(60) and fig["gap21_ns"] == ns(80)


def test_duty_cycles_by_hand():
    # phase 1 on from 80 ns to 4 us of each 10 us cycle, phase 2 from 4.06 us
    # to 10 us; a 200 ns ramp passes VDD / 2 at 0.4 of it, 80 ns after its
    # 10 % point on a rise and 80 ns before it on a fall: P1 is above VDD / 2
    # for 4000 - 80 - 160 = 3760 ns, P2 for 6000 - 60 - 160 = 5780 ns
    fig = measure(waves(60, 80, duty=0.4))
    assert fig["duty1_pct"] == pytest.approx(37.6, abs=1e-6)
    assert fig["duty2_pct"] == pytest.approx(57.8, abs=1e-6)
    assert fig["nonoverlap_ns"] == ns(60)


# ---- crossings between coarse points

def test_crossing_interpolated_between_two_points():
    t = np.array([0.0, 100e-9, 300e-9])
    v = np.array([0.0, 1.2, 0.0])
    assert cg.crossings(t, v, 0.12) == pytest.approx([10e-9, 280e-9], abs=1e-18)
    assert cg.crossings(t, v, 0.12, rising=True) == pytest.approx([10e-9], abs=1e-18)
    assert cg.crossings(t, v, 0.12, rising=False) == pytest.approx([280e-9], abs=1e-18)


def test_gaps_from_a_coarse_uniform_grid():
    # 1 us ramps sampled every 70 ns: each 10 % point, 100 ns into its ramp,
    # has both neighbours on the ramp, so the interpolation is exact
    t, *d = waves(60, 80, ramp=1e-6)
    grid = np.arange(0, t[-1], 70e-9)
    fig = measure((grid,) + tuple(np.interp(grid, t, v) for v in d))
    assert fig["gap12_ns"] == ns(60) and fig["gap21_ns"] == ns(80)


# ---- reading wrdata

def test_wrdata_text_reads_back():
    w = waves(60, 80)
    t, p1, p1b, p2, p2b = cg.read_phases(wrdata_text(*w), "phases.txt")
    assert len(t) == len(w[0]) and np.allclose(p1b, w[2])
    assert cg.measure(t, p1, p1b, p2, p2b, VDD, 0.0)["nonoverlap_ns"] == pytest.approx(60, abs=1e-3)


GOOD_TEXT = wrdata_text(*waves(60, 80, n=3))


def _line(text, k, new):
    lines = text.splitlines()
    lines[k] = new
    return "\n".join(lines) + "\n"


def _field(text, k, col, new):
    """TEXT with field COL of line K replaced (or dropped when NEW is None,
    or NEW added after it when COL is past the end), the line's time kept"""
    fields = text.splitlines()[k].split()
    if col >= len(fields):
        fields.append(new)
    elif new is None:
        del fields[col]
    else:
        fields[col] = new
    return _line(text, k, " " + " ".join(fields))


T3 = GOOD_TEXT.splitlines()[3].split()[0]
LAST = len(GOOD_TEXT.splitlines()) - 1


def test_edited_lines_read_when_still_good():
    # the edits below change only what they say: good values in their place read
    # (line 5 is the fifth point; field 3 is P2)
    assert cg.read_phases(_field(GOOD_TEXT, 5, 3, "0.5"), "phases.txt")[3][4] == 0.5
    assert cg.read_phases(_field(GOOD_TEXT, 5, 3, "-5E-01"), "phases.txt")[3][4] == -0.5
    assert cg.read_phases(_field(GOOD_TEXT, LAST, 0, "1e3"), "phases.txt")[0][-1] == 1e3


@pytest.mark.parametrize("text", [
    "",                                                              # empty file
    " \n\n",                                                         # blank lines only
    GOOD_TEXT.replace("v(xdut.p1b) v(xdut.p2)", "v(xdut.p2) v(xdut.p1b)"),  # columns in another order
    GOOD_TEXT.replace(" v(xdut.p2b)", ""),                           # a column short in the header
    GOOD_TEXT.replace("v(xdut.p1)", "v(p1)"),                        # another net
    "\n".join(GOOD_TEXT.splitlines()[1:]) + "\n",                    # no header
    GOOD_TEXT.splitlines()[0] + "\n" + GOOD_TEXT.splitlines()[1] + "\n",   # one point
    _field(GOOD_TEXT, 5, 3, "abc"),                                  # garbled value
    _field(GOOD_TEXT, 5, 3, "1.2.3"),
    _field(GOOD_TEXT, 5, 0, "1e-6x"),                                # garbled time
    _field(GOOD_TEXT, 5, 3, None),                                   # a value short
    _field(GOOD_TEXT, 5, 9, "0.0"),                                  # a value too many
    _field(GOOD_TEXT, 5, 3, "nan"),                                  # NaN
    _field(GOOD_TEXT, 5, 3, "NaN"),
    _field(GOOD_TEXT, 5, 0, "nan"),                                  # NaN time
    _field(GOOD_TEXT, 5, 3, "inf"),                                  # not finite
    _field(GOOD_TEXT, 5, 3, "1e999"),                                # overflows to inf
    _field(GOOD_TEXT, LAST, 0, "1e999"),                             # the last time overflows to inf
    _line(GOOD_TEXT, 4, GOOD_TEXT.splitlines()[3]),                  # time repeated
    _field(GOOD_TEXT, 4, 0, T3),                                     # time repeated, values not
    _field(GOOD_TEXT, 4, 0, "0.0"),                                  # time falls back
    GOOD_TEXT + "Error: no such vector xdut.p1\n",                   # a message after the data
])
def test_unreadable_waveform_raises(text):
    with pytest.raises(ValueError):
        cg.read_phases(text, "phases.txt")


def test_header_case_and_spacing_are_free():
    text = GOOD_TEXT.replace(HEADER, "TIME   V(XDUT.P1)\tv(xdut.p1b) v(xdut.p2) v(xdut.p2b)")
    assert len(cg.read_phases(text, "phases.txt")[0]) == len(GOOD_TEXT.splitlines()) - 1
