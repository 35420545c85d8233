"""Flip-flop characterisation: clocked sequences in ngspice, beside charlib's combinational sweeps.

A cell's flip-flop comes from the table through template.ff(): its clock (rising edge), data pin,
optional clear, and which output is the state (IQ) or its complement (IQN). A latch's operating
point is not unique, so every transient starts the flop from a known state: an init clock edge
captures the old value (or the clear holds it) before the edge that is measured.

What is simulated (criteria and counts: docs/spec.json "sequential"; README):
- rising_edge CLK -> each output: 7x7 over the clock slew index x the cell's load index, both outputs
  loaded alike; 50 %-50 % delay, 20-80 % transition, and the edge's internal energy (supply charge
  over the edge window x VDD, minus the leakage of the state it settles to, minus C x VDD^2 of the
  rising output), booked half to each output's internal_power (both switch on that edge and the
  tools add the two);
- clear / preset (the clear pin -> each output): 7x7 over the clear pin's slew x load, the worse of
  the two clock levels;
- setup_rising, hold_rising (data), recovery_rising, removal_rising (clear): 3x3 over the constrained
  pin's slew x the clock slew, each by a search to a fixed resolution inside one ngspice process (search_lines);
- min_pulse_width: CLK high and low, clear low (worse clock level), over the constraint slew index;
- leakage per state (a DC sweep that walks the inputs to the state, so the latches keep the value
  written on the way), input capacitance (charge of the input source over its ramp / VDD) and the
  passive internal power of each input (the clock with D held at Q, both states).

Charges are integrated by the simulator itself (spice.charge_meter), as in charlib. The netlist and
the simulation settings are charlib's (a charlib.Netlist and a charlib.Sim are passed in).
"""
import itertools
import json
import math
import re
import time
from pathlib import Path

from . import spec
from . import template as t
from .liberty import DELAY_PCT, PROBE_LOAD, SLEW_HI_PCT, SLEW_LO_PCT, SLEWS, drive_load_index
from .spice import CORNERS, END, QSCALE, charge_meter, header, instance, run_deck, short_small_resistors
from .tools import ToolError, cpu_seconds

SEQ = spec.SEQ
CONSTRAINT_SLEWS = SEQ["constraint_slew_index_ns"]
PUSHOUT = SEQ["pushout"]
STEPS = SEQ["resolution_halvings"]      # a search ends within its bracket / 2**STEPS
# The constraint search (search_lines): where it runs, not what it reports (the resolution is
# STEPS halvings of the bracket either way). GALLOP: the first blind step from a bracket's end, in
# units of the resolution dl, after a guess from two neighbours inside a table or one along its
# edge (or the bracket's middle). Q_USABLE: a margin q (1 at the limit) the interpolation uses;
# below, a run too far on the passing side to tell (the pushout of a data edge inside a slow clock
# ramp sits near 0.4 far from the limit); above, no crossing or a full swing. SLOPE0: the offset
# over which ln q grows by 1 near the limit, until a check has measured it. TRUST: a secant step
# goes at most this many times the distance of its two points beyond the last.
GALLOP = {"inside": 4, "edge": 32}
Q_USABLE = (0.5, 5.0)
SLOPE0 = 20e-12
TRUST = 4
MARGIN = SEQ["bracket_margin_ns"] * 1e-9
LEVEL_LOW, LEVEL_HIGH = spec.LEVEL_LOW, spec.LEVEL_HIGH
T0 = 0.05e-9            # s: the first edge of a transient
INIT_SLEW = SLEWS[0]    # ns: the init edges and the data edges that are not swept
EPS = 1e-13             # s: keeps the corner points of a triangular pulse apart
# ohm: the charge meters' DC resistor. At 1 TOhm the meter node turns a pA of Newton noise in the
# input currents into a volt, and the transient's operating point of a flip-flop failed to converge
# (slow corner); at 1 GOhm (a 100 us time constant) it converges, and the droop over a window
# (v/R x window, with v0/R taken out) stays below 1e-3 of the charge measured.
METER_R = 1e9


def ramp(slew_ns):
    """0-100 % time (s) of a linear ramp whose 20-80 % time is slew_ns."""
    return slew_ns / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100) * 1e-9


def _num(x):
    return f"{x:.9e}"


def min_expr(a, b):
    """min(a, b) as an expression ngspice's `let` and Python both evaluate."""
    return f"(({a}) + ({b}) - abs(({a}) - ({b}))) / 2"


def max_expr(*xs):
    """max of the expressions, as ngspice's `let` evaluates it."""
    m = xs[0]
    for x in xs[1:]:
        m = f"(({m}) + ({x}) + abs(({m}) - ({x}))) / 2"
    return m


class Wave:
    """An input as levels 0/1 joined by linear ramps: PWL points (time, volts). A time or a level
    may be an expression in x (the offset a constraint search moves); evaluate() gives numbers for one x."""

    def __init__(self, vdd, level):
        self.vdd, self.level = vdd, level
        self.pts = [(0.0, level * vdd)]

    def edge(self, t50, rmp, moving=None):
        """A ramp to the other level whose 50 % point is t50 (+ moving, an expression in x)."""
        a, lv = t50 - rmp / 2, self.level
        if moving is None:
            self.pts += [(a, lv * self.vdd), (a + rmp, (1 - lv) * self.vdd)]
        else:
            self.pts += [(f"{_num(a)} + ({moving})", lv * self.vdd),
                         (f"{_num(a + rmp)} + ({moving})", (1 - lv) * self.vdd)]
        self.level = 1 - lv
        return self

    def pulse(self, t50, rmp, moving_first):
        """A pulse to the other level and back, 50 %-50 % width x: the second edge moves
        (moving_first False: first 50 % at t50) or the first (True: second 50 % at t50). A pulse
        narrower than its ramp is a triangle with the same slopes (it peaks below full swing)."""
        lv, v = self.level, self.vdd
        peak = min_expr(_num(rmp), f"({_num(rmp)} + x) / 2 - {_num(EPS)}")
        vp = f"{lv * v} + {(1 - 2 * lv) * v} * ({peak}) / {_num(rmp)}"
        if moving_first:
            start, end = f"{_num(t50 + rmp / 2)} - x - {_num(rmp)}", _num(t50 + rmp / 2)
        else:
            start, end = _num(t50 - rmp / 2), f"{_num(t50 + rmp / 2)} + x"
        self.pts += [(start, lv * v), (f"{start} + {peak}", vp), (f"{end} - {peak}", vp), (end, lv * v)]
        return self

    def evaluate(self, x=0.0):
        out = []
        for tt, vv in self.pts:
            out.append(tuple(float(eval(str(q), {"abs": abs, "x": x})) for q in (tt, vv)))
        return out

    def moving(self):
        return any(isinstance(q, str) for p in self.pts for q in p)


def check_order(waves, xs, what):
    """Every PWL's times strictly increase at each x of xs (else the timeline was built wrong)."""
    for pin, w in waves.items():
        for x in xs:
            ts = [p[0] for p in w.evaluate(x)]
            if any(b <= a for a, b in zip(ts, ts[1:])):
                raise ToolError(f"{what}: {pin} waveform not increasing in time at x={x:.4g}: {ts}")


def _pwl_vector(pts):
    return "[ " + " ".join(f"{_num(a)} {b:.6g}" for a, b in pts) + " ]"


# ---------------------------------------------------------------- criteria (deck text)

