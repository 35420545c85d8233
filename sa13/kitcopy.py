"""Is a cell a kit cell in disguise?  Compare device regions, not whole cells.

Our rows are 3.36 um and the kit's 3.78 um, so a whole-cell XOR is never empty. The device region
is what a copy would keep: Activ with gates on it (the kit's tie strips are left out), GatPoly,
and Metal1 without the rails. Each of our cells is
compared with every sg13g2_stdcell cell (of any width), both brought to a common origin (the
lower left of the device region's bounding box) and the kit cell tried in the four orientations.
A cell is flagged when, in some orientation, the XOR of the three layers covers less than
FRACTION of their union (an empty XOR is an exact copy).

    python -m sa13.kitcopy [CELL...]    prints the closest kit cell of each; exit 1 on a copy
"""
import sys

import klayout.db as db

from . import template as t
from .tools import KIT_STDCELL

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)       # prBoundary purpose 4, in the kit's cells and in ours
KIT_RAIL = 0.44           # the kit's Metal1 rails (sg13g2_inv_1, ../shared/KIT_NOTES.md)
# Flag below 5 % XOR/union. The closest pair of distinct drawings measured here is far above it
# (reports in the test), and a copy that moved one wire by a grid step stays far below it.
FRACTION = 0.05
ORIENTATIONS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def kit_layout():
    ly = db.Layout()
    ly.read(str(KIT_STDCELL / "gds" / "sg13g2_stdcell.gds"))
    return ly


def boundary(ly, cell):
    return db.Region(cell.begin_shapes_rec(ly.layer(*BOUNDARY))).bbox()


def device_region(ly, cell, rail_w):
    """{layer: Region} with Metal1 cut back by the rail bands (rail_w centred on the row edges),
    moved so that the region's bounding box starts at (0, 0)."""
    bnd = boundary(ly, cell)
    half = int(round(rail_w / ly.dbu / 2))
    rails = db.Region([db.Box(bnd.left, bnd.bottom - half, bnd.right, bnd.bottom + half),
                       db.Box(bnd.left, bnd.top - half, bnd.right, bnd.top + half)])
    regs = {name: db.Region(cell.begin_shapes_rec(ly.layer(*ld))).merged() for name, ld in LAYERS.items()}
    regs["Metal1"] -= rails
    # transistor diffusion only: the kit's tie strips under its rails are not part of a device
    regs["Activ"] = regs["Activ"].interacting(regs["GatPoly"])
    return _to_origin(regs)


def _to_origin(regs):
    box = db.Box()
    for r in regs.values():
        box += r.bbox()
    if box.empty():
        return regs
    return {k: r.moved(-box.left, -box.bottom) for k, r in regs.items()}


def xor_fraction(a, b):
    """XOR area over union area, summed over the layers (0 = identical)."""
    x = u = 0
    for k in LAYERS:
        x += (a[k] ^ b[k]).area()
        u += (a[k] | b[k]).area()
    return x / u if u else 0.0


def closest(ours, theirs):
    """(fraction, orientation) of the best match of theirs in the four orientations."""
    best = None
    for oname, rot in ORIENTATIONS.items():
        turned = _to_origin({k: r.transformed(db.Trans(rot, 0, 0)) for k, r in theirs.items()})
        f = xor_fraction(ours, turned)
        if best is None or f < best[0]:
            best = (f, oname)
    return best


def kit_cells(kit):
    """[(name, device region)] of the kit's standard cells that have devices."""
    out = []
    for c in kit.each_cell():
        if c.name.startswith("sg13g2_") and not boundary(kit, c).empty():
            reg = device_region(kit, c, KIT_RAIL)
            if not reg["GatPoly"].is_empty():
                out.append((c.name, reg))
    return out



def compare(ly, names, kit=None, rail=None):
    """[(cell, closest kit cell, fraction, orientation)] for each named cell of layout ly
    (cells without devices are left out); rail: the width of the rails to cut from Metal1
    (default: the template's). Every kit cell is tried, not only those of the same width:
    a copy padded into a wider cell has the same device region."""
    kit = kit or kit_layout()
    kits = kit_cells(kit)
    rail = rail or t.TEMPLATE["rail"]["width"]
    out = []
    for n in names:
        c = ly.cell(n)
        mine = device_region(ly, c, rail)
        if mine["Activ"].is_empty() and mine["GatPoly"].is_empty():
            continue
        best = None
        for kname, theirs in kits:
            f, o = closest(mine, theirs)
            if best is None or f < best[2]:
                best = (n, kname, f, o)
        if best:
            out.append(best)
    return out


def copies(rows):
    return [r for r in rows if r[2] < FRACTION]


def main(argv):
    names = argv or list(t.CELLS)
    ly = db.Layout()
    for n in names:
        g = t.BUILD / "gds" / f"{n}.gds"
        if not g.exists():
            print(f"sa13: {g} missing: run make first", file=sys.stderr)
            return 2
        ly.read(str(g))
    rows = compare(ly, names)
    for n, k, f, o in rows:
        print(f"{n}: closest kit cell {k} ({o}): XOR {100 * f:.1f} % of the union"
              + ("  COPY" if f < FRACTION else ""))
    return 1 if copies(rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
