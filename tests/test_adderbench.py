"""Adder test bed (issue 5): stimulus, kit baseline, extracted-only results, release verdicts,
a damaged Verilog model caught by the truth-table comparison, and the Yosys techmap of adders
onto the full-adder cells checked by Icarus against a + b.

The whole bench's figures are the committed reports/adders.json (`make reports-adders`; their
currency: tests/test_currency.py); the release verdicts and their samples come from the build's
gate (`make`: build/gate/<cell>/result.json, build/release/<cell>.json).
"""
import json
import random
import re
import shutil

import pytest

from sa13 import adderbench as ab
from sa13 import release
from sa13 import template as t
from sa13.tools import need, run

TOPS = ab.topologies()
FULL = ab.full_adders()
VERILOG = t.ROOT / "verilog" / "sa13rings.v"


def _result(name):
    """The committed figures of the whole bench for one cell."""
    figs = ab.committed()
    assert name in figs, f"{name} not in reports/adders.json: make reports-adders"
    return figs[name]


def _gate(name):
    """The build's release gate run of one cell (its slow nominal point with the samples)."""
    p = ab.GATE / name / "result.json"
    assert p.exists(), f"{p} missing: the release gate did not run (make)"
    return json.loads(p.read_text())


def _damage_sum(text, cell, pin="S"):
    """Copy of the Verilog models with `pin` of `cell` inverted (assign pin = ~(...))."""
    m = re.search(rf"^module\s+{cell}\b.*?endmodule", text, re.M | re.S)
    assert m, f"{cell} has no Verilog model"
    body = m.group(0)
    new, n = re.subn(rf"assign\s+{pin}\s*=\s*([^;]+);", rf"assign {pin} = ~(\1);", body)
    assert n == 1, f"{cell}: expected one 'assign {pin} = ...' in its model"
    return text[:m.start()] + new + text[m.end():]


# ------------------------------------------------------------------ stimulus and kit baseline

@pytest.mark.parametrize("n", [1, 2, 3])
def test_every_ordered_pair_of_vectors_once(n):
    seq = ab.vector_sequence(n)
    pairs = list(zip(seq, seq[1:]))
    vecs = 2 ** n
    assert len(pairs) == vecs * (vecs - 1)
    assert len(set(pairs)) == len(pairs)
    assert all(a != b for a, b in pairs)


def test_kit_adder_mapping(tmp_path):
    """Yosys onto the kit typ Liberty gives the cells KIT_NOTES names (2 xor2_1, and2_1, a21o_1)."""
    from sa13 import kitadder
    insts = kitadder.synth(tmp_path)
    assert sorted(c for c, _, _ in insts) == sorted(["sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1"])


def test_kit_wire_model_uses_every_internal_net(tmp_path):
    from sa13 import kitadder
    kitadder.synth(tmp_path)
    insts = kitadder.parse_mapped((tmp_path / "fa_mapped.v").read_text())
    _, lengths, cpu = kitadder.wire_model(insts)
    inner = {n for _, _, c in insts for n in c.values()} - {"s", "co"}
    assert set(lengths) == inner
    assert all(L > 0 for L in lengths.values())
    assert 0.05e-15 < cpu < 0.2e-15      # F/um for a minimum Metal2 wire


# ------------------------------------------------------------------ results: extracted only

def test_every_gated_cell_and_the_kit_adder_are_benched():
    assert FULL, "no full-adder cell in cells/cells.json"
    figs = ab.committed()
    missing = [n for n in [ab.KIT] + TOPS if n not in figs]
    assert not missing, f"reports/adders.json lacks {missing}: make reports-adders"


@pytest.mark.parametrize("name", [ab.KIT] + TOPS)
def test_result_from_extracted_netlist(name, tmp_path):
    r = _result(name)
    assert r["source"] == "pex"
    if name == ab.KIT:
        # the kit adder the bench simulates: kit cells through our Magic flow, built again here
        from sa13 import kitadder
        assert r["netlist"] == "build/kitadder/kit_fa.sp"
        text = open(kitadder.build(tmp_path, cache=False)["netlist"]).read()
        incs = re.findall(r"^\.include\s+(\S+)", text, re.M)
        assert len(incs) == 3 and all(i.startswith(str(tmp_path / "pex")) for i in incs)
        text = "".join(open(i).read() for i in incs)
    else:
        # the build's extraction of the cell (its digest is in the report's record: tests/test_currency.py)
        assert r["netlist"] == f"build/pex/{name}/{name}.spice"
        text = (t.ROOT / r["netlist"]).read_text()
    # a Magic RC netlist: resistors and capacitors besides the devices
    assert re.search(r"^R\S*\s", text, re.M) and re.search(r"^C\S*\s", text, re.M)
    nom = r["corners"]["typ"]["nominal"]
    assert nom["vdd"] == pytest.approx(1.2)
    n = len(ab.vector_sequence(len(r["inputs"])))
    assert nom["n_samples"] == n * len(r["outputs"])


