"""Pin access for the block router: every signal pin has a free Metal2 track crossing.

The block flow (OpenROAD) reaches a Metal1 pin by dropping a Via1 on one of the
vertical Metal2 tracks (x = offset + k * pitch from template/sa13_template.json;
cells are whole sites wide, so a mirrored cell has the same crossings), with a Via2
stacked on it (Via1_XX and Via2_XX, the router's default vias in flow/route.tcl) and a
Metal2 minimum-area patch (M2.d 0.144: 0.20 wide, 0.57 up or down the track from the
via centre, as the router writes it in its DEF).

Row cells (no Metal2 of their own): a crossing is usable when that stack has its centre
on the pin shape and clears the cell's Metal2 by M2.b and its Via1 by V1.b.

Cells with internal Metal2 (layout/gen.rb): the patch would cut through the internal
tracks, so each signal pin carries a Metal2 landing (Via1 + a stub of at least M2.d, a
Metal2 pin shape). It must lie on a block track where the router's Via2_XX keeps M2.b
from every other Metal2 of the cell.
"""
import klayout.db as db
import pytest

from sa13 import template as t

GDS = t.BUILD / "gds"
VIA_M2 = (145, 105)      # Metal2 half sizes of Via1_XX + Via2_XX
CUT = 95                 # Via1 half size
PATCH = (100, 570)       # Metal2 minimum-area patch: half width, length from the via centre
M2B = 210                # M2.b
V1B = 220                # V1.b
STEP = 5


def _tracks():
    m2 = t.TEMPLATE["tracks"]["metal2"]
    assert m2["direction"] == "VERTICAL"
    return t.nm(m2["offset"]), t.nm(m2["pitch"])


OFFSET, PITCH = _tracks()


def labelled_pins(ly, cell, pin_ld=(8, 2), text_ld=(8, 25)):
    """{name: [merged pin-purpose polygons holding a label of that name]} on one metal."""
    c = ly.cell(cell)
    shapes = db.Region(c.begin_shapes_rec(ly.layer(*pin_ld))).merged()
    pins = {}
    for s in c.each_shape(ly.layer(*text_ld)):
        if not s.is_text():
            continue
        p = s.text.trans.disp
        for poly in shapes.each():
            if poly.inside(db.Point(p.x, p.y)):
                pins.setdefault(s.text.string, []).append(poly)
    return pins


def pins_and_blockages(ly, cell):
    c = ly.cell(cell)
    def region(l, d):
        return db.Region(c.begin_shapes_rec(ly.layer(l, d))).merged()
    return labelled_pins(ly, cell), region(10, 0), region(19, 0)


M2D = 144000             # M2.d in nm2


