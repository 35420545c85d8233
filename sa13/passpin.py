"""The block's critical path in ngspice beside OpenSTA on the same circuit (issue 14).

The pin capacitance of a pass-transistor input (a pin that drives a source/drain as well as
gates) is a model: the charge such a pin draws depends on what is on the far side of the pass
transistor. This module judges a Liberty's model by the path it gives: the first stages of the
block's STA critical path are rebuilt as a circuit of extracted cells (each path cell with every
cell its output drives, side inputs tied as in the block, the placement's wire capacitance on each
path net), simulated in ngspice, and the same circuit is timed by OpenSTA with a given Liberty.
The difference is the Liberty's error on that path (pin model, NLDM, worst-vector tables).

    python -m sa13.passpin BLOCK CORNER STAGES [LIB...]   prints SPICE and STA arrivals per stage

Shares no code with the characteriser: it reads the extracted netlists, the block's final
Verilog and STA record, and runs ngspice and OpenSTA on its own decks.
"""
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import libparse
from . import template as t
from .extract import netlist
from .spice import CORNERS, header, run_deck, subckt_ports
from .tools import ToolError, need, run

WORK = t.BUILD / "passpin"
FANOUT_LOAD = 0.015        # pF on the output of a cell off the path (the same in SPICE and STA)
PORT_LOAD = 0.005          # pF, the block SDC's set_load on an output port
DRIVER = "sa13_buf_x2"     # the block SDC's driving cell


