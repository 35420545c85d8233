"""Full-adder test bed (issue 5): the bench of Kushwaha & Bhandarkar, section IV, in ngspice.

Bench (one per topology and corner):
  * each input pin of the cell under test is driven from an ideal PWL source (50 ps ramp)
    through two extracted sa13_inv_x1 in series (the driver buffer, supply Vdrv);
  * a 0 V source sits between each buffer and each input pin (current into the pin) and
    between each output pin and its load (current out of the pin);
  * each output is loaded with four extracted sa13_inv_x1 (supply Vld);
  * the cell under test has its own supply Vfa.
Stimulus: an Euler circuit through every ordered pair of the 2^n input vectors (56 transitions
for a full adder), one vector per period T(VDD) (2 ns at VDD >= 0.9 V; see tper()).
The first vector is held for one period (settling); transitions happen at j*T, j = 1..N.

Figures, from the waveforms (ngspice wrdata) over [T, (N+1) T]:
  * P_tb: power from every supply of the bench and from the ideal sources;
  * P_fa: power entering the cell through all its terminals: VDD x I(Vfa) + sum v(in)*i(in)
    - sum v(out)*i(out) (energy the pass-transistor styles take from the drivers included;
    the output term is ~0 on average and is kept for exactness);
  * tpd: worst 50 %-50 % delay over every transition and every output that changes, from the
    earliest 50 % crossing of a changed input pin (at the cell pin, after the buffer) to the
    output's last 50 % crossing in the period;
  * function: at 99 % of each period every output must be above 90 % or below 10 % of VDD as
    the Verilog model (verilog/sa13rings.v, simulated by Icarus) says.
VDD sweep: one ngspice process per topology and corner runs every VDD point in its .control
block (alterparam + reset); a second process refines the lowest passing point in 20 mV steps.
Release gate: the slow corner (mos_ss, 1.08 V, 125 C) must pass the function check;
the verdict goes to build/release/<cell>.json (read by sa13/release.py). The build runs the gate
alone (`gate`, issue 20): the first point of the slow sweep deck, which is the nominal point the
whole bench judges, in the same test bed, with the same verdict writer; the whole bench (`run`,
`make adders-bench`, `make reports`) writes the same verdict from the same deck text.

    python -m sa13.adderbench run [--source pex|cdl] [-jN] CELL...|all
    python -m sa13.adderbench gate CELL...        the release gate alone: build/gate/<cell>/result.json
                                                  and build/release/<cell>.json
    python -m sa13.adderbench ripple CELL...      (also part of run)
    python -m sa13.adderbench report              reports/adders.json (the figures of build/adders/*/result.json
                                                  and the verdicts, without waveforms or samples), then
                                                  reports/adders.md + reports/img/adder_*.png from it
    python -m sa13.adderbench synth SRC.v TOP [CELL]  Yosys with techmap/sa13_fa_map.v onto CELL
                                                  (default: the released full adder of lowest PDP)
"""
import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import spec
from . import template as t
from . import testbench as tb
from .spice import CORNERS, END, header, instance, run_deck, subckt_ports
from .tools import ToolError, cpu_seconds

OUT = t.BUILD / "adders"
OUT_CDL = t.BUILD / "adders_cdl"
GATE = t.BUILD / "gate"
RELEASE = t.BUILD / "release"
GATE_CORNER = spec.SPEC["levels"]["release_corner"]
KIT = "kit_fa"
INV = "sa13_inv_x1"
RAMP = 50e-12
N_LOAD = 4
STEPS_NOMINAL = 200   # tran step = T / STEPS (also the largest internal step) at nominal VDD
STEPS_SWEEP = 50      # the same for the other VDD points (delays there within a few %)
RIPPLE_W = {"typ": 8e-9, "slow": 12e-9, "fast": 8e-9}   # each carry edge gets this window
RIPPLE_STEPS = 200
# ngspice runs device evaluation on 2 OpenMP threads by default (CKTsetup reads num_threads);
# two such processes on 2 cores spin against each other (measured >10x slower), so each deck
# runs single-threaded and the parallelism is across topologies.
THREADS = "set num_threads=1\n"


# ------------------------------------------------------------------ cells under test

def topologies():
    """Adder-family cells in the cell table (in table order)."""
    return [n for n in t.CELLS if t.release_gated(n)]


def pins(name):
    if name == KIT:
        return ["A", "B", "CI"], ["S", "CO"]
    spec = t.cell(name)
    return list(spec["inputs"]), list(spec["outputs"])


def truth(name, verilog=None):
    """{vector: {out: 0|1}}: our cells from their Verilog model, the kit adder from a+b+ci."""
    ins, outs = pins(name)
    if name == KIT:
        import itertools
        tt = {}
        for v in itertools.product((0, 1), repeat=3):
            s = sum(v)
            tt[v] = {"S": s & 1, "CO": s >> 1}
        return tt
    from . import logic
    return logic.verilog_truth(name, verilog) if verilog else logic.verilog_truth(name)


def dut_netlist(name, source="pex"):
    """(path, subckt) of the circuit under test.  source 'pex' = Magic RC extraction (the only
    one used for reported numbers); 'cdl' = the schematic of cdl/sa13rings.cdl (development only)."""
    if name == KIT:
        from .kitadder import build
        # the kit cells extracted again for each bench run (a kept extraction could be stale)
        return Path(build(cache=False)["netlist"]), KIT
    if source == "pex":
        from .extract import netlist
        return Path(netlist(name)), name
    if source == "cdl":
        from .postlayout import cdl_subckt
        d = OUT / name / "cdl"
        d.mkdir(parents=True, exist_ok=True)
        p = d / f"{name}_cdl.sp"
        p.write_text(cdl_subckt(name))
        return p, name
    raise ToolError(f"unknown netlist source {source!r} (pex | cdl)")


def inv_netlist():
    from .extract import netlist
    return Path(netlist(INV))


# ------------------------------------------------------------------ stimulus