@pytest.mark.parametrize("name", TOPS)
def test_release_verdict_follows_the_slow_check(name):
    """The build's gate: its verdict recomputed from its samples and the Verilog model, and equal
    to the verdict of the whole bench (reports/adders.json) on the same netlist."""
    g = _gate(name)
    v = release.verdict(name)
    assert v is not None, f"no build/release/{name}.json"
    nom = g["corners"]["slow"]["nominal"]
    assert nom["vdd"] == pytest.approx(1.08)
    n = len(ab.vector_sequence(len(g["inputs"])))
    assert len(nom["samples"]) == n * len(g["outputs"])
    bad = ab.compare(nom["samples"], ab.truth(name), nom["vdd"])
    assert v["released"] == (not bad) == release.released(name)
    if not v["released"]:
        assert v["failures"] and "transition" in v["reason"]
    bench = _result(name)["release"]
    assert (v["released"], v["reason"]) == (bench["released"], bench["reason"]), \
        "the gate and the whole bench disagree: make reports-adders (tests/test_currency.py names the input)"


@pytest.mark.parametrize("name", TOPS)
def test_gate_deck_is_the_bench_deck_cut_after_its_first_point(name, tmp_path):
    """The gate simulates what the whole bench judges: its deck is the bench's slow sweep deck up to
    the end of the nominal point (the waveform folder aside)."""
    corner = ab.CORNERS[ab.GATE_CORNER]
    net, sub = ab.dut_netlist(name)
    inv = ab.inv_netlist()
    tail = ab.END + ".endc\n.end\n"
    gate, _, _ = ab.bench_deck(name, corner, ab.coarse_points(corner)[:1], net, sub, inv, tmp_path)
    whole, _, _ = ab.bench_deck(name, corner, ab.coarse_points(corner), net, sub, inv, tmp_path)
    assert gate.endswith(tail) and whole.startswith(gate[:-len(tail)]) and len(whole) > len(gate)
    written = (ab.GATE / name / "gate.sp").read_text()
    assert written == gate.replace(str(tmp_path.resolve()), str((ab.GATE / name / "gate_data").resolve()))


def test_release_reader(tmp_path, monkeypatch):
    monkeypatch.setattr(release, "RELEASE", tmp_path)
    assert release.released("sa13_fa_x") is False          # no verdict: not released
    (tmp_path / "sa13_fa_x.json").write_text(json.dumps({"cell": "sa13_fa_x", "released": True, "reason": "r"}))
    assert release.released("sa13_fa_x") is True
    (tmp_path / "sa13_fa_y.json").write_text(json.dumps({"cell": "sa13_fa_y", "released": False, "reason": "r"}))
    assert release.released("sa13_fa_y") is False
    assert release.released_by_bench() == ["sa13_fa_x"]
    (tmp_path / "sa13_fa_z.json").write_text(json.dumps({"cell": "other", "released": True}))
    with pytest.raises(ValueError):
        release.released("sa13_fa_z")


# ------------------------------------------------------------------ damaged Verilog model

def test_damaged_model_is_caught(tmp_path):
    """A cell whose extracted circuit agrees with its model at slow (the build's gate; a full adder if one does):
    the same measured samples against a copy of the models with that cell's S (or only output)
    inverted must be flagged on every vector, and only on that output."""
    order = FULL + [n for n in TOPS if n not in FULL]
    good = [n for n in order if _gate(n)["corners"]["slow"]["nominal"]["pass"]]
    assert good, "no adder-family cell passes its level check at slow: nothing to compare against"
    name = good[0]
    r = _gate(name)
    pin = "S" if "S" in r["outputs"] else r["outputs"][0]
    nom = r["corners"]["slow"]["nominal"]
    assert ab.compare(nom["samples"], ab.truth(name), nom["vdd"]) == []
    damaged = tmp_path / "sa13rings_damaged.v"
    damaged.write_text(_damage_sum(VERILOG.read_text(), name, pin))
    bad = ab.compare(nom["samples"], ab.truth(name, damaged), nom["vdd"])
    assert {b["output"] for b in bad} == {pin}
    assert {b["vector"] for b in bad} == {"".join(map(str, v)) for v in ab.vector_sequence(len(r["inputs"]))}


