"""Pieces of an ngspice test bench, shared by the benches (the adder test bed today; the power-cell
and supply-noise benches next): named supplies, a driver chain, a fan-out load, a PWL stimulus,
and a cell bound to its supplies by role. Each returns deck text; netlist names are the caller's.
"""
from . import template as t
from .spice import instance


def source_name(net):
    """The source that sets a supply net: V + the net without its leading v (vfa -> Vfa, i(vfa))."""
    return "V" + (net[1:] if net.startswith("v") else net)


def supplies(nets, ground="vss"):
    """One DC source per named supply net ({net: value or {param}}) and the ground at 0 V."""
    return "".join(f"{source_name(n)} {n} 0 {v}\n" for n, v in {**nets, ground: 0}.items())


def cell(iname, name, ports, signals, ground="vss", **supply_nets):
    """An instance of one of our cells: signal pins from signals, supply pins bound by role
    (power="vfa", ...; ground defaults to the bench ground)."""
    return instance(iname, name, ports, {**signals, **t.supply_binding(name, ground=ground, **supply_nets)})


def driver_chain(pin, src, out, stage, supply, stages=2):
    """src -> stages x stage(a, y, supply) -> out: the input edge as a real gate delivers it.
    stage(iname, a, y, supply) writes one stage (an inverter of the library)."""
    nodes = [src] + [f"mid_{pin}" if k == 1 else f"mid{k}_{pin}" for k in range(1, stages)] + [out]
    return "".join(stage(f"d{k + 1}_{pin}", nodes[k], nodes[k + 1], supply) for k in range(stages))


def fanout_load(node, out, stage, supply, n):
    """n stages on node, each with its own output (an FO-n load)."""
    return "".join(stage(f"l{j}_{out}", node, f"lo{j}_{out}", supply) for j in range(n))


def ammeter(name, a, b):
    """A 0 V source between a and b: its current is i(v<name>)."""
    return f"V{name} {a} {b} 0\n"


def pwl(bits, ramp):
    """PWL text of a bit sequence, one bit a period: times in units of {tper}, levels of {vdd}."""
    pts = [f"0 {{{bits[0]}*vdd}}"]
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            pts.append(f"{{{j}*tper}} {{{bits[j - 1]}*vdd}}")
            pts.append(f"{{{j}*tper+{ramp:g}}} {{{bits[j]}*vdd}}")
    return "PWL(" + " ".join(pts) + ")"
