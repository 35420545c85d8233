"""Our own Ruby template deck (decks/sa13_template.drc): on one cell, or on many in one KLayout run
(decks/sa13_template_many.rb: KLayout's start-up, most of a small cell's run, is paid once)."""
import json
from pathlib import Path

from . import template as t
from .drc import count
from .tools import ToolError, need, run

DECK = t.ROOT / "decks" / "sa13_template.drc"
MANY = t.ROOT / "decks" / "sa13_template_many.rb"


def job(gds, cell, run_dir, spec=None):
    """One deck run: the deck's variables for cell in gds, its report in run_dir; spec: the cell's
    table entry (default: read from cells/cells.json; a test checking a drawn stand-in passes its
    own)."""
    kind = t.kind(cell) if spec is None else spec["kind"]
    spec = spec if spec is not None else t.cell(cell)
    return {"input": str(gds), "topcell": cell,
            "report": str(Path(run_dir) / f"{cell}_template.lyrdb"),
            "template": str(t.ROOT / "template" / "sa13_template.json"), "kind": kind,
            "aon": "1" if spec.get("aon") else "0", "metal2": spec.get("metal2", "none"),
            "kitrules": str(t.KIT_RULES_FILE)}


def run_template_decks(jobs, log_dir):
    """[{rule: markers}] of the deck for each job (job()), all in one KLayout run. Every report is
    removed first, so a run that stops part-way leaves the rest missing, which stops here with the
    first job that wrote none."""
    log_dir = Path(log_dir)
    log_dir.mkdir(parents=True, exist_ok=True)
    for j in jobs:
        Path(j["report"]).parent.mkdir(parents=True, exist_ok=True)
        Path(j["report"]).unlink(missing_ok=True)
    listing = log_dir / "tdrc_jobs.json"
    listing.write_text(json.dumps(jobs, indent=1) + "\n")
    r = run([need("klayout"), "-b", "-r", MANY, "-rd", f"jobs={listing}", "-rd", f"deck={DECK}"],
            log=log_dir / "tdrc.log")
    out = []
    for j in jobs:
        if not Path(j["report"]).exists():
            raise ToolError(f"template deck failed on {j['topcell']} (rc {r.returncode}): see {log_dir}/tdrc.log")
        out.append(count(j["report"]))
    if r.returncode != 0:
        raise ToolError(f"template deck run ended with rc {r.returncode}: see {log_dir}/tdrc.log")
    return out


def run_template_deck(gds, cell, run_dir, spec=None):
    """{rule: markers} of the deck on cell in gds (one job of run_template_decks)."""
    return run_template_decks([job(gds, cell, run_dir, spec)], run_dir)[0]
