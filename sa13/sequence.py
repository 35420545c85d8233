"""The stimulus sequence of a sequential cell and what its outputs must do on it.

The sequence is derived from the table's `ff` description (Liberty semantics: `clocked_on`,
`next_state`, optional `clear` / `preset`), never from the family: capture of 0 and of 1 on the
active edge, the data changing at either clock level (held), the inactive edge with the data
differing from the state (held), and for each asynchronous control: asserted at either clock
level, released before an active edge and after one (one step of margin each way), an active
edge while it is asserted. One input changes per step.

The expected outputs after each step come from two independent sources, as for the
combinational cells (sa13/logic.py): the Verilog model simulated with Icarus on the same
sequence (`verilog_trace`, what the benches judge against) and the table's `ff` and `function`
evaluated in Python (`ff_trace`; a test requires the two to agree).
"""
import itertools
from dataclasses import dataclass
from pathlib import Path

from . import logic
from . import template as t
from .tools import ToolError


@dataclass(frozen=True)
class Step:
    pin: str           # the input that changes at the start of the step ("" for the initial state)
    value: int
    what: str          # what the step covers (the report's words)
    static: bool = False   # a static hold: the step lasts the static-hold time, not one step


@dataclass(frozen=True)
class FF:
    clock: str         # the clock pin
    active: int        # the clock level after the active edge (1: rising edge)
    data: tuple        # the pins next_state reads
    next_state: str
    controls: tuple    # (kind, expression, pins): "clear" forces the state to 0, "preset" to 1


def _names(expr):
    return [tok for tok in logic._tokens(expr) if tok[0].isalpha() or tok[0] == "_"]


def _vector_for(expr, pins, want):
    """The first assignment of pins (binary order) under which expr evaluates to want."""
    for v in itertools.product((0, 1), repeat=len(pins)):
        if logic.evaluate(expr, dict(zip(pins, v))) == want:
            return dict(zip(pins, v))
    raise ToolError(f"{expr!r} is never {want}")


def ff_description(name):
    """The cell's ff group read from the table, checked against its input pins."""
    spec = t.cell(name)
    ff = spec.get("ff")
    ins = list(spec.get("inputs", []))
    if not isinstance(ff, dict) or not ff.get("clocked_on") or not ff.get("next_state"):
        raise ToolError(f"{name}: a sequential cell needs an ff description with clocked_on and next_state")
    clk = _names(ff["clocked_on"])
    if len(clk) != 1 or clk[0] not in ins:
        raise ToolError(f"{name}: clocked_on {ff['clocked_on']!r} must name one input pin")
    active = logic.evaluate(ff["clocked_on"], {clk[0]: 1})      # "CLK": rising, "!CLK": falling
    data = tuple(p for p in ins if p in _names(ff["next_state"]))
    controls, used = [], {clk[0], *data}
    for kind in ("clear", "preset"):
        if ff.get(kind):
            pins = tuple(p for p in ins if p in _names(ff[kind]))
            if not pins or set(_names(ff[kind])) - set(ins):
                raise ToolError(f"{name}: {kind} {ff[kind]!r} must name input pins")
            controls.append((kind, ff[kind], pins))
            used |= set(pins)
    if not data or set(_names(ff["next_state"])) - set(ins):
        raise ToolError(f"{name}: next_state {ff['next_state']!r} must name input pins")
    if clk[0] in data or used != set(ins):
        raise ToolError(f"{name}: inputs {ins} are not each one of clock, data and controls of {ff}")
    return FF(clk[0], active, data, ff["next_state"], tuple(controls))


def _initial(f):
    """The inputs before the first step: clock at its inactive level, data giving 1, every
    control released."""
    state = {f.clock: 1 - f.active, **_vector_for(f.next_state, list(f.data), 1)}
    for _, expr, pins in f.controls:
        state.update(_vector_for(expr, list(pins), 0))
    return state


def steps(name):
    """[Step]: the sequence of the cell (see the module's doc)."""
    f = ff_description(name)
    state = dict(_initial(f))
    out = []

    def put(pin, value, what, static=False):
        state[pin] = value
        out.append(Step(pin, value, what, static))

    def put_data(q, what, static=False):
        """Set the data pins so that next_state is q (one pin changing a step)."""
        for p, v in _vector_for(f.next_state, list(f.data), q).items():
            if state.get(p) != v:
                put(p, v, what, static)

    def clock(level, what):
        put(f.clock, level if f.active else 1 - level, what)

    q = [None]      # the state as the table's ff gives it after the steps so far

    def edge(what):
        clock(1, what)
        forced = [0 if kind == "clear" else 1 for kind, expr, _ in f.controls if logic.evaluate(expr, state)]
        q[0] = forced[0] if forced else logic.evaluate(f.next_state, state)

    idle = 0
    out.append(Step("", 0, "initial: clock inactive, data 1, controls released (state unknown)"))
    # synchronous behaviour
    edge("active edge: capture 1")
    put_data(0, "data to 0 at the active clock level: held (static hold)", True)
    clock(idle, "inactive edge with data != state: held")
    edge("active edge: capture 0")
    put_data(1, "data to 1 at the active clock level: held (static hold)", True)
    clock(idle, "inactive edge with data != state: held")
    edge("active edge: capture 1")
    clock(idle, "inactive edge")
    put_data(0, "data to 0 at the inactive clock level: held (static hold)", True)
    edge("active edge: capture 0")
    clock(idle, "inactive edge")
    put_data(1, "data to 1 at the inactive clock level: held (static hold)", True)
    edge("active edge: capture 1")
    # each asynchronous control, starting from the opposite state with data giving it back
    for kind, expr, pins in f.controls:
        forced = 0 if kind == "clear" else 1
        put_data(1 - forced, f"data to {1 - forced}")
        if state[f.clock] != (1 - f.active):
            clock(idle, "inactive edge")
        if q[0] != 1 - forced:     # the state must differ from the forced one before it is asserted
            edge(f"active edge: capture {1 - forced}")
            clock(idle, "inactive edge")
        on, off = _vector_for(expr, list(pins), 1), _vector_for(expr, list(pins), 0)

        def assert_(what):
            for p, v in on.items():
                if state[p] != v:
                    put(p, v, what)

        def release(what):
            for p, v in off.items():
                if state[p] != v:
                    put(p, v, what)
        assert_(f"{kind} asserted at the inactive clock level")
        release(f"{kind} released before an active edge")
        edge(f"active edge one step after the {kind} release: capture {1 - forced}")
        assert_(f"{kind} asserted at the active clock level")
        clock(idle, f"inactive edge, {kind} asserted")
        edge(f"active edge while {kind} is asserted: state stays {forced}")
        release(f"{kind} released one step after an active edge: held")
        clock(idle, "inactive edge")
        edge(f"active edge: capture {1 - forced}")
    return out


