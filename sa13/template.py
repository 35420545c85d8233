"""The row template and the cell table, shared with the Ruby macros and decks."""
import json
import os
import re
from pathlib import Path

from .tools import KIT_TECH

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("SA13_BUILD", ROOT / "build"))
# SA13_TEMPLATE / SA13_CELLS point at other tables (the bad-input tests use them)
TEMPLATE_FILE = Path(os.environ.get("SA13_TEMPLATE", ROOT / "template" / "sa13_template.json"))
CELLS_FILE = Path(os.environ.get("SA13_CELLS", ROOT / "cells" / "cells.json"))

TEMPLATE = json.loads(TEMPLATE_FILE.read_text())
_CELLS = json.loads(CELLS_FILE.read_text())
CELLS = {k: v for k, v in _CELLS.items() if not k.startswith("_")}

SITE_W = TEMPLATE["site"]["width"]
ROW_H = TEMPLATE["site"]["height"]
SITE_NAME = TEMPLATE["site"]["name"]
DBU = TEMPLATE["dbu"]
TAP = "sa13_tap"


class CellError(Exception):
    """A bad request: unknown cell, width off grid, broken template value."""


def rel(path):
    """A path as the reports and messages print it: relative to the repository when inside it."""
    p = Path(path)
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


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


# What a cell is, as the table states it (`kind`); every view, check and report asks these, never
# the family (the family only names the layout macro that draws the cell).
KINDS = ("logic", "tie", "tap", "fill", "decap", "switch", "isolation", "retention", "sequential")
PHYSICAL = ("tap", "fill", "decap")     # no logic function: the flow places them, no timing view
SUPPLY_ROLES = ("power", "ground", "switched", "always_on")
GATES = ("adder_bench",)


def kind(name):
    k = cell(name).get("kind")
    if k not in KINDS:
        raise CellError(f"{name}: kind {k!r} is not one of {', '.join(KINDS)}")
    return k


def physical(name):
    """Tap, fill, decap: placed by the flow, no logic function."""
    return kind(name) in PHYSICAL


def has_devices(name):
    """Everything but tap and fill (they need no taps around them to be checked)."""
    return kind(name) not in ("tap", "fill")


def sequential(name):
    """A flip-flop: characterised by clocked sequences (sa13/seqchar.py), an ff group in its Liberty."""
    return kind(name) == "sequential"


def ff(name):
    """The flip-flop of a sequential cell by role, from its `ff` entry: {"clock": pin (rising edge),
    "data": pin, "clear": pin or None, "clear_active": level that clears, "state": {output: "IQ" or
    "IQN"}}. Anything the sequential sweeps do not cover (a falling clock, a preset, a data function,
    an input with no role) is refused with one message."""
    c = cell(name)
    f = c.get("ff")
    ins, fns = c.get("inputs", []), c.get("function")
    err = f"{name}: ff must be {{clocked_on: input, next_state: input[, clear: input or !input]}}, got {f!r}"
    if not isinstance(f, dict) or set(f) - {"clocked_on", "next_state", "clear"}:
        raise CellError(err)
    clk, data, clr = f.get("clocked_on"), f.get("next_state"), f.get("clear")
    if clk not in ins or data not in ins or clk == data or c.get("clock", clk) != clk:
        raise CellError(err)
    pin = clr[1:] if isinstance(clr, str) and clr.startswith("!") else clr
    if clr is not None and (pin not in ins or pin in (clk, data)):
        raise CellError(err)
    extra = [p for p in ins if p not in (clk, data, pin)]
    if extra:
        raise CellError(f"{name}: inputs {extra} have no role in its ff group")
    if not isinstance(fns, dict) or set(fns) != set(c.get("outputs", [])) or set(fns.values()) - {"IQ", "IQN"}:
        raise CellError(f"{name}: every output's function must be IQ or IQN, got {fns!r}")
    return {"clock": clk, "data": data, "clear": pin, "clear_active": 0 if clr and clr.startswith("!") else 1,
            "state": dict(fns)}


def supplies(name):
    """{role: pin} of the cell's supply pins (power, ground; switched, always_on for power cells)."""
    sup = cell(name).get("supplies")
    if not isinstance(sup, dict) or not {"power", "ground"} <= set(sup) or set(sup) - set(SUPPLY_ROLES):
        raise CellError(f"{name}: supplies must name pins for power and ground (roles {', '.join(SUPPLY_ROLES)}), got {sup!r}")
    return sup


def supply_pins(name):
    """The supply pin names in role order."""
    sup = supplies(name)
    return [sup[r] for r in SUPPLY_ROLES if r in sup]


def port_order(name):
    """The cell's ports in the order a netlist instantiates it by position: its inputs, its outputs
    (the table's order, as the Verilog model lists them), then its supply pins in role order. LVS
    binds the schematic's .SUBCKT line to this order (issue 30), so the line is checked against the
    table, not against itself."""
    c = cell(name)
    return list(c.get("inputs", [])) + list(c.get("outputs", [])) + supply_pins(name)


def supply_binding(name, **nets):
    """{pin: net} binding the cell's supply pins by role: supply_binding(n, power="vdd", ground="vss")."""
    sup = supplies(name)
    missing = [r for r in sup if r not in nets]
    if missing:
        raise CellError(f"{name}: no net given for its {', '.join(missing)} supply")
    return {pin: nets[role] for role, pin in sup.items()}


