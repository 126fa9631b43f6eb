"""Non-overlap of the two chopper phases, from the clock bench's waveforms.

The clock bench (benches/clock.sp) writes the four gate drives of its
measurement run with wrdata (one time column, a header of vector names):
P1 and P2 drive NMOS gates, P1B and P2B PMOS gates. A phase is off while its
NMOS drive is below 10 % of VDD and its PMOS drive above 90 % (the plan,
section 2, nonoverlap). A gap is a stretch of time in which both phases are
off; its kind is 12 when phase 1 was on before it and phase 2 after, 21 the
other way. Crossings are interpolated linearly between the simulator's
points.

Figures (see measure):
  nonoverlap_ns  the least gap over every whole gap after t_start (one with
                 a phase on before it and the other after), both edges; 0
                 when the phases overlap anywhere after t_start or fewer
                 than MIN_CYCLES whole cycles ran (a dead clock)
  gap12_ns, gap21_ns  the least gap of each kind
  gapdiff_ns     mean 12 gap less mean 21 gap (the offset budget, F2)
  duty1_pct, duty2_pct  the time each NMOS drive is above VDD / 2, over the
                 whole cycles between the first and last rise of P1
  cycles_n       whole cycles measured
"""
import re

import numpy as np

NAMES = ("p1", "p1b", "p2", "p2b")
LOW, HIGH = 0.1, 0.9
MIN_CYCLES = 10
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_phases(text, source):
    """time and the four drives from wrdata text with a header line (set
    wr_singlescale, wr_vecnames); any other shape raises ValueError."""
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{source}: no waveform")
    head = [h.lower() for h in lines[0]]
    want = ["time"] + [f"v(xdut.{n})" for n in NAMES]
    if head != want:
        raise ValueError(f"{source}: header {' '.join(lines[0])!r}, expected {' '.join(want)!r}")
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{source}: fewer than two points")
    for k, row in enumerate(rows):
        if len(row) != len(want) or not all(re.fullmatch(NUMBER, x) for x in row):
            raise ValueError(f"{source}: line {k + 2} is not {len(want)} numbers: {' '.join(row)!r}")
    data = np.array(rows, dtype=float)
    t = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(t) <= 0):
        raise ValueError(f"{source}: time does not rise strictly, or a value is not finite")
    return t, data[:, 1], data[:, 2], data[:, 3], data[:, 4]


def crossings(t, v, level, rising=None):
    """times where V passes LEVEL, linearly interpolated; only upward
    (RISING True) or downward (False) passes when RISING is given"""
    d = v - level
    k = np.nonzero((d[:-1] < 0) != (d[1:] < 0))[0]
    if rising is not None:
        k = k[(d[k + 1] > d[k]) == rising]
    return t[k] - d[k] * (t[k + 1] - t[k]) / (d[k + 1] - d[k])


def states(t, p1, p1b, p2, p2b, vdd, t_start):
    """segment bounds (every crossing of the off levels, every point and
    T_START) and, per segment, whether phase 1 and phase 2 are off at its
    middle"""
    cuts = [t, np.array([t_start] if t[0] < t_start < t[-1] else [])]
    for v, level in ((p1, LOW), (p2, LOW), (p1b, HIGH), (p2b, HIGH)):
        cuts.append(crossings(t, v, level * vdd))
    edges = np.unique(np.concatenate(cuts))
    mid = 0.5 * (edges[:-1] + edges[1:])
    off1 = (np.interp(mid, t, p1) < LOW * vdd) & (np.interp(mid, t, p1b) > HIGH * vdd)
    off2 = (np.interp(mid, t, p2) < LOW * vdd) & (np.interp(mid, t, p2b) > HIGH * vdd)
    return edges, off1, off2


def gaps(t, p1, p1b, p2, p2b, vdd, t_start):
    """(gaps, overlap): every whole gap after T_START as (begin, end, kind),
    and whether both phases are on together anywhere after T_START"""
    edges, off1, off2 = states(t, p1, p1b, p2, p2b, vdd, t_start)
    late = edges[:-1] >= t_start
    overlap = bool(np.any(~off1 & ~off2 & late))
    both = off1 & off2
    out = []
    k = 0
    n = len(both)
    while k < n:
        if not both[k]:
            k += 1
            continue
        j = k
        while j + 1 < n and both[j + 1]:
            j += 1
        # whole gaps only: a phase on before and after, inside the window
        if k > 0 and j + 1 < n and edges[k] >= t_start:
            before = 1 if not off1[k - 1] else 2
            after = 1 if not off1[j + 1] else 2
            if before != after:
                out.append((edges[k], edges[j + 1], 10 * before + after))
        k = j + 1
    return out, overlap


def duty(t, p, vdd, rises):
    """fraction of the time between the first and last of RISES that P is
    above VDD / 2"""
    a, b = rises[0], rises[-1]
    grid = np.union1d(t[(t > a) & (t < b)], np.concatenate([[a, b], crossings(t, p, vdd / 2)]))
    grid = grid[(grid >= a) & (grid <= b)]
    mid = 0.5 * (grid[:-1] + grid[1:])
    high = np.interp(mid, t, p) > vdd / 2
    return float(np.sum(np.diff(grid)[high]) / (b - a))


def measure(t, p1, p1b, p2, p2b, vdd, t_start):
    """the figures of the module's docstring, as a dict"""
    found, overlap = gaps(t, p1, p1b, p2, p2b, vdd, t_start)
    rises = crossings(t, p1, vdd / 2, rising=True)
    rises = rises[rises >= t_start]
    cycles = max(0, len(rises) - 1)
    fig = {"cycles_n": float(cycles)}
    g12 = np.array([e - b for b, e, kind in found if kind == 12])
    g21 = np.array([e - b for b, e, kind in found if kind == 21])
    dead = cycles < MIN_CYCLES or len(g12) < MIN_CYCLES or len(g21) < MIN_CYCLES
    if overlap or dead:
        fig.update(nonoverlap_ns=0.0, gap12_ns=0.0, gap21_ns=0.0, gapdiff_ns=0.0,
                   duty1_pct=0.0, duty2_pct=0.0)
        return fig
    fig["gap12_ns"] = float(g12.min() * 1e9)
    fig["gap21_ns"] = float(g21.min() * 1e9)
    fig["nonoverlap_ns"] = min(fig["gap12_ns"], fig["gap21_ns"])
    fig["gapdiff_ns"] = float((g12.mean() - g21.mean()) * 1e9)
    fig["duty1_pct"] = 100.0 * duty(t, p1, vdd, rises)
    fig["duty2_pct"] = 100.0 * duty(t, p2, vdd, rises)
    return fig
