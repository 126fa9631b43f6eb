"""Tests of study/clock_stops.sh: its tally of run logs written here, and its
refusal of bad arguments. The simulations themselves are not run here."""
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "study" / "clock_stops.sh"
CLONES = ("design", "rhigh_halved", "nonoverlap_shorted", "startup_removed")


def log(points=None, seconds=None, stopped=False):
    text = "Circuit: clock\n"
    if stopped:
        text += ('doAnalyses: TRAN:  Timestep too small; time = 4.5e-05, timestep = 6.25e-20: '
                 'trouble with node "clkout"\n')
    if points is not None:
        text += f"Total analysis time (seconds) = {seconds}\nTransient timepoints = {points}\n"
    return text


def write(out, clone, run, text):
    folder = out / clone / "build/stops/spec/clock" / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def tally(out, status=0):
    res = subprocess.run(["bash", str(SCRIPT), "--tally", str(out)], capture_output=True, text=True, timeout=60)
    assert res.returncode == status, res.stderr
    return {line.split()[0]: line for line in res.stdout.splitlines()}


def test_tally_counts_stops_and_averages_the_runs_that_ended(tmp_path):
    # a stopped run's partial count is left out of the means
    write(tmp_path, "design", "tt_temp_27", log(8000, 60.0))
    write(tmp_path, "design", "ff_hot_temp_85", log(6000, 40.0))
    write(tmp_path, "design", "ss_cold_temp_-20", log(100, 1.0, stopped=True))
    write(tmp_path, "rhigh_halved", "tt_temp_27", log(900, 9.0, stopped=True))
    write(tmp_path, "nonoverlap_shorted", "tt_temp_27", log(5000, 30.0))
    write(tmp_path, "startup_removed", "tt_temp_27", log(4000, 20.0))
    got = tally(tmp_path)
    assert got["design"] == "design runs=3 stopped=1 mean_points=7000 mean_analysis_s=50.0"
    assert got["rhigh_halved"] == "rhigh_halved runs=1 stopped=1 mean_points=0 mean_analysis_s=0.0"
    assert got["nonoverlap_shorted"] == "nonoverlap_shorted runs=1 stopped=0 mean_points=5000 mean_analysis_s=30.0"
    assert got["startup_removed"] == "startup_removed runs=1 stopped=0 mean_points=4000 mean_analysis_s=20.0"


def test_a_clone_without_runs_fails_the_tally(tmp_path):
    # its build or signoff failed: printed, and the exit status is 1
    for c in CLONES[:3]:
        write(tmp_path, c, "tt_temp_27", log(5000, 30.0))
    got = tally(tmp_path, status=1)
    assert got["startup_removed:"] == "startup_removed: no run"
    assert got["design"].startswith("design runs=1 stopped=0")


@pytest.mark.parametrize("args", [
    ["--tally"],                                   # no folder
    ["--tally", "/nonexistent/clock_stops"],       # a folder that is not there
    ["out_only"],                                  # no option line
    ["out", "method=gear"],                        # not an .options line
])
def test_bad_arguments_fail(tmp_path, args):
    res = subprocess.run(["bash", str(SCRIPT), *args], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert res.returncode == 2 and "clock_stops.sh" in res.stderr
    assert not (tmp_path / "out").exists()


def test_an_existing_folder_is_not_overwritten(tmp_path):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "keep").write_text("x")
    res = subprocess.run(["bash", str(SCRIPT), str(tmp_path / "out"), ".options method=gear"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert res.returncode == 2 and "exists" in res.stderr
    assert (tmp_path / "out" / "keep").read_text() == "x"
