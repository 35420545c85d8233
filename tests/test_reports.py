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


def test_characterisation_figures_cover_every_released_cell_with_a_kit_cell():
    """reports/characterisation.json (python -m sa13 char-report) holds, at typ and slow, every released
    combinational cell with a kit counterpart beside that kit cell extracted by the same flow:
    a new cell without a rerun of the report is caught here."""
    import json
    from sa13 import charreport, release
    rows = json.loads(charreport.FIGURES.read_text())
    have = {(r["cell"], r["corner"]) for r in rows if "error" not in r and r.get("kitx")}
    want = [n for n in charreport.report_cells() if n in release.released_cells()]
    assert want, "no released cell with a kit counterpart"
    missing = [(n, c) for n in want for c in ("typ", "slow") if (n, c) not in have]
    assert not missing, f"reports/characterisation.json lacks {missing}: python -m sa13 char-report"
    for r in rows:
        if "error" not in r:
            assert r["fo4"] > 0 and r["kitx_fo4"] > 0 and all(x > 0 for x in r["ours"] + r["kitx"]), r
