"""Post script of the bias bench: prints the sizing's predicted bias current
at the run's corner (ipred_na) and the simulated current's error against it
(ierr_pct), so the datasheet shows both side by side.

Reads build/sizing.txt (written by sizing/sizing.tcl) and the run's own log
($SIGNOFF_DIR/run.log) for iout_na. Exits non-zero, printing nothing, when
the corner, the prediction or the simulated figure is missing or garbled.
"""
import os
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure(text, name, source):
    found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{source}: expected one '{name} = number', found {len(found)}")
    return float(found[0])


def main(environ=os.environ, root=pathlib.Path(".")):
    corner = environ.get("SIGNOFF_CORNER", "")
    run_dir = environ.get("SIGNOFF_DIR", "")
    if not corner or not run_dir:
        raise ValueError("SIGNOFF_CORNER and SIGNOFF_DIR must be set")
    sizing = pathlib.Path(root) / "build" / "sizing.txt"
    pred = figure(sizing.read_text(), f"ipred_{corner}_na", str(sizing))
    log = pathlib.Path(run_dir) / "run.log"
    sim = figure(log.read_text(), "iout_na", str(log))
    if pred <= 0:
        raise ValueError(f"{sizing}: prediction {pred} nA is not positive")
    print(f"ipred_na = {pred:.6g}")
    print(f"ierr_pct = {100.0 * (sim / pred - 1.0):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as exc:
        print(f"bias_post: {exc}", file=sys.stderr)
        sys.exit(1)