def capture_lines(outs, want, t50, t_from, t_end, vdd, lim=None, tag="c"):
    """ngspice lines that set `ok` for a capture: every output o crosses 50 % toward want[o] after
    t_from, its delay from t50 is at most lim[o] (a vector name, None: not judged), and it ends at
    t_end at its level (spec levels). The delays are left in d_<o> (a failed crossing: 1 s). With
    limits (the reference delay x (1 + PUSHOUT)) the margin q is the largest pushout over PUSHOUT
    (1 at the limit; the search's guide, not part of the verdict)."""
    h = DELAY_PCT / 100 * vdd
    L, terms, qs = [], [], []
    for o in outs:
        d, e = f"{tag}d_{o}", f"{tag}e_{o}"
        L.append(f"let {d}t = 1\nmeas tran {d}t when v(out_{o})={h:.6g} {'rise' if want[o] else 'fall'}=1 td={_num(t_from)}\n"
                 f"let {d} = {d}t - {_num(t50)}\nmeas tran {e} find v(out_{o}) at={_num(t_end)}\n")
        terms.append(f"({e} ge {LEVEL_HIGH * vdd:.6g})" if want[o] else f"({e} le {LEVEL_LOW * vdd:.6g})")
        if lim is not None:
            terms.append(f"({d} le {lim[o]})")
            qs.append(f"({d} * {1 + PUSHOUT} / {lim[o]} - 1) / {PUSHOUT}")
    L.append(f"let ok = {' * '.join(terms)}\n")
    if qs:
        L.append(f"let q = {max_expr(*qs)}\n")
    return "".join(L)


def stay_lines(outs, keep, t_from, t_end, vdd, tag="s"):
    """ngspice lines that set `ok` when no output leaves its level keep[o] (spec levels) between
    t_from and t_end (a removal: the clock edge must not capture). The margin q is the largest
    excursion from an output's rail over the distance its level allows (1 at the limit; the
    search's guide, not part of the verdict)."""
    L, terms, qs = [], [], []
    for o in outs:
        m = f"{tag}m_{o}"
        L.append(f"meas tran {m} {'min' if keep[o] else 'max'} v(out_{o}) from={_num(t_from)} to={_num(t_end)}\n")
        terms.append(f"({m} ge {LEVEL_HIGH * vdd:.6g})" if keep[o] else f"({m} le {LEVEL_LOW * vdd:.6g})")
        qs.append(f"({vdd:.6g} - {m}) / {(1 - LEVEL_HIGH) * vdd:.6g}" if keep[o] else f"{m} / {LEVEL_LOW * vdd:.6g}")
    L.append(f"let ok = {' * '.join(terms)}\nlet q = {max_expr(*qs)}\n")
    return "".join(L)


# ---------------------------------------------------------------- the bench

