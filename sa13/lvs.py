"""The kit's LVS deck against our hand CDL. run_lvs.py exits 0 on a mismatch, so the log decides."""
import re
from pathlib import Path

from .tools import KIT_TECH, ToolError, kit_python, run

RUN_LVS = KIT_TECH / "klayout" / "tech" / "lvs" / "run_lvs.py"
MATCH = "Congratulations! Netlists match."


def verdict(log_text):
    """(ok, reason) from the run_lvs.py log text."""
    if MATCH in log_text:
        return True, "match"
    if "Netlists don't match" in log_text:
        reasons = re.findall(r"(Port mismatch.*|Net mismatch.*|Device mismatch.*|Circuit mismatch.*)", log_text)
        return False, "; ".join(reasons[:5]) or "netlists don't match"
    return False, "no LVS verdict in the log"


def run_kit_lvs(gds, cdl, topcell, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    r = run([kit_python(), RUN_LVS, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
             f"--run_dir={run_dir}"], log=run_dir / "lvs.log")
    text = r.stdout + r.stderr
    ok, why = verdict(text)
    if not ok and why == "no LVS verdict in the log" and r.returncode != 0:
        raise ToolError(f"kit LVS crashed on {topcell} (see {run_dir}/lvs.log)")
    return ok, why
