"""Damaged copies: each check must catch its fault (a check that cannot fail is a defect)."""
import klayout.db as db
import pytest

from sa13 import template as t
from sa13.drc import attribute, kit_drc_per_cell, run_kit_drc
from sa13.layout import between_taps, flatten_as, load, load_with_tap, row
from sa13.tools import ToolError
from sa13.lvs import cell_lvs, run_kit_lvs
from sa13.template_deck import run_template_deck

GDS = t.BUILD / "gds"


def _pin_box(ly, cell, name):
    pins = db.Region(cell.shapes(ly.layer(8, 2)))
    for s in cell.shapes(ly.layer(8, 25)).each():
        if s.is_text() and s.text_string == name:
            return next(p for p in pins.each() if p.inside(s.text_pos)).bbox()
    raise AssertionError(f"no pin {name}")


def test_metal1_spacing_cut_caught_by_kit_drc(tmp_path):
    """The cells' DRC as `python -m sa13 drc` runs it (every cell between its taps in one run of
    the deck): the damaged inv_x1 gets the M1.b marker, its undamaged neighbours below and above
    get none."""
    names = ["sa13_inv_x2", "sa13_inv_x1", "sa13_buf_x2"]
    ly = load_with_tap(*names)
    c = ly.cell("sa13_inv_x1")
    a, y = _pin_box(ly, c, "A"), _pin_box(ly, c, "Y")
    gap = t.nm(0.10)  # below M1.b = 0.18
    c.shapes(ly.layer(8, 0)).insert(db.Box(a.right, a.bottom, y.left - gap, a.top))
    found = kit_drc_per_cell(ly, names, "damaged_drc", tmp_path)
    assert "M1.b" in found["sa13_inv_x1"], found
    assert found["sa13_inv_x2"] == {} and found["sa13_buf_x2"] == {}, found


def test_a_marker_is_counted_for_the_one_window_holding_it():
    win = {"a": (-5.0, -5.0, 10.0, 8.36), "b": (-5.0, 8.36, 10.0, 21.72)}
    got = attribute([("M1.b", (1.0, 1.0, 1.1, 1.2)), ("M1.b", (2.0, 10.0, 2.1, 10.2)),
                     ("Gat.a", (2.0, 12.0, 2.1, 12.2))], win)
    assert got == {"a": {"M1.b": 1}, "b": {"M1.b": 1, "Gat.a": 1}}
    for box in ((1.0, 8.0, 1.1, 9.0),       # across the border of both
                (20.0, 1.0, 20.1, 1.2)):    # in none
        with pytest.raises(ToolError):
            attribute([("M1.b", box)], win)


def test_removed_only_contact_caught_by_kit_lvs(tmp_path):
    """buf_x2: the one contact from net1 (stage 1 drain) to the stage 2 gates."""
    ly = load_with_tap("sa13_buf_x2")
    c = ly.cell("sa13_buf_x2")
    cont = ly.layer(6, 0)
    poly = db.Region(c.shapes(ly.layer(5, 0)))
    activ = db.Region(c.shapes(ly.layer(1, 0)))
    a = _pin_box(ly, c, "A")
    on_poly = [s for s in c.shapes(cont).each()
               if not db.Region(s.box).interacting(poly).is_empty()
               and db.Region(s.box).interacting(activ).is_empty()]
    net1 = [s for s in on_poly if not a.overlaps(s.box)]
    assert len(on_poly) == 2 and len(net1) == 1
    c.shapes(cont).erase(net1[0])
    top = between_taps(ly, "sa13_buf_x2", "w")
    gds = flatten_as(ly, top, "sa13_buf_x2", tmp_path / "sa13_buf_x2.gds")
    ok, why = run_kit_lvs(gds, t.ROOT / "cdl" / "sa13rings.cdl", "sa13_buf_x2", tmp_path / "lvs")
    assert not ok, why