def read_verilog(path):
    """({instance: (cell, {pin: net})}, [input ports], [output ports]) of a flat netlist."""
    text = Path(path).read_text()
    text = re.sub(r"//.*", "", text)
    ins = re.findall(r"^\s*input\s+(\S+);", text, re.M)
    outs = re.findall(r"^\s*output\s+(\S+);", text, re.M)
    insts = {}
    for m in re.finditer(r"^\s*(sa13_\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(3)))
        insts[m.group(2)] = (m.group(1), {p: n.strip() for p, n in pins.items()})
    return insts, ins, outs


def sta_path(text):
    """[(instance, cell, in_pin, out_pin, out_edge, net_cap)] of a report_checks path, and the
    start port with its net cap."""
    steps, start, pend = [], None, None
    for line in text.splitlines():
        m = re.match(r"\s*\d+\s+([\d.]+)\s+[\d.]+\s+[\d.]+\s+[\d.]+\s+([\^v])\s+(\S+)\s+\((\S+)\)", line)
        if m:
            cap, edge, pin, cell = m.groups()
            if "/" not in pin:                       # the start port
                start = (pin, float(cap), edge)
            else:
                inst, opin = pin.split("/")
                steps.append((inst, cell, pend, opin, edge, float(cap)))
            continue
        m = re.match(r"\s+[\d.]+\s+[\d.]+\s+[\d.]+\s+([\^v])\s+(\S+)/(\S+)\s+\((\S+)\)", line)
        if m:
            pend = m.group(3)
    return start, steps


class PathCircuit:
    """The first `stages` cells of a block's critical path with everything their outputs drive."""

    def __init__(self, block, corner, stages, lib=None):
        d = t.BUILD / "blocks" / block
        rec = json.loads((d / "sta.json").read_text())[corner]
        self.block, self.corner = block, CORNERS[corner]
        self.insts, _, self.outports = read_verilog(d / f"{block}_final.v")
        (self.start, cap0, edge0), steps = sta_path(rec["path"])
        self.steps = steps[:stages]
        # the wire capacitance comes from the STA record: read the pins from the Liberty it used
        recorded = Path(rec["lib"]) if Path(rec["lib"]).is_absolute() else t.ROOT / rec["lib"]
        lib = libparse.read(lib or recorded)
        # what a max-delay STA takes for a pin (OpenSTA: the upper end of rise/fall_capacitance_range
        # when the Liberty gives one, else rise/fall_capacitance, else capacitance), per edge
        self.pincap = {}
        for c in lib.find("cell"):
            for p in c.find("pin"):
                if p.attrs.get("direction") != "input" or "capacitance" not in p.attrs:
                    continue
                for e, key in (("^", "rise"), ("v", "fall")):
                    rng = p.attrs.get(f"{key}_capacitance_range")
                    val = (float(rng[1]) if isinstance(rng, list) else
                           float(p.attrs.get(f"{key}_capacitance", p.attrs["capacitance"])))
                    self.pincap[(c.args[0], p.args[0], e)] = val
        # the path nets: the start port, then each path cell's output
        self.nets = [self.start] + [self.insts[s[0]][1][s[3]] for s in self.steps]
        caps = [cap0] + [s[5] for s in self.steps]
        edges = [edge0] + [s[4] for s in self.steps]
        self.path_insts = {s[0] for s in self.steps}
        self.sinks = {n: [(i, p) for i, (c, pins) in self.insts.items() for p, m in pins.items()
                          if m == n and p not in ("VDD", "VSS") and p in self._inputs(c)] for n in self.nets}
        # wire capacitance of each path net: the STA's net capacitance less its pins (and port load)
        self.wire = {}
        for n, cap, e in zip(self.nets, caps, edges):
            pins = sum(self.pincap[(self.insts[i][0], p, e)] for i, p in self.sinks[n])
            ports = PORT_LOAD if n in self.outports else 0.0
            self.wire[n] = max(0.0, cap - pins - ports)
        self.used = {}
        for k, n in enumerate(self.nets[:-1]):
            for i, p in self.sinks[n]:
                self.used[i] = self.insts[i]
        # cells driven by the last path net load it too
        for i, p in self.sinks[self.nets[-1]]:
            self.used[i] = self.insts[i]

    @staticmethod
    def _inputs(cell):
        return t.cell(cell).get("inputs", [])

    def static_level(self, net):
        """Value of a net that is not on the path: a tie cell's output, else 0."""
        for i, (c, pins) in self.insts.items():
            if t.kind(c) == "tie" and net in pins.values():
                return 1 if t.cell(c)["function"] == "1" else 0
        return 0

    def node(self, inst, pin, net):
        if net in self.nets:
            return f"n{self.nets.index(net)}"
        c = self.insts[inst][0]
        if pin in t.cell(c).get("outputs", []):
            return f"o_{inst}_{pin}"
        return "vdd" if self.static_level(net) else "0"

    def spice(self, ramp=20e-12, window=None):
        """Deck text and its wrdata file: an ideal ramp into DRIVER into the start net, up then down."""
        vdd = self.corner.vdd
        window = window or (3e-9 * len(self.steps) + 5e-9) * (1.7 if self.corner.name == "slow" else 1.0)
        cells = sorted({c for c, _ in self.used.values()} | {DRIVER})
        d = [header(self.corner, f"passpin {self.block} {len(self.steps)} stages")]
        d += [f".include {Path(netlist(c)).resolve()}" for c in cells]
        t0 = 0.1e-9
        d.append(f"Vdd vdd 0 {vdd}")
        d.append(f"Vsrc src 0 PWL(0 0 {t0:.4e} 0 {t0 + ramp:.4e} {vdd} {t0 + window:.4e} {vdd} "
                 f"{t0 + window + ramp:.4e} 0)")
        d.append(self._inst("drv", DRIVER, {"A": "src", "X": "n0"}))
        for k, n in enumerate(self.nets):
            if self.wire[n] > 0:
                d.append(f"Cw{k} n{k} 0 {self.wire[n] * 1e-12:.4e}")
            if n in self.outports:
                d.append(f"Cp{k} n{k} 0 {PORT_LOAD * 1e-12:.4e}")
        for i, (c, pins) in sorted(self.used.items()):
            conn = {p: self.node(i, p, n) for p, n in pins.items() if p not in ("VDD", "VSS")}
            d.append(self._inst(i, c, conn))
            for o in t.cell(c).get("outputs", []):
                if conn.get(o, "").startswith("o_"):
                    d.append(f"Cf_{i}_{o} {conn[o]} 0 {FANOUT_LOAD * 1e-12:.4e}")
        wd = WORK / f"{self.block}_{self.corner.name}_{len(self.steps)}"
        wd.mkdir(parents=True, exist_ok=True)
        vec = " ".join(f"v(n{k})" for k in range(len(self.nets)))
        d += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran 2e-12 {t0 + 2 * window:.4e} 0 5e-12", f"wrdata {(wd / 'path.txt').resolve()} v(src) {vec}",
              'echo "@@ END 1"', ".endc", ".end", ""]
        return "\n".join(d), wd, t0, window

    def _inst(self, iname, cell, conn):
        ports = subckt_ports(Path(netlist(cell)).read_text(), cell)
        sup = t.supplies(cell)
        conn = {**conn, sup["power"]: "vdd", sup["ground"]: "0"}
        return f"X{iname} " + " ".join(conn.get(p, f"nc_{iname}_{p}") for p in ports) + f" {cell}"

    def simulate(self):
        """{edge of the start port: [arrival (ns) at each path net, from the start port's 50 %]}."""
        text, wd, t0, window = self.spice()
        run_deck(wd, "path", text)
        a = np.loadtxt(wd / "path.txt", skiprows=1)
        tm = a[:, 0]
        h = self.corner.vdd / 2
        out = {}
        for name, (lo, hi) in (("rise", (0, t0 + window)), ("fall", (t0 + window, t0 + 2 * window))):
            arr = []
            for k in range(len(self.nets)):
                arr.append(_last_cross(tm, a[:, k + 2], h, lo, hi))
            out[name] = [None if x is None or arr[0] is None else (x - arr[0]) * 1e9 for x in arr]
        return out

    def verilog(self):
        """The same circuit for OpenSTA: path input `pin`, off-path outputs and the last net as ports."""
        ports, body, outs = ["pin"], [], []
        wires = set()
        for i, (c, pins) in sorted(self.used.items()):
            conn = []
            for p, n in pins.items():
                if p in ("VDD", "VSS"):
                    continue
                node = self.node(i, p, n)
                if node == "vdd":
                    node = "one"
                elif node == "0":
                    node = "zero"
                elif node.startswith("o_"):
                    outs.append(node)
                if node == "n0":
                    node = "pin"
                wires.add(node)
                conn.append(f".{p}({node})")
            body.append(f"  {c} {i} ({', '.join(conn)});")
        last = f"n{len(self.nets) - 1}"
        ports += outs + ["last"]
        L = [f"module passpin ({', '.join(ports)});", "  input pin;"]
        L += [f"  output {o};" for o in outs] + ["  output last;"]
        L += [f"  wire {w};" for w in sorted(wires - {"pin"} - set(outs))]
        L += ["  sa13_tiehi thi (.HI(one));", "  sa13_tielo tlo (.LO(zero));"]
        L += body + [f"  assign last = {last};", "endmodule", ""]
        return "\n".join(L)

    def sta(self, libfile):
        """{edge: [arrival (ns) at each path net from the start port]} by OpenSTA with libfile."""
        wd = WORK / f"{self.block}_{self.corner.name}_{len(self.steps)}" / "sta"
        wd.mkdir(parents=True, exist_ok=True)
        (wd / "top.v").write_text(self.verilog())
        loads = []
        for k, n in enumerate(self.nets):
            net = "pin" if k == 0 else f"n{k}"
            cap = self.wire[n] + (PORT_LOAD if n in self.outports else 0.0)
            if cap > 0:
                loads.append(f"set_load {cap:.5f} [get_nets {net}]")
        pins = [f"{s[0]}/{s[3]}" for s in self.steps]
        tcl = [f"read_liberty {Path(libfile).resolve()}", "read_verilog top.v", "link_design passpin",
               f"set_driving_cell -lib_cell {DRIVER} -pin X [get_ports pin]",
               f"set_load {FANOUT_LOAD} [all_outputs]", *loads]
        for e in ("rise", "fall"):
            tcl.append(f"report_checks -{e}_from [get_ports pin] -to [get_ports last] -format full "
                       f"-digits 4 -unconstrained -group_path_count 1")
        tcl.append("exit")
        (wd / "sta.tcl").write_text("\n".join(tcl) + "\n")
        r = run([need("sta"), "-no_init", "-exit", "sta.tcl"], cwd=wd)
        reports = re.split(r"(?=Startpoint:)", r.stdout)[1:]
        if len(reports) != 2:
            raise ToolError(f"OpenSTA gave {len(reports)} paths (see {wd}): {r.stdout[-2000:]} {r.stderr[-2000:]}")
        out = {}
        for e, rep in zip(("rise", "fall"), reports):
            times = {}
            t_in = None
            for line in rep.splitlines():
                m = re.match(r"\s+([-\d.]+)\s+([-\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)", line)
                if m:
                    times[m.group(4)] = float(m.group(2))
                    if m.group(4) == "pin" and t_in is None:
                        t_in = float(m.group(2))
            out[e] = [0.0] + [times[p] - t_in if p in times else None for p in pins]
        return out


