"""Issue 13: a real block. tests/cases/blocks/cnt16.v (16-bit counter with enable and asynchronous
reset, registered compare) synthesised by Yosys onto the released cells of the typ Liberty, placed
and routed by the platform flow, merged GDS kit DRC 0 and LVS match, setup and hold met at typ and
slow with a real clock (docs/spec.json block_sdc_clocked), and the routed netlist simulated against
the RTL cycle by cycle with no mismatch while damaged copies of it are caught.

The session fixture runs `make -k -f mk/block.mk BLOCKS=sa13_block_cnt16 blocks-all` (incremental);
the tests read what the flow wrote.  The gates (timing_met, gatesim_ok, the Liberty check) are
also shown here just inside and just past their limits on constructed input.
"""
import json
import re
import subprocess
from pathlib import Path

import pytest

from sa13 import block, blocksynth, drc, gatesim, liberty, libparse, spec
from sa13 import template as t
from sa13.tools import ToolError

ROOT = t.ROOT
NAME = "sa13_block_cnt16"
D = t.BUILD / "blocks" / NAME
CFG = block.config(NAME)
FLOPS = {"sa13_dffr_x1": 16, "sa13_dff_x1": 1}     # the counter's 16 bits clear on rst_n; hit has no reset


def jload(p):
    p = Path(p)
    assert p.exists(), f"{p} missing (the block flow did not produce it)"
    return json.loads(p.read_text())


@pytest.fixture(scope="session")
def built():
    return subprocess.run(["make", "--no-print-directory", "-k", "-f", str(ROOT / "mk" / "block.mk"),
                           f"SA13_ROOT={ROOT}", f"BLOCKS={NAME}", "blocks-all"],
                          cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------ the block's definition (no tools)

def test_config_names_a_synthesised_clocked_block():
    assert block.synthesised(CFG) and CFG["BLOCK_CLOCK_PORT"] == "clk" and CFG["BLOCK_TOP"] == "cnt16"
    assert (ROOT / CFG["BLOCK_RTL"]).exists() and (ROOT / CFG["BLOCK_BENCH"]).exists()
    assert not block.synthesised(block.config("sa13_block_dense"))
    with pytest.raises(ToolError):
        block.config("nokit_block")


def test_clocked_sdc_follows_the_spec():
    text = block.sdc_clocked_text("clk")
    c = spec.SDC_CLOCKED
    assert f"create_clock -name {c['clock']} -period {c['period_ns']} [get_ports clk]" in text
    assert "set_propagated_clock [all_clocks]" in text and c["clock_latency"] == "propagated"
    assert f"set_input_delay {c['input_delay_ns']} -clock {c['clock']} [all_inputs -no_clocks]" in text
    from sa13 import specdiff
    assert specdiff.block_sdc(text, c, "clk") == []
    # the other entry, or another port, is a difference
    assert specdiff.block_sdc(text, spec.SDC, None)
    assert any("period_ns" in b for b in specdiff.block_sdc(text, c, "clk_other"))
    assert any("latency" in b for b in specdiff.block_sdc(text.replace("set_propagated_clock [all_clocks]\n", ""), c, "clk"))


# ------------------------------------------------------------------ the Liberty gate of synthesis

def _lib_with(tmp_path, old, new):
    text = liberty.lib_path("typ").read_text()
    assert f"cell ({old})" in text
    p = tmp_path / "typ.lib"
    p.write_text(text.replace(f"cell ({old})", f"cell ({new})", 1))
    return p


def test_liberty_of_released_sa13_cells_is_accepted():
    cells = blocksynth.liberty_cells(liberty.lib_path("typ"))
    assert {"sa13_nand2_x1", "sa13_nor2_x1", "sa13_tiehi", "sa13_buf_x2"} <= set(cells)


@pytest.mark.parametrize("other", ["sg13g2_inv_1", "sa13_fa_8t"], ids=["kit_cell", "withheld_cell"])
def test_liberty_with_a_foreign_or_withheld_cell_is_refused(tmp_path, other):
    from sa13 import release
    assert other not in release.released_cells()
    p = _lib_with(tmp_path, "sa13_inv_x4", other)
    with pytest.raises(ToolError, match=other):
        blocksynth.liberty_cells(p)
    # synthesis stops before Yosys and leaves no netlist
    with pytest.raises(ToolError):
        blocksynth.synthesise(ROOT / "tests" / "cases" / "cmp16.v", "cmp16", "x", p, tmp_path / "out")
    assert not (tmp_path / "out" / "x.v").exists()


def test_missing_rtl_stops_with_one_message(tmp_path):
    with pytest.raises(ToolError, match="RTL"):
        blocksynth.synthesise(tmp_path / "none.v", "none", "x", liberty.lib_path("typ"), tmp_path)
    assert not (tmp_path / "x.v").exists()


# ------------------------------------------------------------------ gates at their limits

def _sta_record(setup=0.0, hold=0.0, regs=17, r2r_setup=0.0, r2r_hold=0.0, limits=(), unchecked=()):
    path = lambda slack: {"startpoint": "a", "endpoint": "b", "arrival_ns": 0.5, "slack_ns": slack,
                          "status": "MET" if slack >= 0 else "VIOLATED", "cells_on_path": 3, "path": ""}
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "registers": regs,
            "reg2reg_setup": path(r2r_setup) if regs else None, "reg2reg_hold": path(r2r_hold) if regs else None,
            "limit_violations": list(limits), "unchecked": list(unchecked)}


