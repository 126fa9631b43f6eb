"""Post script of the clock bench (benches/clock.sp): checks that the trim
search ran at 27 C and the measurement at the row's temperature (each read
back from the deck's probe resistor, design review R12), and that the code
the deck chose is the one its two printed search frequencies give.

Reads the run's log ($SIGNOFF_DIR/run.log), the row's temperature
(SIGNOFF_TEMP) and the trim table, the .csparam lines of the deck as run
($SIGNOFF_DIR/run.sp, where signoff inlines them from the readout netlist),
or else of build/spice/readout.spice. The fit is redone here with numpy:
T_half = k R(code) + t_d through the two codes' half periods, every code's
frequency predicted, the code nearest the aim in log ratio chosen; a missing
frequency or k <= 0 holds the first search code (search_ok = 0).

Prints search_check = 1 when all holds, and beside the bench's figures the
sizing's (build/sizing.txt): fchop_pred_khz, the frequency sizing/
oscillator.tcl predicts at the run's corner and temperature with the code
it expects the search to pick (code_pred), fpred_err_pct (the bench against
it; -100 when the clock is dead) and code_step (the code chosen less
code_pred). The sizing's cross-check at one point, tt and 27 C, is held by
the own rows chop_frequency_vs_sizing (fpred_err_pct within +/-10 %) and
chop_frequency_code (code_step within +/-1) of signoff/readout.toml, not by
failing the run, so that a fault that moves the clock fails a row and does
not void its runs.

From the measurement run's four chopper drives ($SIGNOFF_DIR/phases.txt) it
prints nonoverlap_ns (the specification's figure), gap12_ns, gap21_ns,
gapdiff_ns, duty1_pct, duty2_pct and cycles_n (benches/clock_gaps.py), and
beside them nonoverlap_pred_ns (sizing/clock.tcl) and nonoverlap_err_pct,
which the own row nonoverlap_vs_sizing holds within +/-30 % at tt and 27 C.

Exits non-zero with a message, and prints nothing, when a temperature is off by more than 0.5 C, a figure or the
table is missing, garbled or printed twice, or the code disagrees. The
frequencies are only read: signoff judges them as the deck printed them.
"""
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import clock_gaps  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("temp_row_c", "temp_search_c", "temp_meas_c",
           "fclk_a_khz", "fph_a_khz", "fclk_b_khz", "fph_b_khz", "search_ok", "code_chosen",
           "fchop_khz", "clkout_max_v", "vce_max_v", "phases_t_start_s", "vdd_v")
TABLE = tuple(f"osc_seg_c{c}" for c in range(8)) + ("osc_search_a", "osc_search_b", "osc_f_aim_khz")
SEARCH_TEMP_C = 27.0
TEMP_TOL_C = 0.5
# the printed frequencies carry 6 digits: codes whose log-ratio errors differ
# by less than this are equally near the aim
TIE_TOL = 1e-4


def values(text, names, pattern, source):
    """name -> float for each of NAMES, each given once as PATTERN's
    (name, value) match; missing, repeated or non-numeric values raise."""
    found = {}
    for name, value in re.findall(pattern, text, re.M):
        found.setdefault(name, []).append(value)
    out = {}
    for name in names:
        got = found.get(name, [])
        if len(got) != 1:
            raise ValueError(f"{source}: expected one '{name} = number', found {len(got)}")
        if not re.fullmatch(NUMBER, got[0]):
            raise ValueError(f"{source}: {name} = {got[0]!r} is not a number")
        out[name] = float(got[0])
    return out


def run_figures(text, source, names=FIGURES):
    return values(text, names, r"^(\w+)\s*=\s*(.*?)\s*$", source)


def trim_table(text, source):
    return values(text, TABLE, r"^\.csparam\s+(\w+)\s*=\s*(.*?)\s*$", source)


def code_errors(seg, a, b, aim_khz, fa_khz, fb_khz):
    """|ln(f(code) / aim)| of every code from the fit through codes A and B,
    or None where the search cannot fit (a missing frequency, k <= 0)."""
    if fa_khz <= 0 or fb_khz <= 0:
        return None
    ta, tb = 0.5 / fa_khz, 0.5 / fb_khz
    k = (ta - tb) / (seg[a] - seg[b])
    if k <= 0:
        return None
    th = k * seg + (ta - k * seg[a])
    return np.where(th > 0, np.abs(np.log(0.5 / np.where(th > 0, th, 1.0) / aim_khz)), np.inf)


def check_temperatures(fig, row_c, at_row=("temp_row_c", "temp_meas_c"), search=("temp_search_c",)):
    for name in search:
        if abs(fig[name] - SEARCH_TEMP_C) > TEMP_TOL_C:
            raise ValueError(f"{name} = {fig[name]}: the search ran off 27 C")
    for name in at_row:
        if abs(fig[name] - row_c) > TEMP_TOL_C:
            raise ValueError(f"{name} = {fig[name]}: not the row's temperature {row_c}")


