"""A second route to the Liberty's entries and to the per-cell figures of the reports (issue 14).

The characteriser (sa13/charlib.py) and the report bench (sa13/charreport.py) each produced their
numbers once. This module simulates one sample of each again with decks of its own: every input
of the extracted cell is a PWL source, every output a capacitor; one ngspice run per cell and
corner first solves the operating point of every input vector (the cell's truth table and its
supply current, measured, not read from the function), then runs the jobs (an input up and down
with the other inputs held; each edge a transient of its own that starts from the DC operating
point of the state before it, as the characteriser's do) and writes the waveforms with `wrdata`;
crossings, slews, charges and energies are taken in numpy. Nothing is shared with charlib, charreport, libcheck,
energycheck or adderbench (tests/test_modules.py holds the imports to the extracted netlist, the
corners, the cell table, the Liberty reader and the run folders).

Definitions (as the Liberty states them, measured here by their own means):
  * every table is taken with the outputs the edge switches loaded alike with the table's load,
    the other outputs open.
  * delay: input 50 % to the output's last 50 % crossing in the edge's window; transition: the
    output's last 20 % and 80 % crossings; both the worst (largest) over the arc's sensitising
    side vectors, as the table holds the worst.
  * internal energy of an input edge: VDD x (charge from VDD over the Liberty's energy window -
    the DC supply current of the state the window ends in x its length) - C_load x VDD^2 for each
    rising output (energy_window() states the window). An arc's entry is its share of the edges
    at which its output switches that way, the largest over the side vectors: the whole edge when
    it switches one output; when it switches several, the keeper (booking_output) books the edge
    at the smallest load of the index and the rising output what the loads add (booked()).
  * pin capacitance: charge from the input source during the input ramp / VDD (rise and fall).
  * leakage: VDD x the DC supply current per input vector; the cell value is their mean.
  * timing_sense: from the measured truth table: positive when the output follows the input for
    every side vector that sensitises it, negative when it inverts for every one, else non-unate.
  * max_capacitance: the largest 1-2-5 load at which the output transition of the cell's worst
    arc (fastest input, typ) stays within the target (docs/spec.json); max_transition: the
    largest input transition at which the tables hold (checked by a simulation at that slew).

    python -m sa13.crosscheck [CELL...]   prints every sample of the released cells and its verdict
"""
import itertools
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import libparse, logic, pins, spec
from . import template as t
from .extract import netlist
from .spice import CORNERS, header, run_deck, subckt_ports
from .tools import ToolError, cpu_seconds

WORK = t.BUILD / "crosscheck"
# the Liberty under test: lib/, or SA13_XCHECK_LIB (a regenerated library in a build folder)
LIB_DIR = Path(os.environ.get("SA13_XCHECK_LIB") or t.ROOT / "lib")
LO, HI, MID = spec.LIB["slew_lower_pct"] / 100, spec.LIB["slew_upper_pct"] / 100, spec.LIB["delay_threshold_pct"] / 100
STEP_SHARE = 1 / 40       # the largest time step: this share of the edge (the Liberty's delay +
                          # transition at the point), at least 1 ps and at most 20 ps; the
                          # characteriser uses ngspice's truncation control at trtol 0.1 instead

# Tolerances: |lib - sim| <= tol x |sim| (energies: x max(|sim|, floor x the arc's largest energy)).
# Each is tight enough to catch a factor of 2 (+100 %, -50 %), and stated with its reason.
TOL = {
    # the two routes differ by the characteriser's step control (held to 2 % of a 1 ps reference
    # by its guard) and by STA's bilinear interpolation between grid points at the mid-table sample
    # (up to 3 % seen in reports/characterisation.md, off-grid rows); 5 % leaves 2.5x margin to
    # a rise/fall swap of the inverters at the sample (7-16 % apart) and catches a factor of 2
    "delay": 0.05,
    "transition": 0.05,
    # energies are differences of charges over a window that the two routes choose on their own
    # (the characteriser 6 R C, here 8 x the edge's delay + transition); 10 % covers the window
    # and the step, the floor keeps entries near zero (a falling output's short-circuit energy)
    # from failing on a few aJ
    "energy": 0.10,
    "energy_floor": 0.05,
    # DC operating points of the same netlist: only the solver's tolerances differ
    "leakage": 0.02,
    # the same definition, the same circuit and the same ideal source: step control only
    "fo4": 0.03,
    # the pin capacitance: a mean of input charges over the whole 7x7 table, re-measured at the same
    # points (integrals of the input current over the ramp; step control only); also its range
    "cin_mean": 0.03,
}
CORNER_ORDER = ("typ", "slow", "fast")


# ------------------------------------------------------------------ the Liberty under test

class Lib:
    """The entries of one cell of a Liberty file, as an STA tool reads them."""

    def __init__(self, path, cell):
        self.path = Path(path)
        lib = libparse.cell_from_text(self.path, cell)
        if lib is None:
            raise ToolError(f"{cell} not in {self.path}")
        self.g, self.name = lib, cell

    def pin(self, name):
        p = self.g.one("pin", name)
        if p is None:
            raise ToolError(f"{self.name}: no pin {name} in {self.path}")
        return p

    def timing(self, pin, out):
        for tg in self.pin(out).find("timing"):
            if tg.attrs.get("related_pin") == pin:
                return tg
        return None

    def power(self, pin, out):
        for ip in self.pin(out).find("internal_power"):
            if ip.attrs.get("related_pin") == pin:
                return ip
        return None

    def arcs(self):
        """[(pin, out, timing_sense)] in the order the Liberty lists them."""
        out = []
        for p in self.g.find("pin"):
            for tg in p.find("timing"):
                out.append((tg.attrs["related_pin"], p.args[0], tg.attrs.get("timing_sense")))
        return out

    def leakage(self):
        """({when: pW}, cell_leakage_power)."""
        whens = {lp.attrs.get("when", ""): float(lp.attrs["value"]) for lp in self.g.find("leakage_power")}
        return whens, float(self.g.attrs["cell_leakage_power"])

    def table(self, group, kind):
        tb = group.table(kind) if group is not None else None
        if tb is None:
            raise ToolError(f"{self.name}: no {kind} table")
        return tb


def interp(table, x, y):
    """Bilinear interpolation in (index_1, index_2), linear extrapolation beyond the edges: what
    OpenSTA does with an NLDM table (written here again, not taken from the reader)."""
    i1, i2, v = table

    def at(idx, q):
        k = int(np.clip(np.searchsorted(idx, q) - 1, 0, len(idx) - 2))
        return k, (q - idx[k]) / (idx[k + 1] - idx[k])
    a, fa = at(i1, x)
    b, fb = at(i2, y)
    return ((1 - fa) * ((1 - fb) * v[a][b] + fb * v[a][b + 1]) + fa * ((1 - fb) * v[a + 1][b] + fb * v[a + 1][b + 1]))


def mid_point(table):
    """The sample point: geometric middle of the 4th/5th slew and the 4th/5th load of the index
    (0.28 ns, 0.14 x max_capacitance here): inside the table, on no grid line, so the Liberty
    value is interpolated as an STA tool would."""
    i1, i2, _ = table
    return math.sqrt(i1[3] * i1[4]), math.sqrt(i2[3] * i2[4])


# ------------------------------------------------------------------ decks

@dataclass
class Job:
    """One job: `pin` up at T0 and down at T0 + window, the other inputs at `side`; each edge is a
    transient of its own from the settled state before it (segments())."""
    pin: str
    side: dict
    slew: float                 # ns, 20-80 %
    loads: dict                 # {out: pF}: every output's load (an output left out: 1 aF)
    window: float               # s
    tag: str = ""
    step: float = 2e-12         # s, the largest time step
    e_window: float = None      # s, the energy window (the Liberty's definition), None: the whole window
    tstop: float = None
    marks: list = None          # [(t start, ramp s, rising, slew ns)]: these edges of `pin` instead of
                                # one up and down (ramp_charge jobs)
    extra: list = field(default_factory=list)   # more deck lines (a fan-out bench)

    @property
    def ramp(self):
        return self.slew / (HI - LO) * 1e-9


