"""Cell logic from two independent sources: the table's Liberty-syntax `function`
and the behavioural Verilog model (simulated with Icarus).  Both give truth tables
{input vector: {output: 0|1}} with vectors as tuples in the order of `inputs`."""
import itertools
import os
import re
import tempfile
from pathlib import Path

from . import template as t
from .tools import ToolError, need, run

VERILOG = t.ROOT / "verilog" / "sa13rings.v"


def is_logic(name):
    """Has an output pin whose value is a function (inverters, buffers, ties, gates)."""
    return bool(t.cell(name).get("outputs"))


def is_sequential(name):
    spec = t.cell(name)
    return any(k in spec for k in ("clock", "next_state", "sequential", "ff", "latch"))


def functions(name):
    """{output: Liberty expression}; `function` is a string (one output) or a dict."""
    spec = t.cell(name)
    f = spec.get("function")
    outs = spec.get("outputs", [])
    if isinstance(f, dict):
        return {o: f[o] for o in outs}
    if isinstance(f, str) and len(outs) == 1:
        return {outs[0]: f}
    raise ToolError(f"{name}: no usable function for outputs {outs}")


# ------------------------------------------------- Liberty expression parser
# precedence (low to high): | +   ^   & * (and juxtaposition is not supported)   ! '

_TOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!&|^()*+'])")


def _tokens(s):
    pos, out = 0, []
    s = s.strip()
    while pos < len(s):
        m = _TOK.match(s, pos)
        if not m:
            raise ToolError(f"bad function syntax at {s[pos:]!r}")
        out.append(m.group(1))
        pos = m.end()
    return out


def evaluate(expr, env):
    toks = _tokens(expr)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def p_or():
        v = p_xor()
        while peek() in ("|", "+"):
            take()
            v = p_xor() | v
        return v

    def p_xor():
        v = p_and()
        while peek() == "^":
            take()
            v = v ^ p_and()
        return v

    def p_and():
        v = p_not()
        while peek() in ("&", "*"):
            take()
            v = p_not() & v
        return v

    def p_not():
        if peek() == "!":
            take()
            return 1 - p_not()
        v = p_atom()
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def p_atom():
        tok = take()
        if tok == "(":
            v = p_or()
            if take() != ")":
                raise ToolError(f"unbalanced parentheses in {expr!r}")
            return v
        if tok in ("0", "1"):
            return int(tok)
        if tok in env:
            return int(env[tok])
        raise ToolError(f"unknown name {tok!r} in {expr!r}")

    v = p_or()
    if i != len(toks):
        raise ToolError(f"trailing tokens in {expr!r}")
    return v


def vectors(name):
    ins = t.cell(name).get("inputs", [])
    return list(itertools.product((0, 1), repeat=len(ins)))


def function_truth(name):
    ins = t.cell(name).get("inputs", [])
    fs = functions(name)
    return {v: {o: evaluate(e, dict(zip(ins, v))) for o, e in fs.items()} for v in vectors(name)}


def asymmetric_input_pairs(cells=None):
    """[(cell, pin_a, pin_b)]: one pair of inputs per combinational cell whose function changes
    when the two are swapped (sa13/sequence.py adds the sequential cells; the swapped-inputs
    post-layout test runs on these)."""
    out = []
    for n in (cells or t.CELLS):
        ins = t.cell(n).get("inputs", [])
        if len(ins) < 2 or not t.cell(n).get("outputs") or is_sequential(n):
            continue
        tt = function_truth(n)
        for i, j in itertools.combinations(range(len(ins)), 2):
            sw = {v: tt[tuple(v[j] if k == i else v[i] if k == j else v[k] for k in range(len(v)))] for v in tt}
            if sw != tt:
                out.append((n, ins[i], ins[j]))
                break
    return out


def icarus(name, tb, verilog=VERILOG):
    """Standard output of Icarus running the testbench lines tb over the models in verilog."""
    with tempfile.TemporaryDirectory() as d:
        d = Path(d)
        (d / "tb.v").write_text("\n".join(tb) + "\n")
        r = run([need("iverilog"), "-g2012", "-o", d / "tb.vvp", d / "tb.v", verilog])
        if r.returncode:
            raise ToolError(f"iverilog failed for {name}: {r.stderr.strip()}")
        return run([need("vvp"), "-n", d / "tb.vvp"]).stdout


def verilog_truth(name, verilog=VERILOG):
    """Truth table from the behavioural model, simulated with iverilog/vvp."""
    spec = t.cell(name)
    ins, outs = spec.get("inputs", []), spec.get("outputs", [])
    vecs = vectors(name)
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    conns = ", ".join(f".{p}({p})" for p in ins + outs)
    tb.append(f"  {name} dut ({conns});")
    tb.append("  initial begin")
    for v in vecs:
        tb += [f"    {p} = 1'b{b};" for p, b in zip(ins, v)]
        fmt = " ".join("%b" for _ in outs)
        args = ", ".join(outs)
        tb.append(f"    #1 $display(\"@@ V{''.join(map(str, v))} {fmt}\"{', ' + args if args else ''});")
    tb += ["    $finish;", "  end", "endmodule"]
    table = {}
    for line in icarus(name, tb, verilog).splitlines():
        if line.startswith("@@ "):
            parts = line.split()
            v = tuple(int(c) for c in parts[1][1:])
            vals = parts[2:]
            if any(x not in ("0", "1") for x in vals):
                raise ToolError(f"{name}: Verilog model gives {vals} for {v}")
            table[v] = {o: int(x) for o, x in zip(outs, vals)}
    if len(table) != len(vecs):
        raise ToolError(f"{name}: Verilog simulation gave {len(table)} of {len(vecs)} vectors")
    return table


def arcs(name):
    """Timing arcs (input, output, sense, [side vectors]) from the function.

    A side vector is the full input vector with the related input at 0;
    it sensitises the arc when toggling the input toggles the output."""
    ins = t.cell(name).get("inputs", [])
    truth = function_truth(name)
    out = []
    for o in t.cell(name).get("outputs", []):
        for k, p in enumerate(ins):
            pos, neg = [], []
            for v in truth:
                if v[k]:
                    continue
                hi = v[:k] + (1,) + v[k + 1:]
                a, b = truth[v][o], truth[hi][o]
                if a == 0 and b == 1:
                    pos.append(v)
                elif a == 1 and b == 0:
                    neg.append(v)
            if pos and neg:
                out.append((p, o, "non_unate", pos, neg))
            elif pos:
                out.append((p, o, "positive_unate", pos, []))
            elif neg:
                out.append((p, o, "negative_unate", [], neg))
    return out
