"""The sizing's tables of the clock path's logic (sizing/bias.tcl:
budget_drive_ua, one pfet_unit's current at Vsg = Vsd = 0.6 V, which
scales the switched charge; budget_off_na, one nfet_unit's current off at
Vds 1.2 V) per process and temperature, against the kit:
benches/logic_op.sp rerun at every entry. 0.5 % catches a factor of 2 and
the swap of any two entries of a table but the drive at ss, 85 C and at
fs, -20 C, which differ by 0.6 %."""
import re
import subprocess

import pytest

from conftest import ROOT, run_ngspice

TOL = 0.005


def parse_table(text):
    """{(process, temp_c): uA} from a Tcl dict PROCESS {TEMP UA ...} ...;
    anything else raises ValueError."""
    m = re.fullmatch(r"\s*((?:\w+\s+\{[^{}]*\}\s*)+)", text)
    if not m:
        raise ValueError(f"not a table of processes: {text!r}")
    table = {}
    for process, body in re.findall(r"(\w+)\s+\{([^{}]*)\}", text):
        words = body.split()
        if len(words) != 6:
            raise ValueError(f"{process}: {body!r} is not three temperatures and currents")
        for temp, value in zip(words[::2], words[1::2]):
            table[(process, int(temp))] = float(value)
    return table


def sizing_table(name):
    """The sizing's Tcl dict NAME (sizing/bias.tcl), read by tclsh."""
    script = f"source {ROOT}/sizing/common.tcl; source {ROOT}/sizing/bias.tcl; puts ${name}"
    res = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)
    assert res.returncode == 0, res.stderr
    return parse_table(res.stdout)


def drive_table():
    return sizing_table("budget_drive_ua")


def off_table():
    return sizing_table("budget_off_na")


def simulate(tmp_path, process, temp_c):
    """(i_mid_ua, i_off_na) of benches/logic_op.sp at PROCESS and TEMP_C"""
    title, body = (ROOT / "benches/logic_op.sp").read_text().split("\n", 1)
    deck = "\n".join([title, f".lib cornerMOSlv.lib mos_{process}", f".temp {temp_c}", body])
    run = tmp_path / f"{process}_{temp_c}"
    run.mkdir()
    (run / "logic_op.sp").write_text(deck)
    out = run_ngspice(run, "logic_op.sp")
    got = []
    for name in ("i_mid_ua", "i_off_na"):
        found = re.findall(rf"^{name} = (\S+)$", out, re.M)
        assert len(found) == 1, name
        got.append(float(found[0]))
    return got


def test_tables_have_every_process_and_temperature():
    every = {(p, t) for p in ("tt", "ss", "ff", "sf", "fs") for t in (-20, 27, 85)}
    assert set(drive_table()) == every and set(off_table()) == every


def test_tables_against_the_kit(tmp_path):
    drive, off = drive_table(), off_table()
    for process, temp_c in sorted(drive):
        mid, leak = simulate(tmp_path, process, temp_c)
        assert mid == pytest.approx(drive[(process, temp_c)], rel=TOL), (process, temp_c, mid)
        assert leak == pytest.approx(off[(process, temp_c)], rel=TOL), (process, temp_c, leak)


@pytest.mark.parametrize("text", ["", "tt {-20 9.3 27 9.8}", "tt {-20 9.3 27 9.8 85 x}", "tt -20 9.3"])
def test_garbled_table_fails(text):
    with pytest.raises(ValueError):
        parse_table(text)
