"""A second route to the full-adder figures of reports/adders.md (issue 14).

The test bed of sa13/adderbench.py (the paper's bench: each input through two sa13_inv_x1 from an
ideal 50 ps ramp, each output into four sa13_inv_x1, separate supplies for drivers, cell and
loads) is written here again from its description, with a stimulus of its own: an Euler circuit
through every ordered pair of input vectors built by a different walk (the pairs come in another
order, so a figure that depended on the order would show it). The waveforms go to a file
(`wrdata`); powers, delays and levels are taken in numpy. Nothing is shared with adderbench,
testbench or charlib (tests/test_modules.py holds the imports): the figures are compared with
the committed reports/adders.json, the figures reports/adders.md is generated from (made by
`make reports`; tests/test_currency.py holds it to the fresh build's netlists).

Figures (as reports/adders.md defines them):
  * P t-bed: power from every supply and ideal source over the transitions;
  * P fa: power entering the cell through all its terminals;
  * tpd: the worst 50 %-50 % delay over every transition and every output that changes, from the
    earliest 50 % crossing of a changed input at the pin to the output's last crossing;
  * PDP = P fa x tpd;
  * VDDmin: the cell passes at VDDmin (outputs beyond 90 %/10 % at 99 % of every period) and
    fails one step (docs/spec.json vddmin_step_v) below;
  * ripple per stage: 16 cells CO -> CI, (t(CO15) - t(CO0)) / 15, the worse of rise and fall.

    python -m sa13.crossadder [CELL...]    prints each adder's samples and verdicts
"""
import itertools
import sys
from pathlib import Path

import numpy as np

from . import logic, spec
from . import template as t
from .extract import netlist
from .spice import CORNERS, header, run_deck, subckt_ports
from .tools import ToolError, read_json

WORK = t.BUILD / "crossadder"
FIGURES = t.ROOT / "reports" / "adders.json"    # {cell: the bench's figures}
INV = "sa13_inv_x1"
RAMP = 50e-12
N_LOAD = 4
BITS = 16

# |result - sim| <= tol x |sim|, each able to catch a factor of 2; why each is what it is:
TOL = {
    # energies over 56 transitions of another order: the history of internal nodes and the step
    # control differ; 3 % of a power
    "power": 0.03,
    # the worst delay over the 56 transitions: the same pairs of vectors in another order, and a
    # transition's delay depends on the vector before it (sa13_fa_mirror_x1 110->100: 349.2 ps after
    # one predecessor, under 341.2 after the bench's; sa13_fa_mirror_x2 3.7 % in all): 5 %. A
    # minimum over the transitions taken for the maximum is 30-60 % lower and is caught
    "tpd": 0.05,
    "pdp": 0.06,          # product of P fa and tpd: their errors add
    "ripple": 0.03,       # 15 stages of the same chain, crossings of two step controls
}
MAX_STEP_NOMINAL = 20e-12   # s: tpd within 0.5 % of a 2 ps run (sa13_fa_mirror_x1, typ: 350.5 / 348.9 ps), P within 0.3 %
MAX_STEP_RIPPLE = 20e-12
SOLVER = ".option klu\n"    # the sparse solver: 16 % less CPU on the ripple chain, same crossings


def period(vdd):
    """The vector period at VDD (reports/adders.md): 2 ns from 0.9 V, 5 ns from 0.7 V, 20 ns from
    0.5 V, 100 ns below."""
    for lim, T in ((0.895, 2e-9), (0.695, 5e-9), (0.495, 20e-9)):
        if vdd >= lim:
            return T
    return 100e-9


def euler_sequence(n):
    """An Euler circuit through every ordered pair of distinct n-bit vectors, starting and ending at
    0: Hierholzer's walk taking the highest unused successor first (the bench takes the lowest)."""
    vecs = list(itertools.product((0, 1), repeat=n))
    succ = {v: [u for u in vecs if u != v] for v in vecs}
    stack, circ = [vecs[0]], []
    while stack:
        v = stack[-1]
        if succ[v]:
            stack.append(succ[v].pop())
        else:
            circ.append(stack.pop())
    seq = circ[::-1]
    pairs = list(zip(seq, seq[1:]))
    if len(pairs) != len(vecs) * (len(vecs) - 1) or len(set(pairs)) != len(pairs):
        raise ToolError("the Euler walk missed a pair")
    return seq


