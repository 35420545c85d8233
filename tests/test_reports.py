"""Committed reports agree with what the sources generate."""
from sa13 import report_rows
from sa13 import template as t


def test_row_cells_report_is_current():
    assert report_rows.report() == (t.ROOT / "reports" / "row_cells.md").read_text(), \
        "reports/row_cells.md is stale: python -m sa13.report_rows"


def test_row_report_has_every_cell_and_inv_x1_is_smaller_than_kit_inv_1():
    text = (t.ROOT / "reports" / "row_cells.md").read_text()
    for n in t.CELLS:
        assert f"| {n} |" in text  # released with figures, withheld with the reason
    line = next(l for l in text.splitlines() if l.startswith("| sa13_inv_x1 |"))
    area, kit_area = float(line.split("|")[3]), float(line.split("|")[7])
    assert area < kit_area
