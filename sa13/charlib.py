"""NLDM characteriser: Python writes decks, ngspice sweeps a whole 7x7 table per process.

Per input edge (an input pin, the other inputs held at a side vector that some arc keeps as
sensitising) one ngspice run sweeps all 49 (slew, load) points with `alter` of the input PULSE
and of the load capacitors, and measures every output the edge switches (a full adder's S and CO
under the same side vector: 12 sweeps a corner, not one per arc and vector, 18). Every output the
edge switches is loaded alike with the table's load (as the flip-flops' outputs are), an output it
does not switch is left open (as every other output was before). Each point has two transients,
the input's rise and its fall, and each starts from the DC operating point of the state before its
edge (the inputs held, the cell settled; issue 29: an edge that follows the other one within a few
ns can differ from it, by -10.8 % on a GDI node of sa13_fa_hybrid); together they give both edges
of each output: 50 %-50 % delay (the output's last crossing), 20 %-80 % output transition (its
last crossings), supply energy and input charge.

Conventions (as the kit's Liberty): time ns, capacitance pF, leakage pW, energy pJ
(internal_power tables), delay thresholds 50 %, slew thresholds 20 %/80 %
(input ramps are linear; 0-100 % time = slew / 0.6).
Internal energy of an input edge = VDD x charge drawn from VDD over the edge window, minus the
cell's DC supply current in the state the window settles to (an operating point of the same
deck) x the window, minus C_load x VDD^2 for each rising output (the load's share, counted by the
tools as switching power); on a cell with several outputs it is booked once over the switching
outputs' arcs (book_energy). The charges are integrated in the circuit (charge meters, see sweep).
The simulation settings (Sim, FAST) follow the edges; tests/test_char_accuracy.py holds them to
the 1 ps reference and the energies to an independent integration (sa13/energycheck.py).
Input capacitance = charge delivered by the input source during the input ramp (0-100 %) / VDD,
averaged over the 49 table points (rise and fall separately, range given; max over arcs).
"""
import json
import math
import os
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import logic, seqchar, spec
from . import release
from . import template as t
from .liberty import (DELAY_PCT, LIB_DIR, PROBE_LOAD, SLEW_HI_PCT, SLEW_LO_PCT, SLEWS, TARGET_TRANSITION, cell_group,
                      drive_load_index, liberty, load_index)
from .spice import (CORNERS, END, QSCALE, charge_meter, header, instance, kit_subckt, run_deck,
                    short_small_resistors, subckt_ports)
from .tools import ToolError, cpu_seconds

WORK = t.BUILD / "char"


# ---------------------------------------------------------------- sources of netlists

class Netlist:
    """A cell netlist for benches: include text, subckt name, ports, pin roles."""

    def __init__(self, name, text, inputs, outputs, functions, area=None, supplies=None):
        self.name, self.text = name, text
        # {role: pin}: ours from the cell table, the kit's cells have VDD and VSS
        self.supplies = supplies or {"power": "VDD", "ground": "VSS"}
        self.ports = subckt_ports(text, name)
        self.inputs, self.outputs, self.functions = inputs, outputs, functions
        self.area = area

    @classmethod
    def extracted(cls, name, path=None):
        from .extract import netlist
        p = Path(path) if path else netlist(name)
        spec = t.cell(name)
        fns = logic.functions(name) if spec.get("outputs") else {}
        area = round(t.width_um(name) * t.ROW_H, 4)
        return cls(name, p.read_text(), spec.get("inputs", []), spec.get("outputs", []), fns, area,
                   t.supplies(name))

    @classmethod
    def kit(cls, name, inputs, outputs, functions):
        return cls(name, kit_subckt(name), inputs, outputs, functions)

    def bind_supplies(self):
        """The bench's supply nets (vdd, vss) on the cell's supply pins by role."""
        return {self.supplies["power"]: "vdd", self.supplies["ground"]: "vss"}

    def truth(self):
        import itertools
        vecs = list(itertools.product((0, 1), repeat=len(self.inputs)))
        return {v: {o: logic.evaluate(e, dict(zip(self.inputs, v))) for o, e in self.functions.items()}
                for v in vecs}

    def arcs(self):
        """[(pin, out, sense, [(side vector, output rises on input rise)])]"""
        truth = self.truth()
        out = []
        for o in self.outputs:
            for k, p in enumerate(self.inputs):
                cases = []
                for v in truth:
                    if v[k]:
                        continue
                    hi = v[:k] + (1,) + v[k + 1:]
                    a, b = truth[v][o], truth[hi][o]
                    if a != b:
                        cases.append((v, b == 1))
                if not cases:
                    continue
                ups = {c[1] for c in cases}
                sense = "non_unate" if len(ups) == 2 else ("positive_unate" if True in ups else "negative_unate")
                # at most two sensitising vectors per direction keep the run short
                keep = [c for c in cases if c[1]][:2] + [c for c in cases if not c[1]][:2]
                out.append((p, o, sense, keep))
        return out

    def switching(self, pin, vector):
        """{out: rises on the input's rise} of the outputs an edge of pin switches at vector (pin at 0)."""
        truth = self.truth()
        k = self.inputs.index(pin)
        hi = vector[:k] + (1,) + vector[k + 1:]
        return {o: truth[hi][o] == 1 for o in self.outputs if truth[vector][o] != truth[hi][o]}

    def edges(self):
        """[(pin, vector, {out: rises on the input's rise})]: one sweep for each input and side vector
        that an arc keeps, measuring every output whose arc keeps it, in the order of arcs()."""
        got = {}
        for p, o, sense, cases in self.arcs():
            for v, up in cases:
                got.setdefault((p, v), {})[o] = up
        return [(p, v, outs) for (p, v), outs in got.items()]

    def keeper(self, pin):
        """The output that switches on every edge of pin that switches any output (a full adder's S:
        parity), or None."""
        flips = [set(self.switching(pin, v)) for v in self.truth() if not v[self.inputs.index(pin)]]
        every = set().union(*flips)
        return next((o for o in self.outputs if all(o in f for f in flips if f)), None) if every else None


