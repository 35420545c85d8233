"""Power cells (issue 15). Drawn so far: nothing. The template deck's power-cell rules run on
stand-ins:
  * the always-on band: sa13_inv_x1 as drawn, given the band (Metal2 over the whole width, its pin
    and its label) and declared a power cell ("aon": true) for the run;
  * a switch's NWell island: an outline with both rails, pSD and an NWell island, drawn here and
    declared a switch (kind "switch").
Damaged copies of the stand-ins must fail their rule; the undamaged ones pass the whole deck. All
stand-ins go through the deck in one KLayout run, as `make tdrc` runs the cells."""
import klayout.db as db
import pytest

from sa13 import template as t
from sa13.template_deck import job, run_template_deck, run_template_decks

BASE = "sa13_inv_x1"
AON = t.TEMPLATE["aon_metal2"]
NET = AON["net"]
M1, V1, M2, M2PIN, M2TXT = (8, 0), (19, 0), (10, 0), (10, 2), (10, 25)


BAND_LO, BAND_HI = t.nm(AON["y"] - AON["width"] / 2), t.nm(AON["y"] + AON["width"] / 2)
H = t.nm(t.ROW_H)
VIA = t.nm(t.rule("V1.a"))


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
    band_right = half - 2 * t.nm(t.rule("M2.b")) if damage == "other_net" else w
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


# ------------------------------------------------------------------ a switch's NWell island
NWB1 = t.nm(t.trule("switch_nwell_margin"))      # the kit's NW.b1 (template rules)
GRID = t.nm(t.TEMPLATE["grid"])
SW_SITES = 12
SWITCH = "sa13_switch_stand_in"


def switch_stand_in(tmp_path, left=NWB1, right=NWB1, name="island"):
    """A drawn stand-in for a switch (kind "switch"): the outline, both rails as Metal1 pins with
    their labels, pSD over the pMOS half, and an NWell island in the pMOS half whose edges are
    `left` and `right` nm from the cell's side edges."""
    w, h = SW_SITES * t.nm(t.TEMPLATE["site"]["width"]), H
    hw = t.nm(t.TEMPLATE["rail"]["width"]) // 2
    ly = db.Layout()
    ly.dbu = t.TEMPLATE["dbu"]
    top = ly.create_cell(SWITCH)
    L = lambda *k: ly.layer(*k)
    top.shapes(L(189, 4)).insert(db.Box(0, 0, w, h))
    for y, net in ((0, "VSS"), (h, "VDD")):
        rail = db.Box(0, y - hw, w, y + hw)
        top.shapes(L(8, 0)).insert(rail)
        top.shapes(L(8, 2)).insert(rail)
        top.shapes(L(8, 25)).insert(db.Text(net, db.Trans(w // 2, y)))
    top.shapes(L(14, 0)).insert(db.Box(0, t.nm(t.TEMPLATE["psd_y"]), w, h))
    top.shapes(L(31, 0)).insert(db.Box(left, t.nm(t.TEMPLATE["nwell_y"]), w - right, h))
    gds = tmp_path / f"{name}.gds"
    ly.write(str(gds))
    return gds, {"kind": "switch", "aon": True, "metal2": "none"}


def _stand_ins(d):
    """{case: (gds, top cell, table entry)} of every stand-in judged below, drawn into d."""
    cases = {}
    for damage in (None, "short", "two_hops", "other_net"):
        gds, spec = stand_in(d, damage)
        cases[damage or "clean"] = (gds, BASE, spec)
    gds, _, spec = cases["clean"]
    cases["not_a_power_cell"] = (gds, BASE, {**spec, "aon": False})
    for name, kw in (("island", {}), ("left", {"left": NWB1 - GRID}), ("right", {"right": NWB1 - GRID}),
                     ("full", {"left": 0, "right": 0})):
        gds, spec = switch_stand_in(d, name=name, **kw)
        cases[name] = (gds, SWITCH, spec)
    gds, _, spec = cases["island"]
    cases["island_as_logic"] = (gds, SWITCH, {**spec, "kind": "logic"})
    return cases


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """{case: the rules with markers}: every stand-in through the template deck in one run."""
    d = tmp_path_factory.mktemp("power_cells")
    cases = _stand_ins(d)
    found = run_template_decks([job(g, c, d / k, spec) for k, (g, c, spec) in cases.items()], d)
    return {k: {r for r, n in f.items() if n} for k, f in zip(cases, found)}


def test_stand_in_passes_the_whole_deck(deck):
    assert deck["clean"] == set()


# the rules each damage must break; the jog of "two_hops" is Metal2 off the band, which T.metal2
# also flags in a cell without internal Metal2 (the stand-in's table entry)
@pytest.mark.parametrize("damage,rules", [("short", {"T.aon_rail"}), ("two_hops", {"T.aon_rail", "T.metal2"}),
                                          ("other_net", {"T.aon_net"})])
def test_deck_aon_band_only_aon_net(damage, rules, deck):
    """The band joined to the VDD rail (directly, or through an island of Metal1 and a Metal2 jog
    off the band) and another net's Metal2 on the band are each caught by their rule."""
    assert deck[damage] == rules


def test_a_cell_that_is_not_a_power_cell_may_not_use_the_band(deck):
    assert "T.aon_reserved" in deck["not_a_power_cell"]


def test_switch_island_at_the_limit_passes_the_whole_deck(deck):
    assert deck["island"] == set()


@pytest.mark.parametrize("side", ["left", "right"])
def test_deck_switch_to_domain_edge(side, deck):
    """The island one grid step closer than NW.b1 to one side edge (the other side at the limit)
    fails T.switch_nwell_edge, and only it."""
    assert deck[side] == {"T.switch_nwell_edge"}


def test_switch_island_reaching_the_edge_fails(deck):
    """A switch drawn with the ordinary full-width NWell (its body on the neighbours' net)."""
    assert deck["full"] == {"T.switch_nwell_edge"}


def test_other_kinds_keep_the_full_width_nwell(deck):
    assert deck["island_as_logic"] == {"T.nwell"}


def test_deck_without_the_kit_rule_table_stops(tmp_path, monkeypatch):
    from sa13.tools import ToolError
    gds, spec = switch_stand_in(tmp_path)
    monkeypatch.setattr(t, "KIT_RULES_FILE", tmp_path / "no_rules.json")
    with pytest.raises(ToolError):
        run_template_deck(gds, SWITCH, tmp_path / "run", spec=spec)
