"""Checks of the written Liberty: OpenSTA and Yosys read it; re-simulation accuracy."""
import json
import math
import re
import tempfile
from pathlib import Path

from . import libparse, spec
from . import template as t
from .charlib import Netlist, probe_r, slowest_output, sweep
from .liberty import cell_group, lib_path
from .spice import CORNERS, END, echo, header, instance, run_deck
from .tools import ToolError, first_difference, need, run

TOL = spec.TOL["liberty_resim"]
QUANTS = (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall"),
          ("rise_transition", "tran_rise"), ("fall_transition", "tran_fall"))


def lib_cells(lib):
    return [c.args[0] for c in lib.find("cell")]


def test_netlist(lib):
    """Structural Verilog using every cell with a function: inputs from ports, outputs to ports."""
    lines, ports, body = [], [], []
    for c in lib.find("cell"):
        name = c.args[0]
        pins = c.find("pin")
        if not pins:
            continue
        conns = []
        for p in pins:
            net = f"{name}_{p.args[0]}"
            ports.append((p.attrs.get("direction"), net))
            conns.append(f".{p.args[0]}({net})")
        body.append(f"  {name} u_{name} ({', '.join(conns)});")
    decl = [f"  {'input' if d == 'input' else 'output'} {n};" for d, n in ports]
    lines.append(f"module sa13_libcheck ({', '.join(n for _, n in ports)});")
    return "\n".join(lines + decl + body + ["endmodule", ""])


