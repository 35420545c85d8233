"""The kit's LVS deck against our CDL (written from the circuits). run_lvs.py exits 0 on a
mismatch, so the log decides.

A cell is checked between two taps, flattened under a top of its own (<cell>_lvs), against a
schematic whose top instantiates the cell by position in the cell table's port order
(template.port_order: inputs, outputs, supplies by role), the order a netlist that follows the
Verilog model or the table uses. The .SUBCKT line of the CDL is so checked against the table, not
against itself: two ports exchanged on the line connect the top's pins to the wrong devices, and
LVS fails (issue 30). Layout pins are named by the labels, so the top's pins match by name.
"""
import re
from pathlib import Path

from . import template as t
from .spice import instance
from .tools import KIT_TECH, ToolError, kit_python, run

RUN_LVS = KIT_TECH / "klayout" / "tech" / "lvs" / "run_lvs.py"
MATCH = "Congratulations! Netlists match."
# a cell with no devices of its own (tap, fill) is checked joining the rails of two of these
RAIL_CELL = "sa13_inv_x1"


def verdict(log_text):
    """(ok, reason) from the run_lvs.py log text."""
    if MATCH in log_text:
        return True, "match"
    if "Netlists don't match" in log_text:
        reasons = re.findall(r"(Port mismatch.*|Net mismatch.*|Device mismatch.*|Circuit mismatch.*)", log_text)
        return False, "; ".join(reasons[:5]) or "netlists don't match"
    return False, "no LVS verdict in the log"


def run_kit_lvs(gds, cdl, topcell, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    r = run([kit_python(), RUN_LVS, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
             f"--run_dir={run_dir}"], log=run_dir / "lvs.log")
    text = r.stdout + r.stderr
    ok, why = verdict(text)
    if not ok and why == "no LVS verdict in the log" and r.returncode != 0:
        raise ToolError(f"kit LVS crashed on {topcell} (see {run_dir}/lvs.log)")
    return ok, why


def positional(iname, cell, nets):
    """An X line of cell by position in the table's port order; nets: {port: net}, every port
    bound, none other (spice.instance)."""
    return instance(iname, cell, t.port_order(cell), nets).rstrip("\n")


def wrapper_cdl(n, cdl_text):
    """The library CDL and the top the cell's LVS compares against (<n>_lvs)."""
    if t.has_devices(n):
        ports = t.port_order(n)
        top = [f".SUBCKT {n}_lvs {' '.join(ports)}", positional("0", n, {p: p for p in ports})]
    else:
        # no devices of its own: it joins the rails of two inverters, whose pins are A1/Y1, A2/Y2
        sup = t.supply_pins(n)
        inv = [{**{p: p for p in t.supply_pins(RAIL_CELL)}, t.cell(RAIL_CELL)["inputs"][0]: f"A{k}",
                t.cell(RAIL_CELL)["outputs"][0]: f"Y{k}"} for k in (1, 2)]
        top = [f".SUBCKT {n}_lvs A1 Y1 A2 Y2 {' '.join(sup)}", positional("1", RAIL_CELL, inv[0]),
               positional("2", RAIL_CELL, inv[1]), positional("3", n, {p: p for p in sup})]
    return cdl_text + "\n" + "\n".join(top + [".ENDS", ""])


def _rename_wrapper_pins(ly, top):
    """Flatten-free relabel: the two inverters' A/Y labels become A1/Y1 and A2/Y2."""
    text = ly.layer(8, 25)
    k = 0
    for inst in list(top.each_inst()):
        if inst.cell.name != RAIL_CELL:
            continue
        k += 1
        for pin in ("A", "Y"):
            for s in inst.cell.shapes(text).each():
                if s.is_text() and s.text_string == pin:
                    moved = s.text.transformed(inst.cplx_trans)
                    moved.string = f"{pin}{k}"
                    top.shapes(text).insert(moved)
    # drop the children's A/Y labels so only the renamed ones remain
    inv = ly.cell(RAIL_CELL)
    for s in list(inv.shapes(text).each()):
        if s.text_string in ("A", "Y"):
            inv.shapes(text).erase(s)


def cell_layout(n, d):
    """build/lvs/<n>/<n>_lvs.gds: the cell between taps (or a rail-only cell between two inverters)
    flattened under the top <n>_lvs; drawn once and reused (it depends only on the cells' GDS)."""
    from .layout import between_taps, cell_gds, flatten_as, load_with_tap, row
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    ly = load_with_tap(n)
    topname = f"{n}_lvs"
    if t.has_devices(n):
        top = between_taps(ly, n, f"{n}_w")
    else:
        ly.read(str(cell_gds(RAIL_CELL)))
        top = ly.create_cell(f"{n}_w")
        row(ly, top, [t.TAP, RAIL_CELL, n, RAIL_CELL, t.TAP], 0.0)
        _rename_wrapper_pins(ly, top)
    return flatten_as(ly, top, topname, d / f"{topname}.gds")


def cell_lvs(n, cdl_text, d, gds=None):
    """The kit LVS of cell n against cdl_text (the library CDL or a damaged copy): (ok, reason).
    gds: a layout cell_layout() drew before (the damage tests reuse the build's)."""
    d = Path(d)
    gds = gds or cell_layout(n, d)
    cdl = d / f"{n}_lvs.cdl"
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(wrapper_cdl(n, cdl_text))
    return run_kit_lvs(gds, cdl, f"{n}_lvs", d / "run")
