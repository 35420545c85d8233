"""A block whose netlist comes from synthesis (issue 13): Yosys maps an RTL design onto the
released cells of our typ Liberty, flip-flops by `dfflibmap`, logic by `abc`, constants onto our
tie cells; the result is a flat netlist of sa13 cells with single-bit ports (`splitnets -ports`,
`name_<bit>`), which the OpenROAD flow, the LVS netlist and the gate-level simulation take as
they take the generated blocks.

The Liberty must list only released sa13 cells, and every instance of the mapped netlist must be
one of its cells; either failing stops with one message and leaves no netlist behind.
"""
import json
import os
import re
from pathlib import Path

from . import libparse, release
from .tools import ToolError, need, run

# bit-blasted port names: bit i of port `cmp` is `cmp_<i>` (splitnets -format _)
BIT_SEP = "_"


def liberty_cells(lib):
    """{cell: {"ff": bool, "area": float}} of a Liberty; stops when a cell is not a released sa13 cell."""
    lib = Path(lib)
    if not lib.exists():
        raise ToolError(f"{lib} missing: synthesis maps onto the characterised typ Liberty")
    g = libparse.read(lib)
    cells = {c.args[0]: {"ff": bool(c.find("ff")), "area": float(c.attrs.get("area", 0.0))}
             for c in g.find("cell")}
    if not cells:
        raise ToolError(f"{lib} holds no cell")
    rel = release.released_cells()
    foreign = sorted(c for c in cells if not c.startswith("sa13_") or c not in rel)
    if foreign:
        raise ToolError(f"{lib} lists cells that are not released sa13 cells: {foreign}")
    return cells


def script(rtl, top, design, lib, out, tie_hi, tie_lo, buf):
    """The Yosys script: flops onto the Liberty's ff cells, logic onto its combinational cells."""
    hi_cell, hi_pin = tie_hi
    lo_cell, lo_pin = tie_lo
    buf_cell, buf_in, buf_out = buf
    return "\n".join([
        # the cells as black boxes with their pin directions (for insbuf and check)
        f"read_liberty -lib {lib}",
        f"read_verilog -sv {rtl}",
        f"hierarchy -check -top {top}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {lib}",
        "opt -purge",
        f"abc -liberty {lib}",
        "opt_clean -purge",
        # constants from our tie cells, one per net; a port driven straight by another port or
        # by a constant gets a buffer, so that the netlist has no assign (LVS wants cells only)
        f"hilomap -singleton -hicell {hi_cell} {hi_pin} -locell {lo_cell} {lo_pin}",
        f"splitnets -ports -format {BIT_SEP}",
        f"insbuf -buf {buf_cell} {buf_in} {buf_out}",
        "opt_clean -purge",
        "check -assert -noinit",
        f"stat -liberty {lib}",
        f"rename {top} {design}",
        f"write_verilog -noattr -noexpr -nohex -nodec {out}",
    ]) + "\n"


def instances(text):
    """[(cell type, instance name)] of a Yosys write_verilog netlist."""
    return re.findall(r"^\s*(\\?[A-Za-z_$][\w$]*)\s+(\\?\S+)\s*\($", text, re.M)


def synthesise(rtl, top, design, lib, outdir, tie_hi=("sa13_tiehi", "HI"), tie_lo=("sa13_tielo", "LO"),
               buf=("sa13_buf_x2", "A", "X")):
    """Map RTL top onto lib; writes outdir/<design>.v and outdir/synth/ (script, log, counts).
    Returns {cell: count}.  Nothing is written to <design>.v unless every check passed."""
    rtl, lib, outdir = Path(rtl), Path(lib), Path(outdir)
    if not rtl.exists():
        raise ToolError(f"RTL {rtl} missing")
    cells = liberty_cells(lib)
    for c in (tie_hi[0], tie_lo[0], buf[0]):
        if c not in cells:
            raise ToolError(f"{c} (tie or port buffer) is not a cell of {lib}")
    work = outdir / "synth"
    work.mkdir(parents=True, exist_ok=True)
    mapped = work / f"{design}.v"
    mapped.unlink(missing_ok=True)
    (work / "synth.ys").write_text(script(rtl, top, design, lib, mapped, tie_hi, tie_lo, buf))
    r = run([need("yosys"), "-q", "-l", work / "yosys.log", "-s", work / "synth.ys"],
            env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0 or not mapped.exists():
        tail = "\n".join((r.stdout + r.stderr).strip().splitlines()[-8:])
        hint = "" if any(c["ff"] for c in cells.values()) else f" ({lib.name} has no flip-flop cell)"
        raise ToolError(f"Yosys failed on {rtl.name}{hint} (see {work / 'yosys.log'}):\n{tail}")
    text = mapped.read_text()
    insts = instances(text)
    if not insts:
        raise ToolError(f"{mapped}: no cell instance")
    count = {}
    for cell, _ in insts:
        count[cell] = count.get(cell, 0) + 1
    stray = sorted(c for c in count if c not in cells)
    if stray:
        raise ToolError(f"{mapped}: instances of cells outside {lib.name}: {stray}")
    if re.search(r"^\s*assign\b", text, re.M):
        raise ToolError(f"{mapped}: netlist has assign statements")
    flops = {c: n for c, n in count.items() if cells[c]["ff"]}
    (work / "cells.json").write_text(json.dumps({"cells": count, "flops": flops,
                                                 "area_um2": round(sum(cells[c]["area"] * n for c, n in count.items()), 3),
                                                 "liberty": str(lib)}, indent=1, sort_keys=True) + "\n")
    (outdir / f"{design}.v").write_text(text)
    return count


def rtl_ports(rtl, top):
    """[(name, direction, width)] of the RTL top, in declaration order (Yosys' JSON)."""
    out = Path(os.environ.get("TMPDIR", "/tmp")) / f"sa13_ports_{os.getpid()}.json"
    r = run([need("yosys"), "-q", "-p", f"read_verilog -sv {rtl}; hierarchy -top {top}; proc; write_json {out}"],
            env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0 or not out.exists():
        raise ToolError(f"Yosys could not read {rtl}: {r.stderr.strip()[-400:]}")
    mod = json.loads(out.read_text())["modules"][top]
    out.unlink()
    return [(n, p["direction"], len(p["bits"])) for n, p in mod["ports"].items()]


def bit_names(name, width):
    """The netlist's ports for one RTL port: the name itself for one bit, else name_<i>."""
    return [name] if width == 1 else [f"{name}{BIT_SEP}{i}" for i in range(width)]
