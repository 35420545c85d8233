"""Issue 4: routed blocks of sa13rings cells (OpenROAD, merged GDS, kit DRC/LVS, STA).

The session fixture runs `make -k -f mk/block.mk blocks-all` (incremental: nothing is redone
when the results are up to date), then every test reads what the flow measured.
"""
import json
import re
import subprocess
from pathlib import Path

import pytest

from sa13 import block, drc
from sa13 import template as t

ROOT = t.ROOT
BLOCKS = ["sa13_block_dense"]
BB = t.BUILD / "blocks"
LIBS = {"typ": ROOT / "lib" / "sa13rings_typ_1p20V_25C.lib",
        "slow": ROOT / "lib" / "sa13rings_slow_1p08V_125C.lib"}


def make(*args, env=None):
    import os
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run(["make", "--no-print-directory", "-k", "-f", str(ROOT / "mk" / "block.mk"),
                           f"SA13_ROOT={ROOT}", *args], cwd=ROOT, capture_output=True, text=True, env=e)


@pytest.fixture(scope="session")
def built():
    # only these blocks: tests/test_seq_block.py builds the synthesised one (no two makes on one block)
    r = make(f"BLOCKS={' '.join(BLOCKS)}", "blocks-all")
    return r


def jload(p):
    p = Path(p)
    assert p.exists(), f"{p} missing (the block flow did not produce it)"
    return json.loads(p.read_text())


# ------------------------------------------------------------------ generator (no tools)

def test_generator_uses_every_released_cell_and_every_output_drives():
    text, count = block.generate("g", chains=3, copies=2, tie_copies=2)
    logic, ties = block.logic_cells(), block.tie_cells()
    assert logic and ties
    for c in logic + ties:
        assert count.get(c, 0) >= 2, f"{c} used {count.get(c, 0)} times"
    # one of each released physical cell: the filler alone never places sa13_fill_x4 (issue 31)
    phys = block.physical_cells()
    assert "sa13_fill_x4" in phys and "sa13_tap" in phys
    for c in phys:
        assert count.get(c) == 1, f"{c} placed {count.get(c, 0)} times by the netlist"
    _, ports, insts = block.parse_verilog(text)
    outs = {p for p in ports if not p.startswith("in")}
    drivers, sinks = {}, {}
    for master, name, conns in insts:
        spec = t.CELLS[master]
        for p, n in conns.items():
            (drivers if p in spec["outputs"] else sinks).setdefault(n, []).append(name)
    for n, d in drivers.items():
        assert len(d) == 1, f"net {n} has drivers {d}"
        assert n in sinks or n in outs, f"output net {n} drives nothing"
    for n in sinks:
        assert n in drivers or n in ports, f"input net {n} is undriven"
    # every tie output reaches a cell input
    tie_nets = [n for m, _, cc in insts if m in ties for n in cc.values()]
    assert tie_nets and all(n in sinks for n in tie_nets)


def test_generator_grows_with_the_cell_table():
    cells = dict(t.CELLS)
    sup = {"power": "VDD", "ground": "VSS"}
    cells["sa13_nand2_x1"] = {"family": "nand2", "kind": "logic", "supplies": sup, "sites": 4,
                              "inputs": ["A", "B"], "outputs": ["Y"], "function": "!(A&B)"}
    cells["sa13_ha_x1"] = {"family": "ha", "kind": "logic", "supplies": sup, "sites": 8, "inputs": ["A", "B"],
                           "outputs": ["S", "CO"], "function": "A^B"}
    text, count = block.generate("g", chains=2, copies=2, tie_copies=1, cells=cells)
    assert count["sa13_nand2_x1"] >= 2 and count["sa13_ha_x1"] >= 2
    assert re.search(r"sa13_nand2_x1 \S+ \(\.A\(\w+\), \.B\(\w+\), \.Y\(\w+\)\)", text)
    assert "xout0" in text  # the second output of the half adder is a primary output