class Adder:
    def __init__(self, name):
        self.name = name
        c = t.cell(name)
        self.inputs, self.outputs = list(c["inputs"]), list(c["outputs"])
        self.path = Path(netlist(name))
        self.ports = subckt_ports(self.path.read_text(), name)
        self.sup = t.supplies(name)
        fns = logic.functions(name)
        self.truth = {v: {o: logic.evaluate(fns[o], dict(zip(self.inputs, v))) for o in self.outputs}
                      for v in itertools.product((0, 1), repeat=len(self.inputs))}

    def line(self, iname, conn, power):
        conn = {**conn, self.sup["power"]: power, self.sup["ground"]: "0"}
        return f"X{iname} " + " ".join(conn[p] for p in self.ports) + f" {self.name}"


class Inv:
    def __init__(self):
        self.path = Path(netlist(INV))
        self.ports = subckt_ports(self.path.read_text(), INV)
        self.sup = t.supplies(INV)

    def line(self, iname, a, y, power):
        conn = {"A": a, "Y": y, self.sup["power"]: power, self.sup["ground"]: "0"}
        return f"X{iname} " + " ".join(conn[p] for p in self.ports) + f" {INV}"


def _pwl(bits, T, vdd):
    pts = [(0.0, bits[0] * vdd)]
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            pts += [(j * T, bits[j - 1] * vdd), (j * T + RAMP, bits[j] * vdd)]
    return "PWL(" + " ".join(f"{a:.6e} {b:.5g}" for a, b in pts) + ")"


def bed(cell, corner, vdd, tag):
    """The test bed at one VDD; returns the waveforms and the sequence."""
    a, inv = Adder(cell), Inv()
    c = CORNERS[corner]
    T = period(vdd)
    nominal = abs(vdd - c.vdd) < 1e-9
    step = MAX_STEP_NOMINAL if nominal else T / 50
    seq = euler_sequence(len(a.inputs))
    d = [header(c, f"crossadder {cell} {corner} {vdd}") + SOLVER, f".include {inv.path.resolve()}",
         f".include {a.path.resolve()}", f"Vdr vdr 0 {vdd}", f"Vfa vfa 0 {vdd}", f"Vld vld 0 {vdd}"]
    conn = {}
    for k, p in enumerate(a.inputs):
        d.append(f"Vs_{p} s_{p} 0 {_pwl([v[k] for v in seq], T, vdd)}")
        d.append(inv.line(f"b1_{p}", f"s_{p}", f"m_{p}", "vdr"))
        d.append(inv.line(f"b2_{p}", f"m_{p}", f"d_{p}", "vdr"))
        d.append(f"Vam_{p} d_{p} p_{p} 0")
        conn[p] = f"p_{p}"
    for o in a.outputs:
        conn[o] = f"q_{o}"
        d.append(f"Vam_{o} q_{o} l_{o} 0")
        for j in range(N_LOAD):
            d.append(inv.line(f"ld{j}_{o}", f"l_{o}", f"z{j}_{o}", "vld"))
    d.append(a.line("fa", conn, "vfa"))
    tstop = len(seq) * T
    cols = ([f"v(p_{p})" for p in a.inputs] + [f"v(q_{o})" for o in a.outputs] + ["i(vfa)", "i(vdr)", "i(vld)"]
            + [f"i(vam_{p})" for p in a.inputs] + [f"i(vam_{o})" for o in a.outputs]
            + [f"v(s_{p})" for p in a.inputs] + [f"i(vs_{p})" for p in a.inputs])
    wd = WORK / cell / corner / tag
    wd.mkdir(parents=True, exist_ok=True)
    f = wd / "bed.txt"
    if f.exists():
        f.unlink()
    d += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
          f"tran {step / 5:.4e} {tstop:.6e} 0 {step:.4e}", f"wrdata {f.resolve()} " + " ".join(cols),
          'echo "@@ END 1"', ".endc", ".end", ""]
    run_deck(wd, "bed", "\n".join(d))
    arr = np.loadtxt(f, skiprows=1)
    w = {"t": arr[:, 0], **{col: arr[:, k + 1] for k, col in enumerate(cols)}}
    return a, w, seq, T


