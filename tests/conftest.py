"""Shared helpers for the project's tests: where the tree is, and how to run
Magic in batch on this kit. A missing tool raises, so a test fails, never skips."""
import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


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
