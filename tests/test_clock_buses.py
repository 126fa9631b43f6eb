"""The bus order of the clock generator's unit rows (clkdev::gate_buses and
clkdev::sd_buses, schematic/clock_devices.tcl): each holds exactly the
buses the row's device table needs (tile::table_nets), and no delay node of
one phase lies beside a net of the other phase, or Ek beside its buffer's
output Fk. In the device table's own order P2 lay beside E1, and the
extracted clock generator rose a burst of pulses on phase 2 at -20 C."""
import subprocess

import pytest

from conftest import ROOT

QUIET = {"VDDD", "VSS", "PH1", "INB"}


def tcl(body):
    script = ("set clk_drv_pm 2\nset clk_drv_nm 1\nset clk_starve_m 8\n"
              "namespace eval tile {}\n"
              f"source {ROOT / 'layout/tile/fets.tcl'}\n"
              f"source {ROOT / 'schematic/clock_devices.tcl'}\n" + body)
    return subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True, timeout=60)


def rows():
    """{supply: (table below, table above, order below, order above)}"""
    out = {}
    for supply, table, ports in (("VDDD", "pu", "VDDD PH1 INB A1 A2 B1 B2 C1 C2 D1 D2 E1 E2 F1 F2 P1 P1B P2 P2B S1 S2 M1 M2 NM1 NM2"),
                                 ("VSS", "nu", "VSS PH1 INB A1 A2 B1 B2 C1 C2 D1 D2 E1 E2 F1 F2 P1 P1B P2 P2B M1 M2 NM1 NM2")):
        res = tcl(f"lassign [tile::table_nets [clkdev::{table}] {supply} {{{ports}}}] b a\n"
                  f"puts $b\nputs $a\nputs [clkdev::sd_buses {supply}]\nputs [clkdev::gate_buses]\n")
        assert res.returncode == 0, res.stderr
        out[supply] = tuple(line.split() for line in res.stdout.splitlines())
    return out


def allowed(node):
    """the nets that may lie beside the delay node NODE (S, M or E of phase k)"""
    k = node[1]
    own = {f"{n}{k}" for n in "ABCDPSME"} | {f"P{k}B"}
    return (QUIET | own) - ({node, f"F{k}"})


@pytest.mark.parametrize("supply", ["VDDD", "VSS"])
def test_each_order_holds_the_row_buses(supply):
    below, above, sd, gates = rows()[supply]
    assert sorted(below) == sorted(sd) and sorted(above) == sorted(gates)
    assert sd[0] == supply


@pytest.mark.parametrize("supply", ["VDDD", "VSS"])
def test_no_delay_node_lies_beside_the_other_phase(supply):
    for order in rows()[supply][2:]:
        for i, net in enumerate(order):
            if net[0] in "SME" and net[1:] in ("1", "2"):
                for j in (i - 1, i + 1):
                    if 0 <= j < len(order):
                        assert order[j] in allowed(net), (net, order[j], order)


def test_the_table_order_breaks_the_rule():
    # the buses in the device table's order, as before the rule: P2 beside E1
    below, above, _, _ = rows()["VDDD"]
    i = above.index("E1")
    assert {above[i - 1], above[i + 1]} - allowed("E1")


@pytest.mark.parametrize("order", ["{PH1 INB}", "{PH1 INB D1 E1 B1 P1 C1 A1 F1 F2 A2 C2 P2 B2 E2 D2 D2}",
                                   "{PH1 INB D1 E1 B1 P1 C1 A1 F1 F2 A2 C2 P2 B2 E2 X2}"])
def test_an_order_that_is_not_the_row_buses_fails(order):
    res = tcl(f"puts [clkdev::ordered [clkdev::gate_buses] {order}]\n")
    assert res.returncode != 0 and "bus order" in res.stderr
