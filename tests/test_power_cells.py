"""Power cells (issue 15). Drawn so far: nothing. The template deck's rules for the always-on band
are here, run on a stand-in: sa13_inv_x1 as drawn, given the always-on band (Metal2 over the whole
width, its pin and its label) and declared a power cell ("aon": true) for the run. Damaged copies
of the stand-in must fail the rules; the undamaged stand-in must pass the whole deck."""
import klayout.db as db
import pytest

from sa13 import template as t
from sa13.template_deck import run_template_deck

BASE = "sa13_inv_x1"
AON = t.TEMPLATE["aon_metal2"]
NET = AON["net"]
M1, V1, M2, M2PIN, M2TXT = (8, 0), (19, 0), (10, 0), (10, 2), (10, 25)


def _nm(um):
    return int(round(um / t.TEMPLATE["dbu"]))


BAND_LO, BAND_HI = _nm(AON["y"] - AON["width"] / 2), _nm(AON["y"] + AON["width"] / 2)
H = _nm(t.ROW_H)
VIA = _nm(t.rule("V1.a"))


def stand_in(tmp_path, damage=None):
    """The stand-in's GDS and its table entry; damage: None, "short" (a Via1 on the band and a
    Metal1 strip up to the VDD rail), "two_hops" (the band to the rail through Via1, a Metal1 island,
    Via1, Metal2 off the band, Via1 and Metal1), "other_net" (the band split, its right part a
    Metal2 shape labelled A)."""
    ly = db.Layout()
    ly.read(str(t.BUILD / "gds" / f"{BASE}.gds"))
    top = ly.cell(BASE)
    w = top.bbox().width()
    layer = {k: ly.layer(*k) for k in (M1, V1, M2, M2PIN, M2TXT)}
    half = w // 2
    band_right = half - 2 * _nm(t.rule("M2.b")) if damage == "other_net" else w
    band = db.Box(0, BAND_LO, band_right, BAND_HI)
    top.shapes(layer[M2]).insert(band)
    top.shapes(layer[M2PIN]).insert(band)
    top.shapes(layer[M2TXT]).insert(db.Text(NET, db.Trans(band.center().x, band.center().y)))
    mid = (BAND_LO + BAND_HI) // 2
    x = w // 4
    if damage == "short":
        top.shapes(layer[V1]).insert(db.Box(x - VIA // 2, mid - VIA // 2, x + VIA // 2, mid + VIA // 2))
        top.shapes(layer[M1]).insert(db.Box(x - 100, mid - 100, x + 100, H))
    elif damage == "two_hops":
        # band -> Via1 -> a Metal1 island -> Via1 -> Metal2 below the band -> Via1 -> Metal1 to the rail
        y2 = BAND_LO - 600
        top.shapes(layer[V1]).insert(db.Box(x - VIA // 2, mid - VIA // 2, x + VIA // 2, mid + VIA // 2))
        top.shapes(layer[M1]).insert(db.Box(x - 100, y2 - 100, x + 100, mid + 100))
        top.shapes(layer[V1]).insert(db.Box(x - VIA // 2, y2 - VIA // 2, x + VIA // 2, y2 + VIA // 2))
        x2 = x + 500
        top.shapes(layer[M2]).insert(db.Box(x - 100, y2 - 100, x2 + 100, y2 + 100))
        top.shapes(layer[V1]).insert(db.Box(x2 - VIA // 2, y2 - VIA // 2, x2 + VIA // 2, y2 + VIA // 2))
        top.shapes(layer[M1]).insert(db.Box(x2 - 100, y2 - 100, x2 + 100, H))
    elif damage == "other_net":
        other = db.Box(half, BAND_LO, w, BAND_HI)
        top.shapes(layer[M2]).insert(other)
        top.shapes(layer[M2TXT]).insert(db.Text("A", db.Trans(other.center().x, other.center().y)))
    elif damage is not None:
        raise ValueError(damage)
    gds = tmp_path / f"{damage or 'clean'}.gds"
    ly.write(str(gds))
    return gds, {**t.cell(BASE), "aon": True}


def test_stand_in_passes_the_whole_deck(tmp_path):
    gds, spec = stand_in(tmp_path)
    found = run_template_deck(gds, BASE, tmp_path / "run", spec=spec)
    assert not any(found.values()), found


# the rules each damage must break; the jog of "two_hops" is Metal2 off the band, which T.metal2
# also flags in a cell without internal Metal2 (the stand-in's table entry)
@pytest.mark.parametrize("damage,rules", [("short", {"T.aon_rail"}), ("two_hops", {"T.aon_rail", "T.metal2"}),
                                          ("other_net", {"T.aon_net"})])
def test_deck_aon_band_only_aon_net(damage, rules, tmp_path):
    """The band joined to the VDD rail (directly, or through an island of Metal1 and a Metal2 jog
    off the band) and another net's Metal2 on the band are each caught by their rule."""
    gds, spec = stand_in(tmp_path, damage)
    found = run_template_deck(gds, BASE, tmp_path / "run", spec=spec)
    assert {k for k, v in found.items() if v} == rules, found


def test_a_cell_that_is_not_a_power_cell_may_not_use_the_band(tmp_path):
    gds, spec = stand_in(tmp_path)
    found = run_template_deck(gds, BASE, tmp_path / "run", spec={**spec, "aon": False})
    assert found.get("T.aon_reserved", 0) >= 1, found
