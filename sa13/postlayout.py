"""Post-layout checks of the extracted netlists at the typical and slow corners.

Combinational cells: every input vector (binary order, then back to the first one,
so every input rises and falls), each input driven through a kit sg13g2_buf_1 from
a 50 ps source ramp, each output loaded with four kit sg13g2_inv_1; at the end of
each period the output must be above 90 % (1) or below 10 % (0) of VDD as the
Verilog model says.
Tie cells: output level with four kit inverters and a 100 kOhm DC load to the
opposite rail must stay beyond 90 %/10 %; supply current under 1 uA (no short).
Decaps: capacitance between the rails from an AC analysis (must be at least 90 %
of the hand schematic's), leakage under 1 uA.
Tap/fill: no devices; VDD and VSS distinct ports; DC current between them under 1 nA.
"""
import json
import re
from pathlib import Path

from . import logic, spec
from . import template as t
from .extract import netlist as pex_netlist
from .spice import CORNERS, END, header, instance, kit_subckt, run_deck, subckt_ports
from .tools import ToolError

CHECK_CORNERS = ("typ", "slow")
OUT = t.BUILD / "postlayout"


def _subckt_text(path):
    return Path(path).read_text()


def cdl_subckt(name):
    """The hand schematic as ngspice text (M devices become X subcircuit calls)."""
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


def combinational(name, net, corner, workdir, period=None):
    cs = t.cell(name)
    ins, outs = cs["inputs"], cs["outputs"]
    expect = logic.verilog_truth(name)
    vecs = logic.vectors(name)
    seq = vecs + [vecs[0]]
    T = period or (2e-9 if corner.name != "slow" else 3e-9)
    vdd = corner.vdd
    text = _subckt_text(net)
    ports = subckt_ports(text, name)
    d = [header(corner, f"post-layout function {name} {corner.name}"),
         ".include sg13g2_kit_cells.sp\n", f".include {Path(net).resolve()}\n",
         f"Vdd vdd 0 {vdd}\nVss vss 0 0\n"]
    bind = t.supply_binding(name, power="vdd", ground="vss")
    for k, p in enumerate(ins):
        pts = []
        prev = seq[0][k]
        pts.append(f"0 {prev * vdd}")
        for j, v in enumerate(seq[1:], start=1):
            tj = j * T
            pts.append(f"{tj:.4e} {prev * vdd}")
            pts.append(f"{tj + 50e-12:.4e} {v[k] * vdd}")
            prev = v[k]
        d.append(f"Vs_{p} src_{p} 0 PWL({' '.join(pts)})\n")
        d.append(instance(f"drv_{p}", "sg13g2_buf_1", ["X", "A", "VDD", "VSS"],
                          {"X": f"in_{p}", "A": f"src_{p}", "VDD": "vdd", "VSS": "vss"}))
        bind[p] = f"in_{p}"
    for o in outs:
        bind[o] = f"out_{o}"
        for j in range(4):
            d.append(instance(f"ld_{o}_{j}", "sg13g2_inv_1", ["Y", "A", "VDD", "VSS"],
                              {"Y": f"ldo_{o}_{j}", "A": f"out_{o}", "VDD": "vdd", "VSS": "vss"}))
    d.append(instance("dut", name, ports, bind))
    tstop = len(seq) * T
    d.append(f".control\ntran 2p {tstop:.4e}\n")
    for j in range(len(seq)):
        ts = (j + 1) * T - 0.02e-9
        for o in outs:
            d.append(f"meas tran v_{j}_{o} find v(out_{o}) at={ts:.4e}\n")
            d.append(f"echo \"@@ v_{j}_{o} $&v_{j}_{o}\"\n")
    d.append(END + ".endc\n.end\n")
    (Path(workdir)).mkdir(parents=True, exist_ok=True)
    (Path(workdir) / "sg13g2_kit_cells.sp").write_text(kit_subckt("sg13g2_buf_1") + kit_subckt("sg13g2_inv_1"))
    res = run_deck(workdir, f"{name}_{corner.name}", "".join(d))
    return level_rows(seq, outs, expect, res, vdd)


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
            raise ToolError(f"{name}: sequential cells need a sequence bench (not written yet)")
        if cs.get("outputs") and cs.get("inputs"):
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
