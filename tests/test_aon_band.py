"""The always-on Metal2 band (template aon_metal2) keeps M2.b to every Metal2 it meets in a
power-gated row: the internal Metal2 of the generated cells below it (measured in their GDS)
and the Metal2 of the power grid's rail vias on the VDD rail above it (platform/sa13/rail_vias.lef)."""
import re

import klayout.db as db
import pytest

from sa13 import template as t

M2B = t.nm(t.rule("M2.b"))
M2A = t.nm(t.rule("M2.a"))
AON = t.TEMPLATE["aon_metal2"]
LO, HI = t.nm(AON["y"] - AON["width"] / 2), t.nm(AON["y"] + AON["width"] / 2)
INTERNAL = [n for n, s in t.CELLS.items() if s.get("metal2") == "internal"]


def test_band_is_wide_enough():
    assert HI - LO >= M2A


def test_band_clears_the_rail_via_metal2_on_the_vdd_rail():
    lef = (t.ROOT / "platform" / "sa13" / "rail_vias.lef").read_text()
    tops = [float(m.group(1)) for m in
            re.finditer(r"LAYER Metal2 ;\s*RECT [-\d.]+ [-\d.]+ [-\d.]+ ([-\d.]+) ;", lef)]
    assert tops, "no Metal2 in rail_vias.lef"
    via_m2_bottom = t.nm(t.ROW_H) - t.nm(max(tops))      # centred on the VDD rail at the row top
    assert via_m2_bottom - HI >= M2B, f"AON band ends {via_m2_bottom - HI} nm from the rail vias' Metal2"


@pytest.mark.parametrize("name", INTERNAL)
def test_band_clears_the_cells_internal_metal2(name):
    gds = t.BUILD / "gds" / f"{name}.gds"
    assert gds.exists(), "run make first"
    ly = db.Layout()
    ly.read(str(gds))
    m2 = db.Region(ly.cell(name).begin_shapes_rec(ly.layer(10, 0)))
    assert not m2.is_empty()
    assert LO - m2.bbox().top >= M2B, f"{name}: Metal2 up to {m2.bbox().top} nm, band from {LO} nm"


def test_metal2_in_the_band_of_a_generated_cell_is_caught_by_the_template_deck(tmp_path):
    """A generated (internal Metal2) cell that is not a power cell may not draw on the band."""
    from sa13.template_deck import run_template_deck
    name = "sa13_fa_hybrid"
    ly = db.Layout()
    ly.read(str(t.BUILD / "gds" / f"{name}.gds"))
    c = ly.cell(name)
    c.shapes(ly.layer(10, 0)).insert(db.Box(1000, LO, 1800, HI))
    gds = tmp_path / f"{name}.gds"
    ly.write(str(gds))
    found = run_template_deck(gds, name, tmp_path / "tdrc")
    assert "T.aon_reserved" in found, found
    clean = run_template_deck(t.BUILD / "gds" / f"{name}.gds", name, tmp_path / "clean")
    assert "T.aon_reserved" not in clean, clean