T0 = 50e-12
CPU = {}         # ngspice CPU seconds by kind of run (ops, arc, cin, cmax, ...) in this process


class Cell:
    """An extracted cell in the benches of this module (pins bound by name, supplies by role)."""

    def __init__(self, name):
        self.name = name
        spec_ = t.cell(name)
        self.inputs, self.outputs = list(spec_.get("inputs", [])), list(spec_.get("outputs", []))
        self.path = Path(netlist(name))
        self.ports = subckt_ports(self.path.read_text(), name)
        sup = t.supplies(name)
        self.power, self.ground = sup["power"], sup["ground"]

    def line(self, iname, conn):
        conn = {**conn, self.power: "vdd", self.ground: "0"}
        missing = [p for p in self.ports if p not in conn]
        if missing:
            raise ToolError(f"{self.name}: pins {missing} left unbound in the cross-check bench")
        return f"X{iname} " + " ".join(conn[p] for p in self.ports) + f" {self.name}"

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))


def _pwl(points):
    return "[ " + " ".join(f"{a:.6e} {b:.6g}" for a, b in points) + " ]"


def segments(job, vdd):
    """[(offset s, tstop s, PWL points of the pin)]: one transient for each input edge of a job,
    each from the DC operating point of the state before its edge, the edge at T0 of its own time
    axis (job time = its time + offset) and running to the next edge's start (the last to the
    job's end)."""
    if job.marks:
        edges_ = [(t_, ramp, rising) for t_, ramp, rising, _ in job.marks]
        tend = job.tstop
    else:
        edges_ = [(T0, job.ramp, True), (T0 + job.window, job.ramp, False)]
        tend = job.tstop or T0 + 2 * job.window
    out = []
    for m, (t_, ramp, rising) in enumerate(edges_):
        nxt = edges_[m + 1][0] if m + 1 < len(edges_) else tend
        lo, hi = (0.0, vdd) if rising else (vdd, 0.0)
        # RAMP_POINTS corners along the ramp: breakpoints, so the ramp is resolved by that many
        # time points whatever the step elsewhere (the input charge is integrated over it)
        pts = [(0.0, lo)] + [(T0 + ramp * i / RAMP_POINTS, lo + (hi - lo) * i / RAMP_POINTS)
                             for i in range(RAMP_POINTS + 1)]
        out.append((t_ - T0, T0 + nxt - t_, pts))
    return out


def read_job(cell, corner, wd, k, job, vdd):
    """The waveforms of job k on the job's time axis: each edge's transient from its edge on (the
    first from 0), the one before it up to and with its last point."""
    parts = []
    for m, (off, tstop, _) in enumerate(segments(job, vdd)):
        f = wd / f"j{k}_{m}.txt"
        if not f.exists():
            raise ToolError(f"{cell.name} {corner}: transient {k}.{m} ({job.pin} {job.side}) wrote nothing (see {wd})")
        a = np.loadtxt(f, skiprows=1, ndmin=2)
        a[:, 0] += off
        parts.append(a if m == 0 else a[a[:, 0] > off + T0])
    a = np.concatenate(parts)
    w = {"t": a[:, 0], "in": a[:, 1]}
    for m, o in enumerate(cell.outputs):
        w[o] = a[:, 2 + m]
    w["idd"] = a[:, 2 + len(cell.outputs)]
    w["iin"] = a[:, 3 + len(cell.outputs)]
    return w


def run(cell, corner, jobs, tag, ops=True):
    """One ngspice run: the operating point of every input vector (when ops) and the transients
    of jobs. Returns ({vector: {"v": {out: V}, "idd": A, "iin": {pin: A}}}, [waveforms per job])."""
    c = CORNERS[corner]
    vdd = c.vdd
    d = [header(c, f"crosscheck {cell.name} {corner} {tag}"), f".include {cell.path.resolve()}",
         f"Vdd vdd 0 {vdd}"]
    for p in cell.inputs:
        d.append(f"Vi_{p} i_{p} 0 PWL(0 0 1 0)")
    conn = {p: f"i_{p}" for p in cell.inputs}
    conn.update({o: f"o_{o}" for o in cell.outputs})
    d.append(cell.line("dut", conn))
    for o in cell.outputs:
        d.append(f"Cl_{o} o_{o} 0 1e-18")
    for j in jobs:
        d += j.extra
    wd = WORK / cell.name / corner / tag
    wd.mkdir(parents=True, exist_ok=True)
    for f in wd.glob("j*.txt"):
        f.unlink()
    d += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    vecs = cell.vectors() if ops else []
    for k, v in enumerate(vecs):
        for p, b in zip(cell.inputs, v):
            d.append(f"alter @vi_{p}[pwl] = {_pwl([(0, b * vdd), (1, b * vdd)])}")
        d.append("op")
        for o in cell.outputs:
            d.append(f'echo "@@ op{k}_v_{o} $&v(o_{o})"')
        d.append(f'echo "@@ op{k}_idd $&i(vdd)"')
        for p in cell.inputs:
            d.append(f'echo "@@ op{k}_iin_{p} $&i(vi_{p})"')
        d.append("destroy all")
    for k, j in enumerate(jobs):
        # each input edge of a job is a transient of its own from the DC operating point of the
        # state before it (the inputs held, the cell settled: the Liberty's definition, issue 29),
        # written to j<k>_<m>.txt and joined on the job's time axis by read_job()
        for m, (off, tstop, pts) in enumerate(segments(j, vdd)):
            for p in cell.inputs:
                lv = pts if p == j.pin else [(0, j.side[p] * vdd), (1, j.side[p] * vdd)]
                d.append(f"alter @vi_{p}[pwl] = {_pwl(lv)}")
            for o in cell.outputs:
                d.append(f"alter cl_{o} = {max(j.loads.get(o, 0.0), 1e-6) * 1e-12:.6e}")
            d.append(f"tran {min(j.step, 1e-12):.3e} {tstop:.6e} 0 {j.step:.3e}")
            outs = " ".join(f"v(o_{o})" for o in cell.outputs)
            d.append(f"wrdata {(wd / f'j{k}_{m}.txt').resolve()} v(i_{j.pin}) {outs} i(vdd) i(vi_{j.pin})")
            d.append("destroy all")
    d += ['echo "@@ END 1"', ".endc", ".end", ""]
    c0 = cpu_seconds(children_only=True)
    res = run_deck(wd, "xc", "\n".join(d))
    CPU[tag.rstrip("0123456789")] = CPU.get(tag.rstrip("0123456789"), 0.0) + cpu_seconds(children_only=True) - c0
    opres = {}
    for k, v in enumerate(vecs):
        got = {"v": {o: res.get(f"op{k}_v_{o}") for o in cell.outputs}, "idd": res.get(f"op{k}_idd"),
               "iin": {p: res.get(f"op{k}_iin_{p}") for p in cell.inputs}}
        if got["idd"] is None or any(x is None for x in got["v"].values()):
            raise ToolError(f"{cell.name} {corner}: operating point of {v} failed (see {wd})")
        opres[v] = got
    waves = [read_job(cell, corner, wd, k, j, vdd) for k, j in enumerate(jobs)]
    return opres, waves


# ------------------------------------------------------------------ measurements on waveforms

def crossing(tm, v, level, a, b, last=True):
    """Time of the last (or first) crossing of level by v within [a, b], linear between samples."""
    m = (tm >= a) & (tm <= b)
    ts, vs = tm[m], v[m] - level
    s = np.nonzero(np.diff(np.sign(vs)) != 0)[0]
    if not len(s):
        return None
    k = s[-1] if last else s[0]
    return float(ts[k] - vs[k] * (ts[k + 1] - ts[k]) / (vs[k + 1] - vs[k]))


def integral(tm, y, a, b):
    m = (tm > a) & (tm < b)
    x = np.r_[a, tm[m], b]
    return float(np.trapezoid(np.interp(x, tm, y), x))


