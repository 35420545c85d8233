"""The kit baseline full adder: Yosys maps {co,s} = a+b+ci onto sg13g2_stdcell (typ Liberty),
each kit cell it uses is extracted from the kit GDS with our Magic RC extractor (the kit cells
carry their own ties, so each extracts alone), and the cells are joined in a SPICE subcircuit
`kit_fa` (ports A B CI S CO VDD VSS) with one lumped wire capacitance per net.

Wire model (stated in the report): the mapped cells are placed abutted in one row, in the order
(of all permutations) with the smallest total half-perimeter wire length (HPWL) over the nets
between cells, measured between the centres of the kit LEF pin shapes.  Each net with more than
one cell pin gets C = HPWL x c_m2, with c_m2 the Metal2 capacitance per um of a minimum-width
(0.20 um) wire from the kit tech LEF (CPERSQDIST x 0.20 + 2 x EDGECAPACITANCE).  Nets that leave
the adder (S, CO) and single-pin nets get no wire (our own cells' pins get none either).

    python -m sa13.kitadder        writes build/kitadder/kit_fa.sp and prints the mapping
"""
import itertools
import json
import re
import sys
from pathlib import Path

from . import template as t
from .tools import KIT_STDCELL, ToolError, need, run

OUT = t.BUILD / "kitadder"
TYP_LIB = KIT_STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = KIT_STDCELL / "lef" / "sg13g2_stdcell.lef"
TECH_LEF = KIT_STDCELL / "lef" / "sg13g2_tech.lef"
KIT_GDS = KIT_STDCELL / "gds" / "sg13g2_stdcell.gds"
PORTS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
TOP_NET = {"a": "A", "b": "B", "ci": "CI", "s": "S", "co": "CO"}

FA_V = """module fa(input a, b, ci, output s, co);
  assign {co, s} = a + b + ci;
endmodule
"""


