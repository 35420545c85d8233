"""Full-adder family (issue 5): the CDL, damaged copies, truth tables against the Verilog models.

Needs `make` (GDS of the cells and taps) before it runs; the routing record
build/route/<cell>.json is written by layout/gen.rb when a cell is drawn.
"""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sa13 import template as t
from sa13.drc import kit_drc_per_cell
from sa13.layout import between_taps, flatten_as, load_with_tap
from sa13.lvs import run_kit_lvs

sys.path.insert(0, str(Path(__file__).parent / "cases" / "adders"))
import adder_sim  # noqa: E402

FAMILIES = ("gdi", "ha", "fa_8t", "fa_mirror", "fa_hybrid", "fa_dpl", "fa_srcpl")
ADDERS = [n for n, c in t.CELLS.items() if c["family"] in FAMILIES]
CDL = (t.ROOT / "cdl" / "sa13rings.cdl").read_text()
VERILOG = t.ROOT / "verilog" / "sa13rings.v"
GDS = t.BUILD / "gds"

# transistor count of each topology, fixed by the circuit (not read from the CDL)
EXPECTED = {"sa13_xor2_gdi": 6, "sa13_xnor2_gdi": 6, "sa13_ha": 12, "sa13_fa_8t": 16, "sa13_fa_8t_tg": 22,
            "sa13_fa_mirror_x1": 28, "sa13_fa_mirror_x2": 32, "sa13_fa_hybrid": 26,
            "sa13_fa_dpl": 22, "sa13_fa_srcpl": 28}
# the node between the XNOR and the multiplexer (damaged-copy LVS test)
XNOR_TO_MUX = {"sa13_fa_hybrid": "XN", "sa13_fa_8t": "XN", "sa13_fa_8t_tg": "XN"}
# cells whose XNOR node (GDI XNOR -> its consumer) is cut when no adder with a mux is released yet
XNOR_NODE = {**XNOR_TO_MUX, "sa13_ha": "XN", "sa13_xor2_gdi": "XN"}
# an inner node of each adder without an XNOR node (the mirror adder's carry and sum nodes)
INNER_NODE = {"sa13_fa_mirror_x1": "CON", "sa13_fa_mirror_x2": "SN", "sa13_fa_dpl": "XN", "sa13_fa_srcpl": "SPN"}


def _subckt(name):
    m = re.search(rf"^\.SUBCKT\s+{name}\s+(.*?)$(.*?)^\.ENDS", CDL, re.I | re.M | re.S)
    assert m, f"{name} missing from the CDL"
    return m.group(1).split(), [l for l in m.group(2).splitlines() if l[:1] and l[:1] in "Mm"]


def test_damage_tests_have_a_cell():
    assert any(c in t.CELLS for c in XNOR_NODE)
    assert any(c in t.CELLS for c in ("sa13_fa_8t", "sa13_fa_hybrid", "sa13_fa_mirror_x1", "sa13_ha", "sa13_xor2_gdi"))


def test_every_adder_has_an_expected_count():
    assert ADDERS, "no adder cells in cells/cells.json"
    assert set(ADDERS) <= set(EXPECTED), set(ADDERS) - set(EXPECTED)


@pytest.mark.parametrize("cell", ADDERS)
def test_cdl_devices_and_pins(cell):
    pins, devs = _subckt(cell)
    spec = t.CELLS[cell]
    assert pins == spec["inputs"] + spec["outputs"] + ["VDD", "VSS"]
    # transistors counted as gate fingers (a two-finger output inverter is one line, ng=2)
    fingers = sum(int(re.search(r"\bng=(\d+)", d).group(1)) for d in devs)
    assert fingers == EXPECTED[cell] == spec["transistors"]
    for d in devs:
        f = d.split()
        model, d_, g, s, b = f[5], f[1], f[2], f[3], f[4]
        assert model in ("sg13_lv_nmos", "sg13_lv_pmos"), d
        assert "l=130.00n" in d, d
        # bodies on the rails: nMOS VSS, pMOS VDD
        assert b == ("VSS" if model.endswith("nmos") else "VDD"), d


