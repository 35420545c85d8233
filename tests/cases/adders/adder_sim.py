"""Schematic-level (CDL) truth-table simulation of the adder cells.

A transient run walks all 2^n input vectors (held `hold` ns each, 20 ps
edges from ideal sources), every output loaded with `load` fF; each output is
sampled at the end of its vector. Used by tests/test_adders.py and by the
sizing sweeps in cells/*/README.md.
"""
import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sa13.spice import CORNERS, END, echo, header, run_deck  # noqa: E402

CDL = ROOT / "cdl" / "sa13rings.cdl"


def cdl_subckt(name, text=None):
    """Subcircuit `name` from the CDL with devices as X instances (the kit models are subcircuits)."""
    text = text or CDL.read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s.*?^\.ENDS", text, re.I | re.M | re.S)
    if not m:
        raise KeyError(name)
    out = []
    for line in m.group(0).splitlines():
        if line[:1] and line[:1] in "Mm":
            line = "X" + line
        out.append(line)
    return "\n".join(out) + "\n"


def ports(sub):
    return sub.splitlines()[0].split()[2:]


def truth_deck(name, inputs, outputs, sub, corner="typ", hold=2.0, load=5.0):
    c = CORNERS[corner]
    vdd = c.vdd
    vecs = list(itertools.product((0, 1), repeat=len(inputs)))
    t = header(c, f"truth table {name}") + sub
    t += f"VDD VDD 0 {vdd}\nVSS VSS 0 0\n"
    for i, pin in enumerate(inputs):
        pts = ["0 0"]
        for k, v in enumerate(vecs):
            t0 = k * hold
            prev = vecs[k - 1][i] if k else v[i]
            pts.append(f"{t0 + 0.02:.3f}n {vdd * v[i]:.3f}" if k else f"0.02n {vdd * v[i]:.3f}")
            pts.append(f"{t0 + hold:.3f}n {vdd * v[i]:.3f}")
            del prev
        t += f"V{pin} {pin} 0 PWL({' '.join(pts[1:])})\n"
    for o in outputs:
        t += f"C{o} {o} 0 {load}f\n"
    t += "X0 " + " ".join(ports(sub)) + f" {name}\n"
    t += f".tran 5p {len(vecs) * hold}n\n.control\nrun\n"
    for k in range(len(vecs)):
        ts = (k + 1) * hold - 0.05
        for o in outputs:
            t += f"meas tran v_{o}_{k} find v({o}) at={ts:.3f}n\n" + echo(f"{o}_{k}", f"v_{o}_{k}")
    t += END + ".endc\n.end\n"
    return t, vecs


def simulate(name, inputs, outputs, workdir, corner="typ", sub=None, **kw):
    """{output: [voltage per vector]} and the vectors."""
    sub = sub or cdl_subckt(name)
    deck, vecs = truth_deck(name, inputs, outputs, sub, corner, **kw)
    r = run_deck(workdir, f"tt_{name}", deck)
    return {o: [r[f"{o}_{k}"] for k in range(len(vecs))] for o in outputs}, vecs
