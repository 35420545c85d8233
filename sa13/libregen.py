"""The committed Liberty against its regeneration (issue 35).

Two checks, both with nothing cached (every cell simulated again in a run folder of its own):

* the whole library, every released cell at three corners (`make reports-lib-regen`): make
  lib-regen writes build/lib-regen/, `python -m sa13.libregen report build/lib-regen` compares each
  file with lib/ and writes reports/lib_regen.json, and its record (sa13/currency.py, report
  lib_regen) holds the digests of what the run read: every released cell's extracted netlist and
  table entry, the release verdicts, the characteriser's sources, the spec's corners, liberty and
  sequential values, the committed lib/ files, the kit's models and the ngspice version. CI holds
  the record to the fresh build (tests/test_currency.py) and the report to "every released cell,
  every file equal" (tests/test_liberty.py). This run is 26,545 transients (1662 s alone on 2
  cores in the last benchmark, reports/lib_bench.json; 2420 s beside the rest of the sign-off in
  issue 35's CI run, which took 3852 s in all), so it is a report, not a CI step (README, "CI time");
* a fixed list (`ci_cells()`) in every CI run (`make lib-ci`, part of `make test`): every released
  cell that is neither a gated (adder-family) cell nor a flip-flop, plus one full adder and one
  flip-flop, characterised again at three corners into build/lib-ci/ with the other groups taken
  from lib/ (`python -m sa13 liberty --out DIR CELL...`); each file must equal lib/ byte for byte.

    python -m sa13.libregen report DIR   compare DIR/*.lib (a whole regeneration) with lib/
    python -m sa13.libregen cells        print the fixed list (make lib-ci reads it)
"""
import json
import sys
from pathlib import Path

from . import release
from . import template as t
from .liberty import LIB_DIR, lib_path
from .libcheck import regeneration_differences
from .tools import ToolError, read_json

REPORT = t.ROOT / "reports" / "lib_regen.json"
CORNER_NAMES = ("typ", "slow", "fast")
# the fixed list's full adder and flip-flop: sa13_fa_hybrid, whose tables depend most on the input
# history (issue 29), and sa13_dffr_x1, whose sweeps take every path of seqchar (clear arcs,
# recovery and removal)
CI_EXTRA = ("sa13_fa_hybrid", "sa13_dffr_x1")


def lib_files():
    """{corner: the Liberty file name} (liberty.lib_path's names)."""
    return {c: lib_path(c).name for c in CORNER_NAMES}


def ci_cells():
    """The fixed list CI characterises again: in the order of the cell table."""
    rel = release.released_cells()
    missing = [n for n in CI_EXTRA if n not in rel]
    if missing:
        raise ToolError(f"the fixed list names cells that are not released: {', '.join(missing)}")
    return [n for n in rel if n in CI_EXTRA or not (t.sequential(n) or t.release_gated(n))]


def compare(regen_dir, lib_dir=None, cells=None):
    """{file: {"equal": bool, "differences": [...]}} of DIR's files against lib/: the cells whose
    group differs (of `cells`, default every released one), else the first line outside the
    groups; a file that is missing is a difference."""
    regen_dir, lib_dir = Path(regen_dir), Path(lib_dir or LIB_DIR)
    cells = list(cells if cells is not None else release.released_cells())
    out = {}
    for f in lib_files().values():
        new, old = regen_dir / f, lib_dir / f
        if not new.exists() or not old.exists():
            out[f] = {"equal": False, "differences": [f"{t.rel(new if not new.exists() else old)} missing"]}
            continue
        bad = regeneration_differences(new.read_text(), old.read_text(), cells)
        out[f] = {"equal": not bad, "differences": bad}
    return out


def write_report(regen_dir, path=None):
    """reports/lib_regen.json of a whole regeneration in regen_dir."""
    path = Path(path or REPORT)
    cells = list(release.released_cells())
    rep = {"what": "every released cell characterised again at three corners, nothing cached "
                   "(make lib-regen), each file compared with lib/ byte for byte",
           "cells": cells, "files": compare(regen_dir, cells=cells)}
    path.write_text(json.dumps(rep, indent=1) + "\n")
    return rep


def findings(rep, released):
    """What keeps a regeneration report from showing lib/ equal to a whole regeneration: [] when
    it does. released: the released cells of this build."""
    if not isinstance(rep, dict) or not isinstance(rep.get("files"), dict) or not isinstance(rep.get("cells"), list):
        return ["not a regeneration report (needs cells and files)"]
    out = []
    if sorted(rep["cells"]) != sorted(released):
        miss = sorted(set(released) - set(rep["cells"]))
        extra = sorted(set(rep["cells"]) - set(released))
        out.append(f"cells differ from the released ones: missing {miss}, not released {extra}")
    for f in lib_files().values():
        r = rep["files"].get(f)
        if not isinstance(r, dict) or not isinstance(r.get("differences"), list):
            out.append(f"{f}: no result")
        elif r.get("equal") is not True or r["differences"]:
            out.append(f"{f}: differs from lib/ in {r['differences'] or ['(marked not equal)']}")
    extra = sorted(set(rep["files"]) - set(lib_files().values()))
    if extra:
        out.append(f"files that are not the library's: {extra}")
    return out


def report_findings(path=None):
    """findings() of the committed report; a missing or unreadable one is a finding."""
    try:
        rep = read_json(Path(path or REPORT), "run make reports-lib-regen")
    except ToolError as e:
        return [str(e)]
    return findings(rep, list(release.released_cells()))


def main(argv):
    if argv[:1] == ["cells"]:
        print(" ".join(ci_cells()))
        return 0
    if argv[:1] == ["report"] and len(argv) == 2:
        rep = write_report(argv[1])
        bad = findings(rep, rep["cells"])
        print(f"wrote {t.rel(REPORT)}: {len(rep['cells'])} cells; "
              + ("every file equals lib/" if not bad else "; ".join(bad)))
        return 1 if bad else 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
