"""The sizing and the netlisters, split into one file a block, write the same
bytes as before the split: params.tcl, sizing.txt and every cell's .spice
against tests/fixtures/presplit (generated at the commit before the split;
its README.md says how). The comparison itself is tested on garbled and
incomplete copies of the fixture, which must fail."""
import re
import shutil
import subprocess

from conftest import ROOT

FIXTURE = ROOT / "tests/fixtures/presplit"

# Names whose change is deliberate: a file's name (params.tcl, sizing.txt,
# bias.spice) or a param or figure name (rptat_nseg). A named item may
# differ, appear or vanish; everything else must stay byte for byte. A change
# that alters an output on purpose names itself here (the bias cell's next
# change, for one, would add rptat_nseg, rptat_kohm, ..., bias.spice and
# rptat.spice). A name that matches nothing on either side fails, so a
# stale or misspelt entry does not pass unseen.
DELIBERATE = {
    # the bias cell redrawn (plan F7, doc/bias.md): R_P in rppd segments, Q2's
    # bases on Q1's collector with no MOS pair in the loop, the start-up's
    # sensing PMOS two fingers in series, and the budget that follows I
    "rppd_unit_w", "rppd_unit_l", "rppd_seg_kohm", "rptat_nseg", "rptat_kohm", "bias_i_na",
    "plong_nser", "ipred_tt_na", "ipred_ss_cold_na", "ipred_ff_hot_na", "ipred_sf_hot_na",
    "ipred_fs_cold_na", "ipred_spread",
    "budget_bias_legs",
    "rptat.spice", "ncore.spice", "su_long.spice", "qarray.spice", "bias.spice",
    # the oscillator block (sizing/oscillator.tcl) sizes the timing
    # capacitors, now two of them with the dead time counted, and adds its own
    "ctime_cols", "ctime_rows", "ctime_pf", "ctime_target_pf", "ctime_units", "fchop_untrimmed_khz", "ctime.spice",
    "osc_rth_r0", "osc_rth_w0", "osc_rth_w1", "osc_rth_w2", "osc_charge_m", "osc_thresh_m",
    "osc_tail_m", "osc_load_m", "osc_pair_m", "nlong_w", "nlong_l", "osc_search_a", "osc_search_b",
    "osc_f_aim_khz", *(f"osc_seg_c{c}" for c in range(8)),
    "osc_rth_nominal_seg", "osc_rth_nominal_kohm", "osc_trim_bottom", "osc_trim_top",
    "osc_trim_step_max", "osc_dead_tt_us", "osc_cpar_ff", "fchop_pred_min_khz", "fchop_pred_max_khz",
    "osc_legs", "osc_idd_ff_hot_ua",
    *(f"{c}.spice" for c in ("osc_p2", "osc_n2", "osc_pu", "osc_nu", "osc_pl", "osc_nl", "rth",
                             "oscillator")),
    *(f"osc_code_{c}" for c in ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")),
    *(f"fchop_{c}_{t}c_khz" for c in ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
      for t in ("m20", "27", "85")),
    # the clock generator: its sizing block (sizing/clock.tcl) adds its own
    # params and figures, and its cells join the library (Makefile CELLS)
    "clk_starve_m", "clk_load_ff", "clk_load_m", "clk_drv_pm", "clk_drv_nm",
    "clk_cm_ff", "clk_aim_ns", "clk_istarve_max_na", "clk_nonoverlap_pred_min_ns",
    "clk_nonoverlap_pred_max_ns", "clk_phase_left_min_pct", "clk_idd_ua",
    *(f"nonoverlap_{c}_{t}c_ns" for c in ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
      for t in ("m20", "27", "85")),
    *(f"{c}.spice" for c in ("clk_p2", "clk_pu", "clk_nu", "clkgen")),
    # the bias cell's start-up compares currents (doc/bias.md): the sense npn
    # QS (cell npn1, self-heating off as in qarray), MIN2 alone in su_n
    "npn1.spice", "su_n.spice",
    # R_TH and R_P in long segments, and rhigh's ends from the kit model's own
    # terms (32.701 kohm a unit segment, was 32.7012)
    "rhigh_long_w", "rhigh_long_l", "rppd_long_w", "rppd_long_l", "rhigh_long_kohm",
    "rppd_long_kohm", "rhigh_seg_kohm",
    # the sizing's code by each res and cap corner, for benches that apply it
    *(f"osc_code_{r}_{c}" for r, c in (("typ", "typ"), ("wcs", "wcs"),
                                                            ("bcs", "bcs"), ("wcs", "bcs"), ("bcs", "wcs"))),
    # the preamplifier's rows and top join the library (Makefile CELLS)
    *(f"{c}.spice" for c in ("pre_n1", "pre_n2", "pre_p1", "pre_p2", "pre_p3", "pre_p4", "pre_cap",
                             "preamp")),
    # the preamplifier's sizing block (sizing/preamp.tcl): its devices, and
    # its figures at every corner and temperature with the worst named
    "pre_pair_m", "pre_casc_m", "pre_mr_m", "pre_mt_m", "pre_leg_m", "pre_cmfb_m", "pre_load_m",
    "pre_trim_m", "pre_diode_m", "pre_cap_cols", "pre_cap_rows", "pre_cap_pf", "pre_pair_nmos", "pre_tail_ratio", "pre_pair_area_um2",
    "pre_need_n_ua", "pre_need_p_ua", "pre_pair_m_need", "pre_gain_plan_tt",
    *(f"pre_{k}_{c}_{t}c{u}" for k, u in (("idda", "_ua"), ("iopen", "_ua"), ("gm", "_us"),
                                          ("vn_white", "_nv"), ("vn_amp", "_nv"), ("a0", ""),
                                          ("a0_need", ""), ("cmfb_pm", "_deg"))
      for c in ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold") for t in ("m20", "27", "85")),
    "pre_vn_amp_worst_ss_cold_85c_nv", "pre_idda_worst_ff_hot_85c_ua",
    "pre_a0_margin_worst_ff_hot_85c", "pre_cmfb_pm_worst_ff_hot_m20c_deg",
    "pre_supply_ff_hot_85c_ua", "pre_supply_over_aim_ua", "pre_vn_over_aim_nv",
    "pre_vos_pair_3s_mv", "pre_vos_load_3s_mv", "pre_vos_leak_3s_uv",
    # the input chopper's sizing block (sizing/chopper.tcl)
    "chop_sw_m", "chop_vcm_v",
    # the supply budget at every corner and temperature (sizing/bias.tcl):
    # the clock path's legs and switched charge, the worst point named, and
    # the noise's lower bound at every corner
    "budget_legs", "budget_q_osc_pc", "budget_q_clk_pc", "budget_off_fingers",
    "budget_idd_worst_ff_hot_85c_ua",
    *(f"budget_{k}_{c}_{t}c_ua" for k in ("clkpath", "idd")
      for c in ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold") for t in ("m20", "27", "85")),
    *(f"budget_vn_{k}_{c}_lb_nv" for k in ("amp", "total")
      for c in ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")),
    # the preamplifier (sizing/preamp.tcl): the pair's type and area, the
    # devices, and at every corner and temperature the supply, noise, A0
    # and CMFB phase margin with the worst named, and the offset terms
    "pre_pair_m", "pre_casc_m", "pre_mr_m", "pre_mt_m", "pre_leg_m", "pre_cmfb_m", "pre_load_m",
    "pre_trim_m", "pre_diode_m", "pre_cap_cols", "pre_cap_rows", "pre_cap_pf", "pre_pair_nmos", "pre_tail_ratio", "pre_pair_area_um2",
    "pre_need_n_ua", "pre_need_p_ua", "pre_pair_m_need", "pre_gain_plan_tt",
    "pre_vn_amp_worst_ss_cold_85c_nv", "pre_idda_worst_ff_hot_85c_ua", "pre_a0_margin_worst_ff_hot_85c",
    "pre_cmfb_pm_worst_ff_hot_m20c_deg", "pre_supply_ff_hot_85c_ua", "pre_supply_over_aim_ua",
    "pre_vn_over_aim_nv", "pre_vos_pair_3s_mv", "pre_vos_load_3s_mv", "pre_vos_leak_3s_uv",
    *(f"pre_{k}_{c}_{t}c{u}" for k, u in (("idda", "_ua"), ("iopen", "_ua"), ("gm", "_us"),
                                           ("vn_white", "_nv"), ("vn_amp", "_nv"), ("a0", ""),
                                           ("a0_need", ""), ("cmfb_pm", "_deg"))
      for c in ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold") for t in ("m20", "27", "85")),
    # the input chopper (sizing/chopper.tcl): V_CM, the switch fingers, the
    # conducting pair's on-resistance and noise at every corner and
    # temperature with the worst named, the offset term; its cell joins the
    # library (Makefile CELLS)
    "chop_sw_m", "chop_vcm_v", "chop_pair_id_ua", "chop_vgs_pair_v", "chop_tail_min_mv",
    "chop_vcm_need_v", "chop_tail_vds_ut", "chop_ron_worst_ss_cold_85c_kohm",
    "chop_vn_worst_ss_cold_85c_nv", "chop_dq_sigma_ac", "chop_vos_3s_uv", "chopper.spice",
    *(f"chop_{k}_{c}_{t}c_{u}" for k, u in (("ron", "kohm"), ("vn", "nv"))
      for c in ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold") for t in ("m20", "27", "85")),
}

# line forms of the two sizing outputs: name and the rest of the line
LINE_RE = {
    "params.tcl": re.compile(r"^set ([a-z][a-z0-9_]*) (\S.*)$"),
    "sizing.txt": re.compile(r"^([a-z][a-z0-9_]*) = (\S.*)$"),
}


def makefile_cells():
    """The CELLS of the Makefile; a missing or empty list fails."""
    for line in (ROOT / "Makefile").read_text().splitlines():
        m = re.match(r"^CELLS\s*:=\s*(.*)$", line)
        if m and m.group(1).split():
            return m.group(1).split()
    raise AssertionError("Makefile: no CELLS := line")


def output_files(folder, ignore=()):
    """Every file under FOLDER as {relative path: bytes}, less IGNORE."""
    return {p.relative_to(folder).as_posix(): p.read_bytes()
            for p in sorted(folder.rglob("*"))
            if p.is_file() and p.relative_to(folder).as_posix() not in ignore}


def is_deliberate(rel, deliberate):
    return rel in deliberate or rel.rsplit("/", 1)[-1] in deliberate


def named_lines(text, line_re, source, problems):
    """Lines of TEXT as a list of (name, line); comment lines get the name
    None. A line of another form, or a name given twice, is a problem."""
    out, seen = [], set()
    for k, line in enumerate(text.split("\n"), 1):
        if line.startswith("#") or (line == "" and k == text.count("\n") + 1):
            out.append((None, line))
            continue
        m = line_re.match(line)
        if not m:
            problems.append(f"{source} line {k} unparsable: {line!r}")
            continue
        if m.group(1) in seen:
            problems.append(f"{source}: {m.group(1)} given twice")
        seen.add(m.group(1))
        out.append((m.group(1), line))
    return out


def compare_named(rel, old, new, deliberate, problems, used):
    """params.tcl or sizing.txt, line by line by name: which names differ,
    which are missing on either side, whether the order or any other byte
    moved. Lines of deliberate names are left out on both sides."""
    line_re = LINE_RE[rel]
    try:
        old_t, new_t = old.decode(), new.decode()
    except UnicodeDecodeError as e:
        problems.append(f"{rel}: not text: {e}")
        return
    old_l = named_lines(old_t, line_re, f"fixture {rel}", problems)
    new_l = named_lines(new_t, line_re, f"new {rel}", problems)
    old_d = {n: l for n, l in old_l if n}
    new_d = {n: l for n, l in new_l if n}
    used.update(n for n in deliberate if n in old_d or n in new_d)
    kind = "param" if rel == "params.tcl" else "figure"
    for name in old_d.keys() - new_d.keys() - deliberate:
        problems.append(f"{rel}: {kind} {name} missing in the new output")
    for name in new_d.keys() - old_d.keys() - deliberate:
        problems.append(f"{rel}: {kind} {name} not in the fixture")
    for name in sorted((old_d.keys() & new_d.keys()) - deliberate):
        if old_d[name] != new_d[name]:
            problems.append(f"{rel}: {kind} {name} differs: {old_d[name]!r} -> {new_d[name]!r}")
    # what is left, byte for byte: comments, order, line ends
    old_rest = [l for n, l in old_l if n not in deliberate]
    new_rest = [l for n, l in new_l if n not in deliberate]
    if not problems and old_rest != new_rest:
        problems.append(f"{rel}: order, comments or line ends differ")


def compare_outputs(old_dir, new_dir, deliberate=frozenset(), ignore_old=("README.md",)):
    """Differences between the fixture OLD_DIR and a new output NEW_DIR as a
    list of messages; empty when they match but for DELIBERATE names."""
    deliberate = set(deliberate)
    old = output_files(old_dir, ignore_old)
    new = output_files(new_dir)
    problems, used = [], set()
    for rel in ("params.tcl", "sizing.txt"):
        if rel not in old and rel not in new:
            problems.append(f"{rel} missing on both sides")
    if not any(r.startswith("spice/") for r in old):
        problems.append("no spice files in the fixture")
    for rel in sorted(old.keys() | new.keys()):
        if is_deliberate(rel, deliberate):
            used.update(n for n in deliberate if n in (rel, rel.rsplit("/", 1)[-1]))
            continue
        if rel not in new:
            problems.append(f"{rel} missing in the new output")
        elif rel not in old:
            problems.append(f"{rel} not in the fixture")
        elif rel in LINE_RE:
            file_problems = []
            compare_named(rel, old[rel], new[rel], deliberate, file_problems, used)
            problems += file_problems
        elif old[rel] != new[rel]:
            a, b = old[rel].split(b"\n"), new[rel].split(b"\n")
            k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
            problems.append(f"{rel} differs from line {k + 1}")
    for name in sorted(deliberate - used):
        problems.append(f"DELIBERATE names {name}, which is in neither output")
    return problems


def generate(tmp_path):
    """Runs the sizing and the netlisters as the fixture's README says, into
    TMP_PATH/G; returns that folder and the sizing's standard output."""
    res = subprocess.run(["tclsh", str(ROOT / "sizing/sizing.tcl"), "G"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    stdout = res.stdout
    res = subprocess.run(["tclsh", str(ROOT / "schematic/netlist.tcl"), "G", *makefile_cells()],
                         cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    return tmp_path / "G", stdout


def test_outputs_are_the_presplit_outputs(tmp_path):
    out, stdout = generate(tmp_path)
    assert isinstance(DELIBERATE, set)
    assert compare_outputs(FIXTURE, out, DELIBERATE) == []
    assert stdout == (out / "sizing.txt").read_text()


# --- the comparison itself, on copies of the fixture


def copy_fixture(tmp_path):
    new = tmp_path / "new"
    shutil.copytree(FIXTURE, new, ignore=shutil.ignore_patterns("README.md"))
    return new


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_fixture_against_itself_passes(tmp_path):
    assert compare_outputs(FIXTURE, copy_fixture(tmp_path)) == []


def test_a_changed_param_fails_and_is_named(tmp_path):
    new = copy_fixture(tmp_path)
    edit(new / "params.tcl", "set tail_nout 4\n", "set tail_nout 6\n")
    problems = compare_outputs(FIXTURE, new)
    assert problems == ["params.tcl: param tail_nout differs: 'set tail_nout 4' -> 'set tail_nout 6'"]
    # named as deliberate, the same change passes
    assert compare_outputs(FIXTURE, new, {"tail_nout"}) == []


def test_a_changed_figure_fails(tmp_path):
    new = copy_fixture(tmp_path)
    edit(new / "sizing.txt", "bias_i_na = 102.795\n", "bias_i_na = 102.796\n")
    problems = compare_outputs(FIXTURE, new)
    assert len(problems) == 1 and "bias_i_na differs" in problems[0]


def test_a_missing_param_fails_both_ways(tmp_path):
    new = copy_fixture(tmp_path)
    edit(new / "params.tcl", "set ctime_rows 6\n", "")
    assert compare_outputs(FIXTURE, new) == ["params.tcl: param ctime_rows missing in the new output"]
    # the other side: the new output has a param the fixture lacks
    whole = copy_fixture(tmp_path / "whole")
    assert compare_outputs(new, whole, ignore_old=()) == [
        "params.tcl: param ctime_rows not in the fixture"]


def test_swapped_params_fail(tmp_path):
    new = copy_fixture(tmp_path)
    edit(new / "params.tcl", "set det_w 1\nset det_l 0.13\n", "set det_l 0.13\nset det_w 1\n")
    assert compare_outputs(FIXTURE, new) == ["params.tcl: order, comments or line ends differ"]


def test_a_changed_header_or_line_end_fails(tmp_path):
    new = copy_fixture(tmp_path)
    edit(new / "params.tcl", "do not edit\n", "do not edit \n")
    assert compare_outputs(FIXTURE, new) == ["params.tcl: order, comments or line ends differ"]
    new = copy_fixture(tmp_path / "b")
    (new / "sizing.txt").write_bytes((FIXTURE / "sizing.txt").read_bytes().replace(b"\n", b"\r\n"))
    assert compare_outputs(FIXTURE, new)


def test_an_unparsable_line_fails(tmp_path):
    new = copy_fixture(tmp_path)
    edit(new / "params.tcl", "set bias_n 8\n", "set bias_n\n")
    problems = compare_outputs(FIXTURE, new)
    assert any("unparsable" in p for p in problems)
    assert any("bias_n missing" in p for p in problems)


def test_a_garbled_spice_file_fails(tmp_path):
    new = copy_fixture(tmp_path)
    edit(new / "spice/tail.spice", "m=4", "m=5")
    assert compare_outputs(FIXTURE, new) == ["spice/tail.spice differs from line 4"]
    assert compare_outputs(FIXTURE, new, {"tail.spice"}) == []


def test_a_changed_spice_header_fails(tmp_path):
    new = copy_fixture(tmp_path)
    edit(new / "spice/npn1.spice", "from G/params.tcl", "from build/params.tcl")
    assert compare_outputs(FIXTURE, new) == ["spice/npn1.spice differs from line 1"]


def test_a_missing_file_fails_both_ways(tmp_path):
    new = copy_fixture(tmp_path)
    (new / "spice/qarray.spice").unlink()
    assert compare_outputs(FIXTURE, new) == ["spice/qarray.spice missing in the new output"]
    whole = copy_fixture(tmp_path / "whole")
    assert compare_outputs(new, whole, ignore_old=()) == ["spice/qarray.spice not in the fixture"]
    new = copy_fixture(tmp_path / "b")
    (new / "sizing.txt").unlink()
    assert compare_outputs(FIXTURE, new) == ["sizing.txt missing in the new output"]


def test_an_empty_output_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    assert compare_outputs(FIXTURE, tmp_path / "empty")


def test_a_stale_deliberate_name_fails(tmp_path):
    problems = compare_outputs(FIXTURE, copy_fixture(tmp_path), {"nokit_param"})
    assert problems == ["DELIBERATE names nokit_param, which is in neither output"]
