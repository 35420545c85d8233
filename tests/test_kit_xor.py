"""No sa13 cell is a kit cell in disguise (sa13/kitcopy.py): device regions (Activ with gates,
GatPoly, Metal1 without rails) at a common origin, the kit cell in four orientations. The check
is shown to fail: kit cells' device regions redrawn into a 3.36 um frame are flagged."""
import klayout.db as db
import pytest

from sa13 import kitcopy
from sa13 import template as t


@pytest.fixture(scope="module")
def kit():
    return kitcopy.kit_layout()


@pytest.fixture(scope="module")
def ours():
    ly = db.Layout()
    for n in t.CELLS:
        g = t.BUILD / "gds" / f"{n}.gds"
        assert g.exists(), f"{g} missing: run make"
        ly.read(str(g))
    return ly


def _frame_copy(kit, ly, kit_name, name, orient=db.Trans.R0):
    """A kit cell's device region moved into a 3.36 um frame of ours (our rails and boundary),
    its bottom on the template's nMOS row, optionally turned."""
    kc = kit.cell(kit_name)
    regs = kitcopy.device_region(kit, kc, kitcopy.KIT_RAIL)
    regs = kitcopy._to_origin({k: r.transformed(db.Trans(orient, 0, 0)) for k, r in regs.items()})
    bnd = kitcopy.boundary(kit, kc)
    c = ly.create_cell(name)
    y0 = t.nm(t.TEMPLATE["ndiff_bottom"])
    for k, ld in kitcopy.LAYERS.items():
        c.shapes(ly.layer(*ld)).insert(regs[k].moved(0, y0))
    w, h, half = bnd.width(), t.nm(t.ROW_H), t.nm(t.TEMPLATE["rail"]["width"] / 2)
    m1 = ly.layer(*kitcopy.LAYERS["Metal1"])
    c.shapes(m1).insert(db.Box(0, -half, w, half))
    c.shapes(m1).insert(db.Box(0, h - half, w, h + half))
    c.shapes(ly.layer(*kitcopy.BOUNDARY)).insert(db.Box(0, 0, w, h))
    return c


def test_no_cell_is_a_kit_copy(ours, kit):
    rows = kitcopy.compare(ours, list(t.CELLS), kit)
    # every cell with devices (all but tap and fill) is compared
    assert sorted(r[0] for r in rows) == sorted(n for n in t.logic_cells())
    assert kitcopy.copies(rows) == [], kitcopy.copies(rows)
    # the closest distinct drawing sits far above the limit: the measure separates, not just passes
    assert min(f for _, _, f, _ in rows) > 4 * kitcopy.FRACTION


@pytest.mark.parametrize("kit_name,orient", [("sg13g2_inv_1", db.Trans.R0), ("sg13g2_nand2_1", db.Trans.M90),
                                             ("sg13g2_xor2_1", db.Trans.R180), ("sg13g2_buf_2", db.Trans.M0)])
def test_kit_device_region_in_our_frame_is_caught(kit, kit_name, orient):
    ly = db.Layout()
    ly.dbu = kit.dbu
    _frame_copy(kit, ly, kit_name, "sa13_damaged", orient)
    rows = kitcopy.compare(ly, ["sa13_damaged"], kit)
    # not an exact copy: the 3.78 um drawing overlaps our rails in the 3.36 um frame
    assert rows and rows[0][1] == kit_name and 0 < rows[0][2] < kitcopy.FRACTION, rows
    assert kitcopy.copies(rows)


@pytest.mark.parametrize("fraction,flagged", [(0.045, True), (0.055, False)])
def test_limit_of_the_copy_check(kit, fraction, flagged):
    """sg13g2_inv_1 copied whole plus one Metal1 patch in its N/P gap whose XOR/union is just
    under the limit is flagged; just over it, it is not (the patch sits inside the bounding box)."""
    kc = kit.cell("sg13g2_inv_1")
    regs = kitcopy.device_region(kit, kc, kitcopy.KIT_RAIL)
    u = sum(r.area() for r in regs.values())
    area = fraction * u / (1 - fraction)        # XOR = patch, union = u + patch
    x0, x1 = t.nm(1.10), t.nm(1.42)           # right of the output bar, between the rows' Metal1
    ly = db.Layout()
    ly.dbu = kit.dbu
    c = ly.create_cell("sa13_damaged")
    c.copy_tree(kc)
    m1 = db.Region(c.begin_shapes_rec(ly.layer(8, 0)))
    patch = db.Box(x0, t.nm(1.25), x1, t.nm(1.25) + int(round(area / (x1 - x0))))
    assert (m1 & db.Region(patch)).is_empty() and patch.right < kitcopy.boundary(kit, kc).right
    c.shapes(ly.layer(8, 0)).insert(patch)
    rows = kitcopy.compare(ly, ["sa13_damaged"], kit, rail=kitcopy.KIT_RAIL)
    assert rows[0][1] == "sg13g2_inv_1" and rows[0][2] == pytest.approx(fraction, abs=0.002), rows
    assert bool(kitcopy.copies(rows)) is flagged