class Bench:
    """A flip-flop at one corner: a PWL source V<pin> per input on net in_<pin>, a load on every
    output (net out_<pin>), the supplies by role; decks are run in workdir (one ngspice a deck)."""

    def __init__(self, nl, corner, sim, workdir, r_est=20.0, t_int=0.2e-9):
        self.nl, self.corner, self.sim = nl, corner, sim
        self.ff = t.ff(nl.name)
        self.vdd = corner.vdd
        self.wd = Path(workdir)
        self.outs = list(nl.outputs)
        self.r, self.t_int = r_est, t_int     # kOhm, s: output drive and clk->Q (window sizes)
        self.stats = {"transients": 0, "timepoints": 0, "decks": 0, "deck_seconds": {}}

    # --- roles
    @property
    def clk(self):
        return self.ff["clock"]

    @property
    def data(self):
        return self.ff["data"]

    @property
    def clear(self):
        return self.ff["clear"]

    def out_level(self, o, state):
        """The level of output o when the flop holds state."""
        return state ^ (self.ff["state"][o] == "IQN")

    def levels(self, state):
        return {o: self.out_level(o, state) for o in self.outs}

    def clear_off(self):
        """The clear pin's inactive level."""
        return 1 - self.ff["clear_active"]

    def settle(self, rmp, c_pf):
        """The window after an edge: charlib's (0.3 ns + intrinsic delay + R x C, plus the ramp)."""
        s = self.sim
        return 0.3e-9 + s.settle_tint * self.t_int + s.settle_rc * self.r * 1e3 * c_pf * 1e-12 + rmp

    def step(self, rmp, c_pf):
        """(tstep, tmax) of a transient: charlib's estimate of one output edge bounds the step."""
        s = self.sim
        edge = max(s.ramp_share * rmp, math.log(4) * self.r * 1e3 * c_pf * 1e-12 + self.t_int)
        if s.max_step is None:
            return edge / 50, edge * s.edge_cap
        return 1e-12, s.max_step

    # --- deck text
    def prelude(self, title, waves, loads, meters=()):
        s = self.sim
        L = [header(self.corner, f"{title} {self.nl.name} {self.corner.name}"),
             (".option klu\n" if s.klu else "") + (f".option trtol={s.trtol}\n" if s.trtol else ""),
             f".include {self.nl.name}.sp\n", f"Vdd vdd 0 {self.vdd}\nVss vss 0 0\n"]
        bind = self.nl.bind_supplies()
        for p in self.nl.inputs:
            w = waves[p]
            L.append(f"V{p} in_{p} 0 PWL({' '.join(f'{_num(a)} {b:.6g}' for a, b in w.evaluate())})\n")
            bind[p] = f"in_{p}"
        for o in self.outs:
            L.append(f"Cl_{o} out_{o} 0 {loads[o] * 1e-12:.6e}\n")
            bind[o] = f"out_{o}"
        L += [charge_meter(m, self.meter_source(m), f"{METER_R:g}") for m in meters]
        L.append(instance("dut", self.nl.name, self.nl.ports, bind))
        return L

    def meter_source(self, m):
        """The source a charge meter (qdd, q<pin>) integrates."""
        return "Vdd" if m == "qdd" else f"V{m[1:]}"

    def _write_netlist(self):
        self.wd.mkdir(parents=True, exist_ok=True)
        text = short_small_resistors(self.nl.text, self.sim.short_ohm) if self.sim.short_ohm else self.nl.text
        (self.wd / f"{self.nl.name}.sp").write_text(text)

    def _alters(self, waves, loads, fixed_only=False):
        L = []
        for p, w in waves.items():
            if fixed_only and w.moving():
                continue
            if not w.moving():
                L.append(f"alter @V{p}[pwl] = {_pwl_vector(w.evaluate())}\n")
        for o, c in (loads or {}).items():
            L.append(f"alter cl_{o} = {c * 1e-12:.6e}\n")
        return L

    # --- a sweep: points of fixed waveforms in one ngspice run
    def sweep(self, points, tag):
        """points: [{"waves": {pin: Wave}, "loads": {out: pF}, "tend": s, "ramp": s (the swept edge),
        "meas": [(key, meas body)], "charges": [(key, meter, ta, tb)]}]. One ngspice run; returns
        per point {key: value} with each charge integrated (C): the integral of the meter's source
        current over [ta, tb]."""
        first = points[0]
        meters = sorted({m for pt in points for _, m, _, _ in pt["charges"]})
        pre = self.prelude(f"{tag}", first["waves"], first["loads"], meters)
        pre.append(".control\nop\n")
        for m in meters:
            pre.append(f"let i0{m} = i({self.meter_source(m)})\necho \"@@ iq_{m} $&i0{m}\"\nalter i{m} = $&i0{m}\n")
        pre.append("destroy all\nsave " + " ".join(f"v(out_{o})" for o in self.outs) + " "
                   + " ".join(f"v(in_{p})" for p in self.nl.inputs) + " " + " ".join(f"v({m})" for m in meters) + "\n")
        bodies = []
        for k, pt in enumerate(points):
            L = self._alters(pt["waves"], pt["loads"])
            tstep, tmax = self.step(pt["ramp"], max(pt["loads"].values()))
            L.append(f"tran {tstep:.4e} {_num(pt['tend'] + 2e-12)} 0 {tmax:.4e}\n")
            for key, body in pt["meas"]:
                L.append(f"meas tran p{k}{key} {body}\n")
            for m in meters:
                L.append(f"meas tran p{k}z_{m} find v({m}) at=0\n")
            for key, m, ta, tb in pt["charges"]:
                L.append(f"meas tran p{k}{key}a find v({m}) at={_num(ta)}\nmeas tran p{k}{key}b find v({m}) at={_num(tb)}\n")
            L.append(f"let p{k}np = length(time)\n")
            keys = [key for key, _ in pt["meas"]] + [f"z_{m}" for m in meters] + \
                [f"{key}{ab}" for key, *_ in pt["charges"] for ab in "ab"] + ["np"]
            L += [f"echo \"@@ p{k}{key} $&p{k}{key}\"\n" for key in keys]
            L.append("destroy all\n")
            bodies.append((L, keys))
        self._write_netlist()
        t0 = time.time()
        res = run_deck(self.wd, tag, "".join(pre + [x for b, _ in bodies for x in b] + [END + ".endc\n.end\n"]),
                       aborted_ok=True)
        self.stats["deck_seconds"][tag] = round(time.time() - t0, 2)
        self.stats["decks"] += 1
        out = []
        for k, (pt, (body, keys)) in enumerate(zip(points, bodies)):
            if any(res.get(f"p{k}{key}") is None for key in keys):
                # a transient that aborted (timestep too small) runs again alone with Gear
                head, rest = pre[0], pre[1:]
                retry = run_deck(self.wd, f"{tag}_p{k}_gear",
                                 "".join([head, ".option method=gear\n"] + rest + body + [END + ".endc\n.end\n"]))
                res.update({x: v for x, v in retry.items() if x.startswith(f"p{k}")})
            got = {key: res.get(f"p{k}{key}") for key in keys}
            bad = [key for key, v in got.items() if v is None]
            if bad:
                raise ToolError(f"{self.nl.name} {self.corner.name} {tag} point {k}: measurement failed: {bad} "
                                f"(see {self.wd})")
            for key, m, ta, tb in pt["charges"]:
                i0 = res[f"iq_{m}"] + got[f"z_{m}"] / METER_R   # the source's DC current at t = 0
                got[key] = (got[f"{key}b"] - got[f"{key}a"]) * QSCALE + i0 * (tb - ta)
            self.stats["transients"] += 1
            self.stats["timepoints"] += int(got["np"])
            out.append(got)
        return out

    # --- a constraint search: checks of one kind in one ngspice run
    def search(self, checks, tag):
        """checks: [{"waves", "loads", "tend", "ramp", "lo", "hi", "verdict": f(lim) -> deck lines
        setting ok and the margin q (lim: {out: vector} or None), "pushout": bool, "guess": a deck
        expression of the earlier checks' results v<k> (None: the bracket's middle), "near": a
        GALLOP key}]. For each check: a reference run at x = hi (it
        must pass; its delays times 1 + PUSHOUT become the limits when pushout), then the search
        (search_lines) on x in [lo, hi]. Returns per check {"value": s (the passing end), "lo": s
        (a failing offset within (hi - lo) / 2**STEPS), "fails", "runs": runs after the reference,
        "ref": {out: delay s}}."""
        first = checks[0]
        w0 = {p: Wave(self.vdd, 0) for p in self.nl.inputs}
        for p, w in first["waves"].items():
            w0[p] = Wave(self.vdd, 0)
            w0[p].pts = [(0.0, w.evaluate(first["hi"])[0][1])]
        pre = self.prelude(tag, w0, first["loads"])
        pre.append(".control\nsave " + " ".join(f"v(out_{o})" for o in self.outs) + "\n")
        lims = {o: f"lim_{o}" for o in self.outs}
        pre.append(search_head(len(checks), list(lims.values())))
        L = []
        for k, ck in enumerate(checks):
            check_order(ck["waves"], (ck["lo"], ck["hi"], 0.5 * (ck["lo"] + ck["hi"])), f"{tag} check {k}")
            tstep, tmax = self.step(ck["ramp"], max(ck["loads"].values()))
            run = [f"tran {tstep:.4e} {_num(ck['tend'] + 2e-12)} 0 {tmax:.4e}\n"]
            moving = []
            for p, w in ck["waves"].items():
                if w.moving():
                    pts = []
                    for j, (a, b) in enumerate(w.pts):
                        ta = a if not isinstance(a, str) else None
                        if ta is None:
                            moving.append(f"let m{p}{j} = {a}\n")
                            a = f"$&m{p}{j}"
                        else:
                            a = _num(a)
                        if isinstance(b, str):
                            moving.append(f"let n{p}{j} = {b}\n")
                            b = f"$&n{p}{j}"
                        else:
                            b = f"{b:.6g}"
                        pts += [a, b]
                    moving.append(f"alter @V{p}[pwl] = [ {' '.join(pts)} ]\n")
            L += self._alters(ck["waves"], ck["loads"], fixed_only=True)
            L += [f"let x = {_num(ck['hi'])}\n"] + moving + run + [ck["verdict"](None)]
            L.append(f"echo \"@@ c{k}ref $&ok\"\n")
            for o in self.outs:
                L.append(f"let {lims[o]} = cd_{o} * {1 + PUSHOUT}\necho \"@@ c{k}d_{o} $&cd_{o}\"\n"
                         if ck["pushout"] else f"let {lims[o]} = 1\n")
            L.append("destroy all\n")
            L.append(search_lines(k, ck["lo"], ck["hi"], ck.get("guess"), ck.get("near", "edge"),
                                  "".join(moving + run), ck["verdict"](lims if ck["pushout"] else None)))
        self._write_netlist()
        t0 = time.time()
        res = run_deck(self.wd, tag, "".join(pre + L + [END + ".endc\n.end\n"]))
        self.stats["deck_seconds"][tag] = round(time.time() - t0, 2)
        self.stats["decks"] += 1
        out = []
        for k, ck in enumerate(checks):
            where = f"{self.nl.name} {self.corner.name} {tag} check {k}"
            if res.get(f"c{k}ref") != 1:
                raise ToolError(f"{where}: the reference (x = {ck['hi']:.4g} s) does not pass (see {self.wd})")
            got = search_result(res, k, ck["lo"], f"{where} (see {self.wd})")
            self.stats["transients"] += 1 + got["runs"]
            out.append({**got, "ref": {o: res.get(f"c{k}d_{o}") for o in self.outs}})
        return out


# ---------------------------------------------------------------- the constraint search (deck text)

# The vectors a search keeps across runs. ngspice's `let` on a vector made before the first
# transient (the constant plot) keeps it across `destroy all`, and everything a transient measures
# (ok, q, the delays) is destroyed with it, so every name here is made at the deck's start. In the
# deck each carries the prefix "sr" (srv<k>: check k's result): a vector of the transient's plot
# with the same name (a node `a` or `b`) would take the assignment instead (seen in a deck whose
# circuit had a node `a`). x, the offset the waveforms move by, keeps its name.
SEARCH_STATE = ("xs", "lo", "hi", "dl", "a", "b", "at", "n", "fails", "bad", "w", "okl", "side", "hv", "tr",
                "s", "sl", "np", "x1", "u1", "x2", "u2", "qu", "uq", "ia", "ib", "ua", "ub")
SEARCH_OUT = ("b", "a", "w", "at", "fails", "n", "dl", "bad")
_SR = re.compile(r"\b(" + "|".join(SEARCH_STATE) + r"|v\d+)\b")


def _sr(text):
    """The search's deck text with its vector names prefixed (SEARCH_STATE)."""
    return _SR.sub(r"sr\1", text)


def search_head(n, extra=()):
    """Deck lines before the first transient: the search's vectors, the results of n checks,
    extra names (the limits), x, and the starting slope of ln q."""
    names = [_sr(v) for v in list(SEARCH_STATE) + [f"v{k}" for k in range(n)]] + list(extra) + ["x"]
    return "".join(f"let {v} = 0\n" for v in names) + _sr(f"let sl = {-1 / SLOPE0:.4e}\n")