def _last_cross(tm, v, level, a, b):
    m = (tm >= a) & (tm <= b)
    ts, vs = tm[m], v[m] - level
    s = np.nonzero(np.diff(np.sign(vs)) != 0)[0]
    if not len(s):
        return None
    k = s[-1]
    return ts[k] - vs[k] * (ts[k + 1] - ts[k]) / (vs[k + 1] - vs[k])


def main(argv):
    if len(argv) < 3:
        print(__doc__)
        return 2
    block, corner, stages, libs = argv[0], argv[1], int(argv[2]), argv[3:]
    pc = PathCircuit(block, corner, stages)
    sim = pc.simulate()
    libs = libs or [str(t.ROOT / "lib" / f"sa13rings_{CORNERS[corner].lib_name}.lib")]
    stas = {lb: pc.sta(lb) for lb in libs}
    print(f"{block} {corner}: first {stages} cells of the STA critical path, arrivals (ns) from {pc.start}")
    for e in ("rise", "fall"):
        print(f"start {e}: " + " | ".join(f"stage {k}: spice {sim[e][k]:.3f} " +
                                          " ".join(f"sta{j} {s[e][k]:.3f}" for j, s in enumerate(stas.values()))
                                          for k in range(1, len(pc.nets)) if sim[e][k] is not None))
    print(json.dumps({"spice": sim, "sta": stas}))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ToolError, t.CellError, FileNotFoundError, KeyError) as e:
        print(f"{Path(__file__).stem}: {e}", file=sys.stderr)
        sys.exit(2)