def edges(cell, corner, job, w, opres, out):
    """The two output edges of one job at output `out`: [{edge, delay, transition, energy, cin}]
    (ns, ns, pJ, pF); an output that does not switch in a window gives no edge."""
    vdd = CORNERS[corner].vdd
    tm = w["t"]
    res = []
    for k, (a, b) in enumerate(((T0, T0 + job.window), (T0 + job.window, T0 + 2 * job.window))):
        vin = 1 if k == 0 else 0
        state = tuple(vin if p == job.pin else job.side[p] for p in cell.inputs)
        prev = tuple(1 - vin if p == job.pin else job.side[p] for p in cell.inputs)
        v_end, v_start = opres[state]["v"][out], opres[prev]["v"][out]
        if abs(v_end - v_start) < MID * vdd:
            continue
        rising = v_end > v_start
        t_in = crossing(tm, w["in"], MID * vdd, a, b)
        t_out = crossing(tm, w[out], MID * vdd, a, b)
        t_lo = crossing(tm, w[out], LO * vdd, a, b)
        t_hi = crossing(tm, w[out], HI * vdd, a, b)
        if None in (t_in, t_out, t_lo, t_hi):
            raise ToolError(f"{cell.name} {corner} {job.pin}->{out} {job.side}: output did not cross within "
                            f"the {job.window * 1e9:.2f} ns window (see {WORK / cell.name})")
        # settled: the output at the window's end within 2 % of VDD of its DC level
        v_last = float(np.interp(b - 1e-12, tm, w[out]))
        if abs(v_last - v_end) > 0.02 * vdd:
            raise ToolError(f"{cell.name} {corner} {job.pin}->{out}: output {v_last:.3f} V not settled to "
                            f"{v_end:.3f} V within {job.window * 1e9:.2f} ns")
        idc = opres[state]["idd"]
        be = a + job.e_window if job.e_window else b
        e_vdd = -(integral(tm, w["idd"], a, be) - idc * (be - a)) * vdd
        e = e_vdd - (job.loads.get(out, 0.0) * 1e-12 * vdd * vdd if rising else 0.0)
        q_in = integral(tm, w["iin"], a, a + job.ramp) - opres[prev]["iin"][job.pin] * job.ramp
        res.append({"edge": "rise" if rising else "fall", "input": "rise" if vin else "fall",
                    "delay": (t_out - t_in) * 1e9, "transition": abs(t_hi - t_lo) * 1e9,
                    "energy": e * 1e12, "cin": abs(q_in) / vdd * 1e12, "window": job.window})
    return res


RAMP_POINTS = 10
CIN_SETTLE = 2


def ramp_job(lib, cell, tt, pin, out, side, load, vdd, tag):
    """One transient at one load with the input up and down at every slew of the index: the input
    charges of the pin capacitance's definition (charge during the ramp / VDD) at 7 table points."""
    tg = lib.timing(pin, out)
    slews = lib.table(tg, "cell_rise")[0]
    marks, t_ = [], T0
    for s in slews:
        ramp = s / (HI - LO) * 1e-9
        d = max(interp(lib.table(tg, k), s, load) for k in ("cell_rise", "cell_fall"))
        tr = max(interp(lib.table(tg, k), s, load) for k in ("rise_transition", "fall_transition"))
        w = 0.2e-9 + ramp + CIN_SETTLE * (d + tr) * 1e-9
        for rising in (True, False):
            marks.append((t_, ramp, rising, s))
            t_ += w
    return Job(pin, side, slews[0], loaded(cell, tt, pin, side, load), 0.0, tag, 500e-12, None, t_, marks)


def ramp_charges(cell, job, w, opres, vdd):
    """[(slew ns, rising, C pF)]: the charge from the input source during each ramp / VDD (the DC
    input current of the state before the edge taken out)."""
    out = []
    for t_, ramp, rising, s in job.marks:
        prev = tuple((0 if rising else 1) if p == job.pin else job.side[p] for p in cell.inputs)
        q = integral(w["t"], w["iin"], t_, t_ + ramp) - opres[prev]["iin"][job.pin] * ramp
        out.append((s, rising, abs(q) / vdd * 1e12))
    return out


def cell_edges(cell, corner, job, w, opres):
    """Both windows of a job seen as the whole cell: [{input, dirs {out: rise|fall}, energy}] with
    energy = VDD x (charge from VDD over the energy window - DC x its length) - the loads' C x VDD^2
    of the outputs that rise (pJ)."""
    vdd = CORNERS[corner].vdd
    tm = w["t"]
    res = []
    for k, (a, b) in enumerate(((T0, T0 + job.window), (T0 + job.window, T0 + 2 * job.window))):
        vin = 1 if k == 0 else 0
        state = tuple(vin if p == job.pin else job.side[p] for p in cell.inputs)
        prev = tuple(1 - vin if p == job.pin else job.side[p] for p in cell.inputs)
        dirs = {}
        for o in cell.outputs:
            v0, v1 = opres[prev]["v"][o], opres[state]["v"][o]
            if abs(v1 - v0) >= MID * vdd:
                dirs[o] = "rise" if v1 > v0 else "fall"
        be = a + job.e_window
        e = -(integral(tm, w["idd"], a, be) - opres[state]["idd"] * (be - a)) * vdd
        e -= sum(job.loads[o] * 1e-12 * vdd * vdd for o, d in dirs.items() if d == "rise")
        res.append({"input": "rise" if vin else "fall", "dirs": dirs, "energy": e * 1e12})
    return res


# ------------------------------------------------------------------ from the truth table

def measured_truth(cell, opres, vdd):
    """{vector: {out: 0|1}} from the operating points (an output between 10 % and 90 % is an error)."""
    tt = {}
    for v, r in opres.items():
        tt[v] = {}
        for o, x in r["v"].items():
            if not spec.level_ok(x, 1, vdd) and not spec.level_ok(x, 0, vdd):
                raise ToolError(f"{cell.name}: output {o} at {x:.3f} V for inputs {v}: neither level")
            tt[v][o] = 1 if x > MID * vdd else 0
    return tt


def sensitising(cell, tt, pin, out):
    """[(side {pin: bit}, output rises with the input)] of arc pin -> out in the measured table."""
    k = cell.inputs.index(pin)
    out_ = []
    for v in tt:
        if v[k]:
            continue
        hi = v[:k] + (1,) + v[k + 1:]
        if tt[v][out] != tt[hi][out]:
            out_.append(({p: b for p, b in zip(cell.inputs, v) if p != pin}, tt[hi][out] == 1))
    return out_


def switching(cell, tt, pin, side):
    """The outputs that switch when `pin` toggles with the other inputs at `side`."""
    k = cell.inputs.index(pin)
    lo = tuple(0 if p == pin else side[p] for p in cell.inputs)
    hi = lo[:k] + (1,) + lo[k + 1:]
    return [o for o in cell.outputs if tt[lo][o] != tt[hi][o]]


def booking_output(cell, tt, pin):
    """The output that switches on every edge of `pin` that switches any output: it books the part
    of an edge's energy that no load adds (booked())."""
    sides = [dict(zip([p for p in cell.inputs if p != pin], v))
             for v in itertools.product((0, 1), repeat=len(cell.inputs) - 1)]
    active = [sd for sd in sides if switching(cell, tt, pin, sd)]
    for o in cell.outputs:
        if all(o in switching(cell, tt, pin, sd) for sd in active):
            return o
    raise ToolError(f"{cell.name}: no output switches on every edge of {pin}")


def sense_of(cases):
    ups = {up for _, up in cases}
    if not ups:
        return None
    return "non_unate" if len(ups) == 2 else ("positive_unate" if True in ups else "negative_unate")


def when_vector(cell, when):
    """The input vector of a Liberty `when` condition like "A&!B"."""
    lits = {}
    for term in when.split("&"):
        term = term.strip()
        neg = term.startswith("!")
        lits[term.lstrip("!")] = 0 if neg else 1
    if set(lits) != set(cell.inputs):
        raise ToolError(f"{cell.name}: when {when!r} does not name every input")
    return tuple(lits[p] for p in cell.inputs)


