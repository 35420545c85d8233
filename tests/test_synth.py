"""Yosys maps general logic onto our cells (issue 12): a 16-bit magnitude comparator
(tests/cases/cmp16.v) through `synth` and `abc -liberty` with the committed typ Liberty. Every cell
instance of the mapped netlist is an sa13 cell of that Liberty, two-input NAND/NOR gates among
them; Icarus simulates the netlist over verilog/sa13rings.v against the RTL on corner vectors and
random ones (fixed seed) with no mismatch. The same simulation counts mismatches when one NAND2
of the netlist is swapped for a NOR2, so it is able to see a wrong mapping."""
import os
import random
import re

import pytest

from sa13 import libcheck, liberty, libparse
from sa13 import template as t
from sa13.tools import need, run

RTL = t.ROOT / "tests" / "cases" / "cmp16.v"
MODELS = t.ROOT / "verilog" / "sa13rings.v"
LIB = liberty.lib_path("typ")
TOP = "cmp16"
MAPPED = "cmp16_mapped"
GATES2 = ("sa13_nand2_x1", "sa13_nor2_x1")
SEED = 12


def instances(netlist_text):
    """[(cell type, instance name)] of every cell instance in a Yosys write_verilog netlist."""
    return re.findall(r"^\s*(\\?[A-Za-z_$][\w$]*)\s+(\\?\S+)\s*\($", netlist_text, re.M)


def stat_report(log):
    """({cell type: count}, total cells, chip area in um2) from the last `stat -liberty` report of a
    Yosys log (Yosys 0.69: "<count> <area> <type>" rows under "<total> <area> cells")."""
    part = log[log.rindex("Printing statistics."):]
    counts = {m.group(2): int(m.group(1)) for m in re.finditer(r"^\s+(\d+)\s+\d[\d.Ee+-]*\s+(\S+)\s*$", part, re.M)
              if m.group(2) != "cells"}
    total = int(re.search(r"^\s+(\d+)\s+\S+\s+cells\s*$", part, re.M).group(1))
    area = float(re.search(r"Chip area for module '\\?\w+': ([\d.]+)", part).group(1))
    return counts, total, area


def synthesise(outdir):
    """Map cmp16 onto the typ Liberty; (netlist path, Yosys log text)."""
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{MAPPED}.v"
    log = outdir / "yosys.log"
    script = (f"read_verilog {RTL}; synth -top {TOP}; abc -liberty {LIB}; opt_clean; "
              f"stat -liberty {LIB}; rename {TOP} {MAPPED}; write_verilog -noattr {out}")
    r = run([need("yosys"), "-l", log, "-p", script], env=dict(os.environ, TMPDIR="/tmp"))
    assert r.returncode == 0 and out.exists(), r.stderr[-2000:]
    return out, log.read_text()


def vectors():
    """Corner vectors, then equal pairs, one-bit differences and random pairs (fixed seed)."""
    top = 0xFFFF
    v = [(0, 0), (top, top), (0, top), (top, 0), (0x8000, 0x7FFF), (0x7FFF, 0x8000), (1, 0), (0, 1),
         (0x8000, 0x8000), (0x5555, 0xAAAA), (0xAAAA, 0x5555), (top, top - 1), (top - 1, top)]
    rnd = random.Random(SEED)
    for _ in range(100):
        a = rnd.randrange(1 << 16)
        v.append((a, a))
    for k in range(16):
        a = rnd.randrange(1 << 16)
        v += [(a, a ^ (1 << k)), (a ^ (1 << k), a)]
    v += [(rnd.randrange(1 << 16), rnd.randrange(1 << 16)) for _ in range(300)]
    return v


def mismatches(netlist, tmp, models=MODELS):
    """Icarus: the mapped netlist (over the cell models) beside the RTL; (mismatches, vectors)."""
    vecs = vectors()
    tb = ["`timescale 1ns/1ps", "module tb;", "reg [15:0] a, b;", "wire lt, eq, gt, lt_r, eq_r, gt_r;",
          f"{MAPPED} dut(.a(a), .b(b), .lt(lt), .eq(eq), .gt(gt));",
          f"{TOP} rtl(.a(a), .b(b), .lt(lt_r), .eq(eq_r), .gt(gt_r));",
          "integer bad = 0;", "initial begin"]
    for a, b in vecs:
        tb.append(f"  a = 16'h{a:04x}; b = 16'h{b:04x}; #1 if ({{lt, eq, gt}} !== {{lt_r, eq_r, gt_r}}) bad = bad + 1;")
    tb += ['  $display("@@ bad %0d of %0d", bad, ' + str(len(vecs)) + ");", "  $finish;", "end", "endmodule"]
    (tmp / "tb.v").write_text("\n".join(tb) + "\n")
    r = run([need("iverilog"), "-g2012", "-o", tmp / "tb.vvp", tmp / "tb.v", netlist, models, RTL])
    assert r.returncode == 0, r.stderr
    r = run([need("vvp"), "-n", tmp / "tb.vvp"])
    m = re.search(r"@@ bad (\d+) of (\d+)", r.stdout)
    assert m, r.stdout
    return int(m.group(1)), int(m.group(2))


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return synthesise(tmp_path_factory.mktemp("synth"))


def test_every_instance_is_a_cell_of_the_liberty(mapped):
    net, log = mapped
    cells = set(libcheck.lib_cells(libparse.read(LIB)))
    insts = instances(net.read_text())
    assert insts, "no cell instance in the mapped netlist"
    types = {c for c, _ in insts}
    assert types <= cells and all(c.startswith("sa13_") for c in types), types - cells
    assert types & set(GATES2), f"no NAND2/NOR2 among {sorted(types)}"
    # Yosys' own count agrees with the instances read from the netlist, and its area with the
    # Liberty areas of those instances
    counts, total, area = stat_report(log)
    assert counts == {c: sum(1 for x, _ in insts if x == c) for c in types}, counts
    assert total == len(insts)
    lib = {c.args[0]: float(c.attrs["area"]) for c in libparse.read(LIB).find("cell")}
    assert area == pytest.approx(sum(lib[c] for c, _ in insts), rel=1e-6)


def test_vectors_cover_the_three_outcomes():
    outs = {(a < b, a == b, a > b) for a, b in vectors()}
    assert outs == {(True, False, False), (False, True, False), (False, False, True)}
    assert len(vectors()) > 400 and vectors() == vectors()      # fixed seed: the same vectors each run


def test_mapped_netlist_equals_the_rtl(mapped, tmp_path):
    bad, n = mismatches(mapped[0], tmp_path)
    assert n > 400 and bad == 0, f"{bad} of {n} vectors differ"


def test_swapped_gate_is_caught(mapped, tmp_path):
    """Damaged copy: the first NAND2 instance becomes a NOR2 (or the first NOR2 a NAND2)."""
    text = mapped[0].read_text()
    insts = instances(text)
    cell = next(c for c, _ in insts if c in GATES2)
    other = GATES2[1 - GATES2.index(cell)]
    name = next(i for c, i in insts if c == cell)
    damaged, n = re.subn(rf"^(\s*){cell}(\s+{re.escape(name)}\s*\()$", rf"\g<1>{other}\g<2>", text, flags=re.M)
    assert n == 1
    p = tmp_path / "damaged.v"
    p.write_text(damaged)
    bad, total = mismatches(p, tmp_path)
    assert bad > 0, f"{cell} {name} swapped for {other}: the simulation saw no difference in {total} vectors"
