"""Post-layout checks of the extracted netlists at the typical and slow corners.

Combinational cells: every input vector (binary order, then back to the first one,
so every input rises and falls), each input driven through a kit sg13g2_buf_1 from
a 50 ps source ramp, each output loaded with four kit sg13g2_inv_1; at the end of
each period the output must be above 90 % (1) or below 10 % (0) of VDD as the
Verilog model says.
Sequential cells: the sequence of sa13/sequence.py (derived from the table's ff description:
capture of 0 and 1, the data changing at either clock level, the inactive edge, each
asynchronous control asserted and released against the clock, four static holds of 1 ms),
inputs and loads as above; the outputs after each step, and their extreme over every step that
holds them, against the Verilog model simulated with Icarus on the same sequence.
Tie cells: output level with four kit inverters and a 100 kOhm DC load to the
opposite rail must stay beyond 90 %/10 %; supply current under 1 uA (no short).
Decaps: capacitance between the rails from an AC analysis (must be at least 90 %
of the schematic's), leakage under 1 uA.
Tap/fill: no devices; VDD and VSS distinct ports; DC current between them under 1 nA.
"""
import json
import re
from pathlib import Path

from . import logic, spec
from . import template as t
from .extract import netlist as pex_netlist
from .spice import CORNERS, END, echo, header, instance, kit_subckt, run_deck, subckt_ports
from .tools import ToolError

CHECK_CORNERS = ("typ", "slow")
OUT = t.BUILD / "postlayout"


def _subckt_text(path):
    return Path(path).read_text()


def cdl_subckt(name):
    """The schematic (cdl/sa13rings.cdl) as ngspice text (M devices become X subcircuit calls)."""
    src = (t.ROOT / "cdl" / "sa13rings.cdl").read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s.*?^\.ENDS", src, re.I | re.M | re.S)
    if not m:
        raise ToolError(f"{name} not in cdl/sa13rings.cdl")
    lines = [("X" + ln) if ln[:1] and ln[0] in "Mm" else ln for ln in m.group(0).splitlines()]
    return "\n".join(lines) + "\n"


def level_rows(seq, outs, expect, measured, vdd):
    """The samples measured[f"v_{j}_{o}"] at the end of each period j of seq against the Verilog
    model expect[vector][output] with the spec's levels at vdd: (all pass, rows)."""
    rows, ok = [], True
    for j, v in enumerate(seq):
        for o in outs:
            want = expect[v][o]
            got = measured.get(f"v_{j}_{o}")
            good = spec.level_ok(got, want, vdd)
            ok &= good
            rows.append({"vector": "".join(map(str, v)), "output": o, "expect": want,
                         "volts": got, "pass": good})
    return ok, rows


INPUT_EDGE = 50e-12      # s: the source ramp in front of each input's kit buffer
LOAD_INVERTERS = 4       # kit sg13g2_inv_1 on each output
SAMPLE_BEFORE = 0.02e-9  # s: each period (step) is sampled this long before its end


def _bench(name, net, corner, title, waves):
    """The deck's common part: the extracted (or schematic) netlist, the supplies, each input
    driven from a PWL source waves[pin] (points) through a kit sg13g2_buf_1, each output loaded
    with LOAD_INVERTERS kit sg13g2_inv_1; outputs on nets out_<pin>."""
    cs = t.cell(name)
    text = _subckt_text(net)
    ports = subckt_ports(text, name)
    d = [header(corner, title), ".include sg13g2_kit_cells.sp\n", f".include {Path(net).resolve()}\n",
         f"Vdd vdd 0 {corner.vdd}\nVss vss 0 0\n"]
    bind = t.supply_binding(name, power="vdd", ground="vss")
    for p in cs["inputs"]:
        d.append(f"Vs_{p} src_{p} 0 PWL({' '.join(waves[p])})\n")
        d.append(instance(f"drv_{p}", "sg13g2_buf_1", ["X", "A", "VDD", "VSS"],
                          {"X": f"in_{p}", "A": f"src_{p}", "VDD": "vdd", "VSS": "vss"}))
        bind[p] = f"in_{p}"
    for o in cs["outputs"]:
        bind[o] = f"out_{o}"
        for j in range(LOAD_INVERTERS):
            d.append(instance(f"ld_{o}_{j}", "sg13g2_inv_1", ["Y", "A", "VDD", "VSS"],
                              {"Y": f"ldo_{o}_{j}", "A": f"out_{o}", "VDD": "vdd", "VSS": "vss"}))
    d.append(instance("dut", name, ports, bind))
    return d


def _s(x):
    """A time for the deck: 5 significant digits where they are exact (the combinational decks),
    more where a step follows a long hold (1 ms + 3 ns must not round to 1 ms)."""
    short = f"{x:.4e}"
    return short if abs(float(short) - x) <= 1e-6 * INPUT_EDGE else f"{x:.12e}"