def _dut(nl, binding):
    return instance("dut", nl.name, nl.ports, binding)


# ---------------------------------------------------------------- the sweep

@dataclass(frozen=True)
class Sim:
    """How a sweep point is simulated.

    settle_rc: the window after each input edge, in units of the estimated output R x C (plus
    the arc's intrinsic delay x settle_tint and the ramp); max_step: None lets ngspice's
    truncation-error control (trtol, tighter than its default 7) choose the step, up to edge_cap
    times the estimated output edge (ln 4 x R x C plus the intrinsic delay, or ramp_share of the
    input ramp when that is longer: a slow input sets the output's pace): small where the input
    and output switch (the PULSE corners are breakpoints), large while settling; a number fixes
    the largest step (s); charge_nodes: integrate the supply and input currents in the circuit (below); klu: the KLU solver;
    save: keep only the vectors the measurements read; short_ohm: merge resistors below it."""
    settle_rc: float = 6.0
    settle_tint: float = 3.0
    max_step: float = None
    edge_cap: float = 1.0
    ramp_share: float = 0.1
    trtol: float = 0.1
    charge_nodes: bool = True
    klu: bool = True
    save: bool = True
    short_ohm: float = 1.0


FAST = Sim()
# the accuracy guard's reference: the fine settings the library was first characterised with (a
# 1 ps largest step, ngspice's default truncation control, `meas integ` of the currents, the
# sparse solver, every vector, every resistor) over the same windows. The window is part of
# what an energy entry means: a cell with a slow tail (sa13_fa_hybrid draws ~0.5 uA for tens of
# ns after an S edge, a degraded internal level restoring) books more the longer it is.
REFERENCE = Sim(max_step=1e-12, trtol=None, charge_nodes=False, klu=False, save=False, short_ohm=0.0)


def guard_differences(fast, ref, scale=None):
    """The accuracy guard: [(quantity, i, j, fast, ref)] of the entries of a fast sweep that stray
    from the reference sweep's: delays and transitions by more than spec char_guard_delay (2 %),
    energies by more than char_guard_energy (5 %) of the entry or of char_guard_energy_floor of
    the arc's largest energy, whichever is larger (an entry near zero, the short-circuit energy of
    a falling output, is a difference of the window's charges, and both simulations err there by
    a share of the largest one). scale: that largest energy, when the entries are shares of the
    edges of another sweep (book_energy: the growth an output's load adds to an edge is a
    difference of two of the edge's energies, and errs by a share of them)."""
    tol = spec.TOL
    scale = scale or max(abs(v) for key in ("energy_rise", "energy_fall") for row in ref[key] for v in row)
    bad = []
    for k in ref:
        for i, (rf, rr) in enumerate(zip(fast[k], ref[k])):
            for j, (a, b) in enumerate(zip(rf, rr)):
                if k.startswith("energy"):
                    ok = abs(a - b) <= tol["char_guard_energy"] * max(abs(b), tol["char_guard_energy_floor"] * scale)
                elif k.startswith(("delay", "tran")):
                    ok = abs(a - b) <= tol["char_guard_delay"] * abs(b)
                else:
                    continue
                if not ok:
                    bad.append((k, i, j, a, b))
    return bad


