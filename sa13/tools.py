"""Locate the tools and run them with one clear message when something is missing."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KIT_TECH = KIT / "libs.tech"
KIT_STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"


class ToolError(Exception):
    pass


def need(tool):
    path = shutil.which(tool)
    if not path:
        raise ToolError(f"required tool '{tool}' not found on PATH")
    return path


def kit_python():
    """A Python with klayout.db for the kit's run_drc.py / run_lvs.py."""
    for cand in (os.environ.get("SA13_KIT_PYTHON"), sys.executable, "/opt/eda/bin/python"):
        if cand and Path(cand).exists():
            r = subprocess.run([cand, "-c", "import klayout.db"], capture_output=True)
            if r.returncode == 0:
                return cand
    raise ToolError("no Python with the klayout module found (make venv)")


def cpu_seconds(children_only=False):
    """CPU seconds (user + system) of this process and its finished children (the ngspice, magic,
    klayout runs it waited for); children_only: of the children alone."""
    import resource
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    if children_only:
        return c.ru_utime + c.ru_stime
    s = resource.getrusage(resource.RUSAGE_SELF)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def read_json(path, hint, error=ToolError):
    """The parsed JSON file at path; `error` naming the file and `hint` (what makes it) when it is
    missing or not JSON."""
    import json
    path = Path(path)
    root = Path(__file__).resolve().parent.parent
    shown = path.relative_to(root) if path.is_relative_to(root) else path
    if not path.exists():
        raise error(f"{shown} missing: {hint}")
    try:
        return json.loads(path.read_text())
    except ValueError as e:
        raise error(f"{shown} is not readable JSON ({e}): {hint}")


def first_difference(text, committed):
    """None when text equals committed, else (line number, committed line, new line) of the first
    line that differs (None for a line one of them lacks)."""
    if text == committed:
        return None
    a, b = committed.splitlines(keepends=True), text.splitlines(keepends=True)
    k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    return k + 1, a[k] if k < len(a) else None, b[k] if k < len(b) else None


def run(cmd, log=None, cwd=None, env=None):
    """Run a command; write its output to log; return CompletedProcess.

    No wall-clock timeout: a run is bounded by counts (steps, iterations, rounds) inside the
    tool, never by seconds, so a slow machine gives the same verdict as a fast one."""
    need(str(cmd[0])) if os.sep not in str(cmd[0]) else None
    r = subprocess.run([str(c) for c in cmd], cwd=cwd, env=env, capture_output=True,
                       text=True)
    if log:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        Path(log).write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    return r
