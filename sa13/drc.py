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


# cells checked in one run of the deck stand each between two taps, one above the other, WINDOW_GAP
# um apart: far beyond every rule's reach but the latch-up distance, which each cell's own taps meet
WINDOW_GAP = 10.0


def markers(lyrdb, topcell):
    """[(rule, bbox (l, b, r, t) in um)] of every marker of a report database of a flat layout (a
    marker reported in another cell's coordinates stops with one message)."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    out = []
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        cell = db.cell_by_id(item.cell_id()).name()
        if cell != topcell:
            raise ToolError(f"{lyrdb}: a {cat} marker in cell {cell}, not in the flat top {topcell}")
        box = None
        for v in item.each_value():
            for kind in ("box", "polygon", "edge", "edge_pair", "path"):
                if getattr(v, f"is_{kind}")():
                    b = getattr(v, kind)().bbox()
                    box = b if box is None else box + b
                    break
        if box is None:
            raise ToolError(f"{lyrdb}: a {cat} marker without a shape: cannot tell whose it is")
        out.append((cat, (box.left, box.bottom, box.right, box.top)))
    return out


def attribute(marks, windows, what="DRC"):
    """{window: {rule: count}} of [(rule, bbox)] markers; a marker not inside exactly one window
    stops with one message (it would otherwise be nobody's)."""
    found = {n: {} for n in windows}
    for rule, (l, b, r, t) in marks:
        owners = [n for n, (wl, wb, wr, wt) in windows.items() if l >= wl and b >= wb and r <= wr and t <= wt]
        if len(owners) != 1:
            raise ToolError(f"{what}: a {rule} marker at ({l:.3f}, {b:.3f}) lies in {len(owners)} cell windows")
        found[owners[0]][rule] = found[owners[0]].get(rule, 0) + 1
    return found


def clean(found):
    """The sign-off rule for a {rule: markers} count (kit deck, template deck, block): no marker at all."""
    return found == {}


# KLayout 0.30.8 segfaults now and then (signal 11 in a compound-region std::set insert) when the
# deep-mode deck runs on 8 threads; seen once on the abutment array in CI. One thread removes the
# race; run_drc.py takes the deck's thread count from --density_thr. Parallelise across cells instead.
DRC_THREADS = 1


def kit_drc_per_cell(ly, names, top_name, run_dir):
    """{cell: {rule: markers}}: the named cells of layout ly (as drawn there, a damaged copy too),
    each between two taps, stacked WINDOW_GAP apart in one flat top cell and checked by one run of
    the full kit deck in run_dir (python -m sa13 drc; the damaged-copy tests)."""
    from .layout import flatten_as, stacked_between_taps
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    top, windows = stacked_between_taps(ly, names, top_name, WINDOW_GAP)
    gds = flatten_as(ly, top, top_name, run_dir / f"{top_name}.gds")
    return run_kit_drc(gds, top_name, run_dir / "run", per_window=windows)


def run_kit_drc(gds, topcell, run_dir, per_window=None):
    """Full kit deck on topcell; returns {rule: count}, empty when clean.

    per_window: {name: (l, b, r, t) um}: the markers are counted per window instead and
    {name: {rule: count}} returned; a marker in no window (or in two) stops with one message. The
    layout must then be flat (the deck reports a hierarchical layout's markers in its cells' own
    coordinates)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    r = run([kit_python(), RUN_DRC, f"--path={gds}", f"--topcell={topcell}", "--no_density",
             f"--density_thr={DRC_THREADS}", f"--run_dir={run_dir}"], log=run_dir / "drc.log")
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise ToolError(f"kit DRC wrote no report for {topcell} (exit {r.returncode}, see {run_dir}/drc.log)")
    found = {} if per_window is None else {n: {} for n in per_window}
    for f in dbs:
        if per_window is None:
            for k, v in count(f).items():
                found[k] = found.get(k, 0) + v
            continue
        for n, rules in attribute(markers(f, topcell), per_window, f"kit DRC on {topcell} (see {run_dir})").items():
            for k, v in rules.items():
                found[n][k] = found[n].get(k, 0) + v
    if "returned non-zero exit status" in r.stderr:
        # a deck that crashed part-way leaves a partial report: never count it as clean
        raise ToolError(f"kit DRC crashed on {topcell} (see {run_dir}/drc.log)")
    if r.returncode != 0 and not any(found.values() if per_window is not None else [found]):
        raise ToolError(f"kit DRC failed on {topcell} without findings (see {run_dir}/drc.log)")
    return found
