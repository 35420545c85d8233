"""Our own Ruby template deck (decks/sa13_template.drc) on one cell."""
from pathlib import Path

from . import template as t
from .drc import count
from .tools import ToolError, need, run

DECK = t.ROOT / "decks" / "sa13_template.drc"


def run_template_deck(gds, cell, run_dir, spec=None):
    """{rule: markers} of the deck on cell in gds; spec: the cell's table entry (default: read from
    cells/cells.json; a test checking a drawn stand-in passes its own)."""
    kind = t.kind(cell) if spec is None else spec["kind"]
    spec = spec if spec is not None else t.cell(cell)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{cell}_template.lyrdb"
    if report.exists():
        report.unlink()
    r = run([need("klayout"), "-b", "-r", DECK, "-rd", f"input={gds}", "-rd", f"topcell={cell}",
             "-rd", f"report={report}", "-rd", f"template={t.ROOT / 'template' / 'sa13_template.json'}",
             "-rd", f"kind={kind}", "-rd", f"aon={1 if spec.get('aon') else 0}",
             "-rd", f"metal2={spec.get('metal2', 'none')}", "-rd", f"kitrules={t.KIT_RULES_FILE}"],
            log=run_dir / "tdrc.log")
    if r.returncode != 0 or not report.exists():
        raise ToolError(f"template deck failed on {cell}: see {run_dir}/tdrc.log")
    return count(report)