def test_damaged_model_fails_release(tmp_path, monkeypatch):
    """The release writer itself refuses a cell whose model disagrees with the circuit."""
    order = FULL + [n for n in TOPS if n not in FULL]
    good = [n for n in order if _gate(n)["corners"]["slow"]["nominal"]["pass"]]
    assert good, "no adder-family cell passes at slow: nothing to damage"
    name = good[0]
    r = _gate(name)
    damaged = tmp_path / "sa13rings_damaged.v"
    damaged.write_text(_damage_sum(VERILOG.read_text(), name, "S" if "S" in r["outputs"] else r["outputs"][0]))
    nom = r["corners"]["slow"]["nominal"]
    table = ab.truth(name, damaged)
    fails = ab.compare(nom["samples"], table, nom["vdd"])
    r2 = json.loads(json.dumps(r))
    r2["corners"]["slow"]["nominal"]["pass"] = not fails
    r2["corners"]["slow"]["nominal"]["n_fail"] = len(fails)
    r2["corners"]["slow"]["nominal"]["failures"] = [
        {"transition": 0, "from": None, "vector": f["vector"], "output": f["output"], "expect": f["model"],
         "volts_at_sample": f["volts"], "t_sample": 0.0, "min_in_period": None, "max_in_period": None,
         "limit": "10/90"} for f in fails]
    monkeypatch.setattr(ab, "RELEASE", tmp_path / "release")
    v = ab.write_release(name, r2)
    assert v["released"] is False


# ------------------------------------------------------------------ techmap onto the cells

ADD16 = """module add16(input [15:0] a, b, output [16:0] y);
  assign y = a + b;
endmodule
module sub16(input [15:0] a, b, output [15:0] y);
  assign y = a - b;
endmodule
"""


def _simulate(netlist, models, top, op, tmp):
    rnd = random.Random(5)
    vecs = [(0, 0), (0xFFFF, 1), (1, 0xFFFF), (0xFFFF, 0xFFFF), (0x8000, 0x8000), (0x5555, 0xAAAA)]
    vecs += [(rnd.randrange(1 << 16), rnd.randrange(1 << 16)) for _ in range(500)]
    w = 17 if op == "+" else 16
    tb = ["`timescale 1ns/1ps", "module tb;", "reg [15:0] a, b;", f"wire [{w - 1}:0] y;",
          f"{top} dut(.a(a), .b(b), .y(y));", "integer bad = 0;", "initial begin"]
    for a, b in vecs:
        exp = (a + b) if op == "+" else (a - b) & 0xFFFF
        tb.append(f"  a = 16'd{a}; b = 16'd{b}; #1 if (y !== {w}'d{exp}) bad = bad + 1;")
    tb += ['  $display("@@ bad %0d of %0d", bad, ' + str(len(vecs)) + ");", "  $finish;", "end", "endmodule"]
    (tmp / "tb.v").write_text("\n".join(tb) + "\n")
    r = run([need("iverilog"), "-g2012", "-o", tmp / "tb.vvp", tmp / "tb.v", netlist, models])
    assert r.returncode == 0, r.stderr
    r = run([need("vvp"), "-n", tmp / "tb.vvp"])
    m = re.search(r"@@ bad (\d+) of (\d+)", r.stdout)
    assert m, r.stdout
    return int(m.group(1))


@pytest.mark.parametrize("cell", FULL)
def test_techmap_16bit_adder_on_cell(cell, tmp_path):
    src = tmp_path / "add16.v"
    src.write_text(ADD16)
    for top, op, ncell in (("add16", "+", 16), ("sub16", "-", 16)):
        net, n = ab.synth_with_cells(src, top, cell, tmp_path / top)
        assert n == ncell, f"{top}: {n} {cell} instances"
        assert _simulate(net, VERILOG, top, op, tmp_path) == 0
    # negative control: the same netlist over a model with S inverted must disagree
    damaged = tmp_path / "damaged.v"
    damaged.write_text(_damage_sum(VERILOG.read_text(), cell))
    net, _ = ab.synth_with_cells(src, "add16", cell, tmp_path / "add16")
    assert _simulate(net, damaged, "add16", "+", tmp_path) > 0


def test_techmap_picks_a_released_cell():
    rel = [n for n in FULL if release.released(n)]
    if not rel:
        with pytest.raises(Exception):
            ab.techmap_cell()
    else:
        assert ab.techmap_cell() in rel