def synth(outdir=OUT):
    """Yosys `synth; abc -liberty` onto the kit typ Liberty; returns [(cell, inst, {pin: net})]."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / "fa.v").write_text(FA_V)
    script = (f"read_verilog fa.v; synth -top fa; abc -liberty {TYP_LIB}; opt_clean; "
              f"write_verilog -noattr fa_mapped.v; stat -liberty {TYP_LIB}")
    env = dict(__import__("os").environ, TMPDIR="/tmp")
    r = run([need("yosys"), "-q", "-l", "yosys.log", "-p", script], cwd=outdir, env=env)
    if r.returncode:
        raise ToolError(f"yosys failed; see {outdir / 'yosys.log'}")
    return parse_mapped((outdir / "fa_mapped.v").read_text())


def parse_mapped(text):
    insts = []
    for m in re.finditer(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        conns = dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(3)))
        insts.append((m.group(1), m.group(2), {p: n.strip() for p, n in conns.items()}))
    if not insts:
        raise ToolError("no kit cells in the Yosys netlist")
    return insts


# ------------------------------------------------------------------ LEF geometry

def lef_macro(cell, lef=KIT_LEF):
    """{'size': (w, h), 'pins': {pin: (x, y) centre of the port shapes' bounding box}}."""
    text = Path(lef).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise ToolError(f"{cell} not in {lef}")
    body = m.group(1)
    size = tuple(float(v) for v in re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", body).groups())
    pins = {}
    for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S):
        rects = [tuple(float(v) for v in r) for r in
                 re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", pm.group(2))]
        if rects:
            x0 = min(r[0] for r in rects); x1 = max(r[2] for r in rects)
            y0 = min(r[1] for r in rects); y1 = max(r[3] for r in rects)
            pins[pm.group(1)] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return {"size": size, "pins": pins}


def lef_area(cell, lef):
    w, h = lef_macro(cell, lef)["size"]
    return w * h


def metal2_cap_per_um(width=0.20):
    """F/um from the kit tech LEF (values there are pF/um2 and pF/um)."""
    text = TECH_LEF.read_text()
    m = re.search(r"^LAYER Metal2\s*$(.*?)^END Metal2", text, re.M | re.S).group(1)
    area = float(re.search(r"CPERSQDIST\s+(\S+)", m).group(1))
    edge = float(re.search(r"EDGECAPACITANCE\s+(\S+)", m).group(1))
    return (area * width + 2 * edge) * 1e-12


def wire_model(insts):
    """Best row order by HPWL; returns (order, {net: length_um}, c_per_um)."""
    geo = {c: lef_macro(c) for c in {i[0] for i in insts}}
    nets = {}
    for cell, name, conns in insts:
        for p, n in conns.items():
            nets.setdefault(n, []).append((name, p))
    inner = {n: pins for n, pins in nets.items() if len(pins) > 1 and n not in ("s", "co")}
    cellof = {name: cell for cell, name, _ in insts}
    best = None
    for order in itertools.permutations([i[1] for i in insts]):
        x, xo = 0.0, {}
        for name in order:
            xo[name] = x
            x += geo[cellof[name]]["size"][0]
        total, lengths = 0.0, {}
        for n, pins in inner.items():
            pts = [(xo[name] + geo[cellof[name]]["pins"][p][0], geo[cellof[name]]["pins"][p][1])
                   for name, p in pins]
            L = (max(q[0] for q in pts) - min(q[0] for q in pts)) + (max(q[1] for q in pts) - min(q[1] for q in pts))
            lengths[n] = L
            total += L
        if best is None or total < best[0] - 1e-9:
            best = (total, list(order), lengths)
    return best[1], best[2], metal2_cap_per_um()


# ------------------------------------------------------------------ extraction of kit cells

def kit_cell_gds(cell, outdir):
    import klayout.db as db
    from .layout import flatten_as
    ly = db.Layout()
    ly.read(str(KIT_GDS))
    c = ly.cell(cell)
    if c is None:
        raise ToolError(f"{cell} not in {KIT_GDS}")
    outdir.mkdir(parents=True, exist_ok=True)
    return flatten_as(ly, c, cell, outdir / f"{cell}.gds")


def extract_kit_cell(cell, outdir=None, cache=True):
    """Magic RC netlist of a kit cell (same extractor as our cells); kept in outdir (default
    build/kitadder/pex/<cell>) and reused from there unless cache=False."""
    from .extract import check_ports, magic_extract
    from .spice import canonical
    outdir = Path(outdir) if outdir else OUT / "pex" / cell
    net = outdir / f"{cell}.spice"
    if cache and net.exists():
        return net
    gds = kit_cell_gds(cell, outdir)
    net = magic_extract(gds, cell, outdir)
    # one text for one layout, as for our cells (sa13.extract): Magic orders the coupling
    # capacitors differently on each run
    net.write_text(canonical(net.read_text()))
    check_ports(net, cell, list(lef_macro(cell)["pins"]))
    return net


def build(outdir=OUT, cache=True):
    """Write outdir/kit_fa.sp (kit cells extracted into outdir/pex, reused from there unless
    cache=False; wire caps); return a summary dict."""
    from .spice import instance, subckt_ports
    outdir = Path(outdir)
    insts = synth(outdir)
    order, lengths, cpu = wire_model(insts)
    nets = {c: extract_kit_cell(c, outdir / "pex" / c, cache) for c in sorted({i[0] for i in insts})}
    lines = [f"* kit baseline full adder: Yosys onto sg13g2_stdcell, kit cells Magic-RC extracted\n"]
    for c, p in nets.items():
        lines.append(f".include {Path(p).resolve()}\n")
    lines.append(".subckt kit_fa " + " ".join(PORTS) + "\n")
    for cell, name, conns in insts:
        ports = subckt_ports(Path(nets[cell]).read_text(), cell)
        bind = {p: TOP_NET.get(n, f"n{n.strip('_')}") for p, n in conns.items()}
        bind.update({"VDD": "VDD", "VSS": "VSS"})
        lines.append(instance(f"k{name.strip('_')}", cell, ports, bind))
    for n, L in sorted(lengths.items()):
        node = TOP_NET.get(n, f"n{n.strip('_')}")
        lines.append(f"Cw_{node} {node} VSS {L * cpu:.4e}\n")
    lines.append(".ends kit_fa\n")
    (outdir / "kit_fa.sp").write_text("".join(lines))
    area = sum(lef_area(c, KIT_LEF) for c, _, _ in insts)
    ntr = sum(kit_transistors(c) for c, _, _ in insts)
    summary = {"cells": [c for c, _, _ in insts], "order": order,
               "wire_um": lengths, "c_per_um": cpu, "area_um2": area, "transistors": ntr,
               "netlist": str(outdir / "kit_fa.sp")}
    (outdir / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def kit_transistors(cell):
    from .spice import kit_subckt
    return sum(1 for ln in kit_subckt(cell).splitlines()
               if ln[:1] in ("X", "x", "M", "m") and "sg13_lv_" in ln)


if __name__ == "__main__":
    s = build()
    print(json.dumps(s, indent=1))
    sys.exit(0)
