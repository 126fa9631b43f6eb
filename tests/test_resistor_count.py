"""The readout netlist holds at most 40 kit poly resistor lines, since each
rhigh and rppd is an r3_cmc instance with a thermal node that every
simulation pays for. The count expands readout's hierarchy over every
cell's netlist; a line with m=2 is one instance, a subcircuit called twice
counts twice. An unknown subcircuit or an unparsed line fails."""
import pathlib
import re

import pytest

from conftest import PDK_ROOT, ROOT, sized_netlists

LIMIT = 40
RESISTORS = {"rhigh", "rppd", "rsil"}
CASES = ROOT / "tests/cases"


class NetlistError(Exception):
    pass


def kit_subckts(pdk_root=PDK_ROOT):
    """Lower-case names of the kit's ngspice subcircuits."""
    models = pathlib.Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    names = set()
    for lib in sorted(models.glob("*.lib")):
        names |= {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", lib.read_text(errors="replace"),
                                                 re.M | re.I)}
    if not {"rhigh", "rppd", "sg13_lv_nmos"} <= names:
        raise NetlistError(f"no kit subcircuits under {models}")
    return names


def logical_lines(text, source):
    """(line number, line) with continuations joined and comments dropped."""
    out = []
    for k, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"{source}:{k}: continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((k, line))
    return out


def parse(paths):
    """Subcircuits of the netlists PATHS: {name: [(target, line) ...]}, names
    in lower case. A subcircuit defined twice, an unclosed one, a call outside
    one or any line of another form fails."""
    subckts = {}
    for path in paths:
        source = pathlib.Path(path).name
        current = None
        for k, line in logical_lines(pathlib.Path(path).read_text(), source):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt" and current is None and len(words) >= 2:
                current = words[1].lower()
                if current in subckts:
                    raise NetlistError(f"{source}:{k}: subcircuit {words[1]} defined twice")
                subckts[current] = []
            elif head == ".ends" and current is not None:
                if len(words) > 1 and words[1].lower() != current:
                    raise NetlistError(f"{source}:{k}: .ends {words[1]} closes {current}")
                current = None
            elif head.startswith("x") and current is not None:
                # nodes, the subcircuit's name, then name=value pairs only
                rest = words[1:]
                cut = next((j for j, w in enumerate(rest) if "=" in w), len(rest))
                nodes, values = rest[:cut], rest[cut:]
                if len(nodes) < 2 or not all(re.fullmatch(r"[^=]+=[^=]+", w) for w in values):
                    raise NetlistError(f"{source}:{k}: unparsed call: {line}")
                subckts[current].append((nodes[-1].lower(), line))
            elif head in (".csparam", ".param") and current is None:
                continue
            else:
                raise NetlistError(f"{source}:{k}: unparsed line: {line}")
        if current is not None:
            raise NetlistError(f"{source}: subcircuit {current} has no .ends")
    return subckts


def resistor_lines(subckts, top, kit, stack=()):
    """Kit poly resistor lines reachable from TOP, each called subcircuit as
    often as it is called."""
    top = top.lower()
    if top in stack:
        raise NetlistError(f"subcircuit {top} calls itself: {' -> '.join(stack + (top,))}")
    if top not in subckts:
        raise NetlistError(f"subcircuit {top} is defined in no netlist")
    count = 0
    for target, line in subckts[top]:
        if target in RESISTORS:
            count += 1
        elif target in subckts:
            count += resistor_lines(subckts, target, kit, stack + (top,))
        elif target not in kit:
            raise NetlistError(f"{top}: '{line}' calls {target}, defined in no netlist and not in the kit")
    return count


def check(paths, top, kit):
    """The count, or NetlistError when it passes LIMIT."""
    n = resistor_lines(parse(paths), top, kit)
    if n > LIMIT:
        raise NetlistError(f"{top} holds {n} resistor lines, more than {LIMIT}")
    return n


@pytest.fixture(scope="module")
def kit():
    return kit_subckts()


def makefile_cells():
    for line in (ROOT / "Makefile").read_text().splitlines():
        m = re.match(r"^(CELLS|SCHEMATIC_CELLS)\s*:=\s*(.*)$", line)
        if m:
            yield from m.group(2).split()


def test_readout_holds_at_most_40(tmp_path, kit):
    cells = list(makefile_cells())
    assert "readout" in cells and "rth" in cells and "rptat" in cells, cells
    sized_netlists(tmp_path, *cells)
    paths = sorted((tmp_path / "spice").glob("*.spice"))
    assert len(paths) == len(cells)
    n = check(paths, "readout", kit)
    params = {k: float(v) for k, v in re.findall(r"^set (\w+) (\S+)$", (tmp_path / "params.tcl").read_text(), re.M)}
    # each string and its one dummy line
    rth = sum(params[f"osc_rth_{k}"] for k in ("r0", "w0", "w1", "w2")) + 1
    rptat = params["rptat_nseg"] + 1
    assert n == rth + rptat == 37


# --- the count itself, on tests/cases


def test_a_known_hierarchy(kit):
    subckts = parse([CASES / "rcount_tree.spice"])
    assert resistor_lines(subckts, "a", kit) == 2
    assert resistor_lines(subckts, "b", kit) == 3     # a called from b
    assert resistor_lines(subckts, "top", kit) == 6   # a twice, the m=2 line once
    assert check([CASES / "rcount_tree.spice"], "TOP", kit) == 6


def test_forty_passes_and_one_past_fails(kit):
    assert check([CASES / "rcount_limit.spice"], "top40", kit) == 40
    with pytest.raises(NetlistError, match="41 resistor lines, more than 40"):
        check([CASES / "rcount_limit.spice"], "top41", kit)


@pytest.mark.parametrize("case,top,says", [
    ("rcount_missing", "top", "calls nokit_res, defined in no netlist and not in the kit"),
    ("rcount_garbled", "top", "unparsed line: R2 P N 1k"),
    ("rcount_garbled_call", "top", "unparsed call: XR2 P N SUB rppd w=0.5u 105u m=1 b=0"),
    ("rcount_unclosed", "top", "subcircuit top has no .ends"),
    ("rcount_loop", "top", "calls itself: top -> mid -> top"),
    ("rcount_tree", "nokit_top", "subcircuit nokit_top is defined in no netlist")])
def test_bad_netlists_fail(kit, case, top, says):
    with pytest.raises(NetlistError, match=re.escape(says)):
        check([CASES / f"{case}.spice"], top, kit)


def test_a_subcircuit_defined_twice_fails(kit):
    with pytest.raises(NetlistError, match="defined twice"):
        parse([CASES / "rcount_tree.spice", CASES / "rcount_tree.spice"])


def test_a_missing_netlist_fails(tmp_path, kit):
    with pytest.raises(FileNotFoundError):
        parse([tmp_path / "none.spice"])


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(NetlistError, match="no kit subcircuits"):
        kit_subckts(tmp_path / "nokit")