def _cross(tm, v, level, a, b):
    m = (tm >= a) & (tm <= b)
    ts, vs = tm[m], v[m] - level
    s = np.nonzero(np.diff(np.sign(vs)) != 0)[0]
    if not len(s):
        return None
    k = s[-1]
    return float(ts[k] - vs[k] * (ts[k + 1] - ts[k]) / (vs[k + 1] - vs[k]))


def _energy(tm, y, a, b):
    m = (tm >= a) & (tm <= b)
    return float(np.trapezoid(y[m], tm[m]))


def figures(a, w, seq, T, vdd):
    """{p_tb, p_fa, tpd, pdp, delays: [(from, to, out, delay)], levels_ok, failures}."""
    tm = w["t"]
    a0, b0 = T, len(seq) * T
    span = tm[tm <= b0][-1] - tm[tm >= a0][0]
    sup = -vdd * sum(_energy(tm, w[f"i({s})"], a0, b0) for s in ("vfa", "vdr", "vld"))
    src = -sum(_energy(tm, w[f"v(s_{p})"] * w[f"i(vs_{p})"], a0, b0) for p in a.inputs)
    e_fa = (-vdd * _energy(tm, w["i(vfa)"], a0, b0)
            + sum(_energy(tm, w[f"v(p_{p})"] * w[f"i(vam_{p})"], a0, b0) for p in a.inputs)
            - sum(_energy(tm, w[f"v(q_{o})"] * w[f"i(vam_{o})"], a0, b0) for o in a.outputs))
    delays, fails = [], []
    h = vdd / 2
    for j in range(1, len(seq)):
        prev, cur = seq[j - 1], seq[j]
        lo, hi = j * T, (j + 1) * T
        ts = (j + 1) * T - 0.01 * T
        for o in a.outputs:
            want = a.truth[cur][o]
            got = float(np.interp(ts, tm, w[f"v(q_{o})"]))
            if not spec.level_ok(got, want, vdd):
                fails.append((j, cur, o, want, got))
        tin = [_cross(tm, w[f"v(p_{p})"], h, lo, hi) for k, p in enumerate(a.inputs) if prev[k] != cur[k]]
        tin = [x for x in tin if x is not None]
        if not tin:
            continue
        for o in a.outputs:
            if a.truth[prev][o] == a.truth[cur][o]:
                continue
            x = _cross(tm, w[f"v(q_{o})"], h, lo, hi)
            if x is not None:
                delays.append(("".join(map(str, prev)), "".join(map(str, cur)), o, x - min(tin)))
    # the first vector is held one period; levels of the first period are checked too
    for o in a.outputs:
        got = float(np.interp(0.99 * T, tm, w[f"v(q_{o})"]))
        if not spec.level_ok(got, a.truth[seq[0]][o], vdd):
            fails.append((0, seq[0], o, a.truth[seq[0]][o], got))
    tpd = max(d[3] for d in delays) if delays else None
    p_fa = e_fa / span
    return {"p_tb": (sup + src) / span, "p_fa": p_fa, "tpd": tpd, "pdp": p_fa * tpd if tpd else None,
            "delays": delays, "levels_ok": not fails, "failures": fails}


