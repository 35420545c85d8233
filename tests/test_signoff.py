"""Every released cell is clean in the kit's decks and ours (results from make signoff)."""
import pytest

from conftest import result
from sa13 import drc
from sa13 import template as t


@pytest.mark.parametrize("cell", list(t.CELLS))
def test_kit_drc_between_taps(cell):
    r = result("drc", cell)
    assert drc.clean(r["violations"]), f"{cell}: kit DRC {r['violations']}"


def test_kit_drc_abutment_array():
    r = result("drc", "array")
    # every ordered pair of cells once per row, four row orientations
    assert r["cells"] >= len(t.CELLS) ** 2
    assert drc.clean(r["violations"]), r["violations"]


@pytest.mark.parametrize("cell", list(t.CELLS))
def test_kit_lvs(cell):
    r = result("lvs", cell)
    assert r["match"], f"{cell}: {r['reason']}"


@pytest.mark.parametrize("cell", list(t.CELLS))
def test_template_deck(cell):
    r = result("tdrc", cell)
    assert drc.clean(r["violations"]), f"{cell}: template deck {r['violations']}"