@pytest.mark.parametrize("key", ["setup", "hold", "r2r_setup", "r2r_hold"])
def test_timing_gate_at_zero_slack(key):
    assert block.timing_met(_sta_record(**{key: 0.0}))
    assert not block.timing_met(_sta_record(**{key: -0.001}))


def test_timing_gate_wants_registers_and_nothing_untimed():
    assert not block.timing_met(_sta_record(regs=0))
    assert not block.timing_met(_sta_record(limits=["max slew violators: u1/A"]))
    assert not block.timing_met(_sta_record(unchecked=["Warning: There is 1 unclocked register/latch pin."]))
    rec = _sta_record()
    rec["reg2reg_hold"]["cells_on_path"] = 1
    assert not block.timing_met(rec)


def _sim(mismatches=0, damaged=(5,), cycles=100):
    return {"routed": {"cycles": cycles, "mismatches": mismatches},
            "damaged": [{"what": f"d{k}", "cycles": cycles, "mismatches": m} for k, m in enumerate(damaged)]}


def test_gatesim_gate_at_its_limits():
    assert block.gatesim_ok(_sim(0, (1, 1)))
    assert not block.gatesim_ok(_sim(1, (1, 1)))            # one cycle of the routed netlist differs
    assert not block.gatesim_ok(_sim(0, (1, 0)))            # a damaged copy went unnoticed
    assert not block.gatesim_ok(_sim(0, ()))                # no damaged copy ran
    assert not block.gatesim_ok(_sim(0, (1,), cycles=0))    # the bench ran no cycle


def test_gatesim_result_line():
    assert gatesim.parse_result("x\n@@ cycles 10 mismatches 0 hits 3\n") == {"cycles": 10, "mismatches": 0, "hits": 3}
    for bad in ("no line\n", "@@ mismatches 0 cycles 10\n", "@@ cycles 10 mismatches\n"):
        with pytest.raises(ToolError):
            gatesim.parse_result(bad)


NETLIST = """module top (clk, d0, d1, q0, q1, y);
 input clk; input d0; input d1; output q0; output q1; output y;
 sa13_dffr_x1 f0 (.CLK(clk),
    .D(d0),
    .Q(q0));
 sa13_dffr_x1 f1 (.CLK(clk), .D(d1), .Q(q1));
 sa13_nand2_x1 g0 (.A(q0), .B(q1), .Y(y));
endmodule
"""


def test_damaged_copies_swap_two_d_inputs_and_retype_one_gate():
    copies = gatesim.damaged_copies(NETLIST, {"sa13_dffr_x1": 2})
    assert [w for w, _ in copies] == ["sa13_dffr_x1 f0 and f1: D swapped", "sa13_nand2_x1 g0 made a sa13_nor2_x1"]
    insts = {i: (m, c) for m, i, c in block.parse_verilog(copies[0][1])[2]}
    assert insts["f0"][1]["D"] == "d1" and insts["f1"][1]["D"] == "d0" and insts["g0"][0] == "sa13_nand2_x1"
    insts = {i: (m, c) for m, i, c in block.parse_verilog(copies[1][1])[2]}
    assert insts["g0"][0] == "sa13_nor2_x1" and insts["f0"][1]["D"] == "d0"
    with pytest.raises(ToolError):
        gatesim.damaged_copies(NETLIST.replace("sa13_nand2_x1", "sa13_inv_x1"), {})


def test_wrapper_maps_every_bit():
    w = gatesim.wrapper("cnt16", "blk", [("clk", "input", 1), ("cmp", "input", 3), ("hit", "output", 1)])
    assert "module gate_cnt16 (input clk, input [2:0] cmp, output hit);" in w
    assert ".cmp_0(cmp[0]), .cmp_1(cmp[1]), .cmp_2(cmp[2])" in w and ".clk(clk)" in w


# ------------------------------------------------------------------ flow results