def test_lvs_netlist_keeps_physical_cells_and_rejects_unknown(tmp_path):
    v = tmp_path / "top.v"
    v.write_text("module top (a, y, VDD, VSS);\n input a; output y; inout VDD; inout VSS;\n"
                 " sa13_inv_x1 u1 (.A(a), .Y(y), .VDD(VDD), .VSS(VSS));\n"
                 " sa13_tap t1 (.VDD(VDD), .VSS(VSS));\n sa13_decap_x4 d1 ();\nendmodule\n")
    out = block.lvs_netlist(v, ROOT / "cdl" / "sa13rings.cdl", tmp_path / "top.cdl")
    text = out.read_text()
    assert "Xu1 a y VDD VSS sa13_inv_x1" in text
    assert "Xt1 VDD VSS sa13_tap" in text and "Xd1 VDD VSS sa13_decap_x4" in text
    v.write_text(v.read_text().replace("sa13_tap t1", "sa13_nope t1"))
    with pytest.raises(block.ToolError):
        block.lvs_netlist(v, ROOT / "cdl" / "sa13rings.cdl", tmp_path / "bad.cdl")


# ------------------------------------------------------------------ flow results

@pytest.mark.parametrize("name", BLOCKS)
def test_route_clean_and_metrics(built, name):
    m = jload(BB / name / "metrics.json")
    assert m["failed_step"] is None, f"{m['failed_step']} failed: {m['errors'][:8]}"
    assert block.route_clean(m["drt_violations"]), m["drt_violations"]
    assert m["drt_iterations"] >= 1
    assert m["signal_wirelength_um"] > 0
    assert set(block.STEPS) == set(m["step_seconds"])
    logic = block.logic_cells() + block.tie_cells()
    for c in logic:
        assert m["instances"].get(c, 0) >= 2, f"{c} missing from the routed block"
    for c in ("sa13_tap",):
        assert m["instances"].get(c, 0) > 0
    assert any(m["instances"].get(c, 0) for c in ("sa13_decap_x4", "sa13_decap_x8")), "no decap inserted"
    if name == "sa13_block_dense":
        assert m["logic_utilisation_pct"] >= 70.0  # netlist cells alone, taps not counted


@pytest.mark.parametrize("name", BLOCKS)
def test_power_grid_uses_the_rail_vias(built, name):
    """The rails reach the straps through platform/sa13/rail_vias.lef (Metal2 0.10 across the
    rail), not through generated arrays whose Metal2 ends 0.19 from a generated cell's Metal2,
    and the merged GDS carries their cuts on the rail lines."""
    import klayout.db as db
    # the vias are drawn for the template's rail: their Metal1 is the rail's width
    lef = (ROOT / "platform" / "sa13" / "rail_vias.lef").read_text()
    m1 = re.search(r"VIA sa13_rail_via1.*?LAYER Metal1 ;\s*RECT [-\d.]+ ([-\d.]+) [-\d.]+ ([-\d.]+) ;", lef, re.S)
    assert abs(float(m1.group(2)) - float(m1.group(1)) - t.TEMPLATE["rail"]["width"]) < 1e-6
    d = (BB / name / f"{name}.def").read_text()
    special = d[d.index("SPECIALNETS"):d.index("END SPECIALNETS")]
    assert special.count("sa13_rail_via1") > 0 and special.count("sa13_rail_via2") > 0
    assert not re.search(r"\bvia1_2_\S+", special), "generated Metal1-Metal2 arrays on the rails"
    ly = db.Layout()
    ly.read(str(BB / name / f"{name}.gds"))
    top = ly.top_cell()
    it = top.begin_shapes_rec(ly.layer(19, 0))
    rows = t.nm(t.TEMPLATE["site"]["height"])
    on_rails = 0
    while not it.at_end():
        y = it.shape().bbox().transformed(it.trans()).center().y
        on_rails += abs(y - round(y / rows) * rows) < 5
        it.next()
    assert on_rails >= 3 * special.count("sa13_rail_via1")


@pytest.mark.parametrize("name", BLOCKS)
def test_openroad_reads_our_views_without_warnings(built, name):
    for lib in LIBS.values():
        assert lib.exists(), f"{lib} not committed yet: the flow runs without timing views"
    m = jload(BB / name / "metrics.json")
    assert m["lef_warnings"] == [], m["lef_warnings"][:5]