def _clamp():
    """Deck lines keeping the next offset xs at least dl inside the bracket (a, b) (the upper bound
    wins when the bracket is narrower than 2 dl: its run then closes the search either way)."""
    return "if xs lt a + dl\nlet xs = a + dl\nend\nif xs gt b - dl\nlet xs = b - dl\nend\n"


def search_lines(k, lo, hi, guess, near, run, verdict):
    """Deck lines of check k's search on x in [lo, hi], after its reference run at hi passed (b = hi).
    run: the lines of one transient at offset x; verdict: the lines setting ok (the criterion)
    and its margin q (1 at the limit).

    The search ends when a passing offset b and a failing one a lie within dl = (hi - lo) /
    2**STEPS, the final interval STEPS bisection steps leave; b is reported. Every offset is
    judged by the criterion alone, so that resolution holds whatever the guesses: they only
    choose where to run. Each run is kept at least dl inside the bracket (a, b), so every run
    shrinks it by at least dl and one landing within dl of an end closes the search.

    Where to run: first at guess. Then, near the limit ln q is close to linear in x (a latch's
    regeneration, exponential in the offset): with a usable q at both ends of the bracket, the
    Illinois regula falsi of ln q between them (an end kept twice has its ln q halved); else the
    secant through the last two usable points, at most TRUST times their distance beyond the last;
    one usable point: its ln q over the slope the previous check ended with (the first check:
    1 / SLOPE0), at most s away. A run whose q is not usable (no crossing, a full swing, or a
    pushout too small to tell) makes a blind step from the end it moved, s (GALLOP[near] x dl,
    doubling), at most half the bracket: a gallop outward from a guess, a bisection once the
    limit is bracketed. At most 4 x STEPS runs; the caller refuses a search that did not close."""
    qlo, qhi = Q_USABLE
    start = guess or f"({_num(lo)} + {_num(hi)}) / 2"
    head = _sr(f"let lo = {_num(lo)}\nlet hi = {_num(hi)}\nlet dl = (hi - lo) / {2 ** STEPS}\n"
            "let a = lo\nlet b = hi\nlet at = 0\nlet n = 0\nlet fails = 0\nlet bad = 0\nlet side = 0\n"
            f"let np = 0\nlet ia = 0\nlet ib = 0\nlet s = {GALLOP[near]} * dl\n"
            f"let xs = {start}\n" + _clamp() + f"let x = xs\nwhile n < {4 * STEPS}\n")
    # judge the run, move the bracket, keep ln q when usable; choose the next offset
    step = _sr(f"let n = n + 1\necho \"## c{k} run $&n x $&x ok $&ok q $&q\"\n"
            f"let qu = (q gt {qlo}) * (q lt {qhi})\n"
            "if qu\nlet uq = ln(q)\nlet x1 = x2\nlet u1 = u2\nlet x2 = x\nlet u2 = uq\nlet np = np + 1\nend\n"
            "let okl = ok\n"
            "if ok\nlet b = x\nlet ib = qu\nlet ub = uq\nif side gt 0\nlet ua = ua / 2\nend\nlet side = 1\n"
            "else\nlet a = x\nlet ia = qu\nlet ua = uq\nlet at = 1\nlet fails = fails + 1\n"
            "if side lt 0\nlet ub = ub / 2\nend\nlet side = -1\nend\n"
            "destroy all\n"
            "if at and b - a le dl * 1.000001\nbreak\nend\n"
            # the next offset
            "let hv = 0\n"
            "if at and ia and ib\nif ua gt 0 and ub lt 0\nlet xs = b - ub * (b - a) / (ub - ua)\nlet hv = 1\nend\nend\n"
            "if hv eq 0 and qu and np ge 2\nif abs(u2 - u1) gt 1e-9\n"
            f"let xs = x2 - u2 * (x1 - x2) / (u1 - u2)\nlet tr = {TRUST} * abs(x2 - x1)\n"
            "if xs gt x2 + tr\nlet xs = x2 + tr\nend\nif xs lt x2 - tr\nlet xs = x2 - tr\nend\nlet hv = 1\nend\nend\n"
            "if hv eq 0 and qu and np eq 1\nlet xs = x2 - u2 / sl\n"
            "if xs gt x2 + s\nlet xs = x2 + s\nend\nif xs lt x2 - s\nlet xs = x2 - s\nend\nlet hv = 1\nend\n"
            "if hv eq 0\nlet tr = (b - a) / 2\nif s lt tr\nlet tr = s\nend\n"
            "if okl\nlet xs = b - tr\nelse\nlet xs = a + tr\nend\nlet s = 2 * s\nend\n"
            # below the low end: run the low end itself, unless it passed already (then the limit
            # lies below the bracket)
            + _clamp() + "if xs lt lo\nif b gt lo\nlet xs = lo\nelse\nlet bad = 1\nbreak\nend\nend\nlet x = xs\nend\n"
            # the result; the slope of ln q this check ended with (a falling one) starts the next
            f"let v{k} = b\nlet w = b - a\n"
            "if np ge 2\nif abs(x2 - x1) gt 0\nlet tr = (u2 - u1) / (x2 - x1)\nif tr lt 0\nlet sl = tr\nend\nend\nend\n"
            + "".join(f"echo \"@@ c{k}{v} $&{v}\"\n" for v in SEARCH_OUT))
    return head + run + verdict + step


def search_result(res, k, lo, where):
    """Check k's search as run_deck read it: {"value": the passing end b (s), "lo": the failing
    offset a, "fails", "runs"}; a search that found no failing offset in its bracket, or stopped
    with a and b further apart than dl, is refused."""
    got = {v: res.get(f"c{k}{v}") for v in SEARCH_OUT}
    if any(v is None for v in got.values()):
        raise ToolError(f"{where}: the search printed no result")
    if got["bad"] or not got["at"]:
        raise ToolError(f"{where}: no offset in the bracket failed: the limit lies below its low end {lo:.4g} s")
    if got["w"] > got["dl"] * 1.0001:      # both printed to 6 digits
        raise ToolError(f"{where}: the search stopped after {int(got['n'])} runs with the passing and failing "
                        f"offsets {got['w']:.4g} s apart, more than {got['dl']:.4g} s")
    return {"value": got["b"], "lo": got["a"], "fails": int(got["fails"]), "runs": int(got["n"])}


# ---------------------------------------------------------------- timelines

def _init(b, waves, old, c_pf):
    """The init clock edge capturing old (data held at old): returns the time it has settled, the
    clock still high."""
    ri = ramp(INIT_SLEW)
    waves[b.clk] = Wave(b.vdd, 0).edge(T0 + ri / 2, ri)
    waves[b.data] = Wave(b.vdd, old)
    if b.clear:
        waves[b.clear] = Wave(b.vdd, b.clear_off())
    return T0 + ri + b.settle(ri, c_pf)


def clk_q_point(b, slew, c_pf):
    """A rising_edge point: an init edge captures 0, then two clock edges with ramp(slew) capture 1
    and 0 (the data changes while the clock is high, far from either edge)."""
    ri, r = ramp(INIT_SLEW), ramp(slew)
    w = {}
    t1 = _init(b, w, 0, c_pf)
    W = b.settle(r, c_pf)
    clk, d = w[b.clk], w[b.data]
    d.edge(t1 + ri / 2, ri)                                  # D -> 1, clock high (master closed)
    clk.edge(t1 + ri + ri / 2, ri)                            # clock low: the master takes D
    e1 = t1 + 2 * ri + b.settle(ri, c_pf)                     # start of the first measured edge
    clk.edge(e1 + r / 2, r)
    t = e1 + r + W
    d.edge(t + ri / 2, ri)                                   # D -> 0 while the clock is high
    clk.edge(t + ri + ri / 2, ri)
    e2 = t + 2 * ri + b.settle(ri, c_pf)
    clk.edge(e2 + r / 2, r)
    tend = e2 + r + W
    meas, charges = [], [("q1", "qdd", e1, e1 + r + W), ("q2", "qdd", e2, e2 + r + W)]
    for k, (e, state) in enumerate(((e1, 1), (e2, 0)), 1):
        meas += _output_edge_meas(b, k, e, state)
    return {"waves": w, "loads": {o: c_pf for o in b.outs}, "tend": tend, "ramp": r, "meas": meas,
            "charges": charges, "edges": (e1 + r / 2, e2 + r / 2), "windows": (r + W, r + W)}


