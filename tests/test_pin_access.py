"""Pin access for the block router: every signal pin has a free Metal2 track crossing.

The block flow (OpenROAD) reaches a Metal1 pin by dropping a Via1 on one of the
vertical Metal2 tracks (x = offset + k * pitch from template/sa13_template.json;
cells are whole sites wide, so a mirrored cell has the same crossings). A crossing
is usable when a Via1_XX of the kit tech LEF (Metal1 0.29 x 0.21, Metal2 0.29 x 0.20)
has its centre on the pin shape (the router patches Metal1 around it), and the cell has no Metal2 within M2.b (0.21) of that via's Metal2 and no Via1
within V1.b (0.22) of its cut. The cell's own Metal2 is an obstruction in the LEF.
"""
import klayout.db as db
import pytest

from sa13 import template as t

GDS = t.BUILD / "gds"
VIA_M2 = (145, 100)      # Via1_XX Metal2 half sizes
CUT = 95                 # Via1 half size
M2B = 210                # M2.b
V1B = 220                # V1.b
STEP = 5


def _tracks():
    m2 = t.TEMPLATE["tracks"]["metal2"]
    assert m2["direction"] == "VERTICAL"
    return t.nm(m2["offset"]), t.nm(m2["pitch"])


OFFSET, PITCH = _tracks()


def pins_and_blockages(ly, cell):
    c = ly.cell(cell)
    def region(l, d):
        return db.Region(c.begin_shapes_rec(ly.layer(l, d))).merged()
    pin_shapes = region(8, 2)
    labels = [(s.text.string, s.text.trans.disp) for s in c.each_shape(ly.layer(8, 25)) if s.is_text()]
    pins = {}
    for name, p in labels:
        for poly in pin_shapes.each():
            if poly.inside(db.Point(p.x, p.y)):
                pins.setdefault(name, []).append(poly)
    return pins, region(10, 0), region(19, 0)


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
            if (keep2 & m2).is_empty() and (keepv & via1).is_empty():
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
def test_every_signal_pin_has_a_free_metal2_crossing(cell):
    assert blocked_pins(_load(cell), cell) == []


@pytest.mark.parametrize("cell", [c for c in ("sa13_xor2_gdi", "sa13_ha", "sa13_fa_8t", "sa13_inv_x1")
                                  if c in t.CELLS])
def test_metal2_over_the_crossings_is_caught(cell):
    """Damaged copy: a 0.20 Metal2 stub on every free crossing of the first input pin: it must be reported."""
    ly = _load(cell)
    pin = t.CELLS[cell]["inputs"][0]
    pins, m2, via1 = pins_and_blockages(ly, cell)
    width = round(ly.cell(cell).bbox().width())
    li = ly.layer(10, 0)
    n = 0
    for poly in pins[pin]:
        b = poly.bbox()
        for x in free_crossings(poly, m2, via1, width):
            ly.cell(cell).shapes(li).insert(db.Box(x - 100, b.bottom, x + 100, b.top))
            n += 1
    assert n >= 1
    assert pin in blocked_pins(ly, cell)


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
