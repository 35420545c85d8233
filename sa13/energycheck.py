"""The Liberty's internal energies against an independent integration of the supply current.

One table point of one arc is simulated by a deck of its own (a PWL input edge up, and one down,
each a transient from the DC operating point of the level before it; a fixed 1 ps largest step,
`wrdata` of the supply current) and integrated in numpy; the leakage
taken out is the cell's DC supply current in the state each window ends in (two operating
points), and C_load x VDD^2 is taken from a rising output, as the Liberty books it. Nothing is
shared with sa13/charlib.py beyond the extracted netlist and the corner table. Two window
lengths give the same energy when the leakage is right: the old formula (leakage sampled at the
start of the second input edge) did not.

    python -m sa13.energycheck      writes reports/char_energy.md (sa13_fa_mirror_x1 A->CO, typ)
"""
import itertools
import sys
from pathlib import Path

import numpy as np

from . import logic
from . import template as t
from .spice import CORNERS, header, run_deck, subckt_ports
from .tools import ToolError

OUT = t.BUILD / "energycheck"


def sensitising(name, pin, out):
    """[(side vector, output rises with the input)] of arc pin -> out, from the table's function."""
    ins = t.cell(name)["inputs"]
    k = ins.index(pin)
    tt = logic.function_truth(name)
    cases = []
    for v in itertools.product((0, 1), repeat=len(ins)):
        if v[k]:
            continue
        hi = v[:k] + (1,) + v[k + 1:]
        if tt[v][out] != tt[hi][out]:
            cases.append((v, tt[hi][out] == 1))
    return cases


def simulate(net, name, pin, out, vector, corner, slew, load, window, workdir):
    """(energy of window 1, energy of window 2) in pJ, and the input-high/low DC currents (A).

    Window 1 starts with the input rising, window 2 with it falling; each is a transient of its
    own from the DC operating point of the input's level before its edge (the input held, the
    cell settled: the Liberty's definition, issue 29), and each window's energy is VDD x (charge
    from VDD - DC current of its end state x its length)."""
    vdd = corner.vdd
    ins = t.cell(name)["inputs"]
    text = Path(net).read_text()
    ports = subckt_ports(text, name)
    ramp = slew / 0.6 * 1e-9
    t0 = 50e-12
    t1 = t0 + window                       # each window ends here
    conn = {"VDD": "vdd", "VSS": "0", out: "y"}
    side = []
    for p, b in zip(ins, vector):
        if p == pin:
            conn[p] = "a"
        else:
            conn[p] = f"s_{p}"
            side.append(f"V{p} s_{p} 0 {b * vdd}")
    pins = [conn.get(p, f"float_{p}") for p in ports]

    def edge(lo, hi):
        return f"[ 0 {lo} {t0:.6e} {lo} {t0 + ramp:.6e} {hi} ]"
    deck = [header(corner, f"energy check {name} {pin}->{out}"), f".include {Path(net).resolve()}",
            f"Vdd vdd 0 {vdd}", *side, f"Xdut {' '.join(pins)} {name}", f"Cload y 0 {load * 1e-12:.6e}",
            "Va a 0 PWL(0 0 1 0)",
            ".control",
            "op", "let ilo = i(vdd)", "echo \"@@ ilo $&ilo\"",
            f"alter @va[pwl] = [ 0 {vdd} 1 {vdd} ]", "op", "let ihi = i(vdd)", "echo \"@@ ihi $&ihi\"",
            f"alter @va[pwl] = {edge(0, vdd)}", f"tran 1e-12 {t1:.6e} 0 1e-12", "wrdata rise.txt i(vdd) v(y)",
            f"alter @va[pwl] = {edge(vdd, 0)}", f"tran 1e-12 {t1:.6e} 0 1e-12", "wrdata fall.txt i(vdd) v(y)",
            "echo \"@@ END 1\"", ".endc", ".end", ""]
    wd = Path(workdir)
    res = run_deck(wd, "energy", "\n".join(deck))
    es = []
    for f, dc in (("rise.txt", res["ihi"]), ("fall.txt", res["ilo"])):
        data = np.loadtxt(wd / f)
        tm, idd = data[:, 0], data[:, 1]
        m = (tm >= t0) & (tm <= t1)
        x = np.r_[t0, tm[m], t1]
        es.append(-(np.trapezoid(np.interp(x, tm, idd), x) - dc * (t1 - t0)) * vdd * 1e12)
        vy = data[:, 3]           # wrdata writes a time column before each vector
        if abs(vy[-1] - vy[-20]) >= 1e-3 * vdd:
            raise ToolError(f"{name} {pin}->{out}: output not settled within the {window * 1e9:.2f} ns window")
    return es[0], es[1], res["ihi"], res["ilo"]