def _output_edge_meas(b, k, e, state):
    """Measurements of every output after an edge at time e that leaves the flop in state (0/1):
    its 50 % crossing (d), its 20-80 % transition (t) and its level when the edge starts (s)."""
    h = DELAY_PCT / 100 * b.vdd
    lo, hi = SLEW_LO_PCT / 100 * b.vdd, SLEW_HI_PCT / 100 * b.vdd
    meas = []
    for o in b.outs:
        up = b.out_level(o, state)
        dr = "rise" if up else "fall"
        meas.append((f"d{k}{o}", f"when v(out_{o})={h:.6g} {dr}=1 td={_num(e)}"))
        a, z = (lo, hi) if up else (hi, lo)
        meas.append((f"t{k}{o}", f"trig v(out_{o}) val={a:.6g} td={_num(e)} {dr}=1 "
                                 f"targ v(out_{o}) val={z:.6g} td={_num(e)} {dr}=1"))
        meas.append((f"s{k}{o}", f"find v(out_{o}) at={_num(e)}"))
    return meas


def clear_point(b, slew, c_pf):
    """A clear point: the flop holds 1 (init edge, D = 1); the clear asserts with ramp(slew) once with
    the clock high and once, after the flop holds 1 again, with the clock low."""
    ri, r = ramp(INIT_SLEW), ramp(slew)
    w = {}
    t = _init(b, w, 1, c_pf)
    clk, rn = w[b.clk], w[b.clear]
    W, Wi = b.settle(r, c_pf), b.settle(ri, c_pf)
    eA = t
    rn.edge(eA + r / 2, r)                                   # assert, clock high
    t = eA + r + W
    rn.edge(t + ri / 2, ri)                                  # release
    t += ri + Wi
    clk.edge(t + ri / 2, ri)                                 # clock low, high again: holds 1
    t += ri + Wi
    clk.edge(t + ri / 2, ri)
    t += ri + Wi
    clk.edge(t + ri / 2, ri)                                 # clock low
    eB = t + ri + Wi
    rn.edge(eB + r / 2, r)                                   # assert, clock low
    tend = eB + r + W
    meas = []
    for k, e in (("A", eA), ("B", eB)):
        meas += _output_edge_meas(b, k, e, 0)
    return {"waves": w, "loads": {o: c_pf for o in b.outs}, "tend": tend, "ramp": r, "meas": meas,
            "charges": [("qA", "qdd", eA, eA + r + W), ("qB", "qdd", eB, eB + r + W)],
            "edges": (eA + r / 2, eB + r / 2), "windows": (r + W, r + W)}


def passive_point(b, pin, slew, state, c_pf):
    """The pin toggles (rise, then fall) with ramp(slew) and no output switches. Clock: D held at
    the flop's value state (init edge, clock low). Data: the flop holds 0, clock at level state.
    Clear: the flop cleared, clock low, D = 0 (start asserted)."""
    ri, r = ramp(INIT_SLEW), ramp(slew)
    w = {}
    if pin == b.clear:
        w[b.clk], w[b.data] = Wave(b.vdd, 0), Wave(b.vdd, 0)
        w[pin] = Wave(b.vdd, b.ff["clear_active"])
        t = T0
    else:
        t = _init(b, w, state if pin == b.clk else 0, c_pf)
        if pin == b.clk or state == 0:
            w[b.clk].edge(t + ri / 2, ri)                    # clock low
            t += ri + b.settle(ri, c_pf)
    W = b.settle(r, c_pf)
    e1 = t
    w[pin].edge(e1 + r / 2, r)
    e2 = e1 + r + W
    w[pin].edge(e2 + r / 2, r)
    tend = e2 + r + W
    m = f"q{pin}"
    return {"waves": w, "loads": {o: c_pf for o in b.outs}, "tend": tend, "ramp": r,
            "meas": [(f"s{k}{o}", f"find v(out_{o}) at={_num(e + r + W)}") for k, e in ((1, e1), (2, e2)) for o in b.outs],
            "charges": [("q1", "qdd", e1, e1 + r + W), ("q2", "qdd", e2, e2 + r + W),
                        ("c1", m, e1, e1 + r), ("c2", m, e2, e2 + r)],
            "windows": (r + W, r + W), "first_level": w[pin].evaluate()[0][1] > 0}


# ---------------------------------------------------------------- constraint checks

def _bracket(r_a, r_b):
    half = (r_a + r_b) / 2 + MARGIN
    return -half, half


def setup_check(b, d_slew, c_slew, new, c_pf):
    """D moves to new at x before the clock (50 %-50 %); it must be captured."""
    ri, rd, rc = ramp(INIT_SLEW), ramp(d_slew), ramp(c_slew)
    w = {}
    t = _init(b, w, 1 - new, c_pf)
    lo, hi = _bracket(rd, rc)
    w[b.clk].edge(t + ri / 2, ri)                            # clock low
    tc = max(t + hi + rd / 2, t + ri + b.settle(ri, c_pf) + rc / 2)
    w[b.clk].edge(tc, rc)
    w[b.data].edge(tc, rd, moving="-x")
    tend = max(tc + rc / 2, tc - lo + rd / 2) + b.settle(rc, c_pf)
    want = b.levels(new)
    return {"waves": w, "loads": {o: c_pf for o in b.outs}, "tend": tend, "ramp": max(rd, rc),
            "lo": lo, "hi": hi, "pushout": True,
            "verdict": lambda lim: capture_lines(b.outs, want, tc, tc - rc / 2, tend, b.vdd, lim)}


def hold_check(b, d_slew, c_slew, new, c_pf):
    """D = new at the clock edge (set early), then back to its old value x after the edge; new must
    still be captured. The revert edge is the constrained one (rise when new = 0)."""
    ri, rd, rc = ramp(INIT_SLEW), ramp(d_slew), ramp(c_slew)
    w = {}
    t = _init(b, w, 1 - new, c_pf)
    lo, hi = _bracket(rd, rc)
    w[b.clk].edge(t + ri / 2, ri)
    w[b.data].edge(t + rd / 2, rd)                           # D -> new
    tc = max(t + rd + 0.05e-9 - lo + rd / 2, t + ri + b.settle(ri, c_pf) + rc / 2)
    w[b.clk].edge(tc, rc)
    w[b.data].edge(tc, rd, moving="x")
    tend = max(tc + rc / 2, tc + hi + rd / 2) + b.settle(rc, c_pf)
    want = b.levels(new)
    return {"waves": w, "loads": {o: c_pf for o in b.outs}, "tend": tend, "ramp": max(rd, rc),
            "lo": lo, "hi": hi, "pushout": True,
            "verdict": lambda lim: capture_lines(b.outs, want, tc, tc - rc / 2, tend, b.vdd, lim)}


def _cleared(b):
    """Waves starting with the clear asserted, the clock low and D = 1."""
    return {b.clk: Wave(b.vdd, 0), b.data: Wave(b.vdd, 1), b.clear: Wave(b.vdd, b.ff["clear_active"])}


def recovery_check(b, r_slew, c_slew, c_pf):
    """The clear releases x before the clock edge (D = 1): the edge must capture 1."""
    rr, rc = ramp(r_slew), ramp(c_slew)
    w = _cleared(b)
    lo, hi = _bracket(rr, rc)
    tc = T0 + hi + rr / 2
    w[b.clk].edge(tc, rc)
    w[b.clear].edge(tc, rr, moving="-x")
    tend = max(tc + rc / 2, tc - lo + rr / 2) + b.settle(rc, c_pf)
    want = b.levels(1)
    return {"waves": w, "loads": {o: c_pf for o in b.outs}, "tend": tend, "ramp": max(rr, rc),
            "lo": lo, "hi": hi, "pushout": True,
            "verdict": lambda lim: capture_lines(b.outs, want, tc, tc - rc / 2, tend, b.vdd, lim)}