def _pwl(values, T, vdd):
    """PWL points of an input taking values[j] during period j (an INPUT_EDGE ramp at each period
    start; flat where the value stays). T: the period, or the list of the periods' start times."""
    starts = T if isinstance(T, list) else [j * T for j in range(len(values))]
    pts = [f"0 {values[0] * vdd}"]
    for j in range(1, len(values)):
        pts.append(f"{_s(starts[j])} {values[j - 1] * vdd}")
        pts.append(f"{_s(starts[j] + INPUT_EDGE)} {values[j] * vdd}")
    return pts


def _run_bench(name, corner, workdir, deck):
    Path(workdir).mkdir(parents=True, exist_ok=True)
    (Path(workdir) / "sg13g2_kit_cells.sp").write_text(kit_subckt("sg13g2_buf_1") + kit_subckt("sg13g2_inv_1"))
    return run_deck(workdir, f"{name}_{corner.name}", "".join(deck))


def combinational(name, net, corner, workdir, period=None):
    cs = t.cell(name)
    ins, outs = cs["inputs"], cs["outputs"]
    expect = logic.verilog_truth(name)
    vecs = logic.vectors(name)
    seq = vecs + [vecs[0]]
    T = period or (2e-9 if corner.name != "slow" else 3e-9)
    waves = {p: _pwl([v[k] for v in seq], T, corner.vdd) for k, p in enumerate(ins)}
    d = _bench(name, net, corner, f"post-layout function {name} {corner.name}", waves)
    tstop = len(seq) * T
    d.append(f".control\ntran 2p {tstop:.4e}\n")
    for j in range(len(seq)):
        ts = (j + 1) * T - SAMPLE_BEFORE
        for o in outs:
            d.append(f"meas tran v_{j}_{o} find v(out_{o}) at={ts:.4e}\n")
            d.append(f"echo \"@@ v_{j}_{o} $&v_{j}_{o}\"\n")
    d.append(END + ".endc\n.end\n")
    res = _run_bench(name, corner, workdir, d)
    return level_rows(seq, outs, expect, res, corner.vdd)


def _held(expect, k, o):
    """The model holds output o over step k: the same known value before and after it."""
    return k > 0 and expect[k][o] is not None and expect[k - 1][o] == expect[k][o]


def sequence_rows(seq, outs, expect, measured, vdd):
    """The samples of a sequence bench against the Verilog model's outputs expect[k][o] after
    each step k of seq (None: unknown, not judged): measured[f"v_{k}_{o}"] at the end of step k;
    where the model holds an output over a step (the same known value before and after it),
    also measured[f"x_{k}_{o}"], its extreme over the whole step (the minimum of a 1, the
    maximum of a 0), so a glitch through a held state fails too. (all pass, rows)."""
    rows, ok = [], True
    judged = 0
    for k, st in enumerate(seq):
        for o in outs:
            want = expect[k][o]
            if want is None:
                continue
            held = _held(expect, k, o)
            for key, sample in ((f"v_{k}_{o}", "end of step"), (f"x_{k}_{o}", "extreme over the step")):
                if key[0] == "x" and not held:
                    continue
                got = measured.get(key)
                good = spec.level_ok(got, want, vdd)
                ok &= good
                judged += 1
                rows.append({"step": k, "change": f"{st.pin}={st.value}" if st.pin else "initial",
                             "what": st.what, "output": o, "sample": sample, "expect": want,
                             "volts": got, "pass": good})
    return ok and judged > 0, rows


# s: one step of the sequence bench at typ / slow, the combinational check's period: over four
# times the extracted sa13_dff_x1's clock-to-output delay to the 10 %/90 % level (0.43 ns typ,
# 0.67 ns slow), and the setup, hold, recovery and removal margin the sequence gives
SEQUENCE_STEP = {"typ": 2.0e-9, "slow": 3.0e-9}
# s: the static holds of the sequence (the data against the state at either clock level): a
# flop whose keeper is missing loses its state by leakage within 0.2 ms at typ and slow (the
# schematic without its master or slave keeper), so a held state is judged after 1 ms
STATIC_HOLD = 1e-3
# the transient's largest time step (STATIC_HOLD / 100) and its truncation-error tolerance
# (ngspice's default 7 tightened to 1): the steps on the edges are set by the error control, and
# every sample is within 2 mV of a run with the holds one step long at a 10 ps largest step
# (0.04 mV on the extracted sa13_dff_x1; a 10 ps step over the 1 ms holds would take hours)
SEQUENCE_TMAX = STATIC_HOLD / 100
SEQUENCE_TRTOL = 1