def ripple(cell, corner, per_stage=None):
    """(per-stage rise, per-stage fall) in s of a 16-cell chain, as reports/adders.md describes it;
    per_stage (s, the figure under test) only widens the window for a slow chain."""
    a, inv = Adder(cell), Inv()
    if set(a.inputs) != {"A", "B", "CI"}:
        raise ToolError(f"{cell}: no ripple chain for a cell without A, B, CI")
    c = CORNERS[corner]
    vdd = c.vdd
    W = max({"typ": 8e-9, "slow": 12e-9, "fast": 8e-9}[corner], 1.5 * BITS * (per_stage or 0.0) + 1e-9)
    d = [header(c, f"crossadder ripple {cell} {corner}") + SOLVER, f".include {inv.path.resolve()}",
         f".include {a.path.resolve()}", f"Vdd vdd 0 {vdd}",
         f"Vci src 0 PWL(0 0 1e-9 0 {1e-9 + RAMP:.4e} {vdd} {1e-9 + W:.4e} {vdd} {1e-9 + W + RAMP:.4e} 0)",
         inv.line("c1", "src", "cb", "vdd"), inv.line("c2", "cb", "c0", "vdd")]
    for i in range(BITS):
        hi_a = i % 2 == 0     # A=1, B=0 on even bits, A=0, B=1 on odd: CO follows CI
        d.append(inv.line(f"ia{i}", "0" if hi_a else "vdd", f"a{i}", "vdd"))
        d.append(inv.line(f"ib{i}", "vdd" if hi_a else "0", f"b{i}", "vdd"))
        d.append(inv.line(f"is{i}", f"s{i}", f"sl{i}", "vdd"))
        d.append(a.line(f"f{i}", {"A": f"a{i}", "B": f"b{i}", "CI": f"c{i}", "S": f"s{i}", "CO": f"c{i + 1}"}, "vdd"))
    for j in range(N_LOAD):
        d.append(inv.line(f"lc{j}", f"c{BITS}", f"lco{j}", "vdd"))
    wd = WORK / cell / corner / "ripple"
    wd.mkdir(parents=True, exist_ok=True)
    f = wd / "chain.txt"
    if f.exists():
        f.unlink()
    d += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
          f"tran 1e-12 {1e-9 + 2 * W:.4e} 0 {MAX_STEP_RIPPLE:.3e}",
          f"wrdata {f.resolve()} " + " ".join(f"v(c{i})" for i in range(BITS + 1)),
          'echo "@@ END 1"', ".endc", ".end", ""]
    run_deck(wd, "chain", "\n".join(d))
    arr = np.loadtxt(f, skiprows=1)
    tm = arr[:, 0]
    out = []
    for lo, hi in ((1e-9, 1e-9 + W), (1e-9 + W, 1e-9 + 2 * W)):
        ts = [_cross(tm, arr[:, i + 1], vdd / 2, lo, hi) for i in range(BITS + 1)]
        if any(x is None for x in ts):
            raise ToolError(f"{cell} {corner}: the carry did not ripple through within {W * 1e9:.0f} ns")
        out.append((ts[BITS] - ts[1]) / (BITS - 1))
    return tuple(out)


def committed_figures():
    return read_json(FIGURES, "make reports-adders")


def result(cell):
    figs = committed_figures()
    if cell not in figs:
        raise ToolError(f"{cell} not in {t.rel(FIGURES)}: the adder bench has not run it (make reports-adders)")
    return figs[cell]


def within(res, sim, tol):
    return abs(res - sim) <= tol * abs(sim)


def row(cell, corner, figure, res, sim, tol, exact=False):
    ok = (res == sim) if exact else (res is not None and sim is not None and within(res, sim, tol))
    err = None if exact or not sim or res is None else (res - sim) / abs(sim)
    return {"cell": cell, "corner": corner, "figure": figure, "result": res, "sim": sim,
            "tol": None if exact else tol, "error": err, "ok": bool(ok)}