def removal_check(b, r_slew, c_slew, c_pf):
    """The clear releases x after the clock edge (D = 1): the flop must stay cleared."""
    rr, rc = ramp(r_slew), ramp(c_slew)
    w = _cleared(b)
    lo, hi = _bracket(rr, rc)
    tc = T0 - lo + rr / 2 + rc / 2
    w[b.clk].edge(tc, rc)
    w[b.clear].edge(tc, rr, moving="x")
    tend = max(tc + rc / 2, tc + hi + rr / 2) + b.settle(max(rr, rc), c_pf)
    keep = b.levels(0)
    return {"waves": w, "loads": {o: c_pf for o in b.outs}, "tend": tend, "ramp": max(rr, rc),
            "lo": lo, "hi": hi, "pushout": False,
            "verdict": lambda lim: stay_lines(b.outs, keep, tc - rc / 2, tend, b.vdd)}


def pulse_check(b, pin, slew, c_pf, clock_level=0):
    """Min pulse width: CLK high (pin = clock, "high"), CLK low ("low"), clear asserted ("clear",
    at clock_level). x = the width, 50 % to 50 %; the pulse must capture (clear)."""
    ri, r = ramp(INIT_SLEW), ramp(slew)
    w = {}
    lo, hi = 0.0, r + MARGIN
    if pin == "high":
        t = _init(b, w, 0, c_pf)
        w[b.clk].edge(t + ri / 2, ri)
        w[b.data].edge(t + ri / 2, ri)                       # D -> 1 while the clock falls
        t50 = t + ri + b.settle(ri, c_pf) + r / 2
        w[b.clk].pulse(t50, r, moving_first=False)
        trig, search, want = t50, t50 - r / 2, b.levels(1)
        tend = t50 + hi + r / 2 + b.settle(r, c_pf)
    elif pin == "low":
        t = _init(b, w, 0, c_pf)
        w[b.data].edge(t + ri / 2, ri)                       # D -> 1, clock high
        t50 = t + ri + 0.05e-9 + hi + r / 2 + r / 2          # the capturing rise (fixed)
        w[b.clk].pulse(t50, r, moving_first=True)
        trig, search, want = t50, t50 - r / 2, b.levels(1)
        tend = t50 + r / 2 + b.settle(r, c_pf)
    else:
        t = _init(b, w, 1, c_pf)
        if clock_level == 0:
            w[b.clk].edge(t + ri / 2, ri)
            t += ri + b.settle(ri, c_pf)
        t50 = t + r / 2
        w[b.clear].pulse(t50, r, moving_first=False)
        trig, search, want = t50, t50 - r / 2, b.levels(0)
        tend = t50 + hi + r / 2 + b.settle(r, c_pf)
    return {"waves": w, "loads": {o: c_pf for o in b.outs}, "tend": tend, "ramp": r, "lo": lo, "hi": hi,
            "pushout": True, "verdict": lambda lim: capture_lines(b.outs, want, trig, search, tend, b.vdd, lim)}


# ---------------------------------------------------------------- leakage

def states(b):
    """[{pin: level, "Q": state}] of every reachable state: each input level, each stored value (only
    0 while the clear is asserted)."""
    out = []
    for v in itertools.product((0, 1), repeat=len(b.nl.inputs)):
        lv = dict(zip(b.nl.inputs, v))
        for q in (0, 1):
            if b.clear and lv[b.clear] == b.ff["clear_active"] and q == 1:
                continue
            out.append({**lv, "Q": q})
    return out


def state_key(b, st):
    return "".join(str(st[p]) for p in b.nl.inputs) + str(st["Q"])


LEAK_HOLD = 1e-4    # s: how long each state is held before its supply current is read
LEAK_STEP = 1e-6    # s: the largest step (the simulator merges breakpoints closer than 5e-5 x it)
LEAK_EDGE = 1e-10   # s: the walk's ramps; 1 ns between them


def leakage(b):
    """Leakage power (pW) per state {state key: pW}. One transient walks through every state (a
    latch's operating point is not unique, a DC solution does not keep it): a clock pulse with
    D = Q writes the value through both latches, D then moves to the state's level with the clock
    at its level (the clock never moves while D differs from the value); a cleared state's levels
    are set directly. Each state is held LEAK_HOLD with backward-Euler steps (no trapezoidal
    ringing) growing to LEAK_STEP, so every node settles to its DC value (nodes between two off
    devices take tens of microseconds) and no capacitor current is left; the supply current is
    read at the end. The edges stay short: with steps as long as a node's time constant the
    solution jumps between a latch's two states (seen with a DC sweep along the same path)."""
    sts = states(b)
    v, r = b.vdd, LEAK_EDGE
    w = {p: Wave(v, 0) for p in b.nl.inputs}
    if b.clear:
        w[b.clear] = Wave(v, b.clear_off())
    t, samples = T0, []

    def to(p, lv):
        nonlocal t
        if w[p].level != lv:
            w[p].edge(t + r / 2, r)
            t += r + 1e-9
    for st in sts:
        if b.clear and st[b.clear] == b.ff["clear_active"]:
            for p in b.nl.inputs:
                to(p, st[p])
        else:
            if b.clear:
                to(b.clear, b.clear_off())
            to(b.clk, 0)
            to(b.data, st["Q"])
            to(b.clk, 1)
            to(b.clk, st[b.clk])
            to(b.data, st[b.data])
        t += LEAK_HOLD
        samples.append(t - LEAK_HOLD / 10)     # clear of the next edge's breakpoint
    L = [header(b.corner, f"leakage {b.nl.name} {b.corner.name}"), ".option method=gear maxord=1\n",
         f".include {b.nl.name}.sp\n", f"Vdd vdd 0 {v}\nVss vss 0 0\n"]
    bind = b.nl.bind_supplies()
    for p in b.nl.inputs:
        L.append(f"V{p} in_{p} 0 PWL({' '.join(f'{_num(a)} {c:.6g}' for a, c in w[p].evaluate())})\n")
        bind[p] = f"in_{p}"
    for o in b.outs:
        bind[o] = f"out_{o}"
    L.append(instance("dut", b.nl.name, b.nl.ports, bind) + ".control\n")
    L.append(f"tran 1e-11 {_num(t + 2e-9)} 0 {LEAK_STEP:g}\n")
    for k, ts in enumerate(samples):
        L.append(f"meas tran lk{k} find i(vdd) at={_num(ts)}\nmeas tran st{k} find v(out_{b.outs[0]}) at={_num(ts)}\n"
                 f"echo \"@@ lk{k} $&lk{k}\"\necho \"@@ st{k} $&st{k}\"\n")
    L.append(END + ".endc\n.end\n")
    b._write_netlist()
    res = run_deck(b.wd, "leakage", "".join(L))
    out = {}
    for k, st in enumerate(sts):
        lv = res.get(f"st{k}")
        want = b.out_level(b.outs[0], st["Q"])
        if lv is None or res.get(f"lk{k}") is None or not spec.level_ok(lv, want, b.vdd):
            raise ToolError(f"{b.nl.name} {b.corner.name}: leakage state {st} not reached "
                            f"({b.outs[0]} = {lv} V; see {b.wd})")
        out[state_key(b, st)] = -res[f"lk{k}"] * v * 1e12
    return out


# ---------------------------------------------------------------- the sweeps of one corner

def _delay(got, key, edge):
    return (got[key] - edge) * 1e9


