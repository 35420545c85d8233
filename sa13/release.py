"""Release state: which cells are released (the one module that knows), from the verdicts of the
gated cells written by the test bed (sa13/adderbench.py).

build/release/<cell>.json = {"cell":..., "released": bool, "reason": ...} is written only from the
slow-corner check (mos_ss, 1.08 V, 125 C) of the cell's extracted netlist against its Verilog model
with 10 %/90 % output levels.  A cell without a verdict file is not released.

    python -m sa13.release [CELL...]     prints the verdicts; exit 1 if any listed cell is not released
"""
import json
import sys

from . import template as t

RELEASE = t.BUILD / "release"


def verdict(cell):
    """The verdict dict, or None when the bench has not judged the cell."""
    p = RELEASE / f"{cell}.json"
    if not p.exists():
        return None
    v = json.loads(p.read_text())
    if v.get("cell") != cell or not isinstance(v.get("released"), bool):
        raise ValueError(f"{p}: malformed verdict")
    return v


def released(cell):
    v = verdict(cell)
    return bool(v and v["released"])


def released_by_bench():
    """Names of the cells whose bench verdict releases them."""
    return sorted(p.stem for p in RELEASE.glob("*.json") if released(p.stem))


def released_cells():
    """{name: spec} of the cells that go into the LEF, the Liberty and the blocks: every cell of the
    table whose release gate, if it has one, has released it (no list written into a file decides it)."""
    return {n: c for n, c in t.CELLS.items() if not t.release_gated(n) or released(n)}


def withheld_cells():
    """[(name, reason)] of gated cells not released."""
    out = []
    rel = released_cells()
    for n in t.CELLS:
        if t.release_gated(n) and n not in rel:
            v = verdict(n)
            out.append((n, v["reason"] if v else "no verdict: the adder bench has not judged it"))
    return out


def main(argv):
    names = argv or sorted(p.stem for p in RELEASE.glob("*.json"))
    bad = 0
    for n in names:
        v = verdict(n)
        ok = bool(v and v["released"])
        bad += not ok
        print(f"{n}: {'released' if ok else 'NOT released'} ({v['reason'] if v else 'no verdict: run the adder bench'})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
