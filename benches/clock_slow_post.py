"""Post script of the slow-ramp clock bench (benches/clock_slow.sp): checks,
as benches/clock_post.py does for the clock bench, that the trim search ran
at 27 C and the ramp run at the row's temperature (each read back from the
deck's probe resistor), and that the code the deck chose is the one its two
printed search frequencies give. Reads $SIGNOFF_DIR/run.log, SIGNOFF_TEMP and
the trim table ($SIGNOFF_DIR/run.sp or build/spice/readout.spice).

Prints slow_check = 1 when all holds; exits non-zero with a message, and
prints nothing, when a temperature is off by more than 0.5 C, a figure or
the table is missing, garbled or printed twice, or the code disagrees.
fchop_slow_khz is only read: signoff judges it as the deck printed it.
"""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import clock_post  # noqa: E402

FIGURES = ("temp_row_c", "temp_search_a_c", "temp_search_b_c", "temp_check_c", "temp_slow_c",
           "fclk_a_khz", "fph_a_khz", "fclk_b_khz", "fph_b_khz", "search_ok", "code_chosen",
           "fclk_check_khz", "fchop_slow_khz", "edges_slow_n", "vce_max_v")


def main(environ=os.environ, root=pathlib.Path(".")):
    run_dir = environ.get("SIGNOFF_DIR", "")
    row = environ.get("SIGNOFF_TEMP", "")
    if not run_dir or not re.fullmatch(clock_post.NUMBER, row.strip()):
        raise ValueError(f"SIGNOFF_DIR and a numeric SIGNOFF_TEMP must be set (got {row!r})")
    run_dir = pathlib.Path(run_dir)
    log = run_dir / "run.log"
    fig = clock_post.run_figures(log.read_text(), str(log), FIGURES)
    clock_post.check_temperatures(fig, float(row), ("temp_row_c", "temp_slow_c"),
                                  ("temp_search_a_c", "temp_search_b_c", "temp_check_c"))
    clock_post.check_code(fig, clock_post.read_table(run_dir, pathlib.Path(root)))
    print("slow_check = 1")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as exc:
        print(f"clock_slow_post: {exc}", file=sys.stderr)
        sys.exit(1)