def probe(b):
    """Set b's drive estimate from one clk->Q point at PROBE_LOAD (fastest clock): (R kOhm, clk->Q s)
    of its slowest output edge."""
    pt = clk_q_point(b, SLEWS[0], PROBE_LOAD)
    got = b.sweep([pt], "probe")[0]
    tr = max(got[f"t{k}{o}"] for k in (1, 2) for o in b.outs) * 1e9
    td = max(_delay(got, f"d{k}{o}", e) for k, e in ((1, pt["edges"][0]), (2, pt["edges"][1])) for o in b.outs) * 1e-9
    b.r, b.t_int = tr / (math.log(4) * PROBE_LOAD), td
    return b.r, b.t_int


def _grid(n, m):
    return [[None] * m for _ in range(n)]


def _switching(b, state):
    """{output: "rise" or "fall"} of the outputs when the flop goes to state."""
    return {o: "rise" if b.out_level(o, state) else "fall" for o in b.outs}


def _state(b, **lv):
    """The state key of the levels given by role (clock, data, clear) and Q."""
    roles = {b.clk: lv["clock"], b.data: lv["data"]}
    if b.clear:
        roles[b.clear] = lv.get("clear", b.clear_off())
    return state_key(b, {**roles, "Q": lv["Q"]})


def edge_arcs(b, leak, slews, loads):
    """rising_edge clock -> every output: {out: arc dict} (7x7 delays, transitions, energies)."""
    pts = [clk_q_point(b, s, c) for s in slews for c in loads]
    res = b.sweep(pts, "clkq")
    n, m = len(slews), len(loads)
    arcs = {o: {"pin": b.clk, "out": o, "type": "rising_edge", "sense": "non_unate", "slews": slews,
                "loads": loads, **{k: _grid(n, m) for k in ("delay_rise", "delay_fall", "tran_rise",
                                                             "tran_fall", "energy_rise", "energy_fall")}}
            for o in b.outs}
    v = b.vdd
    for k, (pt, got) in enumerate(zip(pts, res)):
        i, j = divmod(k, m)
        c = loads[j]
        for e, (state, edge, win) in enumerate(zip((1, 0), pt["edges"], pt["windows"]), 1):
            sw = _switching(b, state)
            for o, dr in sw.items():
                if not spec.level_ok(got[f"s{e}{o}"], dr == "fall", v):
                    raise ToolError(f"{b.nl.name} {b.corner.name}: {o} did not start edge {e} at its old level "
                                    f"(the init edge failed; see {b.wd})")
                arcs[o][f"delay_{dr}"][i][j] = _delay(got, f"d{e}{o}", edge)
                arcs[o][f"tran_{dr}"][i][j] = got[f"t{e}{o}"] * 1e9
            after = _state(b, clock=1, data=state, Q=state)
            en = -got[f"q{e}"] * v - leak[after] * 1e-12 * win
            en -= sum(c * 1e-12 * v * v for o, dr in sw.items() if dr == "rise")
            for o, dr in sw.items():     # both outputs switch on the edge: half each
                arcs[o][f"energy_{dr}"][i][j] = en / len(b.outs) * 1e12
    return [arcs[o] for o in b.outs]


def clear_arcs(b, leak, slews, loads):
    """The clear pin -> every output (clear or preset), the worse of the two clock levels."""
    pts = [clear_point(b, s, c) for s in slews for c in loads]
    res = b.sweep(pts, "clear")
    n, m = len(slews), len(loads)
    sw = _switching(b, 0)
    assert_dir = "fall" if b.ff["clear_active"] == 0 else "rise"
    arcs = {o: {"pin": b.clear, "out": o, "type": "clear" if dr == "fall" else "preset",
                "sense": "positive_unate" if dr == assert_dir else "negative_unate", "slews": slews,
                "loads": loads, **{f"{q}_{dr}": _grid(n, m) for q in ("delay", "tran", "energy")}}
            for o, dr in sw.items()}
    v = b.vdd
    for k, (pt, got) in enumerate(zip(pts, res)):
        i, j = divmod(k, m)
        c = loads[j]
        ens = []
        for e, clock, edge, win in zip("AB", (1, 0), pt["edges"], pt["windows"]):
            for o, dr in sw.items():
                if not spec.level_ok(got[f"s{e}{o}"], dr == "fall", v):
                    raise ToolError(f"{b.nl.name} {b.corner.name}: {o} was not at its old level before the clear "
                                    f"(see {b.wd})")
            after = _state(b, clock=clock, data=1, clear=b.ff["clear_active"], Q=0)
            ens.append(-got[f"q{e}"] * v - leak[after] * 1e-12 * win
                       - sum(c * 1e-12 * v * v for o, dr in sw.items() if dr == "rise"))
        for o, dr in sw.items():
            arcs[o][f"delay_{dr}"][i][j] = max(_delay(got, f"d{e}{o}", edge) for e, edge in zip("AB", pt["edges"]))
            arcs[o][f"tran_{dr}"][i][j] = max(got[f"t{e}{o}"] for e in "AB") * 1e9
            arcs[o][f"energy_{dr}"][i][j] = max(ens) / len(b.outs) * 1e12
    return [arcs[o] for o in b.outs]


def _when(levels):
    return "&".join(p if lv else f"!{p}" for p, lv in levels.items())


def _qpin(b):
    """The output that shows the state (its function IQ; else the IQN one, negated in conditions)."""
    for o in b.outs:
        if b.ff["state"][o] == "IQ":
            return o, 1
    return b.outs[0], 0


def passive_power(b, leak, slews, c_pf):
    """Each input toggling with no output switching: ({pin: [groups]} of passive internal power
    {"when", "slews", "rise", "fall"} (pJ), {pin: [(cin_rise, cin_fall) pF per point]})."""
    qo, qs = _qpin(b)
    cases = [(b.clk, v) for v in (0, 1)] + [(b.data, c) for c in (0, 1)] + ([(b.clear, None)] if b.clear else [])
    groups, cins = {}, {}
    v = b.vdd
    for pin, lv in cases:
        pts = [passive_point(b, pin, s, lv, c_pf) for s in slews]
        res = b.sweep(pts, f"passive_{pin}" + ("" if lv is None else str(lv)))
        off = {b.clear: b.clear_off()} if b.clear else {}
        if pin == b.clk:
            cond = {b.data: lv, **off, qo: lv if qs else 1 - lv}
            after = [_state(b, clock=1, data=lv, Q=lv), _state(b, clock=0, data=lv, Q=lv)]
        elif pin == b.data:
            cond = {b.clk: lv, **off}
            after = [_state(b, clock=lv, data=1, Q=0), _state(b, clock=lv, data=0, Q=0)]
        else:
            cond = {qo: 0 if qs else 1}
            act = b.ff["clear_active"]
            after = [_state(b, clock=0, data=0, clear=1, Q=0), _state(b, clock=0, data=0, clear=0, Q=0)]
            if act == 1:        # an active-high clear starts asserted too: its rise asserts
                after = after[::-1]
        rise, fall = [], []
        for pt, got in zip(pts, res):
            for o in b.outs:
                for k in (1, 2):
                    if not spec.level_ok(got[f"s{k}{o}"], b.out_level(o, 0 if pin != b.clk else lv), v):
                        raise ToolError(f"{b.nl.name} {b.corner.name}: {o} switched while {pin} toggled "
                                        f"(passive sweep; see {b.wd})")
            e = [-got[f"q{k}"] * v - leak[a] * 1e-12 * w for k, a, w in zip((1, 2), after, pt["windows"])]
            rise.append(e[0] * 1e12)
            fall.append(e[1] * 1e12)
            cins.setdefault(pin, []).append((-got["c1"] / v * 1e12, got["c2"] / v * 1e12))
        groups.setdefault(pin, []).append({"when": _when(cond), "slews": slews, "rise": rise, "fall": fall})
    return groups, cins


