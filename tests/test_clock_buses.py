"""The bus order of the clock generator's unit rows (clkdev::gate_buses and
clkdev::sd_buses, schematic/clock_devices.tcl): each holds exactly the
buses the row's device table needs (tile::table_nets), and no delay node of
one phase lies beside a net of the other phase, or Ek beside its buffer's
output Fk. The device table's own order would put P2 beside E1."""
import subprocess

import pytest

from conftest import ROOT

QUIET = {"VDDD", "VSS", "PH1", "INB"}


@pytest.fixture(scope="module")
def params(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    res = subprocess.run(["tclsh", str(ROOT / "sizing/sizing.tcl"), str(build)],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    return build / "params.tcl"


def tcl(params, body):
    script = (f"source {params}\nnamespace eval tile {{}}\n"
              f"source {ROOT / 'layout/tile/fets.tcl'}\n"
              f"source {ROOT / 'schematic/netlist.tcl'}\n" + body)
    return subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True, timeout=60)


def rows(params):
    """{supply: (table below, table above, order below, order above)}, the
    table's buses from the row's device table and its netlister's ports"""
    out = {}
    for supply, row in (("VDDD", "pu"), ("VSS", "nu")):
        res = tcl(params, f"set ports [lrange [lindex [split [netlist::clk_{row}] \\n] 0] 2 end]\n"
                  f"lassign [tile::table_nets [clkdev::{row}] {supply} $ports] b a\n"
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
def test_each_order_holds_the_row_buses(params, supply):
    below, above, sd, gates = rows(params)[supply]
    assert sorted(below) == sorted(sd) and sorted(above) == sorted(gates)
    assert sd[0] == supply


@pytest.mark.parametrize("supply", ["VDDD", "VSS"])
def test_no_delay_node_lies_beside_the_other_phase(params, supply):
    for order in rows(params)[supply][2:]:
        for i, net in enumerate(order):
            if net[0] in "SME" and net[1:] in ("1", "2"):
                for j in (i - 1, i + 1):
                    if 0 <= j < len(order):
                        assert order[j] in allowed(net), (net, order[j], order)


def test_the_table_order_breaks_the_rule(params):
    # the buses in the device table's own order put P2 beside E1
    below, above, _, _ = rows(params)["VDDD"]
    i = above.index("E1")
    assert {above[i - 1], above[i + 1]} - allowed("E1")


@pytest.mark.parametrize("order", ["{PH1 INB}", "{PH1 INB D1 E1 B1 P1 C1 A1 F1 F2 A2 C2 P2 B2 E2 D2 D2}",
                                   "{PH1 INB D1 E1 B1 P1 C1 A1 F1 F2 A2 C2 P2 B2 E2 X2}"])
def test_an_order_that_is_not_the_row_buses_fails(params, order):
    res = tcl(params, f"puts [clkdev::ordered [clkdev::gate_buses] {order}]\n")
    assert res.returncode != 0 and "bus order" in res.stderr
