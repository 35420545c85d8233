"""The kit's full DRC deck (main + extra rules, density off) and a count of its findings."""
from pathlib import Path

from .tools import KIT_TECH, ToolError, kit_python, run

RUN_DRC = KIT_TECH / "klayout" / "tech" / "drc" / "run_drc.py"


def count(lyrdb):
    """{rule: number of markers} read from a report database."""
    import klayout.rdb as rdb       # here: drc.clean serves the unmet list, which runs under any Python
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    out = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        out[cat] = out.get(cat, 0) + 1
    return out


def clean(found):
    """The sign-off rule for a {rule: markers} count (kit deck, template deck, block): no marker at all."""
    return found == {}


# KLayout 0.30.8 segfaults now and then (signal 11 in a compound-region std::set insert) when the
# deep-mode deck runs on 8 threads; seen once on the abutment array in CI. One thread removes the
# race; run_drc.py takes the deck's thread count from --density_thr. Parallelise across cells instead.
DRC_THREADS = 1


def run_kit_drc(gds, topcell, run_dir):
    """Full kit deck on topcell; returns {rule: count}, empty when clean."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    r = run([kit_python(), RUN_DRC, f"--path={gds}", f"--topcell={topcell}", "--no_density",
             f"--density_thr={DRC_THREADS}", f"--run_dir={run_dir}"], log=run_dir / "drc.log")
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise ToolError(f"kit DRC wrote no report for {topcell} (exit {r.returncode}, see {run_dir}/drc.log)")
    found = {}
    for f in dbs:
        for k, v in count(f).items():
            found[k] = found.get(k, 0) + v
    if "returned non-zero exit status" in r.stderr:
        # a deck that crashed part-way leaves a partial report: never count it as clean
        raise ToolError(f"kit DRC crashed on {topcell} (see {run_dir}/drc.log)")
    if r.returncode != 0 and not found:
        raise ToolError(f"kit DRC failed on {topcell} without findings (see {run_dir}/drc.log)")
    return found
