"""The clock path's supply per block as a Markdown table, one row a corner
and temperature, for doc/clock.md: the code applied, phase 1's frequency,
and the mean VDDD current of the bias cell, the oscillator and the clock
generator over the 10 whole periods the bench measured, as ngspice's
measures give them (the bench prints 1000 uA a block when the frequency
lies outside 70 to 130 kHz; the table shows the measured current and marks
the frequency). Reads a signoff run's folder of clock_supply runs.

    python3 study/supply_table.py build/signoff/readout/spec/clock_supply

A run whose log lacks a figure, or holds one twice, is an error: the table
is printed whole or not at all (exit 1). A run that ngspice stopped, or one
with fewer than 11 rising edges, is printed as such.
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import clock_table  # noqa: E402
from clock_post import NUMBER, run_figures  # noqa: E402

CORNERS = clock_table.CORNERS
TEMPS = clock_table.TEMPS
MEAS = re.compile(r"^(ib_a|io_a|ic_a)\s*=\s*(" + NUMBER + r")\s+from=", re.M)


def row(folder):
    log = (folder / "run.log").read_text()
    where = str(folder / "run.log")
    corner, temp = folder.name.split("_temp_")
    stop = re.search(r"Timestep too small; time = (" + NUMBER + ")", log)
    if stop:
        return f"| {corner} | {temp} | stopped by ngspice at {float(stop[1]) * 1e6:.1f} us ||||||"
    f = run_figures(log, where, ("code", "fchop_khz"))
    meas = {}
    for name, value in MEAS.findall(log):
        if name in meas:
            raise ValueError(f"{where}: {name} measured twice")
        meas[name] = -float(value) * 1e6
    if not meas:
        return f"| {corner} | {temp} | {f['code']:.0f} | fewer than 10 periods ||||"
    if len(meas) != 3:
        raise ValueError(f"{where}: expected ib_a, io_a and ic_a, found {sorted(meas)}")
    mark = "" if 70 <= f["fchop_khz"] <= 130 else " (off)"
    total = sum(meas.values())
    return (f"| {corner} | {temp} | {f['code']:.0f} | {f['fchop_khz']:.1f}{mark} | {meas['ib_a']:.3f} | "
            f"{meas['io_a']:.3f} | {meas['ic_a']:.3f} | {total:.3f} |")


def table(root):
    return clock_table.table_of(root, ["| corner | T, C | code | fchop, kHz | bias, uA | oscillator, uA | "
                                       "clock generator, uA | sum, uA |",
                                       "|---|---|---|---|---|---|---|---|"], row)


if __name__ == "__main__":
    clock_table.main("supply_table", "FOLDER_OF_CLOCK_SUPPLY_RUNS", table)