def sweep(nl, pin, outs, vector, corner, slews, loads, workdir, tag="arc", r_est=None, t_int=0.0,
          sim=FAST):
    """Sweep one input edge at one sensitising vector over slews x loads (one ngspice run),
    measuring the outputs outs ({out: rises on the input's rise}); every output the edge switches
    is loaded alike with the load, an output it does not switch is left open.

    Returns ({out: {quantity: [[value per load] per slew]}}, stats) with delay/transition of the
    output's rise and fall, the internal energy of the input edge that makes its rise and its
    fall (the whole cell's: the same for every output of one edge, book_energy shares it out),
    and the input charge of rise/fall. Each edge is a transient of its own from the DC operating
    point of the input's level before it. The leakage subtracted from the supply charge is the
    cell's DC supply current in the state each window settles to (input high after the rise, low
    after the fall), from two operating points of the same deck."""
    vdd = corner.vdd
    # the k-th switching output on node out<k> with load Cl<k>, its measurements suffixed o<k>
    # (the first: out, Cl, none); an output that does not switch on nc_<out>, open
    sw = nl.switching(pin, vector)
    loaded = [o for o in nl.outputs if o in sw]
    ix = {o: str(k) if k else "" for k, o in enumerate(loaded)}
    node = {o: f"out{ix[o]}" for o in loaded}
    sfx = {o: f"o{ix[o]}" if ix[o] else "" for o in loaded}
    meas = [o for o in loaded if o in outs]
    # the values of window k's transient (k = 1: the input rising, 2: falling)
    names = {k: tuple(f"{x}{k}" for x in SHARED) + tuple(f"{x}{k}{sfx[o]}" for o in meas for x in PER_OUTPUT)
             for k in (1, 2)}
    bind = {**nl.bind_supplies(), **{o: node.get(o, f"nc_{o}") for o in nl.outputs}}
    opts = (".option klu\n" if sim.klu else "") + (f".option trtol={sim.trtol}\n" if sim.trtol else "")
    lines = [header(corner, f"char {nl.name} {pin}->{','.join(meas)} {corner.name}"), opts, f".include {nl.name}.sp\n",
             f"Vdd vdd 0 {vdd}\nVss vss 0 0\n", f"Vin in 0 PULSE(0 {vdd} 0 1e-11 1e-11 1e-9 4e-9)\n",
             "".join(f"Cl{ix[o]} {node[o]} 0 1e-15\n" for o in loaded)]
    if sim.charge_nodes:
        # charge meters: v(qdd) x QSCALE = the integral of i(vdd) - Iqdd (v(qin): of i(vin) -
        # Iqin), integrated by the simulator under its own truncation-error control. 0.1 pF makes
        # a femtocoulomb 10 mV; Iq* is set before each transient to the DC current of the state it
        # starts from, so the node starts at 0; 1 TOhm only fixes its DC level (0.1 s time constant).
        lines.append(charge_meter("qdd", "Vdd") + charge_meter("qin", "Vin"))
    for j, p in enumerate(nl.inputs):
        if p == pin:
            bind[p] = "in"
        else:
            lines.append(f"Vside_{p} side_{p} 0 {vector[j] * vdd}\n")
            bind[p] = f"side_{p}"
    lines.append(_dut(nl, bind))
    lines.append(".control\n")
    # DC supply and input currents with the input low and high (i(vdd) < 0 when it sources), kept
    # as variables (`destroy all` removes the op plot's vectors); each edge's transient takes the
    # currents of the state it starts from out of its charge meters
    lines.append("op\nlet ilo = i(vdd)\nlet iinlo = i(vin)\necho \"@@ ilo $&ilo\"\necho \"@@ iinlo $&iinlo\"\n"
                 "set ilov = $&ilo\nset iinlov = $&iinlo\ndestroy all\n")
    lines.append(f"alter @vin[pulse] = [ {vdd} {vdd} 0 1e-11 1e-11 1e-9 4e-9 ]\n")
    lines.append("op\nlet ihi = i(vdd)\nlet iinhi = i(vin)\necho \"@@ ihi $&ihi\"\n"
                 "set ihiv = $&ihi\nset iinhiv = $&iinhi\ndestroy all\n")
    if sim.save:
        lines.append("save v(in) " + "".join(f"v({node[o]}) " for o in meas)
                     + ("v(qdd) v(qin)\n" if sim.charge_nodes else "vdd#branch vin#branch\n"))
    pre, lines = lines, []
    points = {}
    r = r_est or 20.0  # kOhm
    # t_int: the edge's delay at the probe load (s); multi-stage cells (the adders) have an
    # intrinsic delay the R*C settle estimate does not see. r_est and t_int are the slowest
    # measured output's, so the window settles every output the edge switches.
    h, lo, hi = DELAY_PCT / 100 * vdd, SLEW_LO_PCT / 100 * vdd, SLEW_HI_PCT / 100 * vdd
    n = 0
    for i, s in enumerate(slews):
        ramp = s / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100) * 1e-9
        for j, c in enumerate(loads):
            settle = 0.3e-9 + sim.settle_tint * t_int + sim.settle_rc * r * 1e3 * c * 1e-12 + ramp
            td = 20e-12
            key = f"p{i}_{j}"
            lines = points[(i, j)] = [f"alter cl{ix[o]} = {c * 1e-12:.6e}\n" for o in loaded]
            if sim.max_step is None:
                edge = max(sim.ramp_share * ramp, math.log(4) * r * 1e3 * c * 1e-12 + t_int)
            # Each input edge is its own transient from the DC operating point of the state before
            # it: the inputs held, the cell settled (issue 29: a GDI node of sa13_fa_hybrid creeps
            # to its DC level over tens of us, so an edge a few ns after the other one is faster
            # than the same edge from a held input). Window k: the input edge at td and the
            # settling after it (the rise's window is a ramp longer, as when both edges shared one
            # transient: the energy windows of the README are unchanged).
            for k, v0, v1, w, e_in, iq, iqin in ((1, 0.0, vdd, 2 * ramp + settle, "rise", "ilov", "iinlov"),
                                                   (2, vdd, 0.0, ramp + settle, "fall", "ihiv", "iinhiv")):
                tend = td + w
                lines.append(f"alter @vin[pulse] = [ {v0} {v1} {td:.6e} {ramp:.6e} {ramp:.6e} 1 2 ]\n")
                if sim.charge_nodes:
                    lines.append(f"alter iqdd = ${iq}\nalter iqin = ${iqin}\n")
                if sim.max_step is None:
                    lines.append(f"tran {edge / 50:.4e} {tend + 2e-12:.6e} 0 {edge * sim.edge_cap:.4e}\n")
                else:
                    lines.append(f"tran 1e-12 {tend + 2e-12:.6e} 0 {sim.max_step:.4e}\n")
                for o in meas:
                    e = ("rise" if outs[o] else "fall") if k == 1 else ("fall" if outs[o] else "rise")
                    v = f"v({node[o]})"
                    # the output's last crossings: a glitch before the final edge is not the edge
                    lines.append(f"meas tran {key}d{k}{sfx[o]} trig v(in) val={h} {e_in}=1 targ {v} val={h} {e}=LAST\n")
                    a, b = (lo, hi) if e == "rise" else (hi, lo)
                    lines.append(f"meas tran {key}t{k}{sfx[o]} trig {v} val={a} {e}=LAST targ {v} val={b} {e}=LAST\n")
                if sim.charge_nodes:
                    for nm, nd, ta, tb, dc in ((f"q{k}", "qdd", td, tend, iq), (f"c{k}", "qin", td, td + ramp, iqin)):
                        lines.append(f"meas tran {key}{nm}a find v({nd}) at={ta:.6e}\n"
                                     f"meas tran {key}{nm}b find v({nd}) at={tb:.6e}\n"
                                     f"let {key}{nm} = ({key}{nm}b - {key}{nm}a) * {QSCALE} + ${dc} * {tb - ta:.6e}\n")
                else:
                    lines.append(f"meas tran {key}q{k} integ i(vdd) from={td:.6e} to={tend:.6e}\n")
                    lines.append(f"meas tran {key}c{k} integ i(vin) from={td:.6e} to={td + ramp:.6e}\n")
                lines.append(f"let {key}w{k} = {w:.6e}\nlet {key}np{k} = length(time)\n")
                lines += [f"echo \"@@ {key}{q} $&{key}{q}\"\n" for q in names[k]]
                lines.append("destroy all\n")
                n += 1
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    text = short_small_resistors(nl.text, sim.short_ohm) if sim.short_ohm else nl.text
    (wd / f"{nl.name}.sp").write_text(text)
    res = run_deck(wd, tag, "".join(pre + [x for k in points for x in points[k]] + [END + ".endc\n.end\n"]),
                   aborted_ok=True)
    # A point whose transient aborted (ngspice "timestep too small": seen once, a pass-transistor
    # output at the fastest slew and largest load, mos_ss) is run again alone with Gear
    # integration; points that converged keep their trapezoidal result.
    for (i, j), pl in points.items():
        if any(res.get(f"p{i}_{j}{x}") is None for x in names[1] + names[2]):
            head, rest = pre[0], pre[1:]      # pre[0] is header(): the options follow it
            retry = run_deck(wd, f"{tag}_p{i}_{j}_gear",
                             "".join([head, ".option method=gear\n"] + rest + pl + [END + ".endc\n.end\n"]))
            res.update({k: v for k, v in retry.items() if k.startswith(f"p{i}_{j}")})
    if res.get("ilo") is None or res.get("ihi") is None:
        raise ToolError(f"{nl.name} {pin}->{','.join(meas)} {corner.name}: DC operating point failed (see {wd})")
    # the outputs that rise in window 1 (the input rising) and in window 2, by the cell's function
    rising = {1: [o for o, up in sw.items() if up], 2: [o for o, up in sw.items() if not up]}
    keys = ("delay_rise", "delay_fall", "tran_rise", "tran_fall", "energy_rise", "energy_fall", "cin_rise", "cin_fall")
    q = {o: {k: [[None] * len(loads) for _ in slews] for k in keys} for o in meas}
    steps = 0
    for i in range(len(slews)):
        for j, c in enumerate(loads):
            g = lambda x: res.get(f"p{i}_{j}{x}")
            vals = {x: g(x) for x in names[1] + names[2]}
            if any(v is None for v in vals.values()):
                raise ToolError(f"{nl.name} {pin}->{','.join(meas)} {corner.name}: measurement failed at slew "
                                f"{slews[i]} load {c}: {[x for x, v in vals.items() if v is None]} (see {wd})")
            steps += int(vals["np1"]) + int(vals["np2"])
            cv2 = c * 1e-12 * vdd * vdd
            # the edge of window 1 (input rising; window 1 settles with the input high) and of window 2
            en = {1: -(vals["q1"] - res["ihi"] * vals["w1"]) * vdd - len(rising[1]) * cv2,
                  2: -(vals["q2"] - res["ilo"] * vals["w2"]) * vdd - len(rising[2]) * cv2}
            for o in meas:
                e1, e2 = ("rise", "fall") if outs[o] else ("fall", "rise")
                qo = q[o]
                qo["delay_" + e1][i][j] = vals["d1" + sfx[o]] * 1e9
                qo["delay_" + e2][i][j] = vals["d2" + sfx[o]] * 1e9
                qo["tran_" + e1][i][j] = vals["t1" + sfx[o]] * 1e9
                qo["tran_" + e2][i][j] = vals["t2" + sfx[o]] * 1e9
                qo["energy_" + e1][i][j] = en[1] * 1e12
                qo["energy_" + e2][i][j] = en[2] * 1e12
                qo["cin_rise"][i][j] = -vals["c1"] / vdd * 1e12
                qo["cin_fall"][i][j] = vals["c2"] / vdd * 1e12
    return q, {"transients": n, "timepoints": steps}