def test_synthesis_maps_onto_the_liberty_cells_only(built):
    syn = jload(D / "synth" / "cells.json")
    lib = libparse.read(ROOT / syn["liberty"] if not Path(syn["liberty"]).is_absolute() else syn["liberty"])
    cells = {c.args[0] for c in lib.find("cell")}
    assert set(syn["cells"]) <= cells and all(c.startswith("sa13_") for c in syn["cells"])
    assert syn["flops"] == FLOPS, syn["flops"]
    # the netlist the flow placed is the one Yosys wrote, and every instance in it is of those cells
    insts = blocksynth.instances((D / f"{NAME}.v").read_text())
    assert len(insts) == sum(syn["cells"].values()) and {c for c, _ in insts} == set(syn["cells"])
    log = (D / "synth" / "yosys.log").read_text()
    assert "dfflibmap -liberty" in (D / "synth" / "synth.ys").read_text() and "ABC RESULTS" in log


def test_route_clean_and_every_cell_placed(built):
    m = jload(D / "metrics.json")
    assert m["failed_step"] is None, m.get("errors")
    assert block.route_clean(m["drt_violations"]) and m["drt_iterations"] >= 1
    syn = jload(D / "synth" / "cells.json")
    lib = {c.args[0] for c in libparse.read(syn["liberty"]).find("cell")}
    logic = {c: n for c, n in m["instances"].items() if not t.physical(c)}
    # the flops as synthesised; the rest as synthesised plus what repair_timing inserted (hold and
    # setup buffers, clones) and took out, every cell one of the Liberty's
    assert {c: logic.get(c) for c in FLOPS} == FLOPS
    rep = m["repair"]
    assert sum(logic.values()) == (sum(syn["cells"].values()) + rep["buffers"] + rep["hold_buffers"]
                                   + rep["cloned"] - rep["removed_buffers"]), (logic, syn["cells"], rep)
    assert set(logic) <= lib, set(logic) - lib
    assert m["instances"].get("sa13_tap", 0) > 0
    assert m["lef_warnings"] == [], m["lef_warnings"][:5]


def test_clock_is_one_routed_net_to_every_flop(built):
    """No clock tree: every flip-flop's CLK is the clock port's net (repair_timing buffered none)."""
    _, ports, insts = block.parse_verilog((D / f"{NAME}_final_sim.v").read_text())
    clocks = {c["CLK"] for m, _, c in insts if m in FLOPS}
    assert clocks == {CFG["BLOCK_CLOCK_PORT"]} and CFG["BLOCK_CLOCK_PORT"] in ports


def test_block_drc_clean(built):
    r = jload(D / "drc" / "result.json")
    assert drc.clean(r["violations"]), r["violations"]


def test_block_lvs_match(built):
    r = jload(D / "lvs" / "result.json")
    assert r["match"], r["reason"]
    cdl = (D / "lvs" / f"{NAME}.cdl").read_text()
    assert len(re.findall(r"^X", cdl, re.M)) == sum(jload(D / "metrics.json")["instances"].values())
    for flop in FLOPS:
        assert len(re.findall(rf"^X\S+ .* {flop}$", cdl, re.M)) == FLOPS[flop]


def test_sdc_is_the_spec_clock(built):
    from sa13 import specdiff
    assert specdiff.block_sdc((D / f"{NAME}.sdc").read_text(), spec.SDC_CLOCKED, "clk") == []


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_setup_and_hold_met(built, corner):
    s = jload(D / "sta.json")
    c = s[corner]
    assert c["lib"].endswith(liberty.lib_path(corner).name)
    assert c["registers"] == sum(FLOPS.values())
    assert block.timing_met(c), {k: v for k, v in c.items() if k != "path"}
    # register-to-register paths were timed with our cells, the clock propagated to the flops
    for k in ("reg2reg_setup", "reg2reg_hold"):
        assert re.search(r"\(sa13_dffr?_x1\)", c[k]["path"]), c[k]["path"][:400]
        # the clock propagated through its net (an ideal clock reads "clock network delay (ideal)")
        assert "(ideal)" not in c[k]["path"] and re.search(r"\n\s+[\d.]+\s+[\d.]+ \^ clk \(in\)", c[k]["path"])
    assert set(c["clock_skew_ns"]) == {"setup", "hold"}


def test_slow_is_slower_than_typ(built):
    s = jload(D / "sta.json")
    assert s["slow"]["reg2reg_setup"]["arrival_ns"] > s["typ"]["reg2reg_setup"]["arrival_ns"]
    assert s["slow"]["setup_slack_ns"] < s["typ"]["setup_slack_ns"]


def test_gate_level_simulation_equals_the_rtl(built):
    r = jload(D / "gatesim" / "result.json")
    routed = r["routed"]
    assert r["netlist"].endswith(f"{NAME}_final_sim.v")
    # the bench's stimulus covered what it is for: resets, enable off, compare hits, a wrap
    assert routed["cycles"] == 3000 + 65600
    assert routed["resets"] >= 5 and routed["enoff"] >= 500 and routed["hits"] >= 100 and routed["wraps"] >= 1
    assert routed["mismatches"] == 0, routed
    assert len(r["damaged"]) == 2 and all(x["mismatches"] > 0 for x in r["damaged"]), r["damaged"]
    assert block.gatesim_ok(r)