def landing_problems(ly, cell):
    """Signal pins of a cell with internal Metal2 whose Metal2 landing is missing, too small, off
    the block tracks or without M2.b around the router's Via2_XX on it."""
    c = ly.cell(cell)
    m2 = db.Region(c.begin_shapes_rec(ly.layer(10, 0))).merged()
    landings = labelled_pins(ly, cell, (10, 2), (10, 25))
    bad = []
    spec = t.CELLS[cell]
    for p in spec["inputs"] + spec["outputs"]:
        ok = False
        for poly in landings.get(p, []):
            own = m2.interacting(db.Region(poly))
            if own.area() < M2D:
                continue
            b = poly.bbox()
            yc = b.center().y
            others = m2 - own
            k = -((OFFSET - b.left) // PITCH)
            while OFFSET + k * PITCH <= b.right:
                x = OFFSET + k * PITCH
                k += 1
                via = db.Box(x - VIA_M2[0], yc - VIA_M2[1], x + VIA_M2[0], yc + VIA_M2[1])
                if b.contains(db.Point(x, yc)) and (db.Region(via.enlarged(M2B, M2B)) & others).is_empty():
                    ok = True
        if not ok:
            bad.append(p)
    return bad


def free_crossings(poly, m2, via1, width):
    """Track x positions crossing the pin shape where a router Via1 centred on the shape clears the
    cell's Metal2 (M2.b from the via's Metal2) and Via1 (V1.b from its cut)."""
    box = poly.bbox()
    out = []
    k = -((OFFSET - box.left) // PITCH)
    while OFFSET + k * PITCH <= box.right:
        x = OFFSET + k * PITCH
        k += 1
        if x < 0 or x > width:
            continue
        for y in range(box.bottom, box.top + 1, STEP):
            if not poly.inside(db.Point(x, y)):
                continue
            keep2 = db.Region(db.Box(x - VIA_M2[0] - M2B, y - VIA_M2[1] - M2B,
                                     x + VIA_M2[0] + M2B, y + VIA_M2[1] + M2B))
            keepv = db.Region(db.Box(x - CUT - V1B, y - CUT - V1B, x + CUT + V1B, y + CUT + V1B))
            up, down = (db.Region(db.Box(x - PATCH[0] - M2B, min(y, y + d), x + PATCH[0] + M2B,
                                         max(y, y + d))) for d in (PATCH[1] + M2B, -PATCH[1] - M2B))
            patch_free = (up & m2).is_empty() or (down & m2).is_empty()
            if (keep2 & m2).is_empty() and (keepv & via1).is_empty() and patch_free:
                out.append(x)
                break
    return out


def blocked_pins(ly, cell):
    spec = t.CELLS[cell]
    width = round(ly.cell(cell).bbox().width())
    pins, m2, via1 = pins_and_blockages(ly, cell)
    bad = []
    for p in spec["inputs"] + spec["outputs"]:
        xs = [x for b in pins.get(p, []) for x in free_crossings(b, m2, via1, width)]
        if not xs:
            bad.append(p)
    return bad


def _load(cell):
    g = GDS / f"{cell}.gds"
    assert g.exists(), f"{g} missing: run make"
    ly = db.Layout()
    ly.read(str(g))
    return ly


# cells with Metal2 of their own (layout/gen.rb, "metal2": "internal"): the row cells of
# layout/sa13.rb have no Metal2, and the router reaches their pins off the tracks too
# (sa13_buf_x2's X bar at x 1.73-1.99 lies between two tracks and routes in the blocks)
SIGNAL = [n for n, c in t.CELLS.items() if (c["inputs"] or c["outputs"]) and c.get("metal2") == "internal"]


@pytest.mark.parametrize("cell", SIGNAL)
def test_every_signal_pin_has_a_metal2_landing(cell):
    assert landing_problems(_load(cell), cell) == []


@pytest.mark.parametrize("cell", [c for c in ("sa13_xor2_gdi", "sa13_ha", "sa13_fa_8t") if c in t.CELLS])
def test_metal2_beside_a_landing_is_caught(cell):
    """Damaged copy: a 0.20 Metal2 line 0.20 above the first input pin's landing."""
    ly = _load(cell)
    c = ly.cell(cell)
    pin = t.CELLS[cell]["inputs"][0]
    assert landing_problems(ly, cell) == []
    b = labelled_pins(ly, cell, (10, 2), (10, 25))[pin][0].bbox()
    c.shapes(ly.layer(10, 0)).insert(db.Box(b.left, b.top + 200, b.right, b.top + 400))
    assert pin in landing_problems(ly, cell)


@pytest.mark.parametrize("cell", [c for c in ("sa13_xor2_gdi",) if c in t.CELLS])
def test_short_landing_is_caught(cell):
    """Damaged copy: every landing cut to 0.40 long (0.08 um2, under M2.d)."""
    ly = _load(cell)
    c = ly.cell(cell)
    for l in (ly.layer(10, 0), ly.layer(10, 2)):
        r = db.Region(c.shapes(l))
        c.shapes(l).clear()
        for p in r.each():
            b = p.bbox()
            if b.height() == 200 and b.width() == 760:
                b = db.Box(b.center().x - 200, b.bottom, b.center().x + 200, b.top)
                c.shapes(l).insert(b)
            else:
                c.shapes(l).insert(p)
    assert set(landing_problems(ly, cell)) == set(t.CELLS[cell]["inputs"] + t.CELLS[cell]["outputs"])


def test_pin_off_the_tracks_is_caught():
    """Damaged copy: the first input pin of inv_x1 shrunk to 0.20 wide between two tracks."""
    cell = "sa13_inv_x1"
    ly = _load(cell)
    c = ly.cell(cell)
    pin = t.CELLS[cell]["inputs"][0]
    li = ly.layer(8, 2)
    pins, _, _ = pins_and_blockages(ly, cell)
    b = pins[pin][0].bbox()
    for s in list(c.shapes(li).each()):
        if s.bbox().overlaps(b):
            c.shapes(li).erase(s)
    x = OFFSET + PITCH // 2
    c.shapes(li).insert(db.Box(x - 100, b.bottom, x + 100, b.top))
    assert pin in blocked_pins(ly, cell)