SHARED = ("q", "c", "w", "np")   # one value a transient (suffixed with its window, 1 or 2)
PER_OUTPUT = ("d", "t")           # one a measured output and window


def book_energy(nl, pin, vector, qs):
    """Each input edge's internal energy booked once over the arcs of the outputs it switches
    (qs: {out: sweep result} of one sensitising vector, changed in place before the worst over
    vectors is taken; loads ascending). A sweep gives every measured output the whole cell's
    energy of the edge with its switching outputs loaded alike. On an edge that switches several outputs
    (a full adder's S and CO: one rises, the other falls) the keeper (Netlist.keeper: S) books the
    edge's energy at the smallest load of the index (each row's first entry) and the rising
    output books what the loads add (the rest of the row): a rising output's load is charged from
    VDD (a restoring output: its short-circuit growth is left after the tool's C x VDD^2) or from
    an input (a pass output: -C x VDD^2); a falling output's load only changes short-circuit
    current. An output that neither keeps nor rises books 0 for that edge. The switching arcs
    then sum to the edge once at every common load; at unequal loads the sum errs by the
    falling output's own short-circuit growth between the two loads (reports/crosscheck_notes.md)."""
    sw = nl.switching(pin, vector)
    if len(sw) < 2:
        return qs
    keep = nl.keeper(pin)
    for w in (True, False):                      # the input's rise, then its fall
        rising = [o for o, up in sw.items() if up == w]
        if keep is None or len(rising) != 1 or set(sw) != set(qs):
            raise ToolError(f"{nl.name}: an edge of {pin} at {vector} switches {sorted(sw)} with "
                            f"{len(rising)} rising, keeper {keep}, measured {sorted(qs)}: no energy booking for it")
        dirs = {o: "rise" if sw[o] == w else "fall" for o in qs}
        edge = qs[keep]["energy_" + dirs[keep]]

        def share(o, row, x):
            if o == rising[0]:
                return x if o == keep else x - row[0]
            return row[0] if o == keep else 0.0
        for o in qs:
            qs[o]["energy_" + dirs[o]] = [[share(o, row, x) for x in row] for row in edge]
    return qs


