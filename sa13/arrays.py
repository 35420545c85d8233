"""Test arrangements of cells: a cell between taps, and abutment arrays.

The abutment row walks an Euler circuit of the complete directed graph on the
cells, so every ordered pair of cells (a beside b, b beside a, a beside a)
appears once; taps are inserted at the template's tap distance. Four rows:
R0, MX (shares VDD), MY and R180, so mirrored and flipped neighbours meet too.
"""
import klayout.db as db

from . import template as t
from .layout import load, place


def euler_pairs(names):
    """Sequence in which every ordered pair (a, b), a==b included, is adjacent once."""
    out_edges = {n: list(names) for n in names}
    stack, circuit = [names[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def with_taps(seq, pitch=None):
    """Start and end with a tap; insert a tap before a cell that would pass the tap pitch."""
    pitch = pitch or t.TEMPLATE["tap_distance"]
    tw = t.width_um(t.TAP)
    out, since = [t.TAP], 0.0
    for n in seq:
        w = t.width_um(n)
        if n == t.TAP:
            since = 0.0
        elif since + w > pitch - tw:
            out.append(t.TAP)
            since = 0.0
        out.append(n)
        since = 0.0 if n == t.TAP else since + w
    if out[-1] != t.TAP:
        out.append(t.TAP)
    return out


def abutment_array(ly, top_name, names, pitch=None):
    """Four rows R0 / MX / MY / R180 of the Euler sequence with taps."""
    seq = with_taps(euler_pairs(list(names)), pitch)
    top = ly.create_cell(top_name)
    H = t.ROW_H
    for r in range(4):
        rot = seq[r:] + seq[:r] if r else seq          # vary the vertical neighbours
        rot = with_taps([n for n in rot if n != t.TAP], pitch)
        flip_x = r % 2 == 1                             # MX: share the rail with the row below
        mirror_y = r >= 2                               # MY: left and right swapped
        x = 0.0
        for n in rot:
            w = t.width_um(n)
            c = ly.cell(n)
            if mirror_y:
                # mirror about the y axis, then move back into [x, x+w]
                # MY = mirror about x, then rotate 180; R180 = rotate 180 only
                trans = db.DCplxTrans(1.0, 180, not flip_x, x + w, r * H + (H if flip_x else 0.0))
            else:
                trans = db.DCplxTrans(1.0, 0, flip_x, x, r * H + (H if flip_x else 0.0))
            top.insert(db.DCellInstArray(c.cell_index(), trans))
            x += w
    return top, seq