def table_energy(net, name, pin, out, corner, slew, load, window, workdir):
    """{"rise": pJ, "fall": pJ}: the Liberty's internal energy of each output edge at one point,
    the largest over the arc's sensitising vectors (as the table is), C_load x VDD^2 taken from
    a rising output."""
    vdd = corner.vdd
    best = {"rise": None, "fall": None}
    for k, (vec, up) in enumerate(sensitising(name, pin, out)):
        e1, e2, _, _ = simulate(net, name, pin, out, vec, corner, slew, load, window, Path(workdir) / f"v{k}")
        cv2 = load * 1e-12 * vdd * vdd * 1e12
        first, second = ("rise", "fall") if up else ("fall", "rise")
        got = {first: e1 - (cv2 if first == "rise" else 0.0), second: e2 - (cv2 if second == "rise" else 0.0)}
        for e in best:
            best[e] = got[e] if best[e] is None else max(best[e], got[e])
    return best


def report(name="sa13_fa_mirror_x1", pin="A", out="CO", points=((0, 0), (3, 3), (6, 6), (0, 6)), old_lib=None):
    """reports/char_energy.md: the Liberty entries (old committed formula, if given, and the
    current lib/) against the independent integration at two window lengths."""
    from . import libparse
    from .extract import netlist
    corner = CORNERS["typ"]
    net = netlist(name)
    lib = libparse.read(t.ROOT / "lib" / f"sa13rings_{corner.lib_name}.lib")
    old = libparse.read(old_lib) if old_lib else None

    def entry(lb, kind, i, j):
        cell = lb.one("cell", name)
        for ip in cell.one("pin", out).find("internal_power"):
            if ip.attrs.get("related_pin") == pin:
                s, c, v = ip.table(kind)
                return s, c, v[i][j]
        raise ToolError(f"{name}: no internal_power {pin}->{out}")
    rows = []
    for i, j in points:
        s, c, _ = entry(lib, "rise_power", i, j)
        short, long_ = 1.5e-9 + 40e3 * c[j] * 1e-12, 4e-9 + 80e3 * c[j] * 1e-12
        ind = {w: table_energy(net, name, pin, out, corner, s[i], c[j], w, OUT / f"{i}_{j}_{w * 1e9:.1f}")
               for w in (short, long_)}
        for kind, e in (("rise_power", "rise"), ("fall_power", "fall")):
            rows.append((s[i], c[j], e, entry(old, kind, i, j)[2] if old else None, entry(lib, kind, i, j)[2],
                         ind[short][e], ind[long_][e], short, long_))
    L = [f"# Internal energy of {name} {pin}->{out} at typ: Liberty against an independent integration", "",
         "Written by `python -m sa13.energycheck`. The independent value is VDD x (charge drawn from VDD over",
         "the window, integrated in numpy from `wrdata` at a 1 ps step, minus the DC supply current of the",
         "state the window ends in x its length), less C_load x VDD^2 for a rising output; the largest over",
         "the arc's sensitising vectors, as in the table. Two window lengths: a correct leakage term makes",
         "the energy independent of the window.", "",
         "| slew (ns) | load (pF) | edge | old lib (pJ) | lib (pJ) | independent, short window (pJ) | independent, long window (pJ) | lib vs independent |",
         "|---|---|---|---|---|---|---|---|"]
    for s, c, e, o, new, a, b, w1, w2 in rows:
        o_txt = f"{o:.5g}" if o is not None else "-"
        L.append(f"| {s:g} | {c:g} | {e} | {o_txt} | {new:.5g} | {a:.5g} ({w1 * 1e9:.2f} ns) | {b:.5g} ({w2 * 1e9:.2f} ns) | "
                 f"{100 * (new - b) / max(abs(b), 1e-9):+.1f} % |")
    p = t.ROOT / "reports" / "char_energy.md"
    p.write_text("\n".join(L) + "\n")
    return p, rows


if __name__ == "__main__":
    path, _ = report(old_lib=sys.argv[1] if len(sys.argv) > 1 else None)
    print(f"wrote {path}")