def sequential(name, net, corner, workdir):
    """The sequence of sa13/sequence.py on the netlist, judged against the Verilog model."""
    from . import sequence
    cs = t.cell(name)
    ins, outs = cs["inputs"], cs["outputs"]
    seq = sequence.steps(name)
    expect = sequence.verilog_trace(name, seq)
    known = [k for k, e in enumerate(expect) if None not in e.values()]
    if not known or known != list(range(known[0], len(seq))):
        raise ToolError(f"{name}: the Verilog model leaves outputs unknown after step {known[:1] or 0} of the sequence")
    lv = sequence.levels(name, seq)
    if corner.name not in SEQUENCE_STEP:
        raise ToolError(f"no sequence step for corner {corner.name} (known: {', '.join(SEQUENCE_STEP)})")
    starts = [0.0]
    for st in seq:
        starts.append(starts[-1] + (STATIC_HOLD if st.static else SEQUENCE_STEP[corner.name]))
    waves = {p: _pwl([v[p] for v in lv], starts[:-1], corner.vdd) for p in ins}
    d = _bench(name, net, corner, f"post-layout sequence {name} {corner.name}", waves)
    d.append(f".option trtol={SEQUENCE_TRTOL}\n")
    d.append(f".control\ntran 2p {_s(starts[-1])} 0 {SEQUENCE_TMAX:.4g}\n")
    for k in range(len(seq)):
        ts = starts[k + 1] - SAMPLE_BEFORE
        for o in outs:
            d.append(f"meas tran v_{k}_{o} find v(out_{o}) at={_s(ts)}\n")
            d.append(echo(f"v_{k}_{o}", f"v_{k}_{o}"))
            if _held(expect, k, o):
                ext = "min" if expect[k][o] else "max"
                d.append(f"meas tran x_{k}_{o} {ext} v(out_{o}) from={_s(starts[k])} to={_s(ts)}\n")
                d.append(echo(f"x_{k}_{o}", f"x_{k}_{o}"))
    d.append(END + ".endc\n.end\n")
    res = _run_bench(name, corner, workdir, d)
    return sequence_rows(seq, outs, expect, res, corner.vdd)


# the DC limits of the cells without a logic function (issue 3: no short, decap capacitance)
IDD_MAX_CELL = 1e-6        # A: a tie or decap cell's supply current (its leakage)
IDD_MAX_NO_DEVICES = 1e-9  # A: between the rails of a cell without devices (tap, fill)
DECAP_CAP_SHARE = 0.9      # extracted C(VDD, VSS) of a decap at least this share of its schematic's


def current_ok(i, limit):
    """A supply current below limit in either direction; no measurement is no pass."""
    return i is not None and abs(i) < limit


def decap_cap_ok(cap, schematic_cap):
    return cap is not None and schematic_cap is not None and cap >= DECAP_CAP_SHARE * schematic_cap


def tie(name, net, corner, workdir):
    o = t.cell(name)["outputs"][0]
    want = logic.function_truth(name)[()][o]
    text = _subckt_text(net)
    ports = subckt_ports(text, name)
    vdd = corner.vdd
    d = [header(corner, f"tie DC {name}"), ".include sg13g2_kit_cells.sp\n",
         f".include {Path(net).resolve()}\n", f"Vdd vdd 0 {vdd}\nVss vss 0 0\n",
         instance("dut", name, ports, {**t.supply_binding(name, power="vdd", ground="vss"), o: "out"})]
    for j in range(4):
        d.append(instance(f"ld{j}", "sg13g2_inv_1", ["Y", "A", "VDD", "VSS"],
                          {"Y": f"ldo{j}", "A": "out", "VDD": "vdd", "VSS": "vss"}))
    d.append(f"Rl out {'vss' if want else 'vdd'} 1e12\n")
    d.append(".control\nop\nlet v0 = v(out)\nlet i0 = -i(vdd)\n"
             "echo \"@@ v_noload $&v0\"\n"
             "alter rl = 100k\nop\nlet v1 = v(out)\necho \"@@ v_100k $&v1\"\n")
    d.append(END + ".endc\n.end\n")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    (Path(workdir) / "sg13g2_kit_cells.sp").write_text(kit_subckt("sg13g2_inv_1"))
    # supply current of the tie cell alone (the kit loads draw their own leakage)
    alone = [header(corner, f"tie leakage {name}"), f".include {Path(net).resolve()}\n",
             f"Vdd vdd 0 {vdd}\nVss vss 0 0\n",
             instance("dut", name, ports, {**t.supply_binding(name, power="vdd", ground="vss"), o: "out"}),
             ".control\nop\nlet i0 = -i(vdd)\necho \"@@ idd $&i0\"\n" + END + ".endc\n.end\n"]
    res = run_deck(workdir, f"{name}_{corner.name}", "".join(d))
    res.update(run_deck(workdir, f"{name}_{corner.name}_idd", "".join(alone)))
    rows = []
    for k in ("v_noload", "v_100k"):
        v = res.get(k)
        good = spec.level_ok(v, want, vdd)
        rows.append({"test": f"{o} level {k}", "value": v,
                     "limit": f"{'>=' if want else '<='} {spec.level_limit(want, vdd):.3f} V", "pass": good})
    i = res.get("idd")
    rows.append({"test": "IDD (no short)", "value": i, "limit": f"< {IDD_MAX_CELL:g} A",
                 "pass": current_ok(i, IDD_MAX_CELL)})
    return all(r["pass"] for r in rows), rows


