"""Every drawn cell equals its stored digest (tests/cases/layout_ref, sa13/layout_ref.py): a change of
the layout macros, the kernel or the generator that moves a shape shows here, named by layer."""
import klayout.db as db
import pytest

from sa13 import layout_ref as lr
from sa13 import template as t

GEN_CELLS = t.generated_cells()
METAL1, VIA1 = (8, 0), (19, 0)


def _load(name):
    gds = lr.GDS_DIR / f"{name}.gds"
    assert gds.exists(), f"{gds} missing: run 'python -m sa13 gds {name}' (make does) first"
    ly = db.Layout()
    ly.read(str(gds))
    return ly


@pytest.mark.parametrize("cell", list(t.CELLS))
def test_drawn_cell_equals_its_stored_digest(cell):
    diff = lr.check(cell, lr.digest(_load(cell), cell))
    assert diff == [], f"{cell} differs from {lr.ref_path(cell).relative_to(t.ROOT)}:\n" + "\n".join(diff)


def test_every_cell_of_the_table_has_a_digest_and_no_digest_is_stale():
    stored = {p.stem for p in lr.REF_DIR.glob("*.json")}
    assert stored == set(t.CELLS), (f"without a digest: {sorted(set(t.CELLS) - stored)}; "
                                    f"digest of no cell: {sorted(stored - set(t.CELLS))}")


def test_a_cell_without_a_stored_digest_fails_with_a_clear_message(tmp_path):
    name = t.TAP
    diff = lr.check(name, lr.digest(_load(name), name), ref_dir=tmp_path)
    assert len(diff) == 1 and "no stored layout digest" in diff[0] and f"--update {name}" in diff[0], diff


def _region(cell, ld):
    """A flat copy of the layer (a Region of a shape iterator reads the layout lazily)."""
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*ld))).merged()


def _first_change(cell, ld, change, inside=False):
    """Apply change to the layer's shapes one at a time (undoing it) until one alters the merged
    layer, and keep that one: the damage is real by an independent XOR, not by the digest.
    inside: only a change that leaves the layer's bounding box as it was (a shape inside the
    cell, not a rail), so the digest must see it in the polygons themselves."""
    before = _region(cell, ld)
    shapes = cell.shapes(cell.layout().layer(*ld))
    for s in list(shapes.each()):
        undo = change(shapes, s)
        after = _region(cell, ld)
        if not (after ^ before).is_empty() and (not inside or after.bbox() == before.bbox()):
            return
        undo()
    raise AssertionError(f"no {ld} shape of {cell.name} changes the merged layer")


def _move(shapes, s, dx=5):
    s.transform(db.Trans(dx, 0))
    return lambda: s.transform(db.Trans(-dx, 0))


def _remove(shapes, s):
    poly = s.polygon
    shapes.erase(s)
    return lambda: shapes.insert(poly)


@pytest.fixture
def damaged():
    """A generated cell with one Metal1 shape moved by 5 nm and one Via1 removed."""
    name = GEN_CELLS[0]
    ly = _load(name)
    assert lr.check(name, lr.digest(ly, name)) == [], "the undamaged cell must match first"
    cell = ly.cell(name)
    _first_change(cell, METAL1, _move, inside=True)
    _first_change(cell, VIA1, _remove)
    return name, ly


def test_a_damaged_copy_is_caught_and_the_layers_named(damaged):
    name, ly = damaged
    diff = lr.check(name, lr.digest(ly, name))
    assert any(m.startswith("Metal1.drawing (8/0)") for m in diff), diff
    assert any(m.startswith("Via1.drawing (19/0)") and "polygons" in m for m in diff), diff
    assert len(diff) == 2, diff


def test_the_digest_does_not_depend_on_how_a_shape_is_split():
    """Two abutting halves of a box are the box: merging keeps the digest to the drawn geometry."""
    name = GEN_CELLS[0]
    ly = _load(name)
    shapes = ly.cell(name).shapes(ly.layer(*METAL1))
    s = next(s for s in shapes.each() if s.is_box() and s.box.width() >= 20)
    b = s.box
    xm = b.left + b.width() // 2
    shapes.erase(s)
    shapes.insert(db.Box(b.left, b.bottom, xm, b.top))
    shapes.insert(db.Box(xm, b.bottom, b.right, b.top))
    assert lr.check(name, lr.digest(ly, name)) == []