# ------------------------------------------------------------------ checks

def within(lib, sim, tol, floor=0.0):
    """The one comparison of this module: |lib - sim| <= tol x max(|sim|, floor)."""
    return abs(lib - sim) <= tol * max(abs(sim), floor)


def row(cell, corner, entry, where, lib, sim, tol, floor=0.0, exact=False):
    """One sample: exact (equal) or within tol; a value missing on either side fails."""
    ok = (lib == sim) if exact else (lib is not None and sim is not None and within(lib, sim, tol, floor))
    err = None if exact or not sim or lib is None else (lib - sim) / abs(sim)
    return {"cell": cell, "corner": corner, "entry": entry, "where": where, "lib": lib, "sim": sim,
            "tol": None if exact else tol, "error": err, "ok": bool(ok)}


def window_for(lib_times, ramp, k=4):
    """An edge's window: 1 ns + the ramp + k x (the Liberty's delay + transition there): k = 4 settles
    the output within 1 % (20-80 % is 1.4 time constants), for the energy; 3 for crossings only."""
    return 1e-9 + ramp + k * sum(lib_times) * 1e-9


PROBE = (0.01, 0.02)      # ns, pF: the characteriser's drive probe (fastest slew, 20 fF)


def energy_window(lib, pin, outs, slew, load):
    """The window the Liberty's internal energy is defined over (README, "Characterisation speed and
    energies"): 6 x R x C + 3 x the arc's intrinsic delay + 3 ramps + 0.3 ns after the input edge,
    R = the output transition at the drive probe / (ln 4 x 20 fF), the intrinsic delay the delay
    there; both read from the Liberty's own tables (the worst vector's), the largest over the arcs
    from pin to the outputs outs the edge switches (one window settles them all). A cell that
    settles within the window books the same energy over any longer one; sa13_fa_hybrid does not
    (its supply current decays as 1/t for hundreds of ns after an S edge), so the window is part
    of the entry."""
    tgs = [lib.timing(pin, o) for o in outs]
    tr = max(interp(lib.table(tg, k), *PROBE) for tg in tgs for k in ("rise_transition", "fall_transition"))
    td = max(interp(lib.table(tg, k), *PROBE) for tg in tgs for k in ("cell_rise", "cell_fall"))
    r = tr / (math.log(4) * PROBE[1])                   # kOhm
    ramp = slew / (HI - LO)                              # ns
    return (0.3 + 3 * td + 6 * r * load + 3 * ramp) * 1e-9


def sample_plan(names=None):
    """[(cell, corner, arc index)]: each released combinational cell once, the corners and the
    arcs taken in turn down the cell table, so each corner's file and each kind of arc is seen."""
    from . import release
    rel = release.released_cells()
    names = names or [n for n in rel if t.kind(n) in ("logic", "tie")]
    plan = []
    for k, n in enumerate(names):
        if t.kind(n) not in ("logic", "tie"):
            raise ToolError(f"{n}: kind {t.kind(n)} is not covered by the cross-check (logic and tie cells)")
        plan.append((n, CORNER_ORDER[k % 3], k))
    return plan


NOT_COVERED = ("sequential", "tap", "fill", "decap", "switch", "isolation", "retention")


def lib_file(corner, libdir=None):
    return Path(libdir or LIB_DIR) / f"sa13rings_{CORNERS[corner].lib_name}.lib"


def measure(name, corner, arc_no=0, libdir=None):
    """The simulations behind one cell's samples at one corner (the Liberty only sizes the windows
    and names the arc and the point): a record that compare() holds a Liberty against."""
    lib = Lib(lib_file(corner, libdir), name)
    cell = Cell(name)
    vdd = CORNERS[corner].vdd
    opres, _ = run(cell, corner, [], "ops")
    rec = {"cell": name, "corner": corner, "vdd": vdd, "leak_pw": {v: -r["idd"] * vdd * 1e12 for v, r in opres.items()}}
    if not cell.inputs:
        rec["levels"] = {o: opres[()]["v"][o] for o in cell.outputs}
        return rec
    tt = measured_truth(cell, opres, vdd)
    rec["truth"] = tt
    arcs = lib.arcs()
    if not arcs:
        raise ToolError(f"{name}: no timing arc in {lib.path}")
    pin, out, _ = arcs[arc_no % len(arcs)]
    tg = lib.timing(pin, out)
    slew, load = mid_point(lib.table(tg, "cell_rise"))
    maxtr = float(lib.pin(pin).attrs["max_transition"])
    cases = sensitising(cell, tt, pin, out)
    timed = [o for o in cell.outputs if lib.timing(pin, o) is not None]

    def jobs_at(lb, p, o, s, c, cases_, tag, energy=False, tt_=tt, loads=None):
        """One job per side vector: its switching outputs loaded alike with c (or as loads gives),
        the window long enough for every output the edge switches, the energy window the Liberty's."""
        out_ = []
        for side, _ in cases_:
            sw = [q for q in switching(cell, tt_, p, side) if lb.timing(p, q) is not None] or [o]
            times = [interp(lb.table(lb.timing(p, q), k), s, c) for q in sw for k in ("cell_rise", "cell_fall")]
            trans = [interp(lb.table(lb.timing(p, q), k), s, c) for q in sw
                     for k in ("rise_transition", "fall_transition")]
            edge = max(times) + max(trans)
            w = window_for([max(times), max(trans)], s / (HI - LO) * 1e-9, 4 if energy else 3)
            ew = energy_window(lb, p, sw, s, c) if energy else None
            step = min(20e-12, max(1e-12, STEP_SHARE * edge * 1e-9))
            out_.append(Job(p, side, s, loads or loaded(cell, tt_, p, side, c), max(w, ew or 0.0), tag, step, ew))
        return out_
    # every side vector of the pin at which an output switches: the internal energy booked on an
    # arc is a share of the whole edge (booked()), which needs every output's arc at the same edges
    sides = [(sd, None) for sd in {tuple(sorted(sd.items())): sd for o in timed
                                   for sd, _ in sensitising(cell, tt, pin, o)}.values()]
    multi = len(cell.outputs) > 1
    c0 = lib.table(tg, "cell_rise")[1][0]
    # an edge that switches every output, each output at its own load: the sampled output at the
    # sample's load, the others alike, 5x heavier and 5x lighter (a tool sums the arcs at their loads)
    both = next((sd for sd, _ in cases if all(o in switching(cell, tt, pin, sd) for o in cell.outputs)), None)
    spreads = [{o: load if o == out else load * f for o in cell.outputs} for f in (1.0, 5.0, 0.2)] if multi else []
    at = sorted({load, c0} | {c for sp in spreads for c in sp.values()}) if multi else [load]
    jobs = [j for c in at for j in jobs_at(lib, pin, out, slew, c, sides if multi else cases, f"e{c:.6g}", True)]
    jobs += jobs_at(lib, pin, out, maxtr, load, cases, "maxtr")
    if both is not None:
        jobs += [j for sp in spreads for j in jobs_at(lib, pin, out, slew, max(sp.values()), [(both, None)],
                                                      "spread", True, loads=sp)]
    _, waves = run(cell, corner, jobs, f"arc{arc_no}", ops=False)
    # whole: {(load, side): cell_edges()} of the edges with the switching outputs alike; spread:
    # {(each output's load): cell_edges()} of the edge that switches every output, at unequal loads
    got, whole, spread = {}, {}, {}
    for j, w in zip(jobs, waves):
        if j.tag == "spread":
            spread[tuple(j.loads[o] for o in cell.outputs)] = cell_edges(cell, corner, j, w, opres)
            continue
        if j.tag.startswith("e"):
            c = max(j.loads.values())          # the edge's switching outputs, alike
            whole[(c, tuple(sorted(j.side.items())))] = cell_edges(cell, corner, j, w, opres)
            if c != load or out not in switching(cell, tt, pin, j.side):
                continue
        for e in edges(cell, corner, j, w, opres, out):
            got.setdefault("mid" if j.tag.startswith("e") else j.tag, []).append({**e, "side": j.side})
    rec.update({"pin": pin, "out": out, "slew": slew, "load": load, "maxtr": maxtr, "edges": got,
                "c0": c0, "whole": whole, "spread": spread,
                "keeper": booking_output(cell, tt, pin) if multi else out,
                "spreads": spreads if both is not None else [], "both": both})
    rec["cin"] = pin_capacitance(lib, cell, opres, tt, pin, vdd, corner, arc_no)
    # max_capacitance belongs to typ (the load index is fixed there): the arc to `out` with the
    # slowest transition at the fastest slew and max_capacitance, at that load and the next 1-2-5
    tlib = Lib(lib_file("typ", libdir), name)
    cmax = float(tlib.pin(out).attrs["max_capacitance"])
    fast_slew = tlib.table(tlib.timing(pin, out), "rise_transition")[0][0]
    tarcs = [p for p, o, _ in tlib.arcs() if o == out]
    worst = max(tarcs, key=lambda p: max(interp(tlib.table(tlib.timing(p, out), k), fast_slew, cmax)
                                         for k in ("rise_transition", "fall_transition")))
    if corner == "typ":
        topres, ttt = opres, tt
    else:
        topres, _ = run(cell, "typ", [], "ops")
        ttt = measured_truth(cell, topres, CORNERS["typ"].vdd)
    wcases = sensitising(cell, ttt, worst, out)
    ladder = _ladder(cmax)
    cj = jobs_at(tlib, worst, out, fast_slew, ladder[0], wcases, "cmax", tt_=ttt)
    cj += [Job(j.pin, j.side, j.slew, loaded(cell, ttt, j.pin, j.side, ladder[1]),
               j.window * ladder[1] / ladder[0], "cmax_next", j.step * ladder[1] / ladder[0]) for j in cj]
    _, waves = run(cell, "typ", cj, f"cmax{arc_no}", ops=False)
    tr = {}
    for j, w in zip(cj, waves):
        for e in edges(cell, "typ", j, w, topres, out):
            tr[j.tag] = max(tr.get(j.tag, 0.0), e["transition"])
    rec["cmax"] = {"arc": f"{worst}->{out}", "ladder": ladder, "transition": [tr["cmax"], tr["cmax_next"]]}
    return rec