def _rail_deck(corner, include, name, ports, title):
    vdd = corner.vdd
    return (header(corner, title) + f".include {include}\n"
            f"Vdd vdd 0 DC {vdd} AC 1\nVss vss 0 0\n"
            + instance("dut", name, ports, t.supply_binding(name, power="vdd", ground="vss"))
            + ".control\nop\nlet i0 = -i(vdd)\necho \"@@ idd $&i0\"\n"
            "ac lin 1 10meg 10meg\nlet c = -imag(i(vdd))/(2*pi*10e6)\nlet cr = real(c)\n"
            "echo \"@@ cap $&cr\"\n" + END + ".endc\n.end\n")


def rails(name, net, corner, workdir):
    """Decap, tap, fill: capacitance and current between the rails."""
    cs = t.cell(name)
    text = _subckt_text(net)
    ports = subckt_ports(text, name)
    rows = []
    res = run_deck(workdir, f"{name}_{corner.name}",
                   _rail_deck(corner, Path(net).resolve(), name, ports, f"rails {name}"))
    idd, cap = res.get("idd"), res.get("cap")
    if t.kind(name) == "decap":
        Path(workdir).mkdir(parents=True, exist_ok=True)
        (Path(workdir) / "schematic.sp").write_text(cdl_subckt(name))
        ref = run_deck(workdir, f"{name}_{corner.name}_sch",
                       _rail_deck(corner, "schematic.sp", name, t.supply_pins(name), f"rails {name} schematic"))
        rows.append({"test": "C(VDD,VSS) extracted vs schematic", "value": cap,
                     "limit": f">= {DECAP_CAP_SHARE} x {ref.get('cap'):.4g} F", "pass": decap_cap_ok(cap, ref.get("cap"))})
        rows.append({"test": "leakage IDD (no short)", "value": idd, "limit": f"< {IDD_MAX_CELL:g} A",
                     "pass": current_ok(idd, IDD_MAX_CELL)})
    else:
        devs = [ln for ln in text.splitlines() if ln[:1] and ln[0] in "XxMm"]
        rows.append({"test": "devices in extracted netlist", "value": len(devs), "limit": "0", "pass": not devs})
        rows.append({"test": "supply pins are distinct ports", "value": " ".join(ports),
                     "limit": ", ".join(t.supply_pins(name)),
                     "pass": set(t.supply_pins(name)) <= set(ports)})
        rows.append({"test": "IDD (no short)", "value": idd, "limit": f"< {IDD_MAX_NO_DEVICES:g} A",
                     "pass": current_ok(idd, IDD_MAX_NO_DEVICES)})
        rows.append({"test": "C(VDD,VSS)", "value": cap, "limit": "(reported)", "pass": True})
    return all(r["pass"] for r in rows), rows


def check(name, net=None, corners=CHECK_CORNERS, workdir=None):
    """Run the check for one cell; returns (ok, {corner: rows})."""
    cs = t.cell(name)
    net = Path(net) if net else pex_netlist(name)
    workdir = Path(workdir) if workdir else OUT / name
    results, ok = {}, True
    for c in corners:
        corner = CORNERS[c]
        wd = workdir / c
        if logic.is_sequential(name):
            good, rows = sequential(name, net, corner, wd)
        elif cs.get("outputs") and cs.get("inputs"):
            good, rows = combinational(name, net, corner, wd)
        elif cs.get("outputs"):
            good, rows = tie(name, net, corner, wd)
        else:
            good, rows = rails(name, net, corner, wd)
        results[c] = rows
        ok &= good
    return ok, results


def cmd_postlayout(names):
    names = names or list(t.CELLS)
    bad = 0
    for n in names:
        ok, res = check(n)
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / n / "result.json").write_text(json.dumps({"cell": n, "pass": ok, "corners": res}, indent=1) + "\n")
        summary = ", ".join(f"{c}: {sum(r['pass'] for r in rows)}/{len(rows)}" for c, rows in res.items())
        print(f"postlayout {n}: {'PASS' if ok else 'FAIL'} ({summary})")
        bad += not ok
    return 1 if bad else 0


def cmd_pex(names):
    from .extract import extract
    for n in names or list(t.CELLS):
        p = extract(n)
        print(f"pex {n}: {p}")
    return 0