def release_gate(name):
    """The gate a cell passes before it is released (None: released once drawn and signed off)."""
    g = cell(name).get("gate")
    if g is not None and g not in GATES:
        raise CellError(f"{name}: unknown release gate {g!r} (known: {', '.join(GATES)})")
    return g


def release_gated(name):
    """Adder-family cells are released only by the slow-corner check of their extracted netlist."""
    return release_gate(name) == "adder_bench"


def generated_cells():
    """Cells given as device rows ("n"/"p" params): drawn by the generator, layout/gen.rb."""
    return [n for n, c in CELLS.items() if isinstance(c.get("params"), dict) and "n" in c["params"]]


def logic_cells():
    """Cells with devices that need taps around them (everything but tap and fill)."""
    return [n for n in CELLS if has_devices(n)]


# The kit's rule values, read in place from its DRC deck's table (layout/sa13.rb reads the same).
KIT_RULES_FILE = KIT_TECH / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
_KIT_RULES = None


def rule(name):
    """A kit rule value (um, um2 for areas) by its name in the layout rules ("M1.b", "M2.d",
    "M1.e_w" for the width in M1.e). The table keeps one entry for Metal2..5 (Mn_*) and one for
    Via2..4 (Vn_*)."""
    global _KIT_RULES
    if _KIT_RULES is None:
        if not KIT_RULES_FILE.exists():
            raise CellError(f"kit rule table {KIT_RULES_FILE} missing (PDK_ROOT)")
        _KIT_RULES = json.loads(KIT_RULES_FILE.read_text())["drc_rules"]
    key = name.replace(".", "_")
    v = _KIT_RULES.get(key, _KIT_RULES.get(re.sub(r"^([MV])[2-5]_", r"\1n_", key)))
    if v is None:
        raise CellError(f"kit rule {name} not in {KIT_RULES_FILE}")
    return v


def trule(key):
    """A template rule (um, "rules" in the template): a kit rule by its name, or the template's own
    number. The same table the layout kernel (layout/sa13.rb, R) and the template deck read."""
    v = TEMPLATE["rules"][key]
    return rule(v) if isinstance(v, str) else v


def validate(tp=None):
    """Raise CellError naming the kit rule that a template value breaks."""
    tp = tp or TEMPLATE
    errs = []
    rail = tp["rail"]["width"]
    h = tp["site"]["height"]
    if rail < rule("M1.a"):
        errs.append(f"rail width {rail} < M1.a {rule('M1.a')}")
    if rail > rule("M1.e_w"):
        errs.append(f"rail width {rail} > {rule('M1.e_w')}: M1.e would widen the spacing to the first track")
    pitch = tp["tracks"]["metal1"]["pitch"]
    if pitch - rail / 2 - rule("M1.a") / 2 < rule("M1.b") - 1e-9:
        errs.append(f"rail width {rail} leaves less than M1.b to a wire on the first Metal1 track")
    ntop = tp["ndiff_bottom"] + tp["max_wn"]
    pbot = tp["pdiff_top"] - tp["max_wp"]
    if tp["nwell_y"] - ntop < rule("NW.d") - 1e-9:
        errs.append(f"NWell edge {tp['nwell_y']} is closer than NW.d to the nMOS row top {ntop:.3f}")
    if pbot - tp["nwell_y"] < rule("NW.c") - 1e-9:
        errs.append(f"NWell edge {tp['nwell_y']} encloses the pMOS row bottom {pbot:.3f} by less than NW.c")
    if tp["psd_y"] - ntop < rule("pSD.j") - 1e-9 or pbot - tp["psd_y"] < rule("pSD.i") - 1e-9:
        errs.append(f"pSD edge {tp['psd_y']} breaks pSD.i/pSD.j")
    if h - tp["pdiff_top"] < rule("NW.c") - 1e-9:
        errs.append(f"pMOS row top {tp['pdiff_top']} leaves less than NW.c to the cell top {h}")
    if 2 * (tp["ndiff_bottom"] - rule("Gat.c")) < rule("Gat.b") - 1e-9:
        errs.append(f"nMOS row bottom {tp['ndiff_bottom']} leaves less than Gat.b between mirrored rows' gate end caps")
    if tp["side_clearance"]["Activ"] < rule("pSD.c") - 1e-9:
        errs.append("Activ side clearance below pSD.c: a pMOS beside a tap loses its pSD enclosure")
    if abs(round(h / pitch) * pitch - h) > 1e-9:
        errs.append(f"row height {h} is not a whole number of Metal1 tracks of {pitch}")
    for k, v in tp["rules"].items():
        if isinstance(v, str):
            try:
                rule(v)
            except CellError as e:
                errs.append(f"rules.{k}: {e}")
    m = tp["rules"].get("switch_nwell_margin")
    m = rule(m) if isinstance(m, str) else m
    if m is None or m < rule("NW.b1") - 1e-9:
        errs.append(f"rules.switch_nwell_margin {m} is below NW.b1: a switch's NWell island would sit "
                    "too close to a neighbour's NWell on another net")
    lu = min(rule("LU.a"), rule("LU.b"))
    if tp["tap_distance"] / 2 + tp["site"]["width"] > lu:
        errs.append(f"tap distance {tp['tap_distance']} puts devices beyond LU.a/LU.b {lu} um from a tie")
    if errs:
        raise CellError(f"template {TEMPLATE_FILE}: " + "; ".join(errs))
