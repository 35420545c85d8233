"""The LEF is generated from the layout and agrees with it."""
import shutil

import klayout.db as db

from sa13 import lef
from sa13 import release
from sa13 import template as t
from sa13.tools import first_difference

COMMITTED = t.ROOT / "lef" / "sa13rings.lef"


def test_lef_regenerates_equal(lib_gds):
    diff = first_difference(lef.lef_text(lib_gds), COMMITTED.read_text())
    assert diff is None, f"lef/sa13rings.lef differs from the layout at line {diff}: run make release and review the diff"


def test_lef_pins_on_layout_shapes(lib_gds):
    assert lef.check_lef_against_gds(COMMITTED, lib_gds) == []


def test_lef_has_site_and_every_cell():
    text = COMMITTED.read_text()
    assert f"SITE {t.SITE_NAME}" in text and f"SIZE {t.SITE_W:.3f} BY {t.ROW_H:.3f}" in text
    pins = lef.read_lef_pins(text)
    assert sorted(pins) == sorted(release.released_cells())
    for name, spec in release.released_cells().items():
        assert set(spec["inputs"] + spec["outputs"] + ["VDD", "VSS"]) == set(pins[name]), name


def test_moved_lef_pin_is_caught(lib_gds, tmp_path):
    text = COMMITTED.read_text()
    # move sa13_inv_x1's A pin 0.3 um to the right, off its pin shape
    start = text.index("MACRO sa13_inv_x1")
    a = text.index("PIN A", start)
    r = text.index(" RECT ", a) + 1
    end = text.index(";", r)
    x0, y0, x1, y1 = (float(v) for v in text[r + 4:end].split())
    moved = text[:r] + f"RECT {x0 + 0.3:.3f} {y0:.3f} {x1 + 0.3:.3f} {y1:.3f} " + text[end:]
    bad = tmp_path / "moved.lef"
    bad.write_text(moved)
    problems = lef.check_lef_against_gds(bad, lib_gds)
    assert any("sa13_inv_x1/A" in p for p in problems), problems


def test_withheld_cells_are_not_in_the_lef():
    """The release gate: a gated cell without a passing slow-corner verdict stays out."""
    pins = lef.read_lef_pins(COMMITTED.read_text())
    for name, why in release.withheld_cells():
        assert name not in pins, f"{name} is in the LEF but not released ({why})"


def test_library_gds_holds_the_released_cells_only(lib_gds):
    """The library GDS and the LEF/Liberty describe the same cells; withheld ones have a file of their own."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    assert sorted(c.name for c in ly.top_cells()) == sorted(release.released_cells())
    withheld = [n for n, _ in release.withheld_cells()]
    other = t.BUILD / "sa13rings_withheld.gds"
    assert other.exists() == bool(withheld)
    if withheld:
        ly2 = db.Layout()
        ly2.read(str(other))
        assert sorted(c.name for c in ly2.top_cells()) == sorted(withheld)
