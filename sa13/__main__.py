"""Command line of the sa13rings drivers:  python -m sa13 <command> [cells...]

  gds CELL...        draw cells into build/gds/CELL.gds
  lib                draw the released cells into build/sa13rings.gds (withheld: build/sa13rings_withheld.gds)
  drc [CELL...]      kit DRC (full deck) of tap | CELL | tap, every named cell (default: all) in one run
  drc-array          kit DRC of the four-row abutment array
  lvs CELL           kit LVS of CELL (between taps) against cdl/sa13rings.cdl
  tdrc [CELL...]     our template deck on the cells (default: all), one KLayout run
  lef [OUT]          write the LEF from build/sa13rings.gds (default build/lef/; `make release` copies it to lef/)
  pex|postlayout [CELL...]   Magic RC extraction / post-layout function check
  liberty [-jN] [CELL...]    characterise and write lib/sa13rings_*.lib (with CELLs: only those,
                             the other released cells keep their groups from lib/)
  liberty [-jN] --out DIR    regenerate the whole Liberty into DIR (no cache; make reports-lib-regen
                             compares it with lib/: sa13/libregen.py)
  liberty [-jN] --out DIR CELL...   characterise CELLs (no cache), the others' groups kept from lib/,
                             written to DIR (make lib-ci: CI's fixed list)
  lib-bench                  the whole library on the cores it may use: reports/lib_bench.json
  lib-check | char-report    OpenSTA/Yosys/accuracy checks; reports/characterisation.md
Exit status 0 = clean, 1 = violations found, 2 = bad input or missing tool.
"""
import json
import sys
from pathlib import Path

from . import release
from . import template as t
from .tools import ToolError

from .drc import clean
from .layout import GDS, cell_gds, load_with_tap


def write_result(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def cmd_gds(names):
    from .layout import build_gds
    for n in names:
        build_gds([n], GDS / f"{n}.gds")
    return 0


WITHHELD_GDS = t.BUILD / "sa13rings_withheld.gds"


def cmd_lib(_):
    """The library GDS holds the released cells (the ones LEF and Liberty describe); the cells the
    release gate withholds go to a file of their own, so no view meets a cell the others lack.
    Both are assembled from the per-cell GDS (drawn once, by `gds`)."""
    from .layout import merge_gds
    released = list(release.released_cells())
    withheld = [n for n in t.CELLS if n not in released]
    merge_gds([cell_gds(n) for n in released], t.BUILD / "sa13rings.gds")
    if withheld:
        merge_gds([cell_gds(n) for n in withheld], WITHHELD_GDS)
    elif WITHHELD_GDS.exists():
        WITHHELD_GDS.unlink()
    print(f"wrote build/sa13rings.gds ({len(released)} released cells)"
          + (f" and {WITHHELD_GDS.name} ({len(withheld)} withheld)" if withheld else ""))
    return 0


def cmd_drc(names):
    """Kit DRC of tap | CELL | tap for every named cell in one run of the deck (its start-up, most of
    a small cell's 10 s, paid once: issue 20); each marker is counted for the cell whose window holds it."""
    from .drc import kit_drc_per_cell
    names = names or list(t.CELLS)
    for n in names:
        t.cell(n)       # an unknown cell stops here, before anything is removed
    for n in names:
        # a run that stops part-way leaves no earlier verdict behind to be read as this one's
        (t.BUILD / "drc" / n / "result.json").unlink(missing_ok=True)
    found = kit_drc_per_cell(load_with_tap(*names), names, "sa13_drc_cells", t.BUILD / "drc" / "cells")
    bad = 0
    for n in names:
        write_result(t.BUILD / "drc" / n / "result.json", {"cell": n, "violations": found[n]})
        print(f"drc {n}: {sum(found[n].values())} violations {found[n] if found[n] else ''}")
        bad += not clean(found[n])
    return 1 if bad else 0


def cmd_drc_array(_):
    from .arrays import abutment_array
    from .drc import run_kit_drc
    ly = load_with_tap(*t.CELLS)
    top, seq = abutment_array(ly, "sa13_array", list(t.CELLS))
    d = t.BUILD / "drc" / "array"
    d.mkdir(parents=True, exist_ok=True)
    gds = d / "sa13_array.gds"
    ly.write(str(gds))
    found = run_kit_drc(gds, top.name, d / "run")
    write_result(d / "result.json", {"cells": len(seq), "violations": found})
    print(f"drc array ({len(seq)} cells a row, 4 rows): {sum(found.values())} violations {found if found else ''}")
    return 0 if clean(found) else 1


def cmd_lvs(names):
    from .lvs import cell_lvs
    bad = 0
    cdl = (t.ROOT / "cdl" / "sa13rings.cdl").read_text()
    for n in names:
        d = t.BUILD / "lvs" / n
        ok, why = cell_lvs(n, cdl, d)
        write_result(d / "result.json", {"cell": n, "match": ok, "reason": why})
        print(f"lvs {n}: {'match' if ok else 'MISMATCH ' + why}")
        bad += not ok
    return 1 if bad else 0


def cmd_tdrc(names):
    """Our template deck on the named cells (default: every cell of the table), all in one KLayout
    run; build/tdrc/<cell>/result.json for each (an earlier result is removed first, so a run
    that stops leaves none to be read as a pass)."""
    from .template_deck import job, run_template_decks
    names = names or list(t.CELLS)
    for n in names:
        t.kind(n)       # an unknown cell stops here, before anything is removed
    for n in names:
        (t.BUILD / "tdrc" / n / "result.json").unlink(missing_ok=True)
    founds = run_template_decks([job(cell_gds(n), n, t.BUILD / "tdrc" / n) for n in names], t.BUILD / "tdrc")
    bad = 0
    for n, found in zip(names, founds):
        write_result(t.BUILD / "tdrc" / n / "result.json", {"cell": n, "violations": found})
        print(f"template deck {n}: {sum(found.values())} violations {found if found else ''}")
        bad += not clean(found)
    return 1 if bad else 0


def cmd_lef(args):
    from .lef import write_lef
    # default into build/: the committed lef/ changes only by `make release` (a reviewed copy)
    out = Path(args[0]) if args else t.BUILD / "lef" / "sa13rings.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    write_lef(t.BUILD / "sa13rings.gds", out)
    print(f"wrote {out} ({len(release.released_cells())} released cells)")
    for n, why in release.withheld_cells():
        print(f"sa13: {n} NOT released (left out of LEF, Liberty and blocks): {why}")
    return 0


COMMANDS = {"gds": cmd_gds, "lib": cmd_lib, "drc": cmd_drc, "drc-array": cmd_drc_array,
            "lvs": cmd_lvs, "tdrc": cmd_tdrc, "lef": cmd_lef}


def _lazy(mod, fn):
    """Commands of issue 3 (extraction, post-layout, Liberty): imported on use."""
    def call(args):
        import importlib
        return getattr(importlib.import_module(f"{__package__}.{mod}"), fn)(args)
    return call


COMMANDS.update({"pex": _lazy("postlayout", "cmd_pex"), "postlayout": _lazy("postlayout", "cmd_postlayout"),
                 "liberty": _lazy("charlib", "cmd_lib"), "lib-bench": _lazy("charlib", "cmd_bench"), "lib-check": _lazy("libcheck", "cmd_check"),
                 "char-report": _lazy("charreport", "cmd_report")})


def main(argv):
    if not argv or argv[0] not in COMMANDS:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        return COMMANDS[argv[0]](argv[1:])
    except (t.CellError, ToolError) as e:
        print(f"sa13: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