def loaded(cell, tt, pin, side, c):
    """The outputs an edge of pin switches at side, each loaded with c (pF); the others are left open
    (1 aF): the Liberty's tables are characterised so."""
    return {o: c for o in switching(cell, tt, pin, side)}


def booked(rec, o, side, c, edge):
    """The share of an input edge's internal energy that the Liberty books on arc pin -> o (pJ), the
    edge at side vector `side`, input `edge` (rise/fall), its switching outputs at c (README, "One
    transient for every output an edge switches"): the whole edge when it switches one output; when
    it switches several, the keeper (booking_output) books the edge at the smallest load of the
    index, the output that rises books what the loads add, any other output 0."""
    whole = rec["whole"]
    key = tuple(sorted(side.items()))
    e = next(x for x in whole[(c, key)] if x["input"] == edge)
    if len(e["dirs"]) < 2:
        return e["energy"] if o in e["dirs"] else None
    e0 = next(x for x in whole[(rec["c0"], key)] if x["input"] == edge)
    rising = [q for q, d in e["dirs"].items() if d == "rise"]
    if len(rising) != 1:
        raise ToolError(f"{rec['cell']}: an edge of {rec['pin']} at {side} switches {e['dirs']}: no booking")
    return ((e0["energy"] if o == rec["keeper"] else 0.0) + (e["energy"] - e0["energy"] if o == rising[0] else 0.0))


def worst_booked(rec, o, c, odir):
    """The Liberty's entry of arc pin -> o for o's edge odir at load c: the largest booked share over
    the side vectors at which o switches that way (the table holds the worst)."""
    vals = []
    for (c_, key), es in rec["whole"].items():
        if c_ != c:
            continue
        for e in es:
            if e["dirs"].get(o) == odir:
                vals.append(booked(rec, o, dict(key), c, e["input"]))
    if not vals:
        raise ToolError(f"{rec['cell']} {rec['corner']}: no {odir} edge of {o} simulated at {c} pF")
    return max(vals)


def pin_capacitance(lib, cell, opres, tt, pin, vdd, corner, arc_no):
    """The pin capacitance as the Liberty defines it, measured again: for each arc from the pin, the
    ramp charge at every table point, the largest over the arc's sensitising vectors; then per
    edge the mean over the table, the largest over the arcs, and the range over every point."""
    jobs, keys = [], []
    for p, o, _ in lib.arcs():
        if p != pin:
            continue
        loads = lib.table(lib.timing(p, o), "cell_rise")[1]
        for side, _ in sensitising(cell, tt, p, o):
            for c in loads:
                jobs.append(ramp_job(lib, cell, tt, p, o, side, c, vdd, "cin"))
                keys.append((o, c))
    _, waves = run(cell, corner, jobs, f"cin{arc_no}", ops=False)
    tab = {}        # (out, edge) -> {(slew, load): largest over vectors}
    for (o, c), j, w in zip(keys, jobs, waves):
        for s_, rising, q in ramp_charges(cell, j, w, opres, vdd):
            d = tab.setdefault((o, "rise" if rising else "fall"), {})
            d[(s_, c)] = max(d.get((s_, c), 0.0), q)
    res = {}
    for e in ("rise", "fall"):
        per_arc = [v for (o, e_), v in tab.items() if e_ == e]
        res[e] = max(sum(v.values()) / len(v) for v in per_arc)
        res[f"{e}_range"] = (min(min(v.values()) for v in per_arc), max(max(v.values()) for v in per_arc))
    res["transients"] = len(jobs)
    return res