def check_code(fig, table):
    seg = np.array([table[f"osc_seg_c{c}"] for c in range(8)])
    a, b = int(table["osc_search_a"]), int(table["osc_search_b"])
    if a == b or not (0 <= a < 8 and 0 <= b < 8) or seg[a] == seg[b]:
        raise ValueError(f"search codes {a} and {b}: two codes of distinct R are needed")
    code = fig["code_chosen"]
    if code not in range(8) or fig["search_ok"] not in (0, 1):
        raise ValueError(f"code_chosen = {code}, search_ok = {fig['search_ok']}: not a code and a flag")
    err = code_errors(seg, a, b, table["osc_f_aim_khz"], fig["fclk_a_khz"], fig["fclk_b_khz"])
    if err is None:
        if fig["search_ok"] != 0 or code != a:
            raise ValueError(f"the search cannot fit, so code {a} and search_ok = 0 are due; "
                             f"the deck gave code {code:g}, search_ok = {fig['search_ok']:g}")
        return
    if fig["search_ok"] != 1 or err[int(code)] > err.min() + TIE_TOL:
        raise ValueError(f"the search frequencies give code {int(np.argmin(err))}; "
                         f"the deck gave code {code:g}, search_ok = {fig['search_ok']:g}")


def temp_tag(temp_c, source):
    """The sizing's name part for TEMP_C (m20, 27, 85)."""
    tags = {-20.0: "m20", 27.0: "27", 85.0: "85"}
    if temp_c not in tags:
        raise ValueError(f"{source}: no prediction at {temp_c} C (only -20, 27 and 85)")
    return tags[temp_c]


def prediction(text, corner, temp_c, source):
    """The sizing's predicted fchop (kHz) and code at CORNER and TEMP_C."""
    f_name, c_name = f"fchop_{corner}_{temp_tag(temp_c, source)}c_khz", f"osc_code_{corner}"
    got = values(text, (f_name, c_name), r"^(\w+)\s*=\s*(.*?)\s*$", source)
    if got[f_name] <= 0:
        raise ValueError(f"{source}: {f_name} = {got[f_name]} is not a frequency")
    return got[f_name], got[c_name]


def against_prediction(fig, f_pred, code_pred):
    """fpred_err_pct and code_step of the run against the sizing's figures."""
    err = 100.0 * (fig["fchop_khz"] / f_pred - 1.0) if fig["fchop_khz"] > 0 else -100.0
    return err, fig["code_chosen"] - code_pred


def gap_prediction(text, corner, temp_c, source):
    """The sizing's predicted non-overlap (ns) at CORNER and TEMP_C."""
    name = f"nonoverlap_{corner}_{temp_tag(temp_c, source)}c_ns"
    got = values(text, (name,), r"^(\w+)\s*=\s*(.*?)\s*$", source)[name]
    if got <= 0:
        raise ValueError(f"{source}: {name} = {got} is not a time")
    return got


def phase_figures(run_dir, fig):
    """clock_gaps' figures from the measurement run's phases.txt"""
    path = run_dir / "phases.txt"
    t, p1, p1b, p2, p2b = clock_gaps.read_phases(path.read_text(), str(path))
    return clock_gaps.measure(t, p1, p1b, p2, p2b, fig["vdd_v"], fig["phases_t_start_s"])


def read_table(run_dir, root):
    for path in (run_dir / "run.sp", root / "build" / "spice" / "readout.spice"):
        if path.is_file() and ".csparam" in path.read_text():
            return trim_table(path.read_text(), str(path))
    raise ValueError(f"no trim table in {run_dir / 'run.sp'} nor in build/spice/readout.spice")


def main(environ=os.environ, root=pathlib.Path(".")):
    run_dir = environ.get("SIGNOFF_DIR", "")
    row = environ.get("SIGNOFF_TEMP", "")
    if not run_dir or not re.fullmatch(NUMBER, row.strip()):
        raise ValueError(f"SIGNOFF_DIR and a numeric SIGNOFF_TEMP must be set (got {row!r})")
    run_dir = pathlib.Path(run_dir)
    log = run_dir / "run.log"
    fig = run_figures(log.read_text(), str(log))
    check_temperatures(fig, float(row))
    check_code(fig, read_table(run_dir, pathlib.Path(root)))
    corner = environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise ValueError("SIGNOFF_CORNER must be set")
    sizing = pathlib.Path(root) / "build" / "sizing.txt"
    f_pred, code_pred = prediction(sizing.read_text(), corner, float(row), str(sizing))
    err, step = against_prediction(fig, f_pred, code_pred)
    gap = phase_figures(run_dir, fig)
    gap_pred = gap_prediction(sizing.read_text(), corner, float(row), str(sizing))
    gap_err = 100.0 * (gap["nonoverlap_ns"] / gap_pred - 1.0)
    print("search_check = 1")
    for name in ("nonoverlap_ns", "gap12_ns", "gap21_ns", "gapdiff_ns", "duty1_pct", "duty2_pct", "cycles_n"):
        print(f"{name} = {gap[name]:.6g}")
    print(f"nonoverlap_pred_ns = {gap_pred:.6g}")
    print(f"nonoverlap_err_pct = {gap_err:.6g}")
    print(f"fchop_pred_khz = {f_pred:.6g}")
    print(f"code_pred = {code_pred:g}")
    print(f"fpred_err_pct = {err:.6g}")
    print(f"code_step = {step:g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as exc:
        print(f"clock_post: {exc}", file=sys.stderr)
        sys.exit(1)
