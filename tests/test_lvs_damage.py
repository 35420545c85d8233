"""Issue 30: damaged schematics that the kit LVS alone must reject.

Each damage is one subcircuit of cdl/sa13rings.cdl changed in a copy of the CDL: two ports
exchanged on the .SUBCKT line (devices unchanged), or one device's W or L one 5 nm grid step off
(the kit deck compares W and L exactly, so one step is past its tolerance). The copy goes through
the LVS that signs the cell off (sa13.lvs.cell_lvs: the cell between taps, instantiated by
position in the cell table's port order) and through the LVS of the smallest routed block that
places the cell (sa13.block.block_lvs: each instance by position in that order); every run must
report a mismatch. The damages of ../shared/cases/c-lvs-damage run first (cell and block), then a
fixed list of our own on other kinds of cell through the cell's LVS (a half adder's outputs, a
flip-flop's Q/QN, a tie's output and supply, a decap's rails, a width step on a GDI adder, a length
step on a flip-flop).

A cell without devices (tap, fill) has no port order LVS can see: its subcircuit connects
nothing, so tests/test_cdl.py holds every .SUBCKT line to the table instead.
"""
import json
import re

import pytest

from sa13 import block
from sa13 import template as t
from sa13.lvs import cell_lvs

from conftest import CASES, case_file, subckt  # noqa: E402

CDL = t.ROOT / "cdl" / "sa13rings.cdl"
CASE = CASES / "c-lvs-damage"
BLOCKS = ("sa13_block_cnt16", "sa13_block_dense")      # smallest first


def replaced(cdl, sub):
    """cdl with the subcircuit that sub defines replaced by sub."""
    name = re.search(r"^\.SUBCKT\s+(\S+)", sub, re.M | re.I).group(1)
    m = subckt(cdl, name)
    return cdl[:m.start()] + sub.strip() + "\n" + cdl[m.end():]


def swap_ports(cdl, cell, a, b):
    """The .SUBCKT line of cell with ports a and b exchanged, nothing else changed."""
    m = subckt(cdl, cell)
    head, rest = m.group(0).split("\n", 1)
    ports = head.split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return cdl[:m.start()] + " ".join(ports) + "\n" + rest + cdl[m.end():]


def step_device(cdl, cell, device, param, step_nm=5):
    """One device of cell with W or L (param 'w' or 'l') one step larger."""
    m = subckt(cdl, cell)
    body = m.group(0)
    d = re.search(rf"^{re.escape(device)}\s.*$", body, re.M)
    assert d, f"{cell}: no device {device}"
    line = d.group(0)
    v = re.search(rf"\b{param}=([\d.]+)n", line)
    new = line[:v.start(1)] + f"{float(v.group(1)) + step_nm:.2f}" + line[v.end(1):]
    body = body[:d.start()] + new + body[d.end():]
    return cdl[:m.start()] + body + cdl[m.end():]


def block_using(cell):
    """The smallest routed block whose final netlist places cell, or None."""
    for b in BLOCKS:
        v = t.BUILD / "blocks" / b / f"{b}_final.v"
        assert v.exists(), f"{v} missing: run make test (the blocks) first"
        if re.search(rf"^\s*{re.escape(cell)}\s", v.read_text(), re.M):
            return b
    return None


def build_layout(cell):
    gds = t.BUILD / "lvs" / cell / f"{cell}_lvs.gds"
    assert gds.exists(), f"{gds} missing: run make lvs first"
    return gds


def assert_lvs_fails(cell, text, tmp_path, label, blocks=True):
    """The cell's LVS (and, with blocks, its smallest block's LVS) fails on the damaged CDL text."""
    bad = tmp_path / "damaged.cdl"
    bad.write_text(text)
    ok, why = cell_lvs(cell, text, tmp_path / "cell", gds=build_layout(cell))
    assert not ok, f"{label}: the cell's LVS passed ({why})"
    b = block_using(cell) if blocks else None
    if b is not None:
        ok, why = block.block_lvs(b, bad, tmp_path / b)
        assert not ok, f"{label}: {b}'s LVS passed ({why})"
    return b


def case_rows():
    return json.loads(case_file("c-lvs-damage", "expected.json").read_text())["cases"]


@pytest.mark.parametrize("row", case_rows(), ids=lambda r: r["file"])
def test_case_damage_fails_lvs(row, tmp_path):
    """c-lvs-damage: each damaged subcircuit in a copy of the CDL fails the cell's LVS and the LVS of
    the smallest block that places the cell."""
    assert row["lvs"] == "mismatch"
    sub = case_file("c-lvs-damage", row["file"]).read_text()
    cdl = CDL.read_text()
    text = replaced(cdl, sub)
    assert text != cdl, f"{row['file']} changes nothing"
    assert_lvs_fails(row["cell"], text, tmp_path, row["file"])


# our own fixed list: (cell, what, damage)
OWN = [("sa13_ha", "S and CO exchanged", lambda c: swap_ports(c, "sa13_ha", "S", "CO")),
       ("sa13_dffr_x1", "Q and QN exchanged", lambda c: swap_ports(c, "sa13_dffr_x1", "Q", "QN")),
       ("sa13_tiehi", "HI and VDD exchanged", lambda c: swap_ports(c, "sa13_tiehi", "HI", "VDD")),
       ("sa13_decap_x4", "VDD and VSS exchanged", lambda c: swap_ports(c, "sa13_decap_x4", "VDD", "VSS")),
       ("sa13_fa_hybrid", "MN0 w one step", lambda c: step_device(c, "sa13_fa_hybrid", "MN0", "w")),
       ("sa13_dff_x1", "MP0 l one step", lambda c: step_device(c, "sa13_dff_x1", "MP0", "l"))]


@pytest.mark.parametrize("cell,what,damage", OWN, ids=[f"{c}: {w}" for c, w, _ in OWN])
def test_own_damage_fails_lvs(cell, what, damage, tmp_path):
    """The cell's own LVS (the blocks' route is the case's above: the same positional writer)."""
    cdl = CDL.read_text()
    text = damage(cdl)
    assert text != cdl
    assert_lvs_fails(cell, text, tmp_path, f"{cell} {what}", blocks=False)


def test_intact_cdl_matches_through_the_same_route(tmp_path):
    """The same route with the intact CDL matches (a failing run above is the damage, not the route)."""
    cdl = CDL.read_text()
    for cell in ("sa13_buf_x2", "sa13_tiehi"):
        ok, why = cell_lvs(cell, cdl, tmp_path / cell, gds=build_layout(cell))
        assert ok, f"{cell}: {why}"