def probe_r(nl, pin, outs, vector, corner, workdir):
    """{out: (effective output resistance (kOhm) from the output transition at PROBE_LOAD, the
    larger delay there (s))} of the outputs outs of one input edge (its switching outputs loaded alike)."""
    qs, _ = sweep(nl, pin, outs, vector, corner, [SLEWS[0]], [PROBE_LOAD], workdir, tag="probe", r_est=50.0)
    return {o: (max(q["tran_rise"][0][0], q["tran_fall"][0][0]) / (math.log(4) * PROBE_LOAD),   # ns / pF = kOhm
                max(q["delay_rise"][0][0], q["delay_fall"][0][0]) * 1e-9) for o, q in qs.items()}


def leakage(nl, corner, workdir):
    """Leakage power (pW) per input vector: {vector: pW}."""
    import itertools
    vdd = corner.vdd
    vecs = list(itertools.product((0, 1), repeat=len(nl.inputs)))
    lines = [header(corner, f"leakage {nl.name} {corner.name}"), f".include {nl.name}.sp\n",
             f"Vdd vdd 0 {vdd}\nVss vss 0 0\n"]
    bind = nl.bind_supplies()
    for p in nl.inputs:
        lines.append(f"Vi_{p} i_{p} 0 0\n")
        bind[p] = f"i_{p}"
    for o in nl.outputs:
        bind[o] = f"o_{o}"
    lines.append(_dut(nl, bind) + ".control\n")
    for k, v in enumerate(vecs):
        for p, b in zip(nl.inputs, v):
            lines.append(f"alter vi_{p} = {b * vdd}\n")
        lines.append(f"op\nlet lk{k} = -i(vdd)*{vdd}\necho \"@@ lk{k} $&lk{k}\"\n")
    lines.append(END + ".endc\n.end\n")
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / f"{nl.name}.sp").write_text(nl.text)
    res = run_deck(wd, "leakage", "".join(lines))
    return {v: res[f"lk{k}"] * 1e12 for k, v in enumerate(vecs)}


def index_loads(nl, workdir=None):
    """The cell's load index: Cmax from the drive of its first arc at typ (None without arcs)."""
    arcs = nl.arcs()
    if not arcs:
        return None
    workdir = Path(workdir) if workdir else WORK / nl.name
    p, o, sense, cases = arcs[0]
    r_typ = min(probe_r(nl, p, {o: up}, vec, CORNERS["typ"], workdir / "probe")[o][0] for vec, up in cases)
    return load_index(cmax_by_transition(nl, drive_load_index(r_typ)[-1], workdir))