def sta_check(libfile, workdir=None):
    """OpenSTA reads the Liberty, links a netlist of every cell and reports a path."""
    lib = libparse.read(libfile)
    with tempfile.TemporaryDirectory() as d:
        d = Path(workdir or d)
        d.mkdir(parents=True, exist_ok=True)
        (d / "top.v").write_text(test_netlist(lib))
        (d / "sta.tcl").write_text(
            f"read_liberty {Path(libfile).resolve()}\nread_verilog top.v\nlink_design sa13_libcheck\n"
            "set_input_delay 0 [all_inputs]\nset_input_transition 0.1 [all_inputs]\n"
            "set_load 0.01 [all_outputs]\nreport_checks -unconstrained -path_delay max -format full\n"
            "puts \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
        r = run([need("sta"), "-no_init", "-exit", "sta.tcl"], cwd=d)
    out = r.stdout + r.stderr
    ok = r.returncode == 0 and "data arrival time" in out and not re.search(r"^(Error|Warning)", out, re.M)
    m = re.search(r"CELLS (\d+)", out)
    return ok, out, int(m.group(1)) if m else 0


def yosys_check(libfile):
    with tempfile.TemporaryDirectory() as d:
        import os
        env = dict(os.environ, TMPDIR="/tmp")
        lib = libparse.read(libfile)
        (Path(d) / "top.v").write_text(test_netlist(lib))
        r = run([need("yosys"), "-q", "-p",
                 f"read_liberty -lib {Path(libfile).resolve()}; read_verilog {d}/top.v; "
                 "hierarchy -check -top sa13_libcheck; stat"], env=env)
    out = r.stdout + r.stderr
    return r.returncode == 0 and "ERROR" not in out, out


def regeneration_differences(text, committed, cells):
    """Where a regenerated Liberty text differs from the committed one: the cells whose group
    differs, else the first differing line outside the groups; [] when the texts are equal."""
    bad = [n for n in cells if cell_group(text, n) != cell_group(committed, n)]
    if not bad and text != committed:
        bad.append(f"outside the cell groups, line {first_difference(text, committed)[0]}")
    return bad


# ------------------------------------------------------------ accuracy by re-simulation

def resim_error(lib, sim):
    """(relative error of the Liberty value against the re-simulated one, within TOL)."""
    err = (lib - sim) / sim
    return err, abs(err) <= TOL


def check_points(table_idx):
    """One grid point and one off-grid point (geometric means of neighbours) of a 7x7 table."""
    i1, i2 = table_idx
    grid = (i1[3], i2[3])
    off = (math.sqrt(i1[2] * i1[3]), math.sqrt(i2[4] * i2[5]))
    return {"grid": grid, "off-grid": off}


def resimulate(name, libfile, corner="typ", workdir=None, net=None):
    """Re-simulate the first arc of a cell at a grid and an off-grid point; compare with the Liberty.

    Returns rows {point, quantity, lib, sim, err, pass}. A flip-flop: its clock and clear arcs
    (edge_rows; its constraints: constraint_rows)."""
    if t.sequential(name):
        lib = libparse.read(libfile)
        cell = lib.one("cell", name)
        if cell is None:
            raise ToolError(f"{name} not in {libfile}")
        wd = Path(workdir) if workdir else t.BUILD / "libcheck" / name / corner
        return edge_rows(name, cell, Netlist.extracted(name, net), corner, wd)
    lib = libparse.read(libfile)
    cell = lib.one("cell", name)
    if cell is None:
        raise ToolError(f"{name} not in {libfile}")
    nl = Netlist.extracted(name, net)
    arcs = nl.arcs()
    if not arcs:
        return []
    pin, out, sense, cases = arcs[0]
    timing = [g for g in cell.one("pin", out).find("timing") if g.attrs.get("related_pin") == pin][0]
    tabs = {q: timing.table(q) for q, _ in QUANTS}
    pts = check_points(tabs["cell_rise"][:2])
    rows = []
    wd = Path(workdir) if workdir else t.BUILD / "libcheck" / name / corner
    outs = {(p, v): o for p, v, o in nl.edges()}     # the outputs the characteriser measures with out
    for label, (s, c) in pts.items():
        sim = None
        for ci, (vec, up) in enumerate(cases):
            r, td = slowest_output(probe_r(nl, pin, outs[(pin, vec)], vec, CORNERS[corner], wd / f"probe{ci}"))
            q, _ = sweep(nl, pin, outs[(pin, vec)], vec, CORNERS[corner], [s], [c], wd, tag=f"{label}_{ci}", r_est=r,
                         t_int=td)
            q = q[out]
            sim = q if sim is None else {k: [[max(sim[k][0][0], q[k][0][0])]] for k in q}
        for lq, key in QUANTS:
            lv = libparse.interp(tabs[lq], s, c)
            sv = sim[key][0][0]
            err, ok = resim_error(lv, sv)
            rows.append({"cell": name, "arc": f"{pin}->{out}", "point": label, "slew": s, "load": c,
                         "quantity": lq, "lib": lv, "sim": sv, "err": err, "pass": ok})
    return rows


def cmd_check(args):
    bad = 0
    report = {}
    for c in ("typ", "slow", "fast"):
        f = lib_path(c)
        ok, out, n = sta_check(f)
        print(f"sta {f.name}: {'ok' if ok else 'FAIL'} ({n} lib cells)")
        bad += not ok
        ok, out = yosys_check(f)
        print(f"yosys {f.name}: {'ok' if ok else 'FAIL'}")
        bad += not ok
    if _seq_cells(libparse.read(lib_path("typ"))):
        for c in ("typ", "slow", "fast"):
            ok, why, _ = sta_regreg_check(lib_path(c))
            print(f"sta register-to-register {lib_path(c).name}: {'ok' if ok else 'FAIL ' + '; '.join(why)}")
            bad += not ok
        ok, cells, mism, _ = yosys_dff_check(lib_path("typ"), t.BUILD / "libcheck" / "dfflibmap")
        print(f"yosys dfflibmap: {'ok' if ok else 'FAIL'} ({cells}, {mism} mismatching cycles)")
        bad += not ok
    rows, cons = [], []
    for name in lib_cells(libparse.read(lib_path("typ"))):
        r = resimulate(name, lib_path("typ"))
        rows += r
        if r:
            worst = max(abs(x["err"]) for x in r)
            print(f"accuracy {name}: worst {100 * worst:.2f} % over {len(r)} values "
                  f"{'ok' if all(x['pass'] for x in r) else 'FAIL'}")
            bad += not all(x["pass"] for x in r)
        if t.sequential(name):
            _, c = resimulate_seq(name, lib_path("typ"), edges=())
            cons += c
            print(f"constraints {name}: {sum(x['pass'] for x in c)} of {len(c)} hold "
                  f"{'ok' if all(x['pass'] for x in c) else 'FAIL'}")
            bad += not all(x["pass"] for x in c)
    report["accuracy"] = rows
    report["constraints"] = cons
    out = t.BUILD / "libcheck" / "accuracy.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1) + "\n")
    return 1 if bad else 0


# ------------------------------------------------------------ flip-flops: re-simulation
# Its own decks and stimuli, written apart from sa13/seqchar.py: each tabled value is simulated
# again with edges placed here. clk->Q and the clear arc: the same 10 % tolerance as the
# combinational check. A constraint (setup, hold, recovery, removal, min pulse width; larger =
# safer for each): the edge `margin` beyond the tabled value on the safe side must pass, the same
# distance on the other side must fail, with the criterion the Liberty header states (capture:
# every output crosses 50 % toward its new level within (1 + pushout) x the reference delay and
# ends at its 10 %/90 % level; removal: no output leaves its level).

SEQ = spec.SEQ
C_TOL = spec.TOL["constraint_resim"]
C_FLOOR = spec.TOL["constraint_resim_floor_ns"]
EDGE0 = 0.02e-9          # s: the ramp of the edges that set the flop up


def constraint_margin(value_ns):
    """How far beyond a tabled constraint the re-simulation places its two edges (ns)."""
    return max(C_TOL * abs(value_ns), C_FLOOR)


def constraint_judgement(safe_passes, unsafe_passes):
    """A tabled constraint holds when the safe edge passes and the unsafe one fails."""
    return bool(safe_passes) and not unsafe_passes


def capture_passes(delays, refs, ends, want, vdd):
    """The capture criterion on measured values: {out: delay s or None}, {out: reference delay s},
    {out: end volts}, {out: expected level}."""
    lim = 1 + SEQ["pushout"]
    return all(delays[o] is not None and refs[o] is not None and delays[o] <= lim * refs[o]
               and spec.level_ok(ends[o], want[o], vdd) for o in want)


def stays(extremes, keep, vdd):
    """The removal criterion: {out: min (kept 1) or max (kept 0) volts after the clock edge}."""
    return all(spec.level_ok(extremes[o], keep[o], vdd) for o in keep)


class _Levels:
    """One input's PWL: levels 0/1 joined by linear ramps placed by their 50 % time."""

    def __init__(self, vdd, level):
        self.vdd, self.level, self.pts = vdd, level, [(0.0, level * vdd)]

    def edge(self, t50, r):
        self.pts += [(t50 - r / 2, self.level * self.vdd), (t50 + r / 2, (1 - self.level) * self.vdd)]
        self.level = 1 - self.level
        return self

    def pulse(self, t50, w, r):
        """To the other level and back, 50 % to 50 % width w from t50 (a triangle below w = r)."""
        a = min(r, (r + w) / 2 - 1e-13)
        lo, hi = self.level * self.vdd, (1 - self.level) * self.vdd
        top = lo + (hi - lo) * a / r
        s = t50 - r / 2
        self.pts += [(s, lo), (s + a, top), (s + r + w - a, top), (s + r + w, lo)]
        return self

    def text(self):
        ts = [p[0] for p in self.pts]
        if any(b <= a for a, b in zip(ts, ts[1:])):
            raise ToolError(f"re-simulation stimulus not increasing in time: {ts}")
        return " ".join(f"{a:.9e} {b:.6g}" for a, b in self.pts)


def _ramp(slew_ns):
    return slew_ns * 1e-9 * 100 / (spec.LIB["slew_upper_pct"] - spec.LIB["slew_lower_pct"])


class FlopRuns:
    """Transients of one flip-flop in one ngspice deck (fixed 5 ps largest step), each with its own
    PWL inputs; per run and output: the 50 % crossing after t_from in the expected direction, the
    level at t_end, the min and max over [t_from, t_end]."""

    def __init__(self, nl, corner, workdir):
        self.nl, self.corner, self.wd = nl, CORNERS[corner], Path(workdir)
        self.ff = t.ff(nl.name)
        self.vdd = self.corner.vdd
        self.runs = []

    def level(self, o, state):
        return state ^ (self.ff["state"][o] == "IQN")

    def levels(self, state):
        return {o: self.level(o, state) for o in self.nl.outputs}

    def idle(self, p):
        return _Levels(self.vdd, 1 - self.ff["clear_active"] if p == self.ff["clear"] else 0)

    def add(self, waves, load, t_from, t_end, want=None):
        """waves {pin: _Levels} (a pin not given: 0, the clear inactive); want {out: level} of the
        expected crossing (None: none); returns the run's index."""
        self.runs.append((waves, load, t_from, t_end, want))
        return len(self.runs) - 1

    def run(self, tag):
        v = self.vdd
        L = [header(self.corner, f"resim {self.nl.name} {tag}"), ".option klu\n",
             f".include {self.nl.name}.sp\n", f"Vdd vdd 0 {v}\nVss vss 0 0\n"]
        bind = self.nl.bind_supplies()
        for p in self.nl.inputs:
            L.append(f"V{p} n_{p} 0 0\n")
            bind[p] = f"n_{p}"
        for o in self.nl.outputs:
            L.append(f"C{o} n_{o} 0 1e-15\n")
            bind[o] = f"n_{o}"
        L.append(instance("x1", self.nl.name, self.nl.ports, bind) + ".control\n")
        L.append("save " + " ".join(f"v(n_{o})" for o in self.nl.outputs) + "\n")
        h = spec.LIB["delay_threshold_pct"] / 100 * v
        for k, (waves, load, t_from, t_end, want) in enumerate(self.runs):
            for p in self.nl.inputs:
                L.append(f"alter @V{p}[pwl] = [ {(waves.get(p) or self.idle(p)).text()} ]\n")
            for o in self.nl.outputs:
                L.append(f"alter c{o} = {load * 1e-12:.6e}\n")
            L.append(f"tran 1e-12 {t_end + 1e-11:.9e} 0 5e-12\n")
            meas = []
            lo, hi = (spec.LIB["slew_lower_pct"] / 100 * v, spec.LIB["slew_upper_pct"] / 100 * v)
            for o in self.nl.outputs:
                if want is not None:
                    dr = "rise" if want[o] else "fall"
                    a, z = (lo, hi) if want[o] else (hi, lo)
                    meas.append((f"r{k}x{o}", f"when v(n_{o})={h:.6g} {dr}=1 td={t_from:.9e}"))
                    meas.append((f"r{k}s{o}", f"trig v(n_{o}) val={a:.6g} td={t_from:.9e} {dr}=1 "
                                              f"targ v(n_{o}) val={z:.6g} td={t_from:.9e} {dr}=1"))
                meas += [(f"r{k}e{o}", f"find v(n_{o}) at={t_end:.9e}"),
                         (f"r{k}a{o}", f"min v(n_{o}) from={t_from:.9e} to={t_end:.9e}"),
                         (f"r{k}b{o}", f"max v(n_{o}) from={t_from:.9e} to={t_end:.9e}")]
            # measurements vanish with `destroy all`: each is printed as it is made
            L += [f"meas tran {key} {body}\n" + echo(key, key) for key, body in meas]
            L.append("destroy all\n")
        self.wd.mkdir(parents=True, exist_ok=True)
        (self.wd / f"{self.nl.name}.sp").write_text(self.nl.text)
        res = run_deck(self.wd, tag, "".join(L) + END + ".endc\n.end\n")
        return [{q: {o: res.get(f"r{k}{q}{o}") for o in self.nl.outputs} for q in "xseab"}
                for k in range(len(self.runs))]


T_INIT = 0.1e-9          # s: the set-up edge's 50 % point


def _window(cell, slew_ns, load_pf):
    """Time after an edge for the outputs to settle: 1 ns + 4 x the tabled clk->Q there (s)."""
    cq = max(libparse.interp(tm.table(k), slew_ns, load_pf) for o in cell.find("pin")
             for tm in o.find("timing") if tm.attrs.get("timing_type") == "rising_edge"
             for k in ("cell_rise", "cell_fall"))
    return 1e-9 + 4 * cq * 1e-9


def _init(fr, waves, old, W):
    """The set-up edge: the clock rises at T_INIT capturing old (D held at old)."""
    ck, d = fr.ff["clock"], fr.ff["data"]
    waves[ck] = _Levels(fr.vdd, 0).edge(T_INIT, EDGE0)
    waves[d] = _Levels(fr.vdd, old)
    return T_INIT + W


def check_run(fr, kind, x, s1, s2, load, W, level=0):
    """Add one run of a constraint check at offset (width) x (s); s1 the constrained pin's slew,
    s2 the clock's (pulse widths: s1 only). Returns (run index, t50 of the reference edge, want)."""
    v, ck, d, rn = fr.vdd, fr.ff["clock"], fr.ff["data"], fr.ff["clear"]
    r1, r2 = _ramp(s1), _ramp(s2)
    w = {}
    if kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        new = int(kind in ("setup_rise", "hold_fall"))   # hold_rise: the revert rises, 0 captured
        t = _init(fr, w, 1 - new, W)
        w[ck].edge(t, EDGE0)
        if kind.startswith("setup"):
            tc = max(t + W + r2 / 2, T_INIT + W / 2 + x + r1 / 2)
            w[d].edge(tc - x, r1)
            t_end = max(tc + r2 / 2, tc - x + r1 / 2) + W
        else:
            w[d].edge(T_INIT + W / 2, r1)
            tc = max(t + W + r2 / 2, T_INIT + W / 2 + r1 + 0.1e-9 - x + r1 / 2)
            w[d].edge(tc + x, r1)
            t_end = max(tc + r2 / 2, tc + x + r1 / 2) + W
        w[ck].edge(tc, r2)
        want = fr.levels(new)
    elif kind in ("recovery", "removal"):
        act = fr.ff["clear_active"]
        w = {ck: _Levels(v, 0), d: _Levels(v, 1), rn: _Levels(v, act)}
        if kind == "recovery":
            tc = T_INIT + max(x, 0) + r1 / 2 + r2 / 2
            w[rn].edge(tc - x, r1)
            t_end = max(tc + r2 / 2, tc - x + r1 / 2) + W
            want = fr.levels(1)
        else:
            tc = T_INIT + max(r2 / 2, r1 / 2 - x)
            w[rn].edge(tc + x, r1)
            t_end = max(tc + r2 / 2, tc + x + r1 / 2) + W
            want = None
        w[ck].edge(tc, r2)
    elif kind == "mpw_high":
        t = _init(fr, w, 0, W)
        w[ck].edge(t, EDGE0)
        w[d].edge(t + W / 2, EDGE0)
        tc = t + W + r1 / 2
        w[ck].pulse(tc, x, r1)
        t_end = tc + x + r1 / 2 + W
        want = fr.levels(1)
    elif kind == "mpw_low":
        t = _init(fr, w, 0, W)
        w[d].edge(T_INIT + W / 2, EDGE0)
        tc = t + x + r1 + 0.05e-9
        w[ck].pulse(tc - x, x, r1)
        t_end = tc + r1 / 2 + W
        want = fr.levels(1)
    elif kind == "mpw_clear":
        t = _init(fr, w, 1, W)
        if level == 0:
            w[ck].edge(t, EDGE0)
            t += W
        tc = t + r1 / 2
        w[rn] = _Levels(v, 1 - fr.ff["clear_active"]).pulse(tc, x, r1)
        t_end = tc + x + r1 / 2 + W
        want = fr.levels(0)
    else:
        raise ToolError(f"unknown constraint check {kind}")
    t_from = tc - (r2 if kind not in ("mpw_high", "mpw_low", "mpw_clear") else r1) / 2
    return fr.add(w, load, t_from, t_end, want), tc, want


# Liberty timing group -> the checks of its constraint tables: (timing_type, table, kind)
CHECKS = (("setup_rising", "rise_constraint", "setup_rise"), ("setup_rising", "fall_constraint", "setup_fall"),
          ("hold_rising", "rise_constraint", "hold_rise"), ("hold_rising", "fall_constraint", "hold_fall"),
          ("recovery_rising", "rise_constraint", "recovery"), ("removal_rising", "rise_constraint", "removal"))
REF_EXTRA = 1e-9         # s: the reference run's edge this far beyond both ramps


def constraint_rows(name, cell, nl, corner, wd, points=((0, 0), (1, 1)), only=None):
    """Re-simulate every constraint table of a flip-flop (only: the timing types named) at the index
    points given: the reference run, the safe and the unsafe edge. Rows {cell, quantity, point, lib,
    margin, safe, unsafe, pass}."""
    fr = FlopRuns(nl, corner, wd)
    qpin = [p for p in cell.find("pin") if p.attrs.get("direction") == "output"][0]
    load = SEQ["constraint_load_fraction"] * float(qpin.attrs["max_capacitance"])
    todo = []           # (row, [(run, t50, want, safe/unsafe/ref)])
    for p in cell.find("pin"):
        for tm in p.find("timing"):
            typ = tm.attrs.get("timing_type")
            if only is not None and typ not in only:
                continue
            for ttype, tab, kind in CHECKS:
                if typ != ttype or tm.one(tab) is None:
                    continue
                i1, i2, vals = tm.table(tab)
                for a, b in points:
                    s1, s2, val = i1[a], i2[b], vals[a][b]
                    W = _window(cell, s2, load)
                    m = constraint_margin(val)
                    ref = _ramp(s1) / 2 + _ramp(s2) / 2 + REF_EXTRA
                    runs = {lab: check_run(fr, kind, x * 1e-9 if lab != "ref" else ref, s1, s2, load, W)
                            for lab, x in (("safe", val + m), ("unsafe", val - m), ("ref", None))}
                    todo.append(({"cell": name, "quantity": f"{typ} {tab}", "point": (s1, s2), "lib": val,
                                  "margin": m}, runs))
            if typ == "min_pulse_width":
                for tab in ("rise_constraint", "fall_constraint"):
                    g = tm.one(tab)
                    if g is None:
                        continue
                    idx = [float(x) for x in g.attrs["index_1"][0].split(",")]
                    vals = [float(x) for x in g.attrs["values"][0].split(",")]
                    clear = p.args[0] == fr.ff["clear"]
                    kind = "mpw_clear" if clear else ("mpw_high" if tab == "rise_constraint" else "mpw_low")
                    for a, _ in points:
                        s1, val = idx[a], vals[a]
                        W = _window(cell, s1, load)
                        m = constraint_margin(val)
                        for lv in ((0, 1) if clear else (0,)):
                            runs = {lab: check_run(fr, kind, x, s1, s1, load, W, lv)
                                    for lab, x in (("safe", (val + m) * 1e-9), ("unsafe", (val - m) * 1e-9),
                                                   ("ref", _ramp(s1) + REF_EXTRA))}
                            todo.append(({"cell": name, "quantity": f"min_pulse_width {p.args[0]} {tab}"
                                          + (f" clock {lv}" if clear else ""), "point": (s1,), "lib": val,
                                          "margin": m}, runs))
    res = fr.run("constraints")
    rows = []
    for row, runs in todo:
        ok = {}
        for lab in ("safe", "unsafe"):
            k, t50, want = runs[lab]
            got = res[k]
            if want is None:        # removal: the outputs keep their cleared level
                keep = fr.levels(0)
                ok[lab] = stays({o: got["b" if keep[o] == 0 else "a"][o] for o in keep}, keep, fr.vdd)
            else:
                kr, tr, _ = runs["ref"]
                refs = {o: None if res[kr]["x"][o] is None else res[kr]["x"][o] - tr for o in want}
                dels = {o: None if got["x"][o] is None else got["x"][o] - t50 for o in want}
                ok[lab] = capture_passes(dels, refs, got["e"], want, fr.vdd)
        rows.append({**row, "safe": ok["safe"], "unsafe": ok["unsafe"]})
    # the clear's pulse width is the worse of the clock levels: the safe width passes at both, the
    # unsafe one fails at one of them at least
    merged = {}
    for r in rows:
        key = (r["quantity"].split(" clock ")[0], r["point"])
        m = merged.setdefault(key, {**r, "quantity": key[0], "safe": True, "unsafe": True})
        m["safe"] &= r["safe"]
        m["unsafe"] &= r["unsafe"]
    out = list(merged.values())
    for r in out:
        r["pass"] = constraint_judgement(r["safe"], r["unsafe"])
    return out


def edge_rows(name, cell, nl, corner, wd, only=("rising_edge", "clear", "preset")):
    """Re-simulate the rising_edge (clock) and clear/preset tables (only: the timing types named) of
    every output at a grid and an off-grid point (as the combinational check): rows as
    resimulate()'s."""
    fr = FlopRuns(nl, corner, wd)
    ck, d, rn = fr.ff["clock"], fr.ff["data"], fr.ff["clear"]
    outs = [p for p in cell.find("pin") if p.attrs.get("direction") == "output"]
    todo = []
    for typ in only:
        tims = [(o, tm) for o in outs for tm in o.find("timing") if tm.attrs.get("timing_type") == typ]
        if not tims:
            continue
        tabs = [k for k in ("cell_rise", "cell_fall") if tims[0][1].table(k)]
        s_idx, c_idx, _ = tims[0][1].table(tabs[0])
        for label, (s, c) in check_points((s_idx, c_idx)).items():
            r = _ramp(s)
            W = _window(cell, s, c)
            runs = []
            if typ == "rising_edge":
                for new in (1, 0):
                    w = {}
                    tc = _init(fr, w, 1 - new, W)
                    w[d].edge(T_INIT + W / 2, EDGE0)
                    w[ck].edge(tc, EDGE0).edge(tc + W + r / 2, r)
                    runs.append((fr.add(w, c, tc + W, tc + W + r + W, fr.levels(new)), tc + W + r / 2))
            else:
                for lv in (1, 0):
                    w = {}
                    t0 = _init(fr, w, 1, W)
                    if lv == 0:
                        w[ck].edge(t0, EDGE0)
                        t0 += W
                    w[rn] = _Levels(fr.vdd, 1 - fr.ff["clear_active"]).edge(t0 + r / 2, r)
                    runs.append((fr.add(w, c, t0, t0 + r + W, fr.levels(0)), t0 + r / 2))
            todo.append((typ, label, s, c, tims, runs))
    res = fr.run("edges")
    rows = []
    for typ, label, s, c, tims, runs in todo:
        for o, tm in tims:
            on = o.args[0]
            sim = {}
            for k, t50 in runs:
                got, want = res[k], fr.runs[k][4]
                dr = "rise" if want[on] else "fall"
                if got["x"][on] is None or got["s"][on] is None:
                    raise ToolError(f"{name}: {on} did not switch in the re-simulation of {typ} (see {wd})")
                d_ = (got["x"][on] - t50) * 1e9
                s_ = got["s"][on] * 1e9
                # the clear's arc is the worse of the two clock levels
                sim[f"cell_{dr}"] = max(sim.get(f"cell_{dr}", d_), d_)
                sim[f"{dr}_transition"] = max(sim.get(f"{dr}_transition", s_), s_)
            for q, sv in sim.items():
                lv = libparse.interp(tm.table(q), s, c)
                err, ok = resim_error(lv, sv)
                rows.append({"cell": name, "arc": f"{tm.attrs['related_pin']}->{on} {typ}", "point": label,
                             "slew": s, "load": c, "quantity": q, "lib": lv, "sim": sv, "err": err, "pass": ok})
    return rows


def resimulate_seq(name, libfile, corner="typ", workdir=None, net=None, edges=("rising_edge", "clear", "preset"),
                   constraints=None):
    """(timing rows, constraint rows) of a flip-flop's Liberty group re-simulated (see above);
    edges / constraints: the timing types to check (None: every constraint)."""
    lib = libparse.read(libfile)
    cell = lib.one("cell", name)
    if cell is None:
        raise ToolError(f"{name} not in {libfile}")
    nl = Netlist.extracted(name, net)
    wd = Path(workdir) if workdir else t.BUILD / "libcheck" / name / corner
    return (edge_rows(name, cell, nl, corner, wd / "edges", edges) if edges else [],
            constraint_rows(name, cell, nl, corner, wd / "constraints", only=constraints)
            if constraints is None or constraints else [])


# ------------------------------------------------------------ flip-flops: OpenSTA and Yosys

def _seq_cells(lib):
    """{name: cell group} of the flip-flops of a Liberty (an ff group)."""
    return {c.args[0]: c for c in lib.find("cell") if c.one("ff") is not None}


def _gate(lib):
    """(name, [input pins], output pin) of a combinational cell with inputs, for the path between the
    flops: a two-input one first."""
    best = None
    for c in lib.find("cell"):
        if c.one("ff") is not None:
            continue
        ins = [p.args[0] for p in c.find("pin") if p.attrs.get("direction") == "input"]
        outs = [p.args[0] for p in c.find("pin") if p.attrs.get("direction") == "output" and p.attrs.get("function")]
        if ins and outs and (best is None or len(ins) == 2 > len(best[1])):
            best = (c.args[0], ins, outs[0])
    return best


def regreg_netlist(lib):
    """Every flip-flop of the Liberty launches into a combinational cell that every one captures:
    first flop -> gate (its first input; the others from ports) -> each flop's data pin. Clear pins
    from a port. Returns (verilog, [(instance, cell)])."""
    seq = _seq_cells(lib)
    gate = _gate(lib)
    if not seq or gate is None:
        raise ToolError("a register-to-register path needs a flip-flop and a combinational cell in the Liberty")
    gname, gins, gout = gate
    ports, body, regs = ["clk", "rn", "d", "a"], [], []
    for k, (name, c) in enumerate(seq.items()):
        ff = c.one("ff").attrs
        pins = {p.args[0]: p.attrs.get("direction") for p in c.find("pin")}
        conn = {ff["clocked_on"]: "clk", ff["next_state"]: "d" if k == 0 else "x"}
        if "clear" in ff:
            conn[ff["clear"].lstrip("!")] = "rn"
        for p, dr in pins.items():
            if dr == "output":
                conn[p] = f"{'q0' if k == 0 and c.one('pin', p).attrs.get('function') == 'IQ' else f'u{k}_{p}'}"
                if conn[p] != "q0":
                    ports.append(conn[p])
        body.append(f"  {name} r{k} ({', '.join(f'.{p}({n})' for p, n in conn.items())});")
        regs.append((f"r{k}", name))
        if k == 0:
            body.append(f"  {gname} g ({', '.join(f'.{p}({n})' for p, n in zip(gins, ['q0'] + ['a'] * len(gins)))}, .{gout}(x));")
    if len(regs) == 1:          # one flop: it captures its own path
        body[0] = body[0].replace('.D(d)', '.D(x)')
    outs = [p for p in ports[4:]]
    v = [f"module regreg ({', '.join(ports)});", "  input clk, rn, d, a;"] + [f"  output {o};" for o in outs]
    v += ["  wire q0, x;"] + body + ["endmodule", ""]
    return "\n".join(v), regs


_ROW = re.compile(r"^\s*(?:(-?[\d.]+)\s+)?(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def _path(report):
    """[(cap or None, slew, delay, pin, transition, cell)] of a report_checks -fields {slew cap} path,
    and the library check value (setup, hold, recovery or removal) with its name."""
    rows, lib = [], None
    for line in report.splitlines():
        m = _ROW.match(line)
        if m:
            cap, slew, delay, _, tr, pin, cell = m.groups()
            rows.append((float(cap) if cap else None, float(slew), float(delay), pin, tr, cell))
        m = re.match(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+library (setup|hold|recovery|removal) time\s*$", line)
        if m:
            lib = (m.group(3), float(m.group(1)))
    return rows, lib


def report_agrees(shown, want):
    """A value OpenSTA printed with 4 digits against the Liberty's own (interpolated) value: equal
    to within the rounding of the report and the interpolation (1.5e-4 ns + 0.1 %)."""
    return abs(shown - want) <= 1.5e-4 + 1e-3 * abs(want)


def sta_regreg_check(libfile, workdir=None, slew=0.1, period=5.0):
    """OpenSTA times the register-to-register path of regreg_netlist() (a clock with `slew`
    transition): setup and hold checks at the capturing flop, recovery/removal at a clear pin, the
    clock's minimum pulse width. The launching clk->Q delay and the library setup/hold times the
    report shows must equal the Liberty tables at the slews and load of the path (4 digits).
    Returns (ok, [problems], report text)."""
    lib = libparse.read(libfile)
    text, regs = regreg_netlist(lib)
    seq = _seq_cells(lib)
    with tempfile.TemporaryDirectory() as d:
        d = Path(workdir or d)
        d.mkdir(parents=True, exist_ok=True)
        (d / "regreg.v").write_text(text)
        cap = regs[-1][0]
        (d / "sta.tcl").write_text(
            f"read_liberty {Path(libfile).resolve()}\nread_verilog regreg.v\nlink_design regreg\n"
            f"create_clock -name clk -period {period} [get_ports clk]\nset_clock_transition {slew} [get_clocks clk]\n"
            f"set_input_transition {slew} [all_inputs]\nset_input_delay 0 -clock clk [get_ports {{rn d a}}]\n"
            f"set_load 0.005 [all_outputs]\n"
            f"report_checks -from r0/{seq[regs[0][1]].one('ff').attrs['clocked_on']} -to {cap}/"
            f"{seq[regs[-1][1]].one('ff').attrs['next_state']} -path_delay max -fields {{slew cap}} -digits 4\n"
            f"report_checks -from r0/{seq[regs[0][1]].one('ff').attrs['clocked_on']} -to {cap}/"
            f"{seq[regs[-1][1]].one('ff').attrs['next_state']} -path_delay min -fields {{slew cap}} -digits 4\n"
            + "".join(f"report_checks -to r{k}/{seq[c].one('ff').attrs['clear'].lstrip('!')} -path_delay {m} -digits 4\n"
                      for k, (_, c) in enumerate(regs) if seq[c].one("ff").attrs.get("clear") for m in ("max", "min"))
            + "report_check_types -min_pulse_width -verbose -digits 4\nexit\n")
        r = run([need("sta"), "-no_init", "-exit", "sta.tcl"], cwd=d)
    out = r.stdout + r.stderr
    bad = []
    if r.returncode != 0 or re.search(r"^(Error|Warning)", out, re.M):
        bad.append("OpenSTA reported an error or a warning")
    parts = out.split("Startpoint:")[1:]
    checks = [_path(p) for p in parts]
    got = {c[1][0]: (rows, c[1][1]) for c in checks for rows in [c[0]] if c[1]}
    for kind in ("setup", "hold"):
        if kind not in got:
            bad.append(f"no {kind} check on the register-to-register path")
            continue
        rows, val = got[kind]
        outs0 = {p.args[0] for p in seq[regs[0][1]].find("pin") if p.attrs.get("direction") == "output"}
        launch = [x for x in rows if x[3] in {f"r0/{o}" for o in outs0}]
        dpin = [x for x in rows if x[3] == f"{cap}/{seq[regs[-1][1]].one('ff').attrs['next_state']}"]
        if not launch or not dpin:
            bad.append(f"{kind}: the path does not run from r0 to {cap}")
            continue
        c_, s_, dl, pin, tr, cell = launch[0]
        o = lib.one("cell", cell).one("pin", pin.split("/")[1])
        tm = [g for g in o.find("timing") if g.attrs.get("timing_type") == "rising_edge"][0]
        want = libparse.interp(tm.table("cell_rise" if tr == "^" else "cell_fall"), slew, c_)
        if not report_agrees(dl, want):
            bad.append(f"{kind}: clk->{pin} {dl} ns in the report, the Liberty gives {want:.4f} at slew {slew} load {c_}")
        ccell = lib.one("cell", dpin[0][5])
        ff = ccell.one("ff").attrs
        dp = ccell.one("pin", ff["next_state"])
        tm = [g for g in dp.find("timing") if g.attrs.get("timing_type") == f"{kind}_rising"][0]
        want = libparse.interp(tm.table("rise_constraint" if dpin[0][4] == "^" else "fall_constraint"),
                               dpin[0][1], slew)
        shown = -val if kind == "setup" else val
        if not report_agrees(shown, want):
            bad.append(f"{kind}: library {kind} time {shown} ns in the report, the Liberty gives {want:.4f} "
                       f"at data slew {dpin[0][1]}, clock slew {slew}")
    if any(c.one("ff").attrs.get("clear") for c in seq.values()):
        for kind in ("recovery", "removal"):
            if kind not in got:
                bad.append(f"no {kind} check at the clear pin")
    if "sequential_clock_pulse_width" not in out and "required pulse width" not in out:
        bad.append("no minimum pulse width check on the clock")
    return not bad, bad, out


RTL_FLOPS = """module flops (input clk, input rn, input [3:0] a, output reg [3:0] q, output reg [3:0] p);
  always @(posedge clk) q <= a ^ {q[2:0], q[3]};
  always @(posedge clk or negedge rn) if (!rn) p <= 4'b0; else p <= q & ~a;
endmodule
"""


def yosys_dff_check(libfile, workdir, seed=13, cycles=200):
    """Yosys maps $dff and $adff (active-low clear to 0) onto the Liberty's flip-flops with
    `dfflibmap -liberty` (and the logic with abc): no generic flip-flop is left, each of the
    library's flops is used, and Icarus simulates the mapped netlist over verilog/sa13rings.v
    beside the RTL for `cycles` clock cycles of random inputs (fixed seed, the clear pulsed
    between edges) with no difference. Returns (ok, {cell: count}, mismatches, log)."""
    import os
    import random
    d = Path(workdir)
    d.mkdir(parents=True, exist_ok=True)
    (d / "flops.v").write_text(RTL_FLOPS)
    out = d / "flops_mapped.v"
    lib = Path(libfile).resolve()
    script = (f"read_verilog {d / 'flops.v'}; synth -top flops; dfflibmap -liberty {lib}; abc -liberty {lib}; "
              f"opt_clean; stat -liberty {lib}; rename flops flops_mapped; write_verilog -noattr {out}")
    r = run([need("yosys"), "-l", d / "yosys.log", "-p", script], env=dict(os.environ, TMPDIR="/tmp"))
    log = (d / "yosys.log").read_text() if (d / "yosys.log").exists() else r.stderr
    if r.returncode != 0 or not out.exists():
        return False, {}, None, log
    net = out.read_text()
    cells = {}
    for c in re.findall(r"^\s*(\\?[A-Za-z_$][\w$]*)\s+\\?\S+\s*\($", net, re.M):
        cells[c] = cells.get(c, 0) + 1
    rnd = random.Random(seed)
    tb = ["`timescale 1ns/1ps", "module tb;", "reg clk = 0, rn = 0; reg [3:0] a = 0;",
          "wire [3:0] q, p, qr, pr;", "flops_mapped dut(.clk(clk), .rn(rn), .a(a), .q(q), .p(p));",
          "flops rtl(.clk(clk), .rn(rn), .a(a), .q(qr), .p(pr));", "integer bad = 0;", "initial begin",
          # the plain flops start unknown in both: two clock edges with a known a settle q
          "  a = 0; #5 clk = 1; #5 clk = 0; #5 clk = 1; #5 clk = 0; rn = 1;"]
    cmp = "if ({q, p} !== {qr, pr}) bad = bad + 1;"
    for _ in range(cycles):
        # the clear: a pulse between edges (compared while it holds), or held over an edge
        clear = rnd.random()
        pre = " #1 rn = 0; #1 " + cmp + " rn = 1;" if clear < 0.1 else (" #1 rn = 0; #1 " + cmp if clear < 0.15 else " #2;")
        tb.append(f"  a = 4'h{rnd.randrange(16):x};{pre} #3 clk = 1; #2 {cmp} #3 clk = 0; rn = 1;")
    tb += [f'  $display("@@ bad %0d of {cycles}", bad);', "  $finish;", "end", "endmodule"]
    (d / "tb.v").write_text("\n".join(tb) + "\n")
    r = run([need("iverilog"), "-g2012", "-o", d / "tb.vvp", d / "tb.v", out, t.ROOT / "verilog" / "sa13rings.v",
             d / "flops.v"])
    if r.returncode:
        return False, cells, None, log + r.stderr
    r = run([need("vvp"), "-n", d / "tb.vvp"])
    m = re.search(r"@@ bad (\d+) of", r.stdout)
    bad = int(m.group(1)) if m else None
    seq = set(_seq_cells(libparse.read(libfile)))
    ok = (bad == 0 and seq <= set(cells) and not any(c.startswith(("$_DFF", "\\$_DFF", "$_SDFF", "$dff", "$adff"))
                                                      for c in cells))
    return ok, cells, bad, log
