"""The clock bench's figures as a Markdown table, one row a corner and
temperature, for doc/clock.md: the code chosen, fchop, the non-overlap and
the sizing's prediction of it, the least gap of each edge, the gap
difference, both duty cycles, the greatest npn13G2 VCE and ngspice's
analysis time. Reads a signoff run's folder of clock runs (each
CORNER_temp_T/ with the deck's run.log and the post script's post.log).

    python3 study/clock_table.py build/signoff/readout/spec/clock

A run whose log lacks a figure, or holds one twice, is an error: the table
is printed whole or not at all (exit 1). A run that ngspice stopped is
printed as such, with the time it stopped.
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from clock_post import NUMBER, run_figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
TEMPS = ("-20", "27", "85")


def row(folder):
    log = (folder / "run.log").read_text()
    where = str(folder / "run.log")
    stop = re.search(r"Timestep too small; time = (" + NUMBER + ")", log)
    corner, temp = folder.name.split("_temp_")
    temp = temp.split(".")[0]
    if stop:
        return f"| {corner} | {temp} | stopped by ngspice at {float(stop[1]) * 1e6:.1f} us |||||||||"
    post = (folder / "post.log").read_text()
    pwhere = str(folder / "post.log")
    cpu = re.findall(r"Total analysis time \(seconds\) = (" + NUMBER + ")", log)
    if not cpu:
        raise ValueError(f"{where}: no analysis time")
    f = run_figures(log, where, ("code_chosen", "fchop_khz", "vce_max_v"))
    f.update(run_figures(post, pwhere, ("nonoverlap_ns", "nonoverlap_pred_ns", "gap12_ns", "gap21_ns",
                                        "gapdiff_ns", "duty1_pct", "duty2_pct")))
    return (f"| {corner} | {temp} | {f['code_chosen']:.0f} | {f['fchop_khz']:.2f} | {f['nonoverlap_ns']:.1f} | "
            f"{f['nonoverlap_pred_ns']:.1f} | {f['gap12_ns']:.1f} / {f['gap21_ns']:.1f} | {f['gapdiff_ns']:+.2f} | "
            f"{f['duty1_pct']:.2f} / {f['duty2_pct']:.2f} | {f['vce_max_v']:.3f} | {float(cpu[-1]):.0f} |")


def table_of(root, header, row_of):
    """HEADER's two lines, then ROW_OF(folder) for one run folder of ROOT a
    corner and temperature, in the order of CORNERS and TEMPS."""
    lines = list(header)
    for corner in CORNERS:
        for temp in TEMPS:
            found = sorted(root.glob(f"{corner}_temp_{temp}*"))
            if len(found) != 1:
                raise ValueError(f"{root}: expected one run folder for {corner} at {temp} C, found {len(found)}")
            lines.append(row_of(found[0]))
    return "\n".join(lines)


def table(root):
    return table_of(root, ["| corner | T, C | code | fchop, kHz | nonoverlap, ns | predicted, ns | gap12 / gap21, ns | "
                           "gapdiff, ns | duty 1 / 2, % | vce_max, V | analysis time, s |",
                           "|---|---|---|---|---|---|---|---|---|---|---|"], row)


def main(prog, folder, table):
    """Prints TABLE of the one folder on the command line; a usage error or
    an unreadable run exits 1 with PROG's message."""
    try:
        if len(sys.argv) != 2:
            raise ValueError(f"usage: python3 study/{prog}.py {folder}")
        print(table(pathlib.Path(sys.argv[1])))
    except (OSError, ValueError) as exc:
        print(f"{prog}: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main("clock_table", "FOLDER_OF_CLOCK_RUNS", table)