def initial_inputs(name):
    """{pin: value} before the first step."""
    return _initial(ff_description(name))


def levels(name, seq=None, swap=None):
    """[{pin: value}] after each step; swap=(a, b) exchanges the two pins' stimuli."""
    seq = seq or steps(name)
    cur = initial_inputs(name)
    out = []
    for s in seq:
        if s.pin:
            cur[s.pin] = s.value
        out.append(dict(cur))
    if swap:
        a, b = swap
        out = [{**v, a: v[b], b: v[a]} for v in out]
    return out


def ff_trace(name, seq=None, swap=None):
    """[{output: 0 | 1 | None}] after each step from the table's ff and function (None: unknown)."""
    f = ff_description(name)
    spec = t.cell(name)
    outs = spec["outputs"]
    fun = logic.functions(name)
    lv = levels(name, seq, swap)
    iq, prev, trace = None, None, []
    for v in lv:
        forced = [1 if kind == "preset" else 0 for kind, expr, pins in f.controls
                  if logic.evaluate(expr, v)]
        if len(set(forced)) > 1:
            raise ToolError(f"{name}: clear and preset both asserted (no clear_preset_var in the table)")
        if forced:
            iq = forced[0]
        elif prev is not None and prev[f.clock] != v[f.clock] and v[f.clock] == f.active:
            iq = logic.evaluate(f.next_state, v)
        prev = v
        trace.append({o: None if iq is None else logic.evaluate(fun[o], {"IQ": iq, "IQN": 1 - iq})
                      for o in outs})
    return trace


def verilog_trace(name, seq=None, swap=None, verilog=logic.VERILOG):
    """[{output: 0 | 1 | None}] after each step from the behavioural model, simulated with
    iverilog/vvp on the same sequence (None where the model gives x)."""
    spec = t.cell(name)
    ins, outs = spec["inputs"], spec["outputs"]
    lv = levels(name, seq, swap)
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    tb.append(f"  {name} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});")
    tb.append("  initial begin")
    prev = {}
    fmt = " ".join("%b" for _ in outs)
    for k, v in enumerate(lv):
        # one input changes a step; the first step sets them all (from x to the inactive levels)
        tb += [f"    {p} = 1'b{v[p]};" for p in ins if prev.get(p) != v[p]]
        tb.append(f"    #1 $display(\"@@ S{k} {fmt}\", {', '.join(outs)});")
        prev = v
    tb += ["    $finish;", "  end", "endmodule"]
    trace = {}
    for line in logic.icarus(name, tb, verilog).splitlines():
        if line.startswith("@@ S"):
            parts = line.split()
            vals = parts[2:]
            if any(x not in ("0", "1", "x") for x in vals):
                raise ToolError(f"{name}: Verilog model gives {vals} at step {parts[1]}")
            trace[int(parts[1][1:])] = {o: None if x == "x" else int(x) for o, x in zip(outs, vals)}
    if sorted(trace) != list(range(len(lv))):
        raise ToolError(f"{name}: Verilog simulation gave {len(trace)} of {len(lv)} steps")
    return [trace[k] for k in range(len(lv))]


def asymmetric_input_pairs(cells=None):
    """[(cell, pin_a, pin_b)]: one pair of inputs per cell whose behaviour changes when the two
    are swapped, where the swapped-inputs post-layout test runs: combinational cells by their
    function (logic.asymmetric_input_pairs), sequential cells by the table's ff on the sequence
    with the two pins' stimuli exchanged."""
    cells = list(cells or t.CELLS)
    out = logic.asymmetric_input_pairs([n for n in cells if not logic.is_sequential(n)])
    for n in cells:
        ins = t.cell(n).get("inputs", [])
        if not logic.is_sequential(n) or len(ins) < 2:
            continue
        plain = ff_trace(n)
        for a, b in itertools.combinations(ins, 2):
            if ff_trace(n, swap=(a, b)) != plain:
                out.append((n, a, b))
                break
    return sorted(out, key=lambda p: cells.index(p[0]))