def compare(rec, libdir=None, libfile=None):
    """Rows (see row()) of a Liberty against one cell's record of measure(): every entry type."""
    name, corner, vdd = rec["cell"], rec["corner"], rec["vdd"]
    lib = Lib(libfile or lib_file(corner, libdir), name)
    cell = Cell(name)
    rows = []
    whens, total = lib.leakage()
    if not cell.inputs:
        rows.append(row(name, corner, "cell_leakage_power", "", total, rec["leak_pw"][()], TOL["leakage"]))
        for o, v in rec["levels"].items():
            rows.append(row(name, corner, "function", o, lib.pin(o).attrs.get("function"),
                            "1" if v > MID * vdd else "0", None, exact=True))
        return rows
    tt, pin, out, slew, load, got = rec["truth"], rec["pin"], rec["out"], rec["slew"], rec["load"], rec["edges"]
    tg, pw = lib.timing(pin, out), lib.power(pin, out)

    def worst_of(tag, edge, key):
        vals = [e[key] for e in got.get(tag, []) if e["edge"] == edge]
        if not vals:
            raise ToolError(f"{name} {corner} {pin}->{out}: no {edge} edge measured at {tag}")
        return max(vals)
    where = f"{pin}->{out} slew {slew:.4g} ns load {load:.4g} pF"
    for entry, key, edge in (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
                             ("rise_transition", "transition", "rise"), ("fall_transition", "transition", "fall")):
        rows.append(row(name, corner, entry, where, interp(lib.table(tg, entry), slew, load),
                        worst_of("mid", edge, key), TOL["delay" if key == "delay" else "transition"]))
    ptabs = {k: lib.table(pw, k) for k in ("rise_power", "fall_power")}
    scale = max(abs(v) for k in ptabs for r in ptabs[k][2] for v in r)
    for entry, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        rows.append(row(name, corner, f"internal_power {entry}", where + (" (a share of each edge, booked once)"
                        if len(cell.outputs) > 1 else ""), interp(ptabs[entry], slew, load),
                        worst_booked(rec, out, load, edge), TOL["energy"], TOL["energy_floor"] * scale))
    for sp in rec["spreads"]:
        # an edge that switches every output, each at its own load: what a tool sums over the
        # switching arcs against the simulation of that edge. Each entry is the worst of its
        # vectors, so the expected sum is the edge plus what each entry's worst vector books above
        # this edge's share (both simulated here at that output's load, the outputs alike). The
        # shares can cancel (a pass output charged from the input books -C x VDD^2), so the
        # tolerance is taken of their magnitudes; an edge booked twice is off by a whole part
        for e in rec["spread"][tuple(sp[o] for o in cell.outputs)]:
            expected, summed, mags, parts = e["energy"], 0.0, 0.0, []
            for o, d in e["dirs"].items():
                v = interp(lib.table(lib.power(pin, o), f"{d}_power"), slew, sp[o])
                w = worst_booked(rec, o, sp[o], d)
                expected += w - booked(rec, o, rec["both"], sp[o], e["input"])
                summed += v
                mags += abs(w)
                parts.append(f"{o} {d} at {sp[o]:.4g} pF {v:.4g}")
            rows.append(row(name, corner, "internal_power sum over arcs",
                            f"{pin} {e['input']} at {rec['both']}: {', '.join(parts)} pJ; the edge simulated "
                            f"{e['energy']:.4g} pJ", summed, expected, TOL["energy"], mags))
    # timing_sense, and the arcs themselves: every input/output pair against the measured table
    for p in cell.inputs:
        for o in cell.outputs:
            sim = sense_of(sensitising(cell, tt, p, o))
            tg_ = lib.timing(p, o)
            rows.append(row(name, corner, "timing_sense", f"{p}->{o}",
                            tg_.attrs.get("timing_sense") if tg_ is not None else None, sim, None, exact=True))
    # pin capacitance: the mean ramp charge over the table (largest over the pin's arcs), measured
    # again at every point; a pass-transistor input has no range (sa13/pins.py, sa13/passpin.py)
    pin_g = lib.pin(pin)
    cin = rec["cin"]
    at = f"{pin}: mean over the table of {cin['transients']} transients"
    for e in ("rise", "fall"):
        rows.append(row(name, corner, f"{e}_capacitance", at, float(pin_g.attrs[f"{e}_capacitance"]), cin[e],
                        TOL["cin_mean"]))
        rng = pin_g.attrs.get(f"{e}_capacitance_range")
        if pin in pins.pass_inputs(name):
            rows.append(row(name, corner, f"{e}_capacitance_range", f"{pin}: a pass-transistor input has none",
                            rng, None, None, exact=True))
        else:
            for k, end in enumerate(("min", "max")):
                rows.append(row(name, corner, f"{e}_capacitance_range", f"{pin} {end} over the table",
                                float(rng[k]) if isinstance(rng, list) else None, cin[f"{e}_range"][k], TOL["cin_mean"]))
    rows.append(row(name, corner, "capacitance", at, float(pin_g.attrs["capacitance"]),
                    0.5 * (cin["rise"] + cin["fall"]), TOL["cin_mean"]))
    # max_transition: inside the slew index, and the tables hold there (a simulation at that slew)
    maxtr = float(pin_g.attrs["max_transition"])
    slew_index = lib.table(tg, "cell_rise")[0]
    rows.append(row(name, corner, "max_transition", f"{pin} within the slew index (largest {slew_index[-1]:g} ns)",
                    maxtr <= slew_index[-1] * (1 + 1e-9), True, None, exact=True))
    for entry, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
        rows.append(row(name, corner, "max_transition", f"{pin}->{out} {entry} at slew {rec['maxtr']:g} ns load {load:.4g} pF",
                        interp(lib.table(tg, entry), rec["maxtr"], load), worst_of("maxtr", edge, "delay"), TOL["delay"]))
    # max_capacitance: the largest 1-2-5 load whose transition (worst arc, fastest slew, typ) is
    # within the target
    target = spec.LIB["target_transition_ns"]
    cm = rec["cmax"]
    rows.append(row(name, corner, "max_capacitance",
                    f"{out}: transition of {cm['arc']} at {cm['ladder'][0]:g} pF {cm['transition'][0]:.3f} ns, at "
                    f"{cm['ladder'][1]:g} pF {cm['transition'][1]:.3f} ns (target {target:g} ns, typ)",
                    float(lib.pin(out).attrs["max_capacitance"]),
                    largest_within(cm["ladder"], cm["transition"], target), None, exact=True))
    # leakage: every `when` and the cell's mean
    sims = {}
    for w_, val in whens.items():
        v = when_vector(cell, w_)
        sims[v] = rec["leak_pw"][v]
        rows.append(row(name, corner, "leakage_power", w_, val, sims[v], TOL["leakage"]))
    rows.append(row(name, corner, "cell_leakage_power", f"mean of {len(sims)} vectors", total,
                    sum(sims.values()) / len(sims), TOL["leakage"]))
    # the function attribute against the measured table
    for o in cell.outputs:
        fn = lib.pin(o).attrs.get("function")
        agree = all(logic.evaluate(fn, dict(zip(cell.inputs, v))) == tt[v][o] for v in tt)
        rows.append(row(name, corner, "function", o, fn if agree else f"{fn} (disagrees with the simulation)",
                        fn, None, exact=True))
    return rows


def check_cell(name, corner, arc_no=0, libdir=None):
    return compare(measure(name, corner, arc_no, libdir), libdir)


def _ladder(c):
    """(c, the next 1-2-5 value above c)."""
    e = math.floor(math.log10(c) + 1e-9)
    m = round(c / 10 ** e, 6)
    nxt = {1: 2, 2: 5, 5: 10}.get(m)
    if nxt is None:
        raise ToolError(f"max_capacitance {c} is not a 1-2-5 value")
    return c, round(nxt * 10 ** e, 12)


def largest_within(ladder, transitions, target):
    """The largest of the ladder's loads whose transition is within the target (None: neither)."""
    ok = [c for c, tr in zip(ladder, transitions) if tr <= target]
    return max(ok) if ok else None


# ------------------------------------------------------------------ reports/characterisation figures

FIGURES = t.ROOT / "reports" / "characterisation.json"
REPORT_SLEW, REPORT_LOAD = 0.1, 0.01      # ns, pF: the report's internal energy point


def first_arc(cell, tt):
    """The report's arc: the first input to the first output it switches, at the first side vector
    (in counting order) on which the output rises with the input, else the first on which it falls."""
    for o in cell.outputs:
        for p in cell.inputs:
            cases = sensitising(cell, tt, p, o)
            if cases:
                ups = [c for c in cases if c[1]]
                return p, o, (ups or cases)[0][0], cases
    raise ToolError(f"{cell.name}: no input switches an output")


def fo4(cell, corner, pin, out, side):
    """An ideal 20 ps ramp into a copy of the cell, the cell under test, four copies on its output
    (side inputs of all at `side`): the mean of the output's rise and fall delay, 50 %-50 % (ps)."""
    c = CORNERS[corner]
    vdd = c.vdd
    d = [header(c, f"crosscheck FO4 {cell.name} {corner}"), f".include {cell.path.resolve()}", f"Vdd vdd 0 {vdd}",
         f"Vs src 0 PWL(0 0 50e-12 0 70e-12 {vdd} 1.57e-9 {vdd} 1.59e-9 0)"]
    for p, b in side.items():
        d.append(f"Vside_{p} side_{p} 0 {b * vdd}")

    def copy(iname, a, y):
        conn = {p: (a if p == pin else f"side_{p}") for p in cell.inputs}
        conn.update({o: (y if o == out else f"nc_{iname}_{o}") for o in cell.outputs})
        return cell.line(iname, conn)
    d += [copy("shape", "src", "a"), copy("dut", "a", "b")] + [copy(f"ld{k}", "b", f"l{k}") for k in range(4)]
    wd = WORK / cell.name / corner / "fo4"
    wd.mkdir(parents=True, exist_ok=True)
    f = wd / "fo4.txt"
    if f.exists():
        f.unlink()
    d += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "tran 1e-12 3.1e-9 0 1e-12",
          f"wrdata {f.resolve()} v(a) v(b)", 'echo "@@ END 1"', ".endc", ".end", ""]
    run_deck(wd, "fo4", "\n".join(d))
    a = np.loadtxt(f, skiprows=1)
    tm, va, vb = a[:, 0], a[:, 1], a[:, 2]
    h = MID * vdd
    ds = []
    for lo, hi in ((0.0, 1.55e-9), (1.55e-9, 3.1e-9)):
        ti, to = crossing(tm, va, h, lo, hi), crossing(tm, vb, h, lo, hi)
        if ti is None or to is None:
            raise ToolError(f"{cell.name} {corner}: FO4 output did not switch (see {wd})")
        ds.append(to - ti)
    return 0.5 * sum(ds) * 1e12


