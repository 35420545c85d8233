"""The supplies of a power-gated domain (issue 15, docs/template.md "Supplies of a power-gated
domain"): the band's figures computed from the kit tech LEF and the template (sa13/supplies.py),
the document's copy of them, and a kit LEF the figures cannot be read from."""
import pytest

from sa13 import supplies
from sa13 import template as t
from sa13.tools import ToolError

DOC = t.ROOT / "docs" / "template.md"


def doc_mismatch(text):
    """The generated table's lines that the document text does not hold, in order."""
    return [line for line in supplies.table() if line not in text.splitlines()]


def test_document_holds_the_computed_table():
    assert doc_mismatch(DOC.read_text()) == []


def test_a_changed_figure_in_the_document_is_caught():
    text = DOC.read_text()
    line = next(x for x in supplies.table() if "Ohm/um" in x)
    assert doc_mismatch(text.replace(line, line.replace("0.468", "0.936"))) == [line]


def test_band_figures_from_the_kit_lef():
    b = supplies.band()
    assert b["rsq"] == pytest.approx(0.103)          # kit tech LEF, Metal2 RESISTANCE RPERSQ
    assert b["ohm_per_um"] == pytest.approx(0.103 / 0.22)
    assert b["limit_ma"] == pytest.approx(2 * 0.22)
    # the drop grows with current and length, never with their inverse
    assert supplies.ir_drop_mv(100, 500) == pytest.approx(10 * supplies.ir_drop_mv(10, 500))
    assert supplies.ir_drop_mv(10, 500) == pytest.approx(5 * supplies.ir_drop_mv(10, 100))


@pytest.mark.parametrize("damage", ["no_rpersq", "no_current", "no_metal2"])
def test_a_kit_lef_without_the_figures_stops(damage, tmp_path, monkeypatch):
    text = supplies.TECH_LEF.read_text()
    if damage == "no_rpersq":
        text = text.replace("RESISTANCE RPERSQ 0.103", "RESISTANCE 0.103")
    elif damage == "no_current":      # Metal2's own current density line commented out
        head, rest = text.split("LAYER Metal2", 1)
        body, tail = rest.split("END Metal2", 1)
        text = head + "LAYER Metal2" + body.replace("DCCURRENTDENSITY AVERAGE", "# DCCURRENTDENSITY") + "END Metal2" + tail
    else:
        text = text.replace("LAYER Metal2", "LAYER MetalX").replace("END Metal2", "END MetalX")
    lef = tmp_path / "tech.lef"
    lef.write_text(text)
    monkeypatch.setattr(supplies, "TECH_LEF", lef)
    with pytest.raises(ToolError):
        supplies.band()


def test_a_missing_kit_lef_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(supplies, "TECH_LEF", tmp_path / "none.lef")
    with pytest.raises(ToolError, match="missing"):
        supplies.band()
