"""The row template and the cell table, shared with the Ruby macros and decks."""
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

TEMPLATE = json.loads((ROOT / "template" / "sa13_template.json").read_text())
_CELLS = json.loads((ROOT / "cells" / "cells.json").read_text())
CELLS = {k: v for k, v in _CELLS.items() if not k.startswith("_")}

SITE_W = TEMPLATE["site"]["width"]
ROW_H = TEMPLATE["site"]["height"]
SITE_NAME = TEMPLATE["site"]["name"]
DBU = TEMPLATE["dbu"]
TAP = "sa13_tap"


class CellError(Exception):
    """A bad request: unknown cell, width off grid, broken template value."""


def cell(name):
    if name not in CELLS:
        raise CellError(f"unknown cell '{name}' (known: {', '.join(sorted(CELLS))})")
    return CELLS[name]


def width_um(name):
    sites = cell(name)["sites"]
    if not isinstance(sites, int) or sites < 1:
        raise CellError(f"{name}: width must be a whole number of {SITE_W} um sites, got {sites!r}")
    return round(sites * SITE_W, 6)


def nm(um):
    return int(round(um / DBU))


def logic_cells():
    """Cells with devices that need taps around them (everything but tap and fill)."""
    return [n for n, c in CELLS.items() if c["family"] not in ("tap", "fill")]