def measure(cell, corner, res=None):
    """The simulations behind one adder's samples at one corner: the test bed at nominal VDD, at the
    result's VDDmin and one step below, and the ripple chain (the result only says which VDDs and
    how long a window)."""
    res = res or result(cell)
    rec = res["corners"][corner]
    vdd = CORNERS[corner].vdd
    a, w, seq, T = bed(cell, corner, vdd, "nominal")
    f = figures(a, w, seq, T, vdd)
    m = {"cell": cell, "corner": corner, "nominal": f, "levels_at": {}, "ripple": None}
    if rec["vdd_min"] is not None:
        for v in (rec["vdd_min"], round(rec["vdd_min"] - spec.VDDMIN_STEP, 3)):
            a, w, seq, T = bed(cell, corner, v, f"vdd{v:.3f}")
            m["levels_at"][v] = figures(a, w, seq, T, v)["levels_ok"]
    rip = rec.get("ripple16")
    if rip and rip.get("ok") and rec["nominal"]["pass"]:
        m["ripple"] = ripple(cell, corner, rip["per_stage"])
    return m


def compare(m, res):
    """Rows of an adder's committed figures (reports/adders.json) against measure()'s record."""
    cell, corner = m["cell"], m["corner"]
    rec = res["corners"][corner]
    nom, f = rec["nominal"], m["nominal"]
    rows = [row(cell, corner, "levels", nom["pass"], f["levels_ok"], None, exact=True)]
    if nom["pass"]:
        # a cell whose levels fail (sa13_fa_8t) has its figures in the report for the record only:
        # its outputs never reach a level, so each transition's energy and delay depend on the ones
        # before it (-5 % P t-bed, -4 % ripple at slow in another order); only its verdict is seen
        rows += [row(cell, corner, "p_tb", nom["p_tb"], f["p_tb"], TOL["power"]),
                 row(cell, corner, "p_fa", nom["p_fa"], f["p_fa"], TOL["power"]),
                 row(cell, corner, "tpd", nom["tpd"], f["tpd"], TOL["tpd"]),
                 row(cell, corner, "pdp", nom["pdp_fa"], f["pdp"], TOL["pdp"])]
    vmin = rec["vdd_min"]
    if vmin is None:
        # no VDDmin: the levels fail at nominal already (the row above)
        rows.append(row(cell, corner, "vdd_min", vmin, None if not f["levels_ok"] else "passes at nominal", None,
                        exact=True))
    else:
        below = round(vmin - spec.VDDMIN_STEP, 3)
        got = m["levels_at"]
        sim = vmin if got.get(vmin) is True and got.get(below) is False else None
        rows.append(row(cell, corner, "vdd_min", vmin, sim, None, exact=True)
                    | {"detail": f"passes at {vmin} V: {got.get(vmin)}, at {below} V: {got.get(below)}"})
    rip = rec.get("ripple16")
    if rip and rip.get("ok") and nom["pass"]:
        rows.append(row(cell, corner, "ripple_per_stage", rip["per_stage"],
                        max(m["ripple"]) if m["ripple"] else None, TOL["ripple"]))
    return rows


def sample_plan(names=None):
    """[(cell, corner)]: every adder with committed figures, the corner alternating typ/slow down the
    cell table (the report's two corners)."""
    if not names:
        figs = committed_figures()
        names = [n for n in t.CELLS if t.release_gated(n) and n in figs]
    return [(n, ("typ", "slow")[k % 2]) for k, n in enumerate(names)]


def check_all(names=None):
    rows = []
    for n, corner in sample_plan(names):
        r = result(n)
        rows += compare(measure(n, corner, r), r)
    return rows


def main(argv):
    rows = check_all(argv or None)
    for r in rows:
        err = f"{100 * r['error']:+.2f} %" if r["error"] is not None else ""
        print(f"{'ok  ' if r['ok'] else 'FAIL'} {r['cell']} {r['corner']} {r['figure']} result {r['result']} "
              f"sim {r['sim']} {err} {r.get('detail', '')}")
    bad = [r for r in rows if not r["ok"]]
    print(f"{len(rows) - len(bad)} of {len(rows)} samples agree")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ToolError, t.CellError, FileNotFoundError, KeyError) as e:
        print(f"{Path(__file__).stem}: {e}", file=sys.stderr)
        sys.exit(2)