@pytest.mark.parametrize("name", BLOCKS)
def test_taps_within_latchup_distance(built, name):
    """Every row starts and ends with a tap and no gap between taps in a row exceeds
    the template's tap_distance (read from the DEF)."""
    d = (BB / name / f"{name}.def").read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", d).group(1))
    rows = {}
    for name_, master, x, y in re.findall(r"- (\S+) (sa13_\w+) (?:\+ SOURCE \w+ )?\+ (?:PLACED|FIXED) \( (\d+) (\d+) \)", d):
        rows.setdefault(int(y), []).append((int(x), master))
    assert rows
    pitch = t.TEMPLATE["tap_distance"] * units
    for y, cells in rows.items():
        cells.sort()
        taps = [x for x, m in cells if m == "sa13_tap"]
        assert cells[0][1] == "sa13_tap" and cells[-1][1] == "sa13_tap", f"row y={y} not capped by taps"
        gaps = [b - a for a, b in zip(taps, taps[1:])]
        assert max(gaps) <= pitch + 1, f"row y={y}: taps {gaps} apart > {pitch}"


@pytest.mark.parametrize("name", BLOCKS)
def test_block_drc_clean(built, name):
    r = jload(BB / name / "drc" / "result.json")
    assert drc.clean(r["violations"]), r["violations"]


@pytest.mark.parametrize("name", BLOCKS)
def test_block_lvs_match(built, name):
    r = jload(BB / name / "lvs" / "result.json")
    assert r["match"], r["reason"]
    cdl = (BB / name / "lvs" / f"{name}.cdl").read_text()
    m = jload(BB / name / "metrics.json")
    # the LVS netlist holds every instance OpenROAD placed (taps, fillers, decaps too)
    assert len(re.findall(r"^X", cdl, re.M)) == sum(m["instances"].values())


@pytest.mark.parametrize("name", BLOCKS)
def test_sta_with_committed_liberty(built, name):
    for lib in LIBS.values():
        assert lib.exists(), f"{lib} not committed"
    s = jload(BB / name / "sta.json")
    for corner, lib in LIBS.items():
        c = s[corner]
        assert c["lib"] == str(lib.relative_to(ROOT))
        assert block.sta_ok(c), {k: v for k, v in c.items() if k != "path"}
    assert s["slow"]["arrival_ns"] > s["typ"]["arrival_ns"], "slow corner not slower than typ"


def test_sta_parser_rejects_an_empty_report():
    with pytest.raises(block.ToolError):
        block.parse_sta("No paths found.\n")


# ------------------------------------------------------------------ damaged copy

def test_damaged_lef_pin_is_caught(built):
    """A LEF whose sa13_inv_x1 pin A sits 1 um above the metal the GDS draws: the router
    connects to the LEF shape, and the merged block must then fail DRC or LVS.
    Kept cheap (issue 20): the small block with the good LEF is routed and LVS-checked as the control;
    the damaged copy is checked by LVS first, and the kit DRC (the costly step) runs on both only
    when LVS does not catch it."""
    good = BB / "sa13_block_small"
    out = BB / "damaged"
    for d in (good, out):
        for f in ("drc/result.json", "lvs/result.json"):
            (d / f).unlink(missing_ok=True)
    make("BLOCK=sa13_block_small", "_flow", "_lvs")
    assert jload(good / "lvs" / "result.json")["match"]
    lef = out / "damaged.lef"
    assert block.damage_lef(t.BUILD / "lef" / "sa13rings.lef", lef, "sa13_inv_x1", "A", 0.0, 1.0) == 1
    make(f"BLOCK=sa13_block_small", f"SC_LEF={lef}", f"BLOCK_OUT={out}", "_flow", "_lvs")
    m = jload(out / "metrics.json")
    assert m["drt_violations"] == 0  # the router was satisfied: only the sign-off can catch it
    if jload(out / "lvs" / "result.json")["match"]:
        make("BLOCK=sa13_block_small", "_drc")
        assert jload(good / "drc" / "result.json")["violations"] == {}
        make(f"BLOCK=sa13_block_small", f"SC_LEF={lef}", f"BLOCK_OUT={out}", "_drc")
        assert jload(out / "drc" / "result.json")["violations"], "moved LEF pin went unnoticed"