LADDER_STEPS = 6      # at most this many 1-2-5 steps from the drive estimate (a count, not a time)


def _ladder_step(c, up):
    """The next 1-2-5 value above (up) or below c."""
    e = math.floor(math.log10(c) + 1e-9)
    m = round(c / 10 ** e)
    if up:
        return round({1: 2, 2: 5, 5: 10}[m] * 10 ** e, 12)
    return round({1: 0.5, 2: 1, 5: 2}[m] * 10 ** e, 12)


def cmax_by_transition(nl, c0, workdir):
    """The largest 1-2-5 load at which no arc's output transition (every kept sensitising vector,
    the fastest slew of the index, typ, the edge's switching outputs loaded alike) exceeds the target (issue 14: the drive estimate c0, a
    linear R from the transition at 20 fF, halves it for a cell whose output stage adds a
    transition of its own, sa13_buf_x4 and sa13_fa_mirror_x2). c0 is where the search starts."""
    typ = CORNERS["typ"]
    probes = [(p, vec, outs) + slowest_output(probe_r(nl, p, outs, vec, typ, workdir / "cmax" / f"probe{ei}"))
              for ei, (p, vec, outs) in enumerate(nl.edges())]

    def worst(c):
        tr = 0.0
        for ei, (p, vec, outs, r, td) in enumerate(probes):
            qs, _ = sweep(nl, p, outs, vec, typ, [SLEWS[0]], [c], workdir / "cmax", tag=f"c{ei}_{c:g}",
                          r_est=r, t_int=td)
            tr = max([tr] + [q[k][0][0] for q in qs.values() for k in ("tran_rise", "tran_fall")])
        return tr
    c = c0
    if worst(c) <= TARGET_TRANSITION:
        for _ in range(LADDER_STEPS):
            nxt = _ladder_step(c, True)
            if worst(nxt) > TARGET_TRANSITION:
                break
            c = nxt
        return c
    for _ in range(LADDER_STEPS):
        c = _ladder_step(c, False)
        if worst(c) <= TARGET_TRANSITION:
            return c
    raise ToolError(f"{nl.name}: no load within {LADDER_STEPS} 1-2-5 steps below {c0} pF keeps the output "
                    f"transition within {TARGET_TRANSITION} ns")


def slowest_output(probe):
    """(R, delay) of probe_r's result: the largest over its outputs (the window settles them all)."""
    return max(r for r, _ in probe.values()), max(d for _, d in probe.values())


def characterise(nl, corners=("typ", "slow", "fast"), workdir=None, slews=None, loads=None, sim=FAST):
    """All corners of one cell; returns ({corner: cell data} (plain JSON types), statistics)."""
    workdir = Path(workdir) if workdir else WORK / nl.name
    t0, c0 = time.time(), cpu_seconds(children_only=True)
    arcs = nl.arcs()
    data = {c: {"name": nl.name, "area": nl.area, "inputs": nl.inputs, "outputs": nl.outputs,
                "functions": nl.functions, "arcs": []} for c in corners}
    points = transients = timepoints = 0
    idx_loads = loads
    if arcs and idx_loads is None:
        idx_loads = index_loads(nl, workdir)
    idx_slews = slews or SLEWS
    for c in corners:
        corner = CORNERS[c]
        data[c]["leakage"] = {"".join(map(str, v)): x for v, x in
                              leakage(nl, corner, workdir / c).items()}
        merged = {}
        for ei, (p, vec, outs) in enumerate(nl.edges()):
            # each sensitising vector has its own drive (pass-gate cells differ a lot)
            r, td = slowest_output(probe_r(nl, p, outs, vec, corner, workdir / c / f"probe{ei}"))
            qs, st = sweep(nl, p, outs, vec, corner, idx_slews, idx_loads,
                           workdir / c, tag=f"edge{ei}", r_est=r, t_int=td, sim=sim)
            book_energy(nl, p, vec, qs)
            points += st["transients"]
            transients += st["transients"]
            timepoints += st["timepoints"]
            for o, q in qs.items():
                m = merged.setdefault((p, o), q)
                if m is not q:   # worst case over sensitising vectors
                    for k in q:
                        m[k] = [[max(a, b) for a, b in zip(ra, rb)] for ra, rb in zip(m[k], q[k])]
        for p, o, sense, cases in arcs:
            data[c]["arcs"].append({"pin": p, "out": o, "sense": sense, "slews": idx_slews,
                                    "loads": idx_loads, **merged[(p, o)]})
    return data, {"arcs": len(arcs), "points": points, "transients": transients, "timepoints": timepoints,
                  "seconds": time.time() - t0, "cpu_s": cpu_seconds(children_only=True) - c0}


