"""What an input pin of a cell drives, read from its schematic (cdl/sa13rings.cdl).

A pass-transistor input drives a source or drain as well as gates: the charge it draws then
depends on what is on the far side of the pass transistor (the cell's own output load among it),
which a single pin capacitance can only approximate (sa13/passpin.py judges the approximation on
the block's critical path)."""
import re

from . import template as t

CDL = t.ROOT / "cdl" / "sa13rings.cdl"


def subckt(name, text=None):
    """[(device, drain, gate, source, bulk)] of a cell's CDL subcircuit."""
    text = text if text is not None else CDL.read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s.*?^\.ENDS", text, re.I | re.M | re.S)
    if not m:
        raise t.CellError(f"{name} not in {CDL}")
    devs = []
    for line in m.group(0).splitlines():
        f = line.split()
        if f and f[0][:1] in "Mm":
            devs.append(tuple(f[:5]))
    return devs


def pass_inputs(name, text=None):
    """The input pins of `name` that reach a source or drain of a device."""
    ins = t.cell(name).get("inputs", [])
    sd = {n for _, d, _, s, _ in subckt(name, text) for n in (d, s)}
    return [p for p in ins if p in sd]
