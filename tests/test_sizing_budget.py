"""The sizing's budget (sizing/bias.tcl, step budget): the clock path's
supply against hand arithmetic from its printed inputs and against the
bench clock_supply (a committed fixture of its run logs at tt, 27 C and
ff_hot, 85 C), the whole block and its worst point, and the noise's lower
bound at ss_cold. A factor of 2, a swapped corner or a current scaled the
wrong way fails."""
import math
import re
import subprocess

import pytest

from conftest import ROOT, sized_netlists
from test_logic_op import drive_table, off_table

FIXTURE = ROOT / "tests/fixtures/clock_supply"
# the bench against the model: the plan asks 15 %
BENCH_TOL = 0.15
POINTS = [("tt", 27), ("ff_hot", 85)]


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def log_figure(path, name):
    """The one 'NAME = number' line of the figures at PATH; a missing file,
    a missing or twice given figure, or one that is no number raises."""
    found = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one '{name} = number', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"{path}: {name} = {found[0]!r} is not a number") from None


def bench_sum_ua(path):
    return log_figure(path, "idd_sum_ua")


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    sized_netlists(build, "bias")
    return figures((build / "sizing.txt").read_text())


def tag(temp_c):
    return "m20" if temp_c < 0 else str(temp_c)


@pytest.mark.parametrize("corner,temp_c", POINTS)
def test_clock_path_by_hand(sized, corner, temp_c):
    f = sized
    # the corner's own temperature: ipred at it is printed
    i = f[f"ipred_{corner}_na"] * 1e-9
    process = {"tt": "tt", "ff_hot": "ff"}[corner]
    d = drive_table()
    q = (f["budget_q_osc_pc"] + f["budget_q_clk_pc"]) * 1e-12
    fchop = f[f"fchop_{corner}_{tag(temp_c)}c_khz"] * 1e3
    leak = f["budget_off_fingers"] * off_table()[(process, temp_c)] * 1e-9
    path = (2 + f["osc_legs"]) * i + q * fchop * d[(process, temp_c)] / d[("tt", 27)] + leak
    assert f["budget_legs"] == 2 + f["osc_legs"]
    assert f[f"budget_clkpath_{corner}_{tag(temp_c)}c_ua"] == pytest.approx(path * 1e6, rel=1e-4)
    block = path + (1.3 * i / (f["ipred_tt_na"] * 1e-9) + 0.2) * 1e-6
    assert f[f"budget_idd_{corner}_{tag(temp_c)}c_ua"] == pytest.approx(block * 1e6, rel=1e-4)


def test_worst_point_is_the_greatest(sized):
    f = sized
    points = {k[len("budget_idd_"):-len("_ua")]: v for k, v in f.items()
              if re.fullmatch(r"budget_idd_\w+_(m20|27|85)c_ua", k) and "worst" not in k}
    assert len(points) == 15
    worst = [k for k in f if k.startswith("budget_idd_worst_")]
    assert worst == [f"budget_idd_worst_{max(points, key=points.get)}_ua"]
    assert f[worst[0]] == max(points.values())


@pytest.mark.parametrize("process,temp_c,point", [("fs", -20, "fs_cold_m20c"), ("ss", 85, "ss_cold_85c")])
def test_worst_follows_a_raised_point(tmp_path, process, temp_c, point):
    # the sizing run with one entry of the drive table raised tenfold: the
    # worst moves there, before or after the point that was worst
    src = (ROOT / "sizing/bias.tcl").read_text()
    table = drive_table()
    old = f"{temp_c} {table[(process, temp_c)]:g}"
    assert src.count(old) == 1, old
    sizing = tmp_path / "sizing"
    sizing.mkdir()
    for p in (ROOT / "sizing").glob("*.tcl"):
        text = p.read_text()
        if p.name == "bias.tcl":
            text = text.replace(old, f"{temp_c} {10 * table[(process, temp_c)]:g}")
        (sizing / p.name).write_text(text)
    res = subprocess.run(["tclsh", str(sizing / "sizing.tcl"), str(tmp_path / "build"),
                          "--leaf-dir", str(ROOT / "layout/leaf")],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    f = figures(res.stdout)
    assert [k for k in f if k.startswith("budget_idd_worst_")] == [f"budget_idd_worst_{point}_ua"]


def test_noise_lower_bound_at_ss_cold_by_hand(sized):
    f = sized
    # weak inversion: vn = n UT sqrt(2 q / I) a device, so it scales with
    # T / sqrt(I); the EKV correction moves it by under 2 % here
    i_ratio = f["ipred_ss_cold_na"] / f["ipred_tt_na"]
    by_hand = f["pair_vn_nv"] * (253.15 / 300.15) / math.sqrt(i_ratio)
    assert f["budget_vn_amp_ss_cold_lb_nv"] == pytest.approx(by_hand, rel=0.03)
    det = math.sqrt(4 * 1.380649e-23 * 253.15 * 100e3) * 1e9
    total = 1.13 * math.sqrt(det ** 2 + 19.0 ** 2 + f["budget_vn_amp_ss_cold_lb_nv"] ** 2)
    assert f["budget_vn_total_ss_cold_lb_nv"] == pytest.approx(total, rel=1e-4)
    # sf_hot is hotter with the same R_P, so its bound is higher
    assert f["budget_vn_total_sf_hot_lb_nv"] > f["budget_vn_total_ss_cold_lb_nv"]


def within(model, bench):
    return abs(model / bench - 1.0) <= BENCH_TOL


@pytest.mark.parametrize("corner,temp_c", POINTS)
def test_model_against_the_bench(sized, corner, temp_c):
    bench = bench_sum_ua(FIXTURE / f"{corner}_temp_{temp_c}.txt")
    assert within(sized[f"budget_clkpath_{corner}_{tag(temp_c)}c_ua"], bench)


def test_readout_current_against_the_bench_sum():
    # readout's own I(VDDD) in the clock bench's measurement run against the
    # sum of the three blocks' sources in bench clock_supply, tt, 27 C, the
    # same code and the same whole periods: within 2 %
    readout = log_figure(FIXTURE / "clock_tt_temp_27.txt", "idd_ua")
    blocks = bench_sum_ua(FIXTURE / "tt_temp_27.txt")
    assert abs(blocks / readout - 1.0) <= 0.02


def test_off_fingers_are_half_the_logic_nmos():
    # osc_nu's and clk_nu's NMOS unit fingers, from the tables their
    # netlisters and layouts read
    script = (f"source {ROOT}/build/params.tcl\nsource {ROOT}/schematic/osc_devices.tcl\n"
              f"source {ROOT}/schematic/clock_devices.tcl\n"
              "set n 0\nforeach {d s dr g m} [concat [oscdev::nu] [clkdev::nu]] { incr n $m }\nputs $n")
    res = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)
    assert res.returncode == 0, res.stderr
    src = (ROOT / "sizing/bias.tcl").read_text()
    given = int(re.search(r"^set budget_off_fingers (\d+)$", src, re.M).group(1))
    assert given == int(res.stdout) // 2


@pytest.mark.parametrize("text", ["idd_sum_ua = \n", "idd_sum_ua = 0.6x\n", "idd_bias_ua = 0.2\n",
                                  "idd_sum_ua = 0.6\nidd_sum_ua = 0.7\n", ""])
def test_missing_or_garbled_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        bench_sum_ua(path)


@pytest.mark.parametrize("ratio,ok", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_tolerance_just_inside_and_past(ratio, ok):
    assert within(ratio * 0.7, 0.7) is ok