def _verilog_table(cell, inputs, outputs):
    """Truth table of the behavioural model, run in Icarus."""
    tb = f"module tb; reg [{len(inputs) - 1}:0] v; wire " + ", ".join(outputs) + "; integer i;\n"
    tb += f"{cell} u(" + ", ".join(f".{p}(v[{len(inputs) - 1 - k}])" for k, p in enumerate(inputs))
    tb += ", " + ", ".join(f".{o}({o})" for o in outputs) + ");\n"
    tb += "initial begin for (i = 0; i < " + str(2 ** len(inputs)) + "; i = i + 1) begin v = i; #1 $display(\"%b"
    tb += " %b" * len(outputs) + "\", v, " + ", ".join(outputs) + "); end end\nendmodule\n"
    d = t.BUILD / "sim" / "verilog"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"tb_{cell}.v").write_text(tb)
    subprocess.run([shutil.which("iverilog"), "-o", str(d / f"tb_{cell}"), str(d / f"tb_{cell}.v"), str(VERILOG)],
                   check=True)
    out = subprocess.run([shutil.which("vvp"), str(d / f"tb_{cell}")], check=True, capture_output=True,
                         text=True).stdout
    table = {}
    for line in out.splitlines():
        f = line.split()
        if len(f) == 1 + len(outputs) and set(f[0]) <= {"0", "1"}:
            table[tuple(int(c) for c in f[0])] = {o: int(v) for o, v in zip(outputs, f[1:])}
    assert len(table) == 2 ** len(inputs), out
    return table