def report_sample(name, corner, libdir=None):
    """One cell's figures of reports/characterisation.json at one corner, simulated again: FO4 (ps),
    Cin (fF, the mean of the first arc's rise and fall input charge over the 7x7 table), leakage
    (pW, the mean over the input vectors), internal energy (fJ, the mean of the first arc's worst
    rise and fall energy at 0.1 ns and 10 fF)."""
    lib = Lib(lib_file(corner, libdir), name)
    cell = Cell(name)
    vdd = CORNERS[corner].vdd
    opres, _ = run(cell, corner, [], "rops")
    tt = measured_truth(cell, opres, vdd)
    pin, out, side, cases = first_arc(cell, tt)
    # Cin: the first arc's own table (the report's definition), not the largest over the pin's arcs
    jobs = [ramp_job(lib, cell, tt, pin, out, sd, c, vdd, "rcin") for sd, _ in cases
            for c in lib.table(lib.timing(pin, out), "cell_rise")[1]]
    ew = energy_window(lib, pin, [out], REPORT_SLEW, REPORT_LOAD)
    tg = lib.timing(pin, out)
    edge = max(interp(lib.table(tg, k), REPORT_SLEW, REPORT_LOAD) for k in ("cell_rise", "cell_fall")) + \
        max(interp(lib.table(tg, k), REPORT_SLEW, REPORT_LOAD) for k in ("rise_transition", "fall_transition"))
    w = max(window_for([edge, 0.0], REPORT_SLEW / (HI - LO) * 1e-9), ew)
    step = min(20e-12, max(1e-12, STEP_SHARE * edge * 1e-9))
    ejobs = [Job(pin, sd, REPORT_SLEW, {out: REPORT_LOAD}, w, "rE", step, ew) for sd, _ in cases]
    _, waves = run(cell, corner, jobs + ejobs, "report", ops=False)
    tab = {}
    for j, wv in zip(jobs, waves[:len(jobs)]):
        for s_, rising, q in ramp_charges(cell, j, wv, opres, vdd):
            key = (s_, j.loads[out], rising)
            tab[key] = max(tab.get(key, 0.0), q)
    cin = sum(tab.values()) / len(tab) * 1e3
    en = {}
    for j, wv in zip(ejobs, waves[len(jobs):]):
        for e in edges(cell, corner, j, wv, opres, out):
            en[e["edge"]] = max(en.get(e["edge"], -1e9), e["energy"])
    leak = sum(-r["idd"] * vdd * 1e12 for r in opres.values()) / len(opres)
    return {"cell": name, "corner": corner, "arc": f"{pin}->{out}", "side": side,
            "fo4": fo4(cell, corner, pin, out, side), "cin": cin, "leakage": leak,
            "e_int": 0.5 * (en["rise"] + en["fall"]) * 1e3}


def report_rows(sample, figures=None):
    """Rows of reports/characterisation.json (our cell's figures) against report_sample()."""
    figures = figures if figures is not None else json.loads(FIGURES.read_text())
    name, corner = sample["cell"], sample["corner"]
    fig = next((r for r in figures if r.get("cell") == name and r.get("corner") == corner), None)
    if fig is None or "error" in fig:
        raise ToolError(f"{name} {corner} not in {FIGURES}")
    cin, leak, e = fig["ours"]
    return [row(name, corner, "report fo4", sample["arc"], fig["fo4"], sample["fo4"], TOL["fo4"]),
            row(name, corner, "report cin", sample["arc"], cin, sample["cin"], TOL["cin_mean"]),
            row(name, corner, "report leakage", "mean over the vectors", leak, sample["leakage"], TOL["leakage"]),
            row(name, corner, "report e_int", f"{sample['arc']} at 0.1 ns, 10 fF", e, sample["e_int"], TOL["energy"])]


def report_plan():
    """[(cell, corner)]: the released cells of reports/characterisation.json, typ and slow in turn."""
    from . import release
    names = []
    for r in json.loads(FIGURES.read_text()):
        if r.get("cell") not in names and r.get("cell") in release.released_cells():
            names.append(r["cell"])
    return [(n, ("typ", "slow")[k % 2]) for k, n in enumerate(names)]


# ------------------------------------------------------------------ what a power tool sums

def cycle_energy(name, corner, pin, side, load, driver="sa13_inv_x1", slew=0.1, libdir=None, libs=()):
    """A driver (ideal ramp -> `driver`) into `pin` of cell `name`, its other inputs at `side`, every
    output loaded with `load` pF; the input up and down once. Returns the simulated energy of that
    cycle (pJ: the driver's and the cell's supplies, less their DC currents) and, for each Liberty
    folder in libs, the energy a power tool books for the same cycle from it: the driver's internal
    energy at its load (the pin's `capacitance`), the switching energy of the pin's net (that
    capacitance x VDD^2 a cycle), the cell's internal energy summed over the arcs of the outputs
    that switch (each at the input slew the driver's table gives, and `load`), and the switching
    energy of those outputs' nets (load x VDD^2 a cycle)."""
    c = CORNERS[corner]
    vdd = c.vdd
    cell, drv = Cell(name), Cell(driver)
    din, dout = drv.inputs[0], drv.outputs[0]
    W = 6e-9 if corner != "slow" else 10e-9
    ramp = slew / (HI - LO) * 1e-9
    d = [header(c, f"crosscheck cycle {name} {pin}"), f".include {cell.path.resolve()}"]
    if drv.path != cell.path:
        d.append(f".include {drv.path.resolve()}")
    d += [f"Vdrv vdrv 0 {vdd}", f"Vdut vdut 0 {vdd}",
          f"Vsrc src 0 PWL(0 0 {T0:.4e} 0 {T0 + ramp:.4e} {vdd} {T0 + W:.4e} {vdd} {T0 + W + ramp:.4e} 0)"]
    d.append(f"X{driver}_d " + " ".join({din: "src", dout: "p", drv.power: "vdrv", drv.ground: "0"}[q]
                                        for q in drv.ports) + f" {driver}")
    conn = {pin: "p", **{q: f"s_{q}" for q in side}, **{o: f"o_{o}" for o in cell.outputs}}
    d.append(f"Xdut " + " ".join({**conn, cell.power: "vdut", cell.ground: "0"}[q] for q in cell.ports) + f" {name}")
    d += [f"Vs_{q} s_{q} 0 {b * vdd}" for q, b in side.items()]
    d += [f"Cl_{o} o_{o} 0 {load * 1e-12:.5e}" for o in cell.outputs]
    wd = WORK / name / corner / f"cycle_{pin}"
    wd.mkdir(parents=True, exist_ok=True)
    f = wd / "cycle.txt"
    if f.exists():
        f.unlink()
    outs = " ".join(f"v(o_{o})" for o in cell.outputs)
    d += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          "op", 'echo "@@ dlo $&i(vdrv)"', 'echo "@@ ulo $&i(vdut)"', "destroy all",
          f"alter @vsrc[pwl] = [ 0 {vdd} 1 {vdd} ]", "op", 'echo "@@ dhi $&i(vdrv)"', 'echo "@@ uhi $&i(vdut)"',
          "destroy all",
          f"alter @vsrc[pwl] = [ 0 0 {T0:.4e} 0 {T0 + ramp:.4e} {vdd} {T0 + W:.4e} {vdd} {T0 + W + ramp:.4e} 0 ]",
          f"tran 1e-12 {T0 + 2 * W:.4e} 0 2e-12", f"wrdata {f.resolve()} v(p) {outs} i(vdrv) i(vdut)",
          'echo "@@ END 1"', ".endc", ".end", ""]
    res = run_deck(wd, "cycle", "\n".join(d))
    a = np.loadtxt(f, skiprows=1)
    tm = a[:, 0]
    idrv, idut = a[:, 2 + len(cell.outputs)], a[:, 3 + len(cell.outputs)]
    e = 0.0
    for (lo, hi), key in (((T0, T0 + W), "hi"), ((T0 + W, T0 + 2 * W), "lo")):
        e += -(integral(tm, idrv, lo, hi) - res[f"d{key}"] * (hi - lo)) * vdd
        e += -(integral(tm, idut, lo, hi) - res[f"u{key}"] * (hi - lo)) * vdd
    # which outputs switch, and how, on the pin's rise (the driver inverts: src up = pin down)
    lo_v = tuple(0 if q == pin else side[q] for q in cell.inputs)
    hi_v = tuple(1 if q == pin else side[q] for q in cell.inputs)
    booked = {}
    for folder in libs:
        lb, ld = Lib(lib_file(corner, folder), name), Lib(lib_file(corner, folder), driver)
        cpin = float(lb.pin(pin).attrs["capacitance"])
        tg, pw = ld.timing(din, dout), ld.power(din, dout)
        parts = {"driver internal": interp(ld.table(pw, "rise_power"), slew, cpin)
                 + interp(ld.table(pw, "fall_power"), slew, cpin),
                 "pin net": cpin * 1e-12 * vdd * vdd * 1e12, "cell internal": 0.0, "output nets": 0.0}
        for pin_edge, dedge in (("fall", "fall"), ("rise", "rise")):   # src up: pin falls; src down: pin rises
            s_pin = interp(ld.table(tg, f"{dedge}_transition"), slew, cpin)
            a_, b_ = (hi_v, lo_v) if pin_edge == "fall" else (lo_v, hi_v)
            for o in cell.outputs:
                va, vb = bool(logic.evaluate(lb.pin(o).attrs["function"], dict(zip(cell.inputs, a_)))), \
                    bool(logic.evaluate(lb.pin(o).attrs["function"], dict(zip(cell.inputs, b_))))
                if va == vb:
                    continue
                parts["cell internal"] += interp(lb.table(lb.power(pin, o), "rise_power" if vb else "fall_power"),
                                                 s_pin, load)
                parts["output nets"] += 0.5 * load * 1e-12 * vdd * vdd * 1e12
        booked[str(folder)] = {**parts, "total": sum(parts.values())}
    return {"sim": e * 1e12, "booked": booked}


