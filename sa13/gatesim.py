"""Gate-level simulation of a synthesised block (issue 13): Icarus runs OpenROAD's routed netlist
over the cell models (verilog/sa13rings.v) beside the RTL, cycle by cycle, with the block's own
bench (tests/cases/blocks/<top>_tb.v, fixed seed), and counts the cycles whose outputs differ.
A damaged copy of the routed netlist (two flip-flops' D inputs swapped; one NAND2 made a NOR2)
runs through the same bench and must show mismatches, so the comparison is seen to be able to fail.

The bench instantiates `gate_<top>`, a wrapper with the RTL's ports that this module writes over
the netlist's bit-blasted ports (blocksynth.bit_names), and prints one line
    @@ cycles N mismatches M <counter> <value> ...
"""
import re
from pathlib import Path

from . import blocksynth
from .netlist import parse_verilog
from . import template as t
from .tools import ToolError, need, run

MODELS = t.ROOT / "verilog" / "sa13rings.v"
NAND, NOR = "sa13_nand2_x1", "sa13_nor2_x1"


def wrapper(top, design, ports):
    """Verilog of gate_<top>: the RTL's ports, each bit on the netlist port of that bit."""
    decl, conns = [], []
    for name, direction, width in ports:
        rng = f" [{width - 1}:0]" if width > 1 else ""
        decl.append(f"{direction}{rng} {name}")
        bits = blocksynth.bit_names(name, width)
        for i, b in enumerate(bits):
            conns.append(f".{b}({name}[{i}])" if width > 1 else f".{b}({name})")
    return (f"// written by sa13/gatesim.py: the RTL's ports of {top} on the netlist {design}\n"
            f"module gate_{top} ({', '.join(decl)});\n"
            f"  {design} netlist ({', '.join(conns)});\nendmodule\n")


def parse_result(stdout):
    """{"cycles": N, "mismatches": M, ...} from the bench's @@ line; raises without one."""
    m = re.search(r"^@@ (.*)$", stdout, re.M)
    if not m:
        raise ToolError("the bench printed no result line (@@ cycles ...)")
    f = m.group(1).split()
    if len(f) % 2 or f[0] != "cycles" or f[2] != "mismatches":
        raise ToolError(f"malformed result line: {m.group(0)}")
    return {k: int(v) for k, v in zip(f[::2], f[1::2])}


def simulate(netlist, rtl, top, design, bench, work, ports=None):
    """Compile and run the bench with one netlist; the parsed result line."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    ports = ports or blocksynth.rtl_ports(rtl, top)
    (work / "wrapper.v").write_text(wrapper(top, design, ports))
    exe = work / "tb.vvp"
    exe.unlink(missing_ok=True)
    r = run([need("iverilog"), "-g2012", "-o", exe, bench, work / "wrapper.v", netlist, MODELS, rtl],
            log=work / "iverilog.log")
    if r.returncode != 0:
        raise ToolError(f"iverilog failed (see {work / 'iverilog.log'}): {r.stderr.strip()[-600:]}")
    r = run([need("vvp"), "-n", exe], log=work / "vvp.log")
    if r.returncode != 0:
        raise ToolError(f"vvp failed (see {work / 'vvp.log'})")
    return parse_result(r.stdout)


# ---------------------------------------------------------------- damaged copies

def _instance(text, master, name):
    """The span of one instance statement `master name (...);` in a netlist."""
    m = re.search(rf"^\s*{re.escape(master)}\s+\\?{re.escape(name)}\s*\(.*?\);", text, re.M | re.S)
    if not m:
        raise ToolError(f"instance {name} ({master}) not found")
    return m.span()


def swap_pin(text, master, a, b, pin):
    """The netlist with pin `pin` of instances a and b (both of `master`) exchanged."""
    insts = {i: c for m, i, c in parse_verilog(text)[2] if m == master}
    na, nb = insts[a][pin], insts[b][pin]
    if na == nb:
        raise ToolError(f"{a} and {b} share the net {na} on {pin}: swapping changes nothing")
    out = text
    for inst, old, new in sorted(((a, na, nb), (b, nb, na)), key=lambda x: -_instance(text, master, x[0])[0]):
        s, e = _instance(out, master, inst)
        body, n = re.subn(rf"\.{pin}\(\s*\\?{re.escape(old)}\s*\)", f".{pin}({new})", out[s:e])
        if n != 1:
            raise ToolError(f"{inst}: pin {pin} ({old}) not found once")
        out = out[:s] + body + out[e:]
    return out


def retype(text, master, other):
    """The netlist with the first instance of `master` made an `other` (same pins)."""
    name = next((i for m, i, _ in parse_verilog(text)[2] if m == master), None)
    if name is None:
        raise ToolError(f"no {master} in the netlist")
    s, e = _instance(text, master, name)
    stmt = re.sub(rf"^(\s*){re.escape(master)}\b", rf"\g<1>{other}", text[s:e], count=1)
    return text[:s] + stmt + text[e:], name


def damaged_copies(text, flops):
    """[(what, netlist text)]: the D inputs of two flip-flops swapped (when there are two of one
    kind), and the first NAND2 made a NOR2 (when there is one)."""
    insts = parse_verilog(text)[2]
    out = []
    for master in sorted(flops):
        names = [i for m, i, _ in insts if m == master]
        if len(names) >= 2:
            out.append((f"{master} {names[0]} and {names[1]}: D swapped",
                        swap_pin(text, master, names[0], names[1], "D")))
            break
    if any(m == NAND for m, _, _ in insts):
        damaged, name = retype(text, NAND, NOR)
        out.append((f"{NAND} {name} made a {NOR}", damaged))
    if not out:
        raise ToolError("no flip-flop pair and no NAND2 to damage")
    return out