def _cache_key(name, corners):
    """(netlist, key, cache path) of a cell: the key is made of the netlist, the corners and
    this module's source (a flip-flop's: also seqchar's and its ff entry), so an unchanged cell is
    not simulated again (build/char/<cell>/)."""
    import hashlib
    nl = Netlist.extracted(name)
    src = [Path(__file__).read_text()]
    if t.sequential(name):
        src += [Path(seqchar.__file__).read_text(), json.dumps(t.ff(name), sort_keys=True)]
    key = hashlib.sha256("\0".join([nl.text, ",".join(corners), json.dumps(nl.functions, sort_keys=True),
                                     str(nl.area)] + src).encode()).hexdigest()
    return nl, key, WORK / name / "data.json"


def _cached(name, corners):
    nl, key, cache = _cache_key(name, corners)
    if cache.exists():
        got = json.loads(cache.read_text())
        if got.get("key") == key:
            return got["data"], {**got["stats"], "cached": True}
    return None, None


def _store(name, corners, data, stats):
    _, key, cache = _cache_key(name, corners)
    text = json.dumps({"key": key, "data": data, "stats": stats}, sort_keys=True)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(text + "\n")
    return json.loads(text)["data"]   # the same JSON types as a cached result


# Pool jobs. A cell's corners are separate jobs (after one typ probe fixes its load index), so
# one large cell (a full adder: about 50 min of ngspice) spreads over three processes.
# Flip-flops (kind sequential) take seqchar's sweeps: clocked sequences, constraints by a search to a fixed resolution.
def _loads_job(name, work):
    c0 = cpu_seconds(children_only=True)
    try:
        nl = Netlist.extracted(name)
        if t.sequential(name):
            return name, seqchar.index_loads(nl, work / name, FAST), None, cpu_seconds(children_only=True) - c0
        return name, index_loads(nl, work / name), None, cpu_seconds(children_only=True) - c0
    except (ToolError, t.CellError) as e:
        return name, None, str(e), cpu_seconds(children_only=True) - c0


def _corner_job(name, corner, loads, work):
    try:
        nl = Netlist.extracted(name)
        if t.sequential(name):
            d, st = seqchar.characterise(nl, (corner,), workdir=work / name, loads=loads, sim=FAST)
        else:
            d, st = characterise(nl, (corner,), workdir=work / name, loads=loads)
    except (ToolError, t.CellError) as e:
        return name, corner, None, {"error": str(e)}
    return name, corner, d[corner], st


def _cost(name):
    """A cell's simulation effort for the job order (largest first packs the pool best)."""
    c = t.cell(name)
    return (c.get("transistors") or 2 * c["sites"]) * len(c.get("inputs", [])) * len(c.get("outputs", []))


