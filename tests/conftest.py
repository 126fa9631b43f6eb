"""Shared helpers for the project's tests: where the tree is, and how to run
Magic in batch on this kit. A missing tool raises, so a test fails, never skips."""
import os
import re
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
# the bias cell's sub-cells and the bias cell, then the readout schematic's
# other cells, in an order in which each is defined before it is used
BIAS_CELLS = ["pcore", "ncore", "su_p", "su_n", "su_long", "npn1", "rptat", "qarray", "bias"]
READOUT_CELLS = BIAS_CELLS + ["osc_p2", "osc_n2", "osc_pu", "osc_nu", "osc_pl", "osc_nl", "rth", "ctime",
                              "oscillator", "clk_p2", "clk_pu", "clk_nu", "clkgen", "chopper",
                              "pre_n1", "pre_n2", "pre_p1", "pre_p2", "pre_p3", "pre_p4", "pre_cap",
                              "preamp", "readout"]


def run_magic(script, cwd, env=None, timeout=300):
    """Runs a Tcl script file in Magic without graphics; returns the CompletedProcess."""
    if not MAGICRC.is_file():
        raise FileNotFoundError(f"kit magicrc missing: {MAGICRC}")
    full_env = dict(os.environ)
    full_env.update(env or {})
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
        cwd=cwd, env=full_env, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=timeout)


def sized_netlists(build, *cells):
    """Runs the sizing into BUILD and the netlister for CELLS; a failure of
    either fails the calling test."""
    res = subprocess.run(["tclsh", str(ROOT / "sizing/sizing.tcl"), str(build)],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    res = subprocess.run(["tclsh", str(ROOT / "schematic/netlist.tcl"), str(build), *cells],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr


def run_ngspice(run_dir, deck, files=(), timeout=300):
    """Runs DECK (a file name in RUN_DIR) in ngspice, one thread, with the
    kit's .spiceinit and FILES copied beside it; returns its standard output.
    A missing ngspice, a non-zero exit or a time-out fails the calling test."""
    import shutil
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir)
    for f in files:
        shutil.copy(f, run_dir)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    res = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, env=env,
                         capture_output=True, text=True, timeout=timeout)
    assert res.returncode == 0, res.stdout[-2000:] + res.stderr[-2000:]
    return res.stdout


FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def bench_may_fail(name, none_listed=False):
    """the measures signoff/readout.toml's [[bench]] NAME lists in may_fail,
    in lower case; a bench that is not there fails, and so does one that
    lists none unless NONE_LISTED says it has no measure to list"""
    import tomllib
    with open(ROOT / "signoff/readout.toml", "rb") as fh:
        benches = {b["name"]: b for b in tomllib.load(fh)["bench"]}
    assert name in benches, f"no [[bench]] {name} in signoff/readout.toml"
    if none_listed:
        assert "may_fail" not in benches[name], f"[[bench]] {name} lists may_fail"
        return []
    assert benches[name].get("may_fail"), f"[[bench]] {name} lists no may_fail"
    return [n.lower() for n in benches[name]["may_fail"]]


def run_bench_deck(run_dir, deck, may_fail, timeout=120):
    """DECK (a file in RUN_DIR) in ngspice, as run_ngspice, its standard
    output and error in RUN_DIR/run.log; returns (stdout, figures). A line
    saying error, failed or aborted on either stream fails the calling test
    (ngspice puts a wrdata of a missing vector on standard error only), but
    a failed measure MAY_FAIL names, as in signoff (none for a bench that
    lists none). The figures are the 'name = number' lines, each printed
    once, the MAY_FAIL names left out."""
    import shutil
    shutil.copy(pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    res = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, env=env,
                         capture_output=True, text=True, timeout=timeout)
    (run_dir / "run.log").write_text(res.stdout + res.stderr)
    assert res.returncode == 0, res.stdout[-2000:] + res.stderr[-2000:]
    allowed = (re.compile(r"(?i)^\s*(error: measure\s+|\.meas tran )(" + "|".join(may_fail) + r")\b")
               if may_fail else None)
    bad = [l for l in (res.stdout + res.stderr).splitlines()
           if re.search(r"error|failed|aborted", l, re.I) and not (allowed and allowed.match(l))]
    assert not bad, bad
    fig = {}
    for name, value in FIGURE.findall(res.stdout):
        if name.lower() in may_fail:
            continue   # the autostop measures, once a transient
        assert name not in fig, f"{name} printed twice"
        fig[name] = float(value)
    return res.stdout, fig


def run_standin_deck(tmp_path, deck, includes, standin, params, may_fail, res="typ", cap="typ",
                     temp_c=27, timeout=120):
    """A bench DECK (its text) on a behavioural STANDIN at the kit's tt MOS
    models and the RES and CAP corners, at TEMP_C, as run_bench_deck: each
    .param line of PARAMS set in the stand-in (written as standin.spice),
    each line of INCLUDES (each in the deck once) replaced by its partner,
    and $ROOT by the tree; its log in tmp_path/run.log. Returns the figures."""
    import pathlib
    for name, value in params:
        standin, n = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", standin, flags=re.M)
        assert n == 1, name
    for line, repl in includes:
        assert deck.count(line) == 1, line
        deck = deck.replace(line, repl)
    title, body = deck.replace("$ROOT", str(ROOT)).split("\n", 1)
    models = pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models"
    head = (f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerRES.lib res_{res}\n"
            f".lib {models}/cornerCAP.lib cap_{cap}\n.temp {temp_c}\n")
    (tmp_path / "standin.spice").write_text(standin)
    (tmp_path / "bench.sp").write_text(f"{title}\n{head}{body}")
    return run_bench_deck(tmp_path, "bench.sp", may_fail, timeout)[1]