def test_verilog_models_lint_in_verilator():
    r = subprocess.run([shutil.which("verilator"), "--lint-only", "-Wall", "-Wno-DECLFILENAME",
                        "-Wno-MULTITOP", str(VERILOG)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


@pytest.mark.parametrize("cell", ADDERS)
def test_cdl_truth_table_against_verilog(cell, tmp_path):
    """All input vectors at tt 1.2 V: each output below 10 % or above 90 % of VDD, equal to the model."""
    spec = t.CELLS[cell]
    ins, outs = spec["inputs"], spec["outputs"]
    want = _verilog_table(cell, ins, outs)
    got, vecs = adder_sim.simulate(cell, ins, outs, tmp_path, corner="typ")
    vdd = adder_sim.CORNERS["typ"].vdd
    bad = []
    for k, v in enumerate(vecs):
        for o in outs:
            x = got[o][k]
            level = 1 if x is not None and x > 0.9 * vdd else 0 if x is not None and x < 0.1 * vdd else None
            if level != want[v][o]:
                bad.append(f"{dict(zip(ins, v))} {o}={x} want {want[v][o]}")
    assert not bad, bad


def test_truth_table_check_catches_a_wrong_circuit(tmp_path):
    """The same check on a miswired copy (carry mux sources swapped) must fail."""
    sub = adder_sim.cdl_subckt("sa13_fa_8t")
    bad = sub.replace("XMN5 C1 X CI VSS", "XMN5 C1 X A VSS").replace("XMP5 C1 X A VDD", "XMP5 C1 X CI VDD")
    assert bad != sub
    got, vecs = adder_sim.simulate("sa13_fa_8t", ["A", "B", "CI"], ["S", "CO"], tmp_path, sub=bad)
    want = _verilog_table("sa13_fa_8t", ["A", "B", "CI"], ["S", "CO"])
    vdd = adder_sim.CORNERS["typ"].vdd
    ok = all((got["CO"][k] > 0.9 * vdd) == bool(want[v]["CO"]) for k, v in enumerate(vecs))
    assert not ok


def _route(cell):
    p = t.BUILD / "route" / f"{cell}.json"
    assert p.exists(), f"{p} missing: draw the cell (make)"
    return json.loads(p.read_text())


LAYER = {"metal1": (8, 0), "metal2": (10, 0), "via1": (19, 0)}


CUT_NODE = {**INNER_NODE, **XNOR_NODE}


@pytest.mark.parametrize("cell", [c for c in CUT_NODE if c in t.CELLS])
def test_cut_xnor_node_caught_by_kit_lvs(cell, tmp_path):
    """Delete the Metal1/Metal2/Via1 wiring of the XNOR -> multiplexer (or inverter) node, or of
    an inner node of an adder without one: LVS must fail."""
    net = CUT_NODE[cell]
    ly = load_with_tap(cell)
    c = ly.cell(cell)
    wires = _route(cell)[net]
    removed = 0
    for w in wires:
        li = ly.layer(*LAYER[w["layer"]])
        box = db.Box(*w["box"])
        for s in list(c.shapes(li).each()):
            if s.is_box() and s.box == box:
                c.shapes(li).erase(s)
                removed += 1
    assert removed >= 3, f"only {removed} shapes of {net} found"
    top = between_taps(ly, cell, "w")
    gds = flatten_as(ly, top, cell, tmp_path / f"{cell}.gds")
    ok, why = run_kit_lvs(gds, t.ROOT / "cdl" / "sa13rings.cdl", cell, tmp_path / "lvs")
    assert not ok, why


M2_CUT_CELLS = [c for c in ("sa13_fa_8t", "sa13_fa_hybrid", "sa13_fa_mirror_x1", "sa13_ha", "sa13_xor2_gdi")
                if c in t.CELLS]


@pytest.fixture(scope="module")
def m2_cut_drc(tmp_path_factory):
    """Every damaged copy below in one run of the kit deck (issue 20: one run's start-up instead of
    five), each between its taps in a window of its own, with the undamaged sa13_inv_x1 among them:
    {cell: {rule: markers}} counted per window (sa13.drc.attribute)."""
    ly = load_with_tap(*M2_CUT_CELLS, "sa13_inv_x1")
    for cell in M2_CUT_CELLS:
        # stretch one net's Metal2 toward another net's Metal2 on the same track, 0.10 apart (M2.b 0.21)
        route = _route(cell)
        m2 = [(n, db.Box(*w["box"])) for n, ws in route.items() for w in ws if w["layer"] == "metal2"]
        pair = None
        for n1, b1 in m2:
            for n2, b2 in m2:
                if n1 != n2 and b1.bottom == b2.bottom and b1.top == b2.top and b2.left > b1.right:
                    if pair is None or b2.left - b1.right < pair[1].left - pair[0].right:
                        pair = (b1, b2)
        assert pair, f"{cell}: no two nets share a Metal2 track"
        b1, b2 = pair
        c = ly.cell(cell)
        c.shapes(ly.layer(10, 0)).insert(db.Box(b1.right - 10, b1.bottom, b2.left - t.nm(0.10), b1.top))
    return kit_drc_per_cell(ly, M2_CUT_CELLS[:2] + ["sa13_inv_x1"] + M2_CUT_CELLS[2:], "damaged_drc",
                            tmp_path_factory.mktemp("m2cut"))


@pytest.mark.parametrize("cell", M2_CUT_CELLS)
def test_metal2_spacing_cut_caught_by_kit_drc(cell, m2_cut_drc):
    """Stretch one net's Metal2 toward another net's Metal2 on the same track, 0.10 apart (M2.b 0.21):
    the cell's window holds an M2.b marker; the undamaged inverter run beside them holds none."""
    assert "M2.b" in m2_cut_drc[cell], m2_cut_drc
    assert m2_cut_drc["sa13_inv_x1"] == {}, m2_cut_drc


GEN_CELLS = t.generated_cells()


def _via_pairs_too_close(route, limit=220):
    """Pairs of Via1 of different nets closer than or at `limit` nm (Magic merges cuts up to 0.22)."""
    vias = [(n, db.Box(*w["box"])) for n, ws in route.items() for w in ws if w["layer"] == "via1"]
    bad = []
    for i, (n1, b1) in enumerate(vias):
        for n2, b2 in vias[i + 1:]:
            if n1 == n2:
                continue
            dx = max(b2.left - b1.right, b1.left - b2.right, 0)
            dy = max(b2.bottom - b1.top, b1.bottom - b2.top, 0)
            if max(dx, dy) <= limit and min(dx, dy) == 0:
                bad.append((n1, n2, str(b1), str(b2)))
    return bad


@pytest.mark.parametrize("cell", GEN_CELLS)
def test_no_via_pair_magic_would_merge(cell):
    """Magic's cif input grows Via1 by 0.11 a side to merge arrays: two vias of different nets at
    the 0.22 minimum spacing are one contact (a short) in the extracted netlist."""
    assert not _via_pairs_too_close(_route(cell))


def test_via_pair_check_catches_a_close_pair():
    route = {"X": [{"layer": "via1", "box": [0, 0, 190, 190]}],
             "Y": [{"layer": "via1", "box": [0, 410, 190, 600]}]}
    assert _via_pairs_too_close(route)
    route["Y"][0]["box"] = [0, 420, 190, 610]
    assert not _via_pairs_too_close(route)


@pytest.mark.parametrize("cell", GEN_CELLS)
def test_magic_extraction_matches_the_hand_cdl(cell, tmp_path):
    """The netlist the benches simulate (Magic) must be the circuit the kit LVS signed off."""
    from sa13.magic_lvs import magic_lvs
    ok, why = magic_lvs(cell, outdir=tmp_path)
    assert ok, why


def test_magic_lvs_catches_a_wrong_width(tmp_path):
    from sa13.magic_lvs import magic_lvs
    cell = GEN_CELLS[0]
    src = CDL
    m = re.search(rf"^\.SUBCKT\s+{cell}\s.*?^\.ENDS", src, re.I | re.M | re.S)
    sub = m.group(0)
    bad = re.sub(r"w=740\.00n", "w=500.00n", sub, count=1)
    assert bad != sub
    cdl = tmp_path / "damaged.cdl"
    cdl.write_text(src.replace(sub, bad))
    ok, why = magic_lvs(cell, cdl=cdl, outdir=tmp_path / "run")
    assert not ok, why