def _narrowed_rail_gds(tmp_path):
    """sa13_inv_x1 with its VSS rail 20 nm narrower."""
    ly = load(GDS / "sa13_inv_x1.gds")
    c = ly.cell("sa13_inv_x1")
    m1 = ly.layer(8, 0)
    hw = t.nm(t.TEMPLATE["rail"]["width"] / 2)
    for s in list(c.shapes(m1).each()):
        if s.box.bottom == -hw:
            s.box = db.Box(s.box.left, s.box.bottom + 20, s.box.right, s.box.top)
    gds = tmp_path / "narrow.gds"
    ly.write(str(gds))
    return gds


def test_narrowed_rail_caught_by_template_deck(tmp_path):
    found = run_template_deck(_narrowed_rail_gds(tmp_path), "sa13_inv_x1", tmp_path / "tdrc")
    assert "T.rail.VSS" in found, found


def test_template_deck_passes_the_undamaged_cell(tmp_path):
    """The same deck run as above on the clean cell: the damage, not the setup, trips it."""
    found = run_template_deck(GDS / "sa13_inv_x1.gds", "sa13_inv_x1", tmp_path / "tdrc")
    assert found == {}


@pytest.mark.parametrize("damaged_first", [True, False])
def test_one_run_of_the_template_deck_keeps_each_cells_markers(damaged_first, tmp_path):
    """make tdrc runs the deck on every cell in one KLayout process: a damaged cell among clean
    ones, first or last, has its marker and the clean ones none (no state crosses from one
    cell's run to the next)."""
    from sa13.template_deck import job, run_template_decks
    jobs = [job(_narrowed_rail_gds(tmp_path), "sa13_inv_x1", tmp_path / "bad"),
            job(GDS / "sa13_inv_x1.gds", "sa13_inv_x1", tmp_path / "good"),
            job(GDS / "sa13_nand2_x1.gds", "sa13_nand2_x1", tmp_path / "good2")]
    if not damaged_first:
        jobs = jobs[1:] + jobs[:1]
    found = run_template_decks(jobs, tmp_path / "log")
    bad = 0 if damaged_first else 2
    assert "T.rail.VSS" in found[bad], found
    assert [f for i, f in enumerate(found) if i != bad] == [{}, {}], found


def test_one_run_of_the_template_deck_stops_on_a_missing_layout(tmp_path):
    from sa13.template_deck import job, run_template_decks
    jobs = [job(GDS / "sa13_inv_x1.gds", "sa13_inv_x1", tmp_path / "a"),
            job(tmp_path / "none.gds", "sa13_inv_x2", tmp_path / "b")]
    with pytest.raises(ToolError, match="sa13_inv_x2"):
        run_template_decks(jobs, tmp_path / "log")


def test_taps_too_far_apart_caught_by_latchup_rules(tmp_path):
    """Policy check: a 50 um run of cells without a tap breaks LU.a/LU.b."""
    ly = load_with_tap("sa13_inv_x1")
    top = ly.create_cell("far_taps")
    n = int(50 / t.width_um("sa13_inv_x1"))
    row(ly, top, [t.TAP] + ["sa13_inv_x1"] * n + [t.TAP], 0.0)
    gds = tmp_path / "far.gds"
    ly.write(str(gds))
    found = run_kit_drc(gds, "far_taps", tmp_path / "drc")
    assert "LU.a" in found and "LU.b" in found, found


def test_wrong_device_width_in_cdl_caught_by_kit_lvs(tmp_path):
    """LVS compares device parameters, not only connectivity."""
    cdl = (t.ROOT / "cdl" / "sa13rings.cdl").read_text()
    good = "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1"
    start = cdl.index(".SUBCKT sa13_inv_x1 ")
    i = cdl.index(good, start)
    bad = cdl[:i] + good.replace("w=740.00n", "w=500.00n") + cdl[i + len(good):]
    gds = t.BUILD / "lvs" / "sa13_inv_x1" / "sa13_inv_x1_lvs.gds"
    assert gds.exists(), "run make lvs first"
    ok, why = cell_lvs("sa13_inv_x1", bad, tmp_path / "lvs", gds=gds)
    assert not ok, why