def vector_sequence(n_inputs):
    """Vectors (tuples, MSB = first input) of an Euler circuit through every ordered pair of
    distinct vectors: 2^n (2^n - 1) transitions, starting and ending at 0."""
    import itertools
    vecs = list(itertools.product((0, 1), repeat=n_inputs))
    out_edges = {v: [u for u in vecs if u != v] for v in vecs}
    stack, circuit = [vecs[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop(0))
        else:
            circuit.append(stack.pop())
    seq = circuit[::-1]
    pairs = list(zip(seq, seq[1:]))
    assert len(pairs) == len(vecs) * (len(vecs) - 1) == len(set(pairs))
    return seq


def tper(vdd, corner="typ"):
    """Vector period at VDD: 2 ns down to 0.9 V, then longer (stated in the report)."""
    base = 2e-9
    if vdd >= 0.895:
        k = 1
    elif vdd >= 0.695:
        k = 2.5
    elif vdd >= 0.495:
        k = 10
    else:
        k = 50
    return base * k


# ------------------------------------------------------------------ the bench deck

def _dut_supplies(name, power):
    """The adder's supply binding: by role for our cells; the kit adder's wrapper has VDD/VSS."""
    if name == KIT:
        return {"VDD": power, "VSS": "vss"}
    return t.supply_binding(name, power=power, ground="vss")


def _inverter(inv_ports):
    """The bench's gate: our inverter (drivers and loads), its supply by role."""
    return lambda iname, a, y, sup: tb.cell(iname, INV, inv_ports, {"A": a, "Y": y}, power=sup)


def bench_deck(name, corner, points, net, sub, inv_net, datadir, stop_on_fail=True):
    """One ngspice deck sweeping VDD: points = [(vdd, T, steps), ...] from the highest VDD down;
    writes datadir/p<k>.txt; stops after the first point with a wrong output level."""
    ins, outs = pins(name)
    seq = vector_sequence(len(ins))
    inv_ports = subckt_ports(Path(inv_net).read_text(), INV)
    dut_ports = subckt_ports(Path(net).read_text(), sub)
    d = [header(corner, f"adder bench {name} {corner.name}")]
    d.append(f".param vdd={points[0][0]:g} tper={points[0][1]:g}\n")
    d.append(f".include {Path(inv_net).resolve()}\n.include {Path(net).resolve()}\n")
    # three supplies, so that the drivers', the adder's and the loads' energies are measured apart
    d.append(tb.supplies({"vdrv": "{vdd}", "vfa": "{vdd}", "vld": "{vdd}"}))
    inv = _inverter(inv_ports)
    bind = {}
    for k, p in enumerate(ins):
        bits = [v[k] for v in seq]
        d.append(f"Vs_{p} src_{p} 0 {tb.pwl(bits, RAMP)}\n")
        d.append(tb.driver_chain(p, f"src_{p}", f"drv_{p}", inv, "vdrv"))
        d.append(tb.ammeter(f"m_{p}", f"drv_{p}", f"in_{p}"))
        bind[p] = f"in_{p}"
    for o in outs:
        bind[o] = f"out_{o}"
        d.append(tb.ammeter(f"m_{o}", f"out_{o}", f"ld_{o}"))
        d.append(tb.fanout_load(f"ld_{o}", o, inv, "vld", N_LOAD))
    d.append(instance("dut", sub, dut_ports, {**bind, **_dut_supplies(name, "vfa")}))
    n = len(seq)
    vecs = (["v(vfa)"] + [f"v(in_{p})" for p in ins] + [f"v(out_{o})" for o in outs]
            + ["i(vfa)", "i(vdrv)", "i(vld)"] + [f"i(vm_{p})" for p in ins]
            + [f"i(vm_{o})" for o in outs] + [f"v(src_{p})" for p in ins] + [f"i(vs_{p})" for p in ins])
    d.append(".control\n" + THREADS + "set wr_singlescale\nset wr_vecnames\noption numdgt=7\nlet stop = 0\n")
    table = truth(name)
    for k, (vdd, T, steps) in enumerate(points):
        # after the first point whose levels fail, the later (lower) points are skipped
        d.append("if stop = 0\n")
        d.append(f"alterparam vdd={vdd:.4f}\nalterparam tper={T:.4e}\nreset\n")
        d.append(f"tran {T / steps:.4e} {n * T:.6e}\n")
        d.append(f"wrdata {Path(datadir).resolve() / f'p{k}.txt'} " + " ".join(vecs) + "\n")
        d.append("let nf = 0\n")
        for j, v in enumerate(seq):
            ts = (j + 1) * T - 0.01 * T
            for o in outs:
                want = table[v][o]
                d.append(f"meas tran q find v(out_{o}) at={ts:.6e}\n")
                cond = f"q < {spec.level_limit(1, vdd):.5f}" if want else f"q > {spec.level_limit(0, vdd):.5f}"
                d.append(f"if {cond}\n let nf = nf + 1\nend\n")
        d.append(f"echo \"@@ point{k}_fails $&nf\"\n")
        if stop_on_fail:
            d.append("if nf > 0\n let stop = 1\nend\n")
        d.append("destroy all\nend\n")
    d.append(END + ".endc\n.end\n")
    return "".join(d), vecs, seq


# ------------------------------------------------------------------ analysis

def _last_cross(tt, v, level, a, b):
    """Time of the last crossing of level by v in [a, b] (linear interpolation) or None."""
    i0, i1 = np.searchsorted(tt, a), np.searchsorted(tt, b)
    seg, ts = v[i0:i1] - level, tt[i0:i1]
    s = np.nonzero(np.diff(np.sign(seg)) != 0)[0]
    if not len(s):
        return None
    k = s[-1]
    return ts[k] - seg[k] * (ts[k + 1] - ts[k]) / (seg[k + 1] - seg[k])


def analyse(data, cols, seq, table, ins, outs, vdd, T):
    """Check levels, measure delays and power from one waveform table."""
    c = {name: data[:, k + 1] for k, name in enumerate(cols)}
    tt = data[:, 0]
    n = len(seq)
    # function: sample near the end of every period
    checks, fails = [], []
    for j, v in enumerate(seq):
        ts = (j + 1) * T - 0.01 * T
        for o in outs:
            want = table[v][o]
            got = float(np.interp(ts, tt, c[f"v(out_{o})"]))
            good = spec.level_ok(got, want, vdd)
            checks.append({"j": j, "vector": "".join(map(str, v)), "output": o, "expect": want,
                           "volts": round(got, 4), "pass": bool(good)})
            if not good:
                a, b = np.searchsorted(tt, j * T), np.searchsorted(tt, (j + 1) * T)
                w = c[f"v(out_{o})"][a:b]
                fails.append({"transition": j, "from": "".join(map(str, seq[j - 1])) if j else None,
                              "vector": "".join(map(str, v)), "output": o, "expect": want,
                              "volts_at_sample": round(got, 4), "t_sample": ts,
                              "min_in_period": round(float(w.min()), 4) if len(w) else None,
                              "max_in_period": round(float(w.max()), 4) if len(w) else None,
                              "limit": f"{'>=' if want else '<='} {spec.level_limit(want, vdd):.4f} V"})
    # delays
    half = vdd / 2
    worst = {o: None for o in outs}
    arcs = []
    for j in range(1, n):
        a, b = seq[j - 1], seq[j]
        t0, t1 = j * T, (j + 1) * T
        tin = []
        for k, p in enumerate(ins):
            if a[k] != b[k]:
                x = _last_cross(tt, c[f"v(in_{p})"], half, t0, t1)
                if x is not None:
                    tin.append((x, p))
        if not tin:
            continue
        tstart, pin = min(tin)
        for o in outs:
            if table[a][o] == table[b][o]:
                continue
            x = _last_cross(tt, c[f"v(out_{o})"], half, t0, t1)
            if x is None:
                continue
            dly = x - tstart
            arcs.append({"transition": j, "from": "".join(map(str, a)), "to": "".join(map(str, b)),
                         "input": pin, "output": o, "delay": dly})
            if worst[o] is None or dly > worst[o]["delay"]:
                worst[o] = arcs[-1]
    # power over the transitions
    m = tt >= T
    tm = tt[m]

    def integ(y):
        return float(np.trapezoid(y[m], tm)) if hasattr(np, "trapezoid") else float(np.trapz(y[m], tm))
    span = tm[-1] - tm[0]
    vs = c["v(vfa)"]
    e_fa_sup = integ(-vs * c["i(vfa)"])
    e_fa_in = sum(integ(c[f"v(in_{p})"] * c[f"i(vm_{p})"]) for p in ins)
    e_fa_out = sum(integ(-c[f"v(out_{o})"] * c[f"i(vm_{o})"]) for o in outs)
    e_drv = integ(-vs * c["i(vdrv)"])
    e_ld = integ(-vs * c["i(vld)"])
    e_src = sum(integ(-c[f"v(src_{p})"] * c[f"i(vs_{p})"]) for p in ins)
    e_tb = e_fa_sup + e_drv + e_ld + e_src
    e_fa = e_fa_sup + e_fa_in + e_fa_out
    tpd = max((w["delay"] for w in worst.values() if w), default=None)
    return {"vdd": vdd, "tper": T, "pass": not fails, "n_fail": len(fails), "failures": fails[:12],
            "tpd": tpd, "worst": worst, "n_arcs": len(arcs),
            "p_tb": e_tb / span, "p_fa": e_fa / span, "p_fa_supply": e_fa_sup / span,
            "p_fa_inputs": e_fa_in / span, "p_fa_outputs": e_fa_out / span,
            "p_drivers": e_drv / span, "p_loads": e_ld / span, "p_sources": e_src / span,
            "e_fa_per_transition": e_fa / (n - 1), "e_tb_per_transition": e_tb / (n - 1),
            "pdp_fa": (e_fa / span) * tpd if tpd else None,
            "samples": checks}


def run_points(name, corner, points, net, sub, inv_net, workdir, tag, table):
    workdir = Path(workdir)
    datadir = workdir / f"{tag}_data"
    datadir.mkdir(parents=True, exist_ok=True)
    for f in datadir.glob("p*.txt"):
        f.unlink()
    deck, vecs, seq = bench_deck(name, corner, points, net, sub, inv_net, datadir)
    t0 = time.time()
    run_deck(workdir, tag, deck)
    wall = time.time() - t0
    ins, outs = pins(name)
    res = []
    for k, (vdd, T, _) in enumerate(points):
        f = datadir / f"p{k}.txt"
        if not f.exists():
            if res and not res[-1]["pass"]:
                break          # skipped in the deck after a failing point
            raise ToolError(f"{name} {corner.name}: no waveform for VDD {vdd} ({f})")
        data = np.loadtxt(f, skiprows=1, ndmin=2)
        res.append(analyse(data, vecs, seq, table, ins, outs, vdd, T))
    return res, wall


COARSE = (1.0, 0.8, 0.6, 0.5, 0.4, 0.3)   # V, below nominal; then 20 mV steps in the gap


def coarse_points(corner):
    nom = corner.vdd
    pts = [nom] + [v for v in COARSE if v < nom - 0.05]
    return [(v, tper(v), STEPS_NOMINAL if v == nom else STEPS_SWEEP) for v in pts]


def fine_points(lo, results):
    """20 mV steps below the lowest passing coarse point, down to the failing one (or 0.2 V)."""
    below = [r["vdd"] for r in results if r["vdd"] < lo - 1e-6]
    floor = max(below) if below else 0.2
    n = int(round((lo - floor) / spec.VDDMIN_STEP))
    return [round(lo - spec.VDDMIN_STEP * k, 3) for k in range(1, n)]


def vdd_min(results):
    """Lowest VDD such that every swept point from nominal down to it passes."""
    best = None
    for r in sorted(results, key=lambda r: -r["vdd"]):
        if not r["pass"]:
            break
        best = r["vdd"]
    return best


# ------------------------------------------------------------------ ripple chain

def ripple(name, corner, net, sub, inv_net, workdir, bits=16):
    """ripple_once with the corner's window; a chain too slow for it is rerun with 4x the window."""
    r = ripple_once(name, corner, net, sub, inv_net, workdir, bits, RIPPLE_W[corner.name])
    if not r["ok"]:
        r = ripple_once(name, corner, net, sub, inv_net, workdir, bits, 4 * RIPPLE_W[corner.name])
    return r


def ripple_once(name, corner, net, sub, inv_net, workdir, bits, W):
    """Per-stage carry delay: `bits` cells CO -> CI, bits alternately A=1,B=0 and A=0,B=1
    (propagate: CO = CI), each static A/B through one sa13_inv_x1, CI0 through the two-inverter
    buffer, every S loaded with one sa13_inv_x1, the last CO with four."""
    inv_ports = subckt_ports(Path(inv_net).read_text(), INV)
    dut_ports = subckt_ports(Path(net).read_text(), sub)
    vdd = corner.vdd
    inv = _inverter(inv_ports)
    d = [header(corner, f"ripple {bits} {name} {corner.name}"),
         f".include {Path(inv_net).resolve()}\n.include {Path(net).resolve()}\n",
         tb.supplies({"vdd": vdd}),
         f"Vci src 0 PWL(0 0 1n 0 {1e-9 + RAMP:.4e} {vdd} {1e-9 + W:.4e} {vdd} {1e-9 + W + RAMP:.4e} 0)\n",
         inv("c1", "src", "cm", "vdd"), inv("c2", "cm", "c0", "vdd")]
    for i in range(bits):
        a_hi = i % 2 == 0
        d.append(inv(f"a{i}", "vss" if a_hi else "vdd", f"a{i}", "vdd"))
        d.append(inv(f"b{i}", "vdd" if a_hi else "vss", f"b{i}", "vdd"))
        d.append(inv(f"s{i}", f"s{i}", f"sl{i}", "vdd"))
        d.append(instance(f"fa{i}", sub, dut_ports, {"A": f"a{i}", "B": f"b{i}", "CI": f"c{i}",
                                                  "S": f"s{i}", "CO": f"c{i + 1}", **_dut_supplies(name, "vdd")}))
    for j in range(N_LOAD):
        d.append(inv(f"lc{j}", f"c{bits}", f"lco{j}", "vdd"))
    d.append(f".control\n{THREADS}tran {W / RIPPLE_STEPS:.4e} {1e-9 + 2 * W:.4e}\n")
    for i in range(bits + 1):
        for e, (lo, hi) in enumerate(((1e-9, 1e-9 + W), (1e-9 + W, 1e-9 + 2 * W))):
            d.append(f"meas tran t{e}_{i} when v(c{i})={vdd / 2:.4f} td={lo:.4e} cross=1\n")
            d.append(f"echo \"@@ t{e}_{i} $&t{e}_{i}\"\n")
    d.append(END + ".endc\n.end\n")
    res = run_deck(workdir, f"ripple_{corner.name}", "".join(d))
    out = {}
    for e, edge in enumerate(("rise", "fall")):
        ts = [res.get(f"t{e}_{i}") for i in range(bits + 1)]
        if any(x is None for x in ts):
            out[edge] = {"ok": False, "times": ts}
            continue
        stages = [ts[i + 1] - ts[i] for i in range(bits)]
        out[edge] = {"ok": True, "ci0_to_co": ts[bits] - ts[0], "per_stage_mean": (ts[bits] - ts[1]) / (bits - 1),
                     "per_stage_max": max(stages[1:]), "stages": stages}
    ok = all(v["ok"] for v in out.values())
    out["per_stage"] = max(out["rise"]["per_stage_mean"], out["fall"]["per_stage_mean"]) if ok else None
    out["ok"] = ok
    out["window"] = W
    return out


# ------------------------------------------------------------------ one topology

def transistors(name, net):
    """(CDL transistors counting m, extracted device count)."""
    import re
    ext = sum(1 for ln in Path(net).read_text().splitlines()
              if ln[:1] in "Xx" and re.search(r"sg13_lv_[np]mos", ln))
    if name == KIT:
        from .kitadder import kit_transistors
        return None, ext
    src = (t.ROOT / "cdl" / "sa13rings.cdl").read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s.*?^\.ENDS", src, re.I | re.M | re.S)
    n = 0
    if m:
        for ln in m.group(0).splitlines():
            if ln[:1] in "Mm":   # transistors = m x gate fingers
                mm = re.search(r"\bm=(\d+)", ln)
                ng = re.search(r"\bng=(\d+)", ln)
                n += (int(mm.group(1)) if mm else 1) * (int(ng.group(1)) if ng else 1)
    return n, ext


def area(name):
    if name == KIT:
        import json as _j
        return _j.loads((t.BUILD / "kitadder" / "summary.json").read_text())["area_um2"]
    # the cell's frame from the template (the LEF SIZE of a released cell; withheld cells
    # have no LEF macro but an area all the same)
    return round(t.width_um(name) * t.ROW_H, 4)


def run_cell(name, source="pex", corners=("typ", "slow"), fine=True, chain=True, workdir=None):
    """The whole bench for one topology; writes build/adders/<name>/result.json and, for our
    cells checked with the extracted netlist, build/release/<name>.json."""
    t_start, c_start = time.time(), cpu_seconds()
    if workdir is None:
        # schematic runs (development only) never overwrite the extracted results or verdicts
        workdir = OUT / name if source == "pex" or name == KIT else OUT_CDL / name
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in [workdir / "result.json"] + ([RELEASE / f"{name}.json"] if source == "pex" else []):
        if stale.exists():
            stale.unlink()
    net, sub = dut_netlist(name, source)
    inv_net = inv_netlist()
    table = truth(name)
    ins, outs = pins(name)
    result = {"cell": name, "source": "pex" if name == KIT else source, "netlist": str(net),
              "inputs": ins, "outputs": outs, "corners": {}, "walls": {}}
    tr_cdl, tr_ext = transistors(name, net)
    if name == KIT:
        from .kitadder import build
        s = build()
        tr_cdl = s["transistors"]
        result["kit"] = s
    result.update({"transistors": tr_cdl, "devices_extracted": tr_ext, "area_um2": area(name)})
    for cn in corners:
        corner = CORNERS[cn]
        pts = coarse_points(corner)
        res, wall = run_points(name, corner, pts, net, sub, inv_net, workdir / cn, "sweep", table)
        result["walls"][f"{cn}_sweep"] = wall
        lo = vdd_min(res)
        if fine and lo is not None:
            fpts = fine_points(lo, res)
            if fpts:
                fres, wall = run_points(name, corner, [(v, tper(v), STEPS_SWEEP) for v in fpts], net, sub, inv_net,
                                        workdir / cn, "fine", table)
                result["walls"][f"{cn}_fine"] = wall
                res = sorted(res + fres, key=lambda r: -r["vdd"])
        nominal = res[0] if abs(res[0]["vdd"] - corner.vdd) < 1e-6 else \
            [r for r in res if abs(r["vdd"] - corner.vdd) < 1e-6][0]
        slim = [{k: v for k, v in r.items() if k != "samples"} for r in res]
        result["corners"][cn] = {"mos": corner.mos, "temp": corner.temp, "vdd": corner.vdd,
                                 "nominal": nominal, "sweep": slim, "vdd_min": vdd_min(res)}
        if chain and set(ins) == {"A", "B", "CI"}:
            t0 = time.time()
            result["corners"][cn]["ripple16"] = ripple(name, corner, net, sub, inv_net, workdir / cn)
            result["walls"][f"{cn}_ripple"] = time.time() - t0
    result["wall_s"] = time.time() - t_start
    result["cpu_s"] = cpu_seconds() - c_start
    (workdir / "result.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    if name != KIT and source == "pex" and GATE_CORNER in result["corners"]:
        write_release(name, result)
    return result


def write_release(name, result):
    """Release verdict from the slow-corner check of the extracted netlist (the whole bench's
    result or the gate's: both hold the same nominal point)."""
    nom = result["corners"][GATE_CORNER]["nominal"]
    if nom["pass"]:
        reason = (f"extracted netlist matches the Verilog model on all {len(nom['samples'])} samples "
                  f"of the {len(vector_sequence(len(result['inputs']))) - 1} transitions at mos_ss "
                  f"{nom['vdd']} V 125 C with 10 %/90 % levels")
    else:
        f = nom["failures"][0]
        reason = (f"slow corner (mos_ss {nom['vdd']} V 125 C): {nom['n_fail']} failing samples; first: "
                  f"transition {f['transition']} {f['from']}->{f['vector']} output {f['output']} "
                  f"expect {f['expect']} got {f['volts_at_sample']} V ({f['limit']}), "
                  f"min/max in period {f['min_in_period']}/{f['max_in_period']} V")
    verdict = {"cell": name, "released": bool(nom["pass"]), "reason": reason,
               "source": result["source"], "netlist": result["netlist"],
               "failures": nom["failures"]}
    RELEASE.mkdir(parents=True, exist_ok=True)
    (RELEASE / f"{name}.json").write_text(json.dumps(verdict, indent=1) + "\n")
    return verdict


def gate_cell(name, workdir=None):
    """The release gate alone (issue 20): the extracted cell in the bench's test bed at the release
    corner's nominal VDD, the deck of the whole bench's sweep cut after its first point (the point
    that bench judges), so the samples and the verdict are the same; writes
    build/gate/<name>/result.json (with the samples) and build/release/<name>.json."""
    if name == KIT:
        raise ToolError("the kit adder has no release gate")
    t.cell(name)
    if not t.release_gated(name):
        raise ToolError(f"{name} has no adder_bench release gate in cells/cells.json")
    t_start, c_start = time.time(), cpu_seconds()
    workdir = Path(workdir) if workdir else GATE / name
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in (workdir / "result.json", RELEASE / f"{name}.json"):
        if stale.exists():
            stale.unlink()
    net, sub = dut_netlist(name, "pex")
    corner = CORNERS[GATE_CORNER]
    res, wall = run_points(name, corner, coarse_points(corner)[:1], net, sub, inv_netlist(), workdir,
                           "gate", truth(name))
    ins, outs = pins(name)
    result = {"cell": name, "source": "pex", "netlist": str(net), "inputs": ins, "outputs": outs,
              "corners": {GATE_CORNER: {"mos": corner.mos, "temp": corner.temp, "vdd": corner.vdd,
                                        "nominal": res[0]}},
              "wall_s": time.time() - t_start, "cpu_s": cpu_seconds() - c_start}
    (workdir / "result.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    write_release(name, result)
    return result


def compare(samples, table, vdd):
    """Mismatches between measured samples (from a result) and a truth table: the list of
    {vector, output, model, measured_volts} where the circuit's level disagrees with the model."""
    bad = []
    for s in samples:
        v = tuple(int(ch) for ch in s["vector"])
        want = table[v][s["output"]]
        meas = s["volts"]
        good = spec.level_ok(meas, want, vdd)
        if not good:
            bad.append({"vector": s["vector"], "output": s["output"], "model": want, "volts": meas})
    return bad


# ------------------------------------------------------------------ Yosys techmap onto the cells

TECHMAP = t.ROOT / "techmap" / "sa13_fa_map.v"


def full_adders():
    return [n for n in topologies() if pins(n) == (["A", "B", "CI"], ["S", "CO"])]


def techmap_cell():
    """The released full adder (the build's gate) with the lowest typ PDP (the committed figures,
    reports/adders.json); ToolError if none."""
    from .release import released
    figs = committed()
    best = None
    for n in full_adders():
        if not released(n):
            continue
        pdp = figs.get(n, {}).get("corners", {}).get("typ", {}).get("nominal", {}).get("pdp_fa")
        key = pdp if pdp is not None else float("inf")
        if best is None or key < best[0]:
            best = (key, n)
    if best is None:
        raise ToolError("no released full-adder cell (build/release/*.json): run make adders-gate")
    return best[1]


def synth_with_cells(src, top, cell, outdir):
    """Yosys: synth up to `fine`, then techmap $alu/$fa onto `cell`, then the rest of synth.
    Returns (netlist path, number of `cell` instances)."""
    import os
    import re
    from .tools import need, run
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{top}_{cell}.v"
    script = (f"read_verilog -lib {t.ROOT / 'verilog' / 'sa13rings.v'}; read_verilog {Path(src).resolve()}; "
              f"synth -top {top} -run begin:fine; techmap -D SA13_FA_CELL={cell} -map {TECHMAP}; "
              f"synth -top {top} -run fine:check; opt_clean; write_verilog -noattr {out}")
    env = dict(os.environ, TMPDIR="/tmp")
    r = run([need("yosys"), "-q", "-l", outdir / "yosys.log", "-p", script], env=env)
    if r.returncode or not out.exists():
        raise ToolError(f"yosys failed; see {outdir / 'yosys.log'}")
    n = len(re.findall(rf"^\s*{re.escape(cell)}\s", out.read_text(), re.M))
    return out, n


# ------------------------------------------------------------------ report

PAPER = [  # Kushwaha & Bhandarkar, Table I (UMC 0.18 um, 1.8 V, 200 MHz): context only
    ("HPSC", 483.02, 338.41, 259.9, 87.95, 410, 1.2),
    ("HYBRID", 452.50, 289.38, 157.67, 45.61, 447, 0.7),
    ("Hybrid CMOS", 413.21, 276.07, 184.92, 50.99, 421, 0.8),
    ("CPL", 403.35, 165.74, 192.67, 31.93, 372, 0.6),
    ("DPL", 279.22, 99.35, 80.52, 8.04, 238, 0.6),
    ("SR CPL", 291.41, 122.13, 78.93, 9.64, 235, 0.6),
    ("Proposed", 203.77, 64.78, 85.79, 5.46, 136, 0.6),
]
IMG = t.ROOT / "reports" / "img"


FIGURES = t.ROOT / "reports" / "adders.json"
# what a sweep point keeps in the committed figures (the plots and the VDDmin read these)
SWEEP_KEYS = ("vdd", "tper", "pass", "n_fail", "tpd", "p_tb", "p_fa", "e_fa_per_transition", "pdp_fa")


def load_results(names=None):
    """{cell: result} of the whole bench's runs in build/adders (kit adder first)."""
    names = names or [KIT] + topologies()
    out = {}
    for n in names:
        p = OUT / n / "result.json"
        if p.exists():
            out[n] = json.loads(p.read_text())
    return out


def figures_of(result, verdict):
    """The committed figures of one bench result: every figure of the report, the samples as their
    count (the gate's run in the build holds the slow samples), paths relative to the repository,
    and the release verdict the bench wrote."""
    r = json.loads(json.dumps(result))
    r["netlist"] = t.rel(r["netlist"])
    if "kit" in r:
        r["kit"]["netlist"] = t.rel(r["kit"]["netlist"])
    for c in r["corners"].values():
        c["nominal"]["n_samples"] = len(c["nominal"].pop("samples"))
        c["sweep"] = [{k: s[k] for k in SWEEP_KEYS} for s in c["sweep"]]
        for edge in ("rise", "fall"):       # the chain's per-stage list and raw crossings stay in build/
            for k in ("stages", "times"):
                c.get("ripple16", {}).get(edge, {}).pop(k, None)
    if verdict is not None:
        r["release"] = {k: verdict[k] for k in ("released", "reason", "failures")}
    return r


def write_figures(res):
    """reports/adders.json from the bench results and their verdicts."""
    from .release import verdict
    import re
    figs = {n: figures_of(r, None if n == KIT else verdict(n)) for n, r in res.items()}
    text = json.dumps(figs, indent=1, default=float)
    # an object or a list without nested ones on one line (a sweep point, a failure, the pins):
    # short, and a diff shows which point changed
    for o, c in (("{", "}"), ("[", "]")):
        text = re.sub(rf"\{o}\n\s+([^{{}}\[\]]*?)\n\s*\{c}",
                      lambda m: o + " ".join(x.strip() for x in m.group(1).split("\n")) + c, text)
    FIGURES.write_text(text + "\n")
    return figs


def committed(path=None):
    """{cell: figures} of the committed reports/adders.json (the one reader: the report, the unmet
    list, the sizing report and the tests take the bench's figures from here)."""
    from .tools import read_json
    p = Path(path or FIGURES)
    figs = read_json(p, "make reports-adders")
    if not isinstance(figs, dict) or not all(isinstance(r, dict) and "corners" in r for r in figs.values()):
        raise ToolError(f"{t.rel(p)}: not the adder figures (a cell -> its bench figures)")
    return figs


def _f(x, scale=1.0, nd=1):
    return "-" if x is None else f"{x * scale:.{nd}f}"


def _plots(res):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    made = []
    for metric, ylabel, fname, scale in (("tpd", "worst delay (ns)", "adder_delay_vdd.png", 1e9),
                                        ("e_fa_per_transition", "adder energy per transition (fJ)",
                                         "adder_energy_vdd.png", 1e15),
                                        ("p_fa", "adder power (uW) at the stated rate", "adder_power_vdd.png", 1e6)):
        fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
        handles = {}
        for ax, cn in zip(axes, ("typ", "slow")):
            for n, r in res.items():
                c = r["corners"].get(cn)
                if not c:
                    continue
                pts = [(s["vdd"], s[metric]) for s in c["sweep"] if s["pass"] and s[metric]]
                if pts:
                    pts.sort()
                    # the kit baseline in black, our cells in the ten default colours, then dashed
                    k = [m for m in res if m != KIT].index(n) if n != KIT else None
                    style = dict(color="k", lw=2, ls=":") if k is None else \
                        dict(color=f"C{k % 10}", ls="-" if k < 10 else "--")
                    h, = ax.plot([p[0] for p in pts], [p[1] * scale for p in pts], marker=".",
                                 label=n.replace("sa13_", ""), **style)
                    handles[n] = h
            ax.set_yscale("log")
            ax.set_xlabel("VDD (V)")
            ax.set_title(f"{cn}: {CORNERS[cn].mos}, {CORNERS[cn].temp:g} C (passing points)", fontsize=9)
            ax.grid(True, which="both", alpha=0.3)
        axes[0].set_ylabel(ylabel)
        if handles:
            axes[1].legend(handles=list(handles.values()), fontsize=7)
        fig.tight_layout()
        IMG.mkdir(parents=True, exist_ok=True)
        fig.savefig(IMG / fname, dpi=80)
        plt.close(fig)
        made.append(fname)
    return made


def _layout_pngs(names):
    from .render import png
    made = {}
    for n in names:
        g = t.BUILD / "gds" / f"{n}.gds"
        if g.exists():
            out = IMG / f"adder_{n}.png"
            png(g, n, out, width=420)
            made[n] = out.name
    return made


def write_report(args=()):
    """reports/adders.json from the bench's runs, then reports/adders.md from that file alone."""
    if args:
        raise ToolError("report takes no cells: it writes every cell the bench ran")
    res = load_results()
    if KIT not in res:
        raise ToolError("no kit adder result: run 'python -m sa13.adderbench run kit_fa' first")
    res = write_figures(res)
    kit = res[KIT]["corners"]["typ"]["nominal"]
    ours = [n for n in res if n != KIT]
    plots = _plots(res)
    pics = _layout_pngs(ours)
    L = ["# Full-adder topologies on the paper's test bed (issue 5)", "",
         "Generated by `python -m sa13.adderbench report` (`make reports-adders`, part of `make reports`) from "
         "`build/adders/<cell>/result.json` of the whole bench, through its figures in "
         "[adders.json](adders.json); nothing is typed in. The run that made them and the digests of their inputs "
         "(netlists, bench sources, spec values) are in [records/adders.json](records/adders.json); CI holds them to "
         "the fresh build (tests/test_currency.py). CI itself runs only the release gate (below).", ""]
    missing = [n for n in topologies() if n not in res]
    if missing:
        L += ["**Not benched** (adder-family cells in `cells/cells.json` without a result: their GDS or "
              "extraction failed when `make adders-bench` ran; see the make log): "
              + ", ".join(f"`{n}`" for n in missing) + ". They have no release verdict, so they are not released.", ""]
    src = {n: r["source"] for n, r in res.items()}
    post = [n for n in res if src[n] == "pex"]
    sch = [n for n in res if src[n] != "pex"]
    L += ["**Netlists.** Post-layout (Magic RC extraction, `sa13/extract.py`, cell flattened between taps): "
          + (", ".join(f"`{n}`" for n in post) or "none") + "."
          + (" **Schematic only (CDL, NOT post-layout): " + ", ".join(f"`{n}`" for n in sch) + ".**" if sch else ""),
          "The kit baseline `kit_fa` is Yosys' mapping of `{co,s}=a+b+ci` onto sg13g2_stdcell "
          f"({', '.join(res[KIT]['kit']['cells'])}), each kit cell extracted from the kit GDS by the same Magic "
          "flow; the wires between the kit cells are one lumped capacitance per net: the cells abutted in "
          "one row in the order of least total half-perimeter length between LEF pin centres, "
          f"C = HPWL x {res[KIT]['kit']['c_per_um'] * 1e18:.1f} aF/um (Metal2, 0.20 um, area + 2 edges, kit tech LEF): "
          + ", ".join(f"{k.strip('_')} {v:.2f} um" for k, v in res[KIT]['kit']['wire_um'].items())
          + ". S and CO get no wire, as our cells' pins get none.", ""]
    L += ["## Test bed", "",
          "Each input pin: ideal PWL source (50 ps ramp) -> two extracted `sa13_inv_x1` in series -> 0 V "
          "current probe -> pin. Each output: probe -> four extracted `sa13_inv_x1`. Separate supplies for "
          "drivers, loads and the cell. Stimulus: an Euler circuit through all 56 ordered pairs of the 8 input "
          "vectors (12 for 2-input cells), one vector per period T: 2 ns for VDD >= 0.9 V, 5 ns >= 0.7 V, "
          "20 ns >= 0.5 V, 100 ns below (first vector held one period to settle). "
          f"Maximum time step T/{STEPS_NOMINAL} at nominal VDD, T/{STEPS_SWEEP} at the other sweep points.", "",
          "* **P t-bed**: average power from all supplies and the ideal sources over the 56 transitions.",
          "* **P fa**: power entering the cell through all its terminals: VDD x I(VDD) of the cell plus "
          "sum v(pin) x i(pin) over the inputs (energy taken from the driving buffers) and outputs.",
          "* **tpd**: worst 50 %-50 % delay over every transition and every output that changes, from the "
          "earliest 50 % crossing of a changed input at the cell pin to the output's last 50 % crossing.",
          "* **PDP** = P fa x tpd. **VDDmin**: lowest VDD at which, at the rate above and with every sweep point "
          "from nominal down passing, all outputs sampled at 99 % of every period are beyond 90 % / 10 % of VDD "
          "as the Verilog model says (100 mV steps, then 20 mV).",
          "* **Release gate**: the same level check against `verilog/sa13rings.v` at mos_ss, 1.08 V, 125 C.", ""]
    # main table
    L += ["## Results at typ (mos_tt, 1.2 V, 25 C), slow (mos_ss, 1.08 V, 125 C)", "",
          "| cell | netlist | P t-bed uW | P fa uW (supply / inputs) | fa/t-bed | tpd ps | PDP fJ | area um2 | transistors | VDDmin typ | slow pass | tpd slow ps | VDDmin slow | ripple ps/stage typ / slow | released |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = []
    for n, r in res.items():
        ty, sl = r["corners"]["typ"], r["corners"].get("slow", {})
        nt, ns = ty["nominal"], sl.get("nominal", {})
        rp = [c.get("ripple16", {}).get("per_stage") for c in (ty, sl)]
        rel = "-" if n == KIT else ("yes" if r.get("release", {}).get("released") else "**no**")
        rows.append((n, nt))
        L.append(f"| `{n}` | {'extracted' if src[n] == 'pex' else '**schematic**'} | {_f(nt['p_tb'], 1e6, 2)} | "
                 f"{_f(nt['p_fa'], 1e6, 2)} ({_f(nt['p_fa_supply'], 1e6, 2)} / {_f(nt['p_fa_inputs'], 1e6, 2)}) | "
                 f"{_f(nt['p_fa'] / nt['p_tb'], 100, 0)} % | {_f(nt['tpd'], 1e12)} {'' if nt['pass'] else '(levels FAIL)'} | "
                 f"{_f(nt['pdp_fa'], 1e15, 2)} | {_f(r['area_um2'], 1, 2)} | {r['transistors']} | {_f(ty['vdd_min'], 1, 2)} | "
                 f"{'yes' if ns.get('pass') else '**no**'} | {_f(ns.get('tpd'), 1e12)} | {_f(sl.get('vdd_min'), 1, 2)} | "
                 f"{_f(rp[0], 1e12)} / {_f(rp[1], 1e12)} | {rel} |")
    L += ["", "P fa and tpd of a cell whose levels fail at typ are shown for the record only. "
          "Extraction: Magic 8.3.629 (KIT_NOTES: kpex reports that Magic before 8.3.679 doubles sidewall "
          "capacitance); the same extractor is used for our cells, the kit cells and the driver/load inverters.", "",
          "### Ratios to the Yosys-mapped kit adder (typ, 1.2 V)", "",
          "| cell | P fa | tpd | PDP | area | ripple/stage |", "|---|---|---|---|---|---|"]
    kr = res[KIT]["corners"]["typ"].get("ripple16", {}).get("per_stage")
    for n, nt in rows:
        r = res[n]
        rp = r["corners"]["typ"].get("ripple16", {}).get("per_stage")
        ratio = lambda a, b: "-" if a is None or not b else f"{a / b:.2f}"  # noqa: E731
        L.append(f"| `{n}` | {ratio(nt['p_fa'], kit['p_fa'])} | {ratio(nt['tpd'], kit['tpd'])} | "
                 f"{ratio(nt['pdp_fa'], kit['pdp_fa'])} | {ratio(r['area_um2'], res[KIT]['area_um2'])} | {ratio(rp, kr)} |")
    # ranking
    full = [(n, nt) for n, nt in rows if set(res[n]["inputs"]) == {"A", "B", "CI"} and nt["pass"] and nt["pdp_fa"]]
    full.sort(key=lambda x: x[1]["pdp_fa"])
    L += ["", "## Ranking beside the paper's Table I (context only: UMC 0.18 um, 1.8 V, 200 MHz, HSPICE, schematic-level cells of other authors)", "",
          "| rank | this work: full adder passing at typ (PDP fJ) | paper Table I (PDP fJ, VDDmin V) |", "|---|---|---|"]
    pap = sorted(PAPER, key=lambda p: p[4])
    for k in range(max(len(full), len(pap))):
        a = f"`{full[k][0]}` ({full[k][1]['pdp_fa'] * 1e15:.2f})" if k < len(full) else ""
        b = f"{pap[k][0]} ({pap[k][4]}, {pap[k][6]})" if k < len(pap) else ""
        L.append(f"| {k + 1} | {a} | {b} |")
    # release gate failures
    L += ["", "## Release gate (mos_ss, 1.08 V, 125 C, extracted netlist against the Verilog model)", "",
          "The verdicts of this run. The build decides release with the gate alone (`python -m sa13.adderbench "
          "gate CELL`): the first point of the slow sweep deck below, the same deck text up to that point, so the "
          "same samples and the same verdict.", ""]
    for n in ours:
        v = res[n].get("release")
        if v is None:
            L.append(f"* `{n}`: no verdict (not checked with its extracted netlist)")
            continue
        L.append(f"* `{n}`: {'released' if v['released'] else '**not released**'}: {v['reason']}")
        for f in v.get("failures", [])[:4]:
            L.append(f"  * transition {f['transition']} ({f['from']} -> {f['vector']}), {f['output']} expect {f['expect']}: "
                     f"{f['volts_at_sample']} V at {f['t_sample'] * 1e9:.2f} ns (limit {f['limit']}); "
                     f"min/max over the period {f['min_in_period']} / {f['max_in_period']} V")
    L += ["", "## Delay and energy against VDD", ""]
    L += [f"![{p}](img/{p})" for p in plots]
    L += ["", "Power at the stated rate drops in steps where the period lengthens (0.9, 0.7, 0.5 V); the "
          "energy per transition does not depend on the rate except through leakage.", ""]
    L += ["## 16-bit ripple chain", "",
          "16 extracted cells CO -> CI; bits alternately A=1,B=0 and A=0,B=1 (carry propagates), each static "
          "A/B through one `sa13_inv_x1`, CI0 through the two-inverter buffer, each S loaded by one "
          "`sa13_inv_x1`, CO15 by four. Per stage = (t(CO15) - t(CO0)) / 15, worse of rising and falling carry.", "",
          "| cell | typ rise / fall ps/stage | typ CI0->CO15 ps | slow rise / fall ps/stage | slow CI0->CO15 ps |", "|---|---|---|---|---|"]
    for n, r in res.items():
        cells = []
        for cn in ("typ", "slow"):
            rp = r["corners"].get(cn, {}).get("ripple16")
            if not rp:
                cells += ["-", "-"]
            elif not rp["ok"]:
                cells += ["carry does not propagate", "-"]
            else:
                cells += [f"{rp['rise']['per_stage_mean'] * 1e12:.1f} / {rp['fall']['per_stage_mean'] * 1e12:.1f}",
                          f"{max(rp['rise']['ci0_to_co'], rp['fall']['ci0_to_co']) * 1e12:.0f}"]
        L.append(f"| `{n}` | " + " | ".join(cells) + " |")
    if pics:
        L += ["", "## Layouts", ""] + [f"![{n}](img/{p}) `{n}`" for n, p in pics.items()]
    L += ["", "## Run times", "", "| cell | wall s (one process at a time per cell) | CPU s | steps (wall s) |",
          "|---|---|---|---|"]
    for n, r in res.items():
        L.append(f"| `{n}` | {r['wall_s']:.0f} | {_f(r.get('cpu_s'), 1, 0)} | "
                 + ", ".join(f"{k} {v:.0f}" for k, v in r["walls"].items()) + " |")
    out = t.ROOT / "reports" / "adders.md"
    out.write_text("\n".join(L) + "\n")
    print(f"wrote {out}")
    return 0


# ------------------------------------------------------------------ command line

def _run_one(args):
    name, source = args
    try:
        r = run_cell(name, source)
        ty, sl = r["corners"]["typ"], r["corners"]["slow"]
        return (name, True, f"typ {'PASS' if ty['nominal']['pass'] else 'FAIL'} "
                            f"tpd {ty['nominal']['tpd'] and ty['nominal']['tpd'] * 1e12:.1f} ps "
                            f"VDDmin {ty['vdd_min']}; slow {'PASS' if sl['nominal']['pass'] else 'FAIL'} "
                            f"VDDmin {sl['vdd_min']}; {r['wall_s']:.0f} s")
    except (ToolError, t.CellError) as e:
        return (name, False, str(e))


def cmd_run(args):
    source, jobs, names = "pex", 2, []
    it = iter(args)
    for a in it:
        if a == "--source":
            source = next(it)
        elif a.startswith("-j"):
            jobs = int(a[2:])
        else:
            names.append(a)
    if not names or names == ["all"]:
        names = [KIT] + topologies()
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        bad = 0
        for name, ok, msg in ex.map(_run_one, [(n, source) for n in names]):
            print(f"adderbench {name}: {msg}", flush=True)
            bad += not ok
    return 1 if bad else 0


def cmd_gate(names):
    if not names:
        print(__doc__, file=sys.stderr)
        return 2
    bad = 0
    for name in names:
        try:
            r = gate_cell(name)
        except (ToolError, t.CellError) as e:
            print(f"adderbench gate {name}: {e}", file=sys.stderr)
            bad += 1
            continue
        nom = r["corners"][GATE_CORNER]["nominal"]
        print(f"adderbench gate {name}: {'released' if nom['pass'] else 'NOT released'} "
              f"({nom['n_fail']} failing samples at {GATE_CORNER}); {r['cpu_s']:.1f} CPU s, {r['wall_s']:.1f} s",
              flush=True)
    return 1 if bad else 0


def main(argv):
    if not argv or argv[0] not in ("run", "gate", "report", "synth"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[0] == "run":
            return cmd_run(argv[1:])
        if argv[0] == "gate":
            return cmd_gate(argv[1:])
        if argv[0] == "synth":
            if len(argv) not in (3, 4):
                print(__doc__, file=sys.stderr)
                return 2
            cell = argv[3] if len(argv) == 4 else techmap_cell()
            net, n = synth_with_cells(argv[1], argv[2], cell, OUT / "synth" / argv[2])
            print(f"{net}: {n} x {cell}")
            return 0
        return write_report(argv[1:])
    except (ToolError, t.CellError) as e:
        print(f"adderbench: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
