"""Build cell GDS through the Ruby macros and assemble test arrangements."""
from pathlib import Path

import klayout.db as db

from . import template as t
from .tools import ToolError, need, run


GDS = t.BUILD / "gds"


def cell_gds(name):
    """The drawn GDS of one cell (build/gds/<cell>.gds); a clear error when it is missing."""
    g = GDS / f"{name}.gds"
    if not g.exists():
        raise ToolError(f"{g} missing: run 'python -m sa13 gds {name}' (or make) first")
    return g


def load_with_tap(*names):
    """One layout holding the tap cell and the named cells (from build/gds)."""
    ly = load(cell_gds(t.TAP))
    for n in dict.fromkeys(names):
        if n != t.TAP:
            ly.read(str(cell_gds(n)))
    return ly


def build_gds(names, out):
    """Draw cells with layout/build_cells.rb into out (one top cell each)."""
    t.validate()
    for n in names:
        t.width_um(n)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    r = run([need("klayout"), "-zz", "-r", t.ROOT / "layout" / "build_cells.rb",
             "-rd", f"cells={','.join(names)}", "-rd", f"out={out}"])
    if r.returncode != 0 or not out.exists():
        msg = (r.stderr.strip() or r.stdout.strip()).splitlines()
        raise ToolError(msg[-1] if msg else f"klayout failed building {names}")
    return out


def merge_gds(files, out):
    """One GDS with the top cells of several (written to a temporary name, then renamed)."""
    ly = db.Layout()
    for f in files:
        ly.read(str(f))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(out)
    return out


def load(gds):
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def place(top, child, x_um, y_um=0.0, mirror_x=False):
    """Instance child in top at (x, y); mirror_x flips it about the x axis (row flip)."""
    trans = db.DCplxTrans(1.0, 0.0, mirror_x, x_um, y_um)
    top.insert(db.DCellInstArray(child.cell_index(), trans))


def between_taps(ly, name, top_name):
    """tap | cell | tap: a tapless cell in the only place it is legal."""
    top = ly.create_cell(top_name)
    tap = ly.cell(t.TAP)
    c = ly.cell(name)
    tw = t.width_um(t.TAP)
    place(top, tap, 0)
    place(top, c, tw)
    place(top, tap, tw + t.width_um(name))
    return top


def stacked_between_taps(ly, names, top_name, gap_um):
    """tap | cell | tap for each cell, one above the other gap_um apart, in one top cell; returns it
    and {cell: (l, b, r, t) um}, each window reaching half the gap beyond its cell and taps."""
    top = ly.create_cell(top_name)
    windows, y = {}, 0.0
    for n in names:
        place(top, between_taps(ly, n, f"{n}_drc"), 0.0, y)
        w = 2 * t.width_um(t.TAP) + t.width_um(n)
        windows[n] = (-gap_um / 2, y - gap_um / 2, w + gap_um / 2, y + t.ROW_H + gap_um / 2)
        y += t.ROW_H + gap_um
    return top, windows


def row(ly, top, names, y_um, mirror=False, x0=0.0):
    """Abut cells left to right starting at x0; mirrored rows are flipped about their own middle."""
    x = x0
    for n in names:
        place(top, ly.cell(n), x, y_um + (t.ROW_H if mirror else 0.0), mirror_x=mirror)
        x += t.width_um(n)
    return x


def flatten_as(ly, top, name, out):
    """Write top flattened into a new layout whose single top cell is called name."""
    new = db.Layout()
    new.dbu = ly.dbu
    dst = new.create_cell(name)
    dst.copy_tree(top)
    dst.flatten(True)
    new.write(str(out))
    return out
