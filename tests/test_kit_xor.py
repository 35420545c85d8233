"""No sa13 cell is a kit cell in disguise: XOR of Activ, GatPoly and Metal1."""
import klayout.db as db

from sa13 import template as t
from sa13.tools import KIT_STDCELL

LAYERS = [(1, 0), (5, 0), (8, 0)]


def _regions(ly, cell):
    return [db.Region(cell.begin_shapes_rec(ly.layer(*ld))) for ld in LAYERS]


def test_no_cell_equals_a_kit_cell(lib_gds):
    ours = db.Layout()
    ours.read(str(lib_gds))
    kit = db.Layout()
    kit.read(str(KIT_STDCELL / "gds" / "sg13g2_stdcell.gds"))
    kit_cells = [c for c in kit.each_cell() if c.name.startswith("sg13g2_")]
    assert len(kit_cells) > 50
    same = []
    for name in t.CELLS:
        mine = _regions(ours, ours.cell(name))
        for kc in kit_cells:
            theirs = _regions(kit, kc)
            if all((a ^ b).is_empty() for a, b in zip(mine, theirs)):
                same.append((name, kc.name))
    assert same == []


def test_xor_detects_a_copy(lib_gds):
    """The comparison itself works: a cell XORed with its own copy is empty."""
    ours = db.Layout()
    ours.read(str(lib_gds))
    c = ours.cell("sa13_inv_x1")
    copy = ours.cell(ours.add_cell("copy"))
    copy.copy_tree(c)
    assert all((a ^ b).is_empty() for a, b in zip(_regions(ours, c), _regions(ours, copy)))