def write_libs(names=None, jobs=None, out_dir=None, update=False, work=None):
    """Characterise names (default: the whole table) at all corners; write the three Liberty files.

    update=True (`python -m sa13 liberty CELL...`): only names are characterised; every other
    released cell keeps its group from the committed file in lib/ unchanged, in table order, so
    adding one cell does not cost a full run (the groups are independent: see the determinism
    test). A released cell with no group there is an error. out_dir other than lib/: everything is
    simulated again (no cache) in run folders under work (default build/char/)."""
    names = names or list(release.released_cells())
    unknown = [n for n in names if n not in release.released_cells()]
    if unknown:
        raise ToolError(f"not released cells (unknown or withheld by the adder bench): {', '.join(unknown)}")
    jobs = jobs or min(3 * len(names), max(1, len(os.sched_getaffinity(0))))
    out_dir = Path(out_dir) if out_dir else LIB_DIR
    work = Path(work) if work else WORK
    t0 = time.time()
    results, failed, tot_arcs, tot_pts, done = {}, {}, 0, 0, 0
    tot_tp, tot_cpu = 0, 0.0
    corners = ("typ", "slow", "fast")

    def finished(n, st):
        nonlocal done, tot_arcs, tot_pts, tot_tp, tot_cpu
        done += 1
        if n in failed:
            print(f"char {n}: FAILED {failed[n]} [{done}/{len(names)} cells, {time.time() - t0:.0f} s]",
                  flush=True)
            return
        tot_arcs += st["arcs"]
        tot_pts += st["points"]
        tot_tp += st.get("timepoints", 0)
        tot_cpu += st.get("cpu_s", 0.0)
        print(f"char {n}: {st['arcs']} arcs, {st['points']} points, {st['seconds']:.1f} s, "
              f"{st.get('cpu_s', 0.0):.0f} CPU s [{done}/{len(names)} cells, {time.time() - t0:.0f} s]", flush=True)

    todo = []
    for n in names:
        try:
            # a regeneration into another folder (the determinism test) simulates everything again
            data, st = _cached(n, corners) if out_dir == LIB_DIR else (None, None)
        except ToolError as e:
            failed[n] = str(e)
            finished(n, None)
            continue
        if data is None:
            todo.append(n)
        else:
            results[n] = data
            finished(n, st)
    todo.sort(key=_cost, reverse=True)
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        # a cell's corners are queued as soon as its typ probe has fixed its load index
        pending = {ex.submit(_loads_job, n, work): n for n in todo}
        probing, probe_cpu = set(pending), {}
        parts = {}
        while pending:
            fin, _ = wait(pending, return_when=FIRST_COMPLETED)
            for f in fin:
                n = pending.pop(f)
                got = f.result()
                if f in probing:                # a load-index job
                    _, ld, err, probe_cpu[n] = got
                    if err:
                        failed[n] = err
                        finished(n, None)
                        continue
                    parts[n] = {}
                    pending.update({ex.submit(_corner_job, n, c, ld, work): n for c in corners})
                    continue
                _, c, d, st = got
                if d is None:
                    failed.setdefault(n, st["error"])
                parts[n][c] = (d, st)
                if len(parts[n]) < len(corners):
                    continue
                if n in failed:
                    finished(n, None)
                    continue
                sts = [parts[n][k][1] for k in corners]
                st = {"arcs": sts[0]["arcs"], **{k: sum(x[k] for x in sts) for k in
                                                  ("points", "transients", "timepoints", "seconds", "cpu_s")}}
                st["cpu_s"] += probe_cpu[n]    # the load index's probes and max_capacitance search
                data = {k: parts[n][k][0] for k in corners}
                # the cache serves lib/ only; a regeneration elsewhere (CI, the benchmark) keeps none
                results[n] = (_store(n, corners, data, st) if out_dir == LIB_DIR
                              else json.loads(json.dumps(data, sort_keys=True)))
                finished(n, st)
    wall = time.time() - t0
    asked = set(names)    # update mode: a named cell that failed is left out, not taken from lib/
    names = [n for n in names if n in results]
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for c in ("typ", "slow", "fast"):
        name = f"sa13rings_{CORNERS[c].lib_name}"
        if update:
            old = (LIB_DIR / f"{name}.lib").read_text()
            kept = {n: cell_group(old, n) for n in release.released_cells() if n not in asked}
            missing = [n for n, g in kept.items() if g is None]
            if missing:
                raise ToolError(f"released but not in lib/{name}.lib (characterise them too): {', '.join(missing)}")
            cells = [results[n][c] if n in results else kept[n] for n in release.released_cells()
                     if n in results or n in kept]
        else:
            cells = [results[n][c] for n in names]
        text = liberty(name, CORNERS[c], cells, t.CELLS)
        p = out_dir / f"{name}.lib"
        p.write_text(text)
        paths.append(p)
    bench = {"cells": len(names), "arcs": tot_arcs, "transients": tot_pts, "timepoints": tot_tp, "corners": 3,
             "jobs": jobs, "wall_s": round(wall, 1), "cpu_s": round(tot_cpu, 1), "failed": failed}
    print(f"characterised {len(names)} cells, {tot_arcs} arcs x 3 corners, {tot_pts} transients, "
          f"{tot_tp} time points in {wall:.1f} s wall on {jobs} jobs, {tot_cpu:.0f} CPU s of ngspice")
    if out_dir == LIB_DIR:   # a test regenerating into a scratch folder keeps the real figures
        WORK.mkdir(parents=True, exist_ok=True)
        (WORK / "benchmark.json").write_text(json.dumps(bench, indent=1) + "\n")
    if failed:
        print(f"NOT characterised (left out of the Liberty): {', '.join(sorted(failed))}")
    return paths, bench


def cmd_lib(args):
    """liberty [-jN] [--out DIR] [CELL...]: with CELLs, only those are characterised and the other
    released cells keep their groups from lib/ (written to lib/, or to DIR with --out); --out DIR
    alone regenerates everything into DIR (CI compares it with lib/)."""
    jobs, out = None, None
    while args and args[0].startswith("-"):
        if args[0].startswith("-j"):
            jobs = int(args[0][2:])
            args = args[1:]
        elif args[0] == "--out" and len(args) > 1:
            out = Path(args[1])
            args = args[2:]
        else:
            raise ToolError(f"liberty: unknown option {args[0]}")
    work = out / "work" if out else None
    _, bench = write_libs(args or None, jobs=jobs, update=bool(args), out_dir=out, work=work)
    return 1 if bench["failed"] else 0


def cmd_bench(args):
    """lib-bench: the whole released library at three corners, every cell simulated again, on the
    cores this process may use (run it under taskset -c 0,1); figures to reports/lib_bench.json."""
    out = t.BUILD / "lib-bench"
    cores = len(os.sched_getaffinity(0))
    _, bench = write_libs(None, jobs=cores, out_dir=out, work=out / "work")
    import datetime
    import subprocess
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=t.ROOT, capture_output=True,
                            text=True).stdout.strip() or None
    # the run that made the figure (issue 20: every report names its run)
    rec = {**{k: bench[k] for k in ("cells", "arcs", "transients", "timepoints", "wall_s", "cpu_s")}, "cores": cores,
           "complete": not bench["failed"], "target_s": 1200, "commit": commit,
           "date": datetime.date.today().isoformat()}
    p = t.ROOT / "reports" / "lib_bench.json"
    p.write_text(json.dumps(rec, indent=1) + "\n")
    print(f"lib-bench: {rec['cells']} cells, {rec['arcs']} arcs x 3 corners, {rec['transients']} transients, "
          f"{rec['timepoints']} time points, {rec['wall_s']} s wall on {cores} cores (target 1200 s); wrote {p}")
    return 0 if rec["complete"] else 1