def unequal_loads(name, corner, pin, side, spread, slew=0.1, libs=(None,)):
    """One input edge of a multi-output cell (pin up and down, the other inputs at side) with its
    outputs at unequal loads (spread {out: pF}): for each input edge that switches several outputs,
    the simulated internal energy (pJ), the sum of the outputs' shares that booked() gives from this
    side vector's own simulations at equal loads (each output's share at its own load: the
    booking's error alone), and for each Liberty folder in libs (None: lib/) what a tool sums over
    the switching arcs at their loads (each entry the worst of its vectors). Every job is
    integrated over the Liberty's energy window at the largest load of the spread."""
    lib = Lib(lib_file(corner, libs[0]), name)
    cell = Cell(name)
    opres, _ = run(cell, corner, [], "ops")
    tt = measured_truth(cell, opres, CORNERS[corner].vdd)
    sw = switching(cell, tt, pin, side)
    if len(sw) < 2:
        return []
    c0 = lib.table(lib.timing(pin, sw[0]), "cell_rise")[1][0]
    cmax = max(spread.values())
    times = [interp(lib.table(lib.timing(pin, o), k), slew, cmax) for o in sw
             for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    ew = energy_window(lib, pin, sw, slew, cmax)
    w = max(window_for([max(times), max(times)], slew / (HI - LO) * 1e-9), ew)
    step = min(20e-12, max(1e-12, STEP_SHARE * 2 * max(times) * 1e-9))
    alikes = sorted(set(spread.values()) | {c0})
    jobs = [Job(pin, side, slew, spread, w, "u", step, ew)] + [Job(pin, side, slew, loaded(cell, tt, pin, side, c), w,
                                                                   "u", step, ew) for c in alikes]
    _, waves = run(cell, corner, jobs, "unequal", ops=False)
    es = [cell_edges(cell, corner, j, wv, opres) for j, wv in zip(jobs, waves)]
    key = tuple(sorted(side.items()))
    rec = {"cell": name, "pin": pin, "c0": c0, "keeper": booking_output(cell, tt, pin),
           "whole": {(c, key): e for c, e in zip(alikes, es[1:])}}
    rows = []
    for e in es[0]:
        sums = {}
        for folder in libs:
            lb = Lib(lib_file(corner, folder), name)
            sums[str(folder or "lib")] = sum(interp(lb.table(lb.power(pin, o), f"{d}_power"), slew, spread[o])
                                             for o, d in e["dirs"].items())
        # two other splits of the same equal-load simulations, for comparison: the keeper books the
        # whole edge at its own load; each switching output books an equal part of what the loads add
        d = {c: next(x["energy"] for x in es[1 + k] if x["input"] == e["input"]) for k, c in enumerate(alikes)}
        rows.append({"input": e["input"], "dirs": e["dirs"], "sim": e["energy"],
                     "shares": sum(booked(rec, o, side, spread[o], e["input"]) for o in e["dirs"]), "libs": sums,
                     "keeper_all": d[spread[rec["keeper"]]],
                     "halves": d[c0] + sum(d[spread[o]] - d[c0] for o in e["dirs"]) / len(e["dirs"])})
    return rows


def unequal_table(names, corners=("typ", "slow"), pin="A", libs=(None,), pairs=((0.01, 0.05), (0.05, 0.01)),
                  slews=(0.1,)):
    """Markdown rows of unequal_loads(): each cell and corner, each side vector at which an edge of
    pin switches several outputs, the outputs at each pair of loads (pF, in the cell's output order),
    each input slew (ns)."""
    out = []
    for n in names:
        cell = Cell(n)
        for corner in corners:
            for v in itertools.product((0, 1), repeat=len(cell.inputs) - 1):
                side = dict(zip([p for p in cell.inputs if p != pin], v))
                for pair, slew in itertools.product(pairs, slews):
                    spread = dict(zip(cell.outputs, pair))
                    for r in unequal_loads(n, corner, pin, side, spread, slew, libs):
                        out.append(f"| {n} | {corner} | {pin} {r['input']} at {slew:g} ns, {side} | "
                                   + ", ".join(f"{o} {d} {spread[o] * 1e3:g} fF" for o, d in r["dirs"].items())
                                   + f" | {1e3 * r['sim']:.2f} | {1e3 * (r['shares'] - r['sim']):+.2f} | "
                                   + " | ".join(f"{1e3 * x:.2f} ({1e3 * (x - r['sim']):+.2f})"
                                                for x in r["libs"].values()) + " |")
    return out


def check_all(names=None, libdir=None):
    rows = []
    for n, corner, k in sample_plan(names):
        rows += check_cell(n, corner, k, libdir)
    return rows


def main(argv):
    rows = check_all(argv or None)
    bad = [r for r in rows if not r["ok"]]
    for r in rows:
        err = f"{100 * r['error']:+.2f} %" if r["error"] is not None else ""
        print(f"{'ok  ' if r['ok'] else 'FAIL'} {r['cell']} {r['corner']} {r['entry']} [{r['where']}] "
              f"lib {r['lib']} sim {r['sim']} {err}")
    print(f"{len(rows) - len(bad)} of {len(rows)} samples agree")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ToolError, t.CellError, FileNotFoundError, KeyError) as e:
        print(f"{Path(__file__).stem}: {e}", file=sys.stderr)
        sys.exit(2)