def guesses(rows, cols):
    """The offset each check of a table over the slews rows x cols (row-major: checks v0, v1, ...)
    runs first, as a deck expression of the values found before it. Inside the table: the two
    neighbours less their common corner (the tables are close to additive in the two slews). Along
    the first row or column: the neighbour, and from the third point on the neighbour plus the
    last change carried over the next slew step at half its rate per ns of ramp (the tables flatten
    toward slow slews: on the tables committed at issue 13 that guess was mostly 20-170 ps off, the
    hold tables' first column up to 570 ps, where the neighbour alone was 100-600 ps). None: the
    bracket's middle. A guess only sets where the search starts, never what it reports."""
    out, m = [], len(cols)

    def along(k, step, idx, i):
        if i == 1:
            return f"v{k - step}"
        rate = (ramp(idx[i]) - ramp(idx[i - 1])) / (ramp(idx[i - 1]) - ramp(idx[i - 2])) / 2
        return f"v{k - step} + (v{k - step} - v{k - 2 * step}) * {rate:.6g}"
    for i in range(len(rows)):
        for j in range(m):
            k = i * m + j
            if i and j:
                out.append({"guess": f"v{k - m} + v{k - 1} - v{k - m - 1}", "near": "inside"})
            elif i:
                out.append({"guess": along(k, m, rows, i), "near": "edge"})
            elif j:
                out.append({"guess": along(k, 1, cols, j), "near": "edge"})
            else:
                out.append({"guess": None, "near": "edge"})
    return out


def _guessed(checks, slews):
    """Checks along one slew index (a pulse width's), each guessed from the ones before."""
    return [{**ck, **g} for ck, g in zip(checks, guesses([0], slews))]


def constraint_tables(b, c_pf):
    """[{pin, related, type, index_1, index_2, rise[, fall]}] (ns) and [{pin, index, rise|fall}] of
    the minimum pulse widths."""
    S = CONSTRAINT_SLEWS
    out, mpw = [], []

    def table(make, tag):
        checks = [{**make(s1, s2), **g} for (s1, s2), g in zip(itertools.product(S, S), guesses(S, S))]
        got = b.search(checks, tag)
        return [[got[i * len(S) + j]["value"] * 1e9 for j in range(len(S))] for i in range(len(S))]
    for typ, make in (("setup_rising", setup_check), ("hold_rising", hold_check)):
        # rise_constraint: the constrained (data) edge rises. Setup: it carries the new value 1;
        # hold: it is the revert after the clock, so the captured value is 0
        new = {"rise": 1, "fall": 0} if typ == "setup_rising" else {"rise": 0, "fall": 1}
        out.append({"pin": b.data, "related": b.clk, "type": typ, "index_1": S, "index_2": S,
                    **{d: table(lambda s1, s2, d=d: make(b, s1, s2, new[d], c_pf), f"{typ}_{d}")
                       for d in ("rise", "fall")}})
    if b.clear:
        rel = "rise" if b.ff["clear_active"] == 0 else "fall"     # the releasing edge
        for typ, make in (("recovery_rising", recovery_check), ("removal_rising", removal_check)):
            out.append({"pin": b.clear, "related": b.clk, "type": typ, "index_1": S, "index_2": S,
                        rel: table(lambda s1, s2: make(b, s1, s2, c_pf), typ)})
    for kind, key in (("high", "rise"), ("low", "fall")):
        got = b.search(_guessed([pulse_check(b, kind, s, c_pf) for s in S], S), f"mpw_{kind}")
        mpw.append((b.clk, key, [g["value"] * 1e9 for g in got]))
    if b.clear:
        got = [b.search(_guessed([pulse_check(b, "clear", s, c_pf, lv) for s in S], S), f"mpw_clear{lv}")
               for lv in (0, 1)]
        key = "fall" if b.ff["clear_active"] == 0 else "rise"
        mpw.append((b.clear, key, [max(a["value"], c["value"]) * 1e9 for a, c in zip(*got)]))
    groups = {}
    for pin, key, vals in mpw:
        groups.setdefault(pin, {"pin": pin, "index": S})[key] = vals
    return out, list(groups.values())


def characterise_corner(nl, corner, workdir, loads, sim):
    """One corner of one flip-flop: the cell data the Liberty writer takes (plain JSON types)."""
    b = Bench(nl, CORNERS[corner], sim, workdir)
    probe(b)
    leak = leakage(b)
    arcs = edge_arcs(b, leak, SLEWS, loads)
    if b.clear:
        arcs += clear_arcs(b, leak, SLEWS, loads)
    c_pf = loads[0]
    passive, cins = passive_power(b, leak, SLEWS, c_pf)
    cons, mpw = constraint_tables(b, max(loads) * SEQ["constraint_load_fraction"])
    qo, qs = _qpin(b)
    leakage_rows = []
    for st in states(b):
        cond = {p: st[p] for p in b.nl.inputs}
        cond[qo] = st["Q"] if qs else 1 - st["Q"]
        leakage_rows.append({"when": _when(cond), "value": leak[state_key(b, st)]})
    cin = {}
    for p in b.nl.inputs:
        # each case's mean over its slews; the capacitance is the larger case (as charlib's arcs)
        n = len(SLEWS)
        pairs = cins[p]
        cases = [pairs[k * n:(k + 1) * n] for k in range(len(passive[p]))]
        r_means = [sum(a for a, _ in cs) / n for cs in cases]
        f_means = [sum(c for _, c in cs) / n for cs in cases]
        cin[p] = {"rise": max(r_means), "fall": max(f_means),
                  "rise_range": [min(a for a, _ in pairs), max(a for a, _ in pairs)],
                  "fall_range": [min(c for _, c in pairs), max(c for _, c in pairs)]}
    spec_ff = t.cell(nl.name)["ff"]
    return {"name": nl.name, "area": nl.area, "kind": "sequential", "inputs": nl.inputs, "outputs": nl.outputs,
            "functions": nl.functions, "ff": spec_ff, "clock": b.clk, "leakage": leakage_rows, "cin": cin,
            "arcs": arcs, "constraints": cons, "mpw": mpw, "passive": passive,
            "next_state_pin": b.data}, dict(b.stats)


def index_loads(nl, workdir, sim):
    """The cell's load index: its largest load from the drive of its outputs at typ (as charlib)."""
    b = Bench(nl, CORNERS["typ"], sim, Path(workdir) / "probe")
    r, _ = probe(b)
    return drive_load_index(r)


def characterise(nl, corners=("typ", "slow", "fast"), workdir=None, loads=None, sim=None):
    """All corners of one flip-flop; returns ({corner: cell data}, statistics) as charlib.characterise.
    sim: a charlib.Sim (charlib passes FAST)."""
    if sim is None:
        raise ToolError("seqchar.characterise needs the simulation settings (charlib.FAST)")
    workdir = Path(workdir)
    t0 = time.time()
    loads = loads or index_loads(nl, workdir, sim)
    data, st = {}, {"transients": 0, "timepoints": 0, "decks": 0}
    cpu_all = 0.0
    for c in corners:
        t1, cpu1 = time.time(), cpu_seconds(children_only=True)
        data[c], s = characterise_corner(nl, c, workdir / c, loads, sim)
        cpu = cpu_seconds(children_only=True) - cpu1
        cpu_all += cpu
        for k in st:
            st[k] += s[k]
        # the cost of a corner: wall time, the CPU time of its ngspice runs (one thread each) and
        # each deck's wall time
        (workdir / c).mkdir(parents=True, exist_ok=True)
        (workdir / c / "seconds.json").write_text(json.dumps({"cell": nl.name, "corner": c,
                                                             "seconds": round(time.time() - t1, 1),
                                                             "cpu_seconds": round(cpu, 1), **s}, indent=1) + "\n")
    d0 = data[corners[0]]
    arcs = len(d0["arcs"]) + len(d0["constraints"]) + len(d0["mpw"])     # timing groups
    return data, {"arcs": arcs, "points": st["transients"], **st, "seconds": time.time() - t0, "cpu_s": cpu_all}
