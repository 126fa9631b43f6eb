"""study/supply_table.py on run folders written here: the measured
currents in microamps with their sum, a frequency off 70 to 130 kHz
marked, a stopped run and a short one printed as such, and a missing
folder, a missing figure or a measure given twice failing."""
import importlib.util
import pathlib

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("supply_table", ROOT / "study/supply_table.py")
supply_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_table)


def log(code=4, f=91.5, ib=2.0e-7, io=7.9e-7, ic=1.9e-7, extra=""):
    text = f"code = {code}\nfchop_khz = {f}\n"
    if ib is not None:
        text += (f"ib_a                =  {-ib:e} from=  1e-05 to=  1.2e-04\n"
                 f"io_a                =  {-io:e} from=  1e-05 to=  1.2e-04\n"
                 f"ic_a                =  {-ic:e} from=  1e-05 to=  1.2e-04\n")
    return text + extra


def tree(tmp_path, special=None):
    for corner in supply_table.CORNERS:
        for temp in supply_table.TEMPS:
            d = tmp_path / f"{corner}_temp_{temp}"
            d.mkdir()
            text = (special or {}).get((corner, temp), log())
            (d / "run.log").write_text(text)
    return tmp_path


def test_currents_in_microamps_and_their_sum(tmp_path):
    lines = supply_table.table(tree(tmp_path)).splitlines()
    assert len(lines) == 17
    assert lines[2] == "| tt | -20 | 4 | 91.5 | 0.200 | 0.790 | 0.190 | 1.180 |"


@pytest.mark.parametrize("f,marked", [(69.9, True), (70.0, False), (130.0, False), (130.1, True)])
def test_frequency_off_the_window_is_marked(tmp_path, f, marked):
    lines = supply_table.table(tree(tmp_path, {("ff_hot", "85"): log(f=f)})).splitlines()
    row = next(l for l in lines if l.startswith("| ff_hot | 85 |"))
    assert ("(off)" in row) is marked


def test_stopped_and_short_runs(tmp_path):
    special = {("tt", "85"): "doAnalyses: TRAN:  Timestep too small; time = 1.17e-04, timestep = 3e-20\n",
               ("ss_cold", "-20"): log(f=0, ib=None)}
    lines = supply_table.table(tree(tmp_path, special)).splitlines()
    assert "| tt | 85 | stopped by ngspice at 117.0 us" in lines[4]
    assert lines[5] == "| ss_cold | -20 | 4 | fewer than 10 periods ||||"


@pytest.mark.parametrize("case", ["missing_folder", "missing_code", "twice", "two_measures"])
def test_bad_input_fails(tmp_path, case):
    special = {"missing_code": {("tt", "27"): log().replace("code = 4\n", "")},
               "twice": {("tt", "27"): log(extra="ib_a = -1e-07 from= 1e-05 to= 1.2e-04\n")},
               "two_measures": {("tt", "27"): log().split("ic_a")[0]}}.get(case)
    root = tree(tmp_path, special)
    if case == "missing_folder":
        (root / "fs_cold_temp_85" / "run.log").unlink()
        (root / "fs_cold_temp_85").rmdir()
    with pytest.raises((ValueError, OSError)):
        supply_table.table(root)
