"""A routed block of sa13rings cells: Verilog generator, OpenROAD flow driver, GDS merge,
block DRC/LVS and STA.

    python -m sa13.block verilog NAME          build/blocks/NAME/NAME.v and NAME.sdc
    python -m sa13.block flow NAME             floorplan .. finish (OpenROAD), times each step
    python -m sa13.block gds NAME              merge DEF + our cell GDS -> NAME.gds
    python -m sa13.block drc NAME              kit DRC (full deck, --no_density) of the merged GDS
    python -m sa13.block lvs NAME              kit LVS against a CDL from the final Verilog + the library CDL
    python -m sa13.block sta NAME              OpenSTA at typ and slow with lib/*.lib
    python -m sa13.block gatesim NAME          Icarus: routed netlist against the RTL (synthesised blocks)
    python -m sa13.block_report NAME...        reports/block.md (+ PNG)

Block settings come from blocks/NAME/config.mk (exported by mk/block.mk) and the platform
from platform/sa13/config.mk.  Every output goes to build/blocks/NAME/.
"""
import json
import os
import re
import sys
import time
from pathlib import Path

from . import spec
from . import release
from . import template as t
from .netlist import parse_verilog  # noqa: F401  (block.parse_verilog for the tests)
from .tools import ToolError, run

ROOT = t.ROOT
FLOW = ROOT / "flow"
STEPS = ["floorplan", "tapcell", "pdn", "place", "fill", "route", "finish"]
CLOCK_PINS = {"CLK", "CK", "C", "GATE_N", "GATE"}
# the block's supply nets by role (a gated domain will add its switched and always-on nets)
BLOCK_SUPPLY = {"power": "VDD", "ground": "VSS"}


def out_dir(name):
    """build/blocks/NAME, or RESULTS_DIR when the make rules set it (damaged-copy runs)."""
    d = Path(os.environ.get("RESULTS_DIR") or t.BUILD / "blocks" / name)
    d.mkdir(parents=True, exist_ok=True)
    return d


def env(name, default=None):
    v = os.environ.get(name)
    if v in (None, ""):
        if default is None:
            raise ToolError(f"environment variable {name} not set (run through mk/block.mk)")
        return default
    return v


# ---------------------------------------------------------------- Verilog generator

def logic_cells(cells=None):
    """Released cells with inputs and outputs (tap, fill and decap come from the flow)."""
    cells = cells or release.released_cells()
    return [n for n, c in sorted(cells.items()) if c.get("kind") == "logic" and c.get("inputs") and c.get("outputs")]


def tie_cells(cells=None):
    cells = cells or release.released_cells()
    return [n for n, c in sorted(cells.items()) if c.get("kind") == "tie" and len(c.get("outputs", [])) == 1]


def physical_cells(cells=None):
    """Released cells without signal pins (tap, fill, decap)."""
    cells = cells or release.released_cells()
    return [n for n, c in sorted(cells.items()) if c.get("kind") in t.PHYSICAL]


def generate(name, chains=4, copies=3, tie_copies=3, cells=None):
    """Structural Verilog that uses every released cell.

    `chains` chains start at primary inputs in0..; each chain holds every logic cell
    `copies` times (rotated per chain) and ends at a primary output out<i>.  The first
    input of a cell takes the previous net of its chain; further inputs take a tie net
    when one is left, else the previous net of a neighbouring chain (no loops: only
    nets of earlier stages).  Tie nets not used that way each drive one logic cell
    whose output is a primary output tout<k>.  Extra outputs go to xout<k>.  One instance
    of every released physical cell (tap, fill, decap) is in the netlist too: the flow's
    taps and fillers add the rest, but the filler never picks a filler as wide as one
    before it in FILL_CELLS (sa13_fill_x4 beside sa13_decap_x4, issue 31), so only the
    netlist places every cell.
    Returns (verilog text, {cell: count}).
    """
    cells = cells or release.released_cells()
    logic = logic_cells(cells)
    ties = tie_cells(cells)
    if not logic:
        raise ToolError("no logic cells in the cell table")
    inputs, outputs, insts = [], [], []
    count = {}
    uid = [0]

    def inst(cell, conns):
        uid[0] += 1
        count[cell] = count.get(cell, 0) + 1
        insts.append((cell, f"u{uid[0]}_{cell}", conns))

    tie_nets = []
    for cell in ties:
        pin = cells[cell]["outputs"][0]
        for k in range(tie_copies):
            net = f"{cell}_{k}"
            inst(cell, {pin: net})
            tie_nets.append(net)
    clock_used = False
    xouts = []
    heads = []
    for c in range(chains):
        inputs.append(f"in{c}")
        heads.append([f"in{c}"])
    order = [logic[(i) % len(logic)] for i in range(len(logic))]
    length = len(order) * copies
    for stage in range(length):
        prev = [h[-1] for h in heads]
        for c in range(chains):
            cell = order[(stage + c) % len(order)]
            spec = cells[cell]
            conns = {}
            for j, pin in enumerate(spec["inputs"]):
                if pin in CLOCK_PINS:
                    conns[pin] = "clk"
                    clock_used = True
                elif j == 0:
                    conns[pin] = prev[c]
                elif tie_nets:
                    conns[pin] = tie_nets.pop()
                else:
                    conns[pin] = prev[(c + j) % chains]
            outs = spec["outputs"]
            net = f"n{c}_{stage}"
            conns[outs[0]] = net
            for pin in outs[1:]:
                x = f"xout{len(xouts)}"
                xouts.append(x)
                conns[pin] = x
            inst(cell, conns)
            heads[c].append(net)
    for c in range(chains):
        outputs.append(f"out{c}")
    # leftover tie nets: each drives a logic cell with a primary output
    k = 0
    while tie_nets:
        src = tie_nets.pop(0)
        cell = order[k % len(order)]
        spec = cells[cell]
        conns = {}
        for j, pin in enumerate(spec["inputs"]):
            conns[pin] = "clk" if pin in CLOCK_PINS else (src if j == 0 else inputs[j % len(inputs)])
            clock_used |= pin in CLOCK_PINS
        conns[spec["outputs"][0]] = f"tout{k}"
        for pin in spec["outputs"][1:]:
            x = f"xout{len(xouts)}"
            xouts.append(x)
            conns[pin] = x
        inst(cell, conns)
        outputs.append(f"tout{k}")
        k += 1
    for cell in physical_cells(cells):
        inst(cell, {})
    outputs += xouts
    if clock_used:
        inputs.insert(0, "clk")
    lines = [f"// Generated by sa13/block.py from cells/cells.json: do not edit.",
             f"// {len(insts)} cells; every released cell (one of each tap/fill/decap; the flow adds the rest).",
             f"module {name} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {p};" for p in inputs]
    lines += [f"  output {p};" for p in outputs]
    wires = sorted({n for _, _, cc in insts for n in cc.values()} - set(inputs) - set(outputs))
    lines += [f"  wire {w};" for w in wires]
    for cell, iname, conns in insts:
        pins = ", ".join(f".{p}({n})" for p, n in conns.items())
        lines.append(f"  {cell} {iname} ({pins});")
    lines.append("endmodule")
    text = "\n".join(lines) + "\n"
    # chain ends: rename the last net of each chain to the output port
    for c in range(chains):
        text = re.sub(rf"\bn{c}_{length - 1}\b", f"out{c}", text)
    text = re.sub(rf"  wire out\d+;\n", "", text)
    return text, count


def sdc_text(period_ns=None):
    """The block SDC of docs/spec.json (no derates: none are stated)."""
    c = spec.SDC
    return (f"# generated by sa13/block.py from docs/spec.json: combinational block, virtual clock\n"
            f"create_clock -name {c['clock']} -period {period_ns or c['period_ns']}\n"
            f"set_input_delay {c['input_delay_ns']} -clock {c['clock']} [all_inputs]\n"
            f"set_output_delay {c['output_delay_ns']} -clock {c['clock']} [all_outputs]\n"
            f"set_driving_cell -lib_cell {c['driving_cell']} -pin {c['driving_pin']} [all_inputs]\n"
            f"set_load {c['load_pf']} [all_outputs]\n")


def sdc_clocked_text(port):
    """The SDC of a clocked block (docs/spec.json block_sdc_clocked): its clock on the clock port,
    propagated through the routed clock net (no clock tree: the placement estimate times it)."""
    c = spec.SDC_CLOCKED
    return (f"# generated by sa13/block.py from docs/spec.json: clocked block, clock on port {port}\n"
            f"create_clock -name {c['clock']} -period {c['period_ns']} [get_ports {port}]\n"
            f"set_propagated_clock [all_clocks]\n"
            f"set_input_delay {c['input_delay_ns']} -clock {c['clock']} [all_inputs -no_clocks]\n"
            f"set_output_delay {c['output_delay_ns']} -clock {c['clock']} [all_outputs]\n"
            f"set_driving_cell -lib_cell {c['driving_cell']} -pin {c['driving_pin']} [all_inputs]\n"
            f"set_load {c['load_pf']} [all_outputs]\n")


def config(name):
    """{VARIABLE: value} of the `export X = Y` lines of blocks/NAME/config.mk (the block's kind for
    the checks that run outside make: specdiff, the tests)."""
    p = ROOT / "blocks" / name / "config.mk"
    if not p.exists():
        raise ToolError(f"{t.rel(p)} missing: no block {name}")
    return dict(re.findall(r"^export\s+(\w+)\s*\??=\s*(.*?)\s*$", p.read_text(), re.M))


def synthesised(cfg):
    """A block whose netlist comes from synthesis names its RTL in config.mk."""
    return bool(cfg.get("BLOCK_RTL"))


def cmd_verilog(name):
    d = out_dir(name)
    rtl = os.environ.get("BLOCK_RTL")
    if rtl:
        from . import blocksynth
        count = blocksynth.synthesise(ROOT / rtl, env("BLOCK_TOP"), name, env("SYNTH_LIB", env("TYP_LIB")), d)
        port = os.environ.get("BLOCK_CLOCK_PORT")
        sdc = sdc_clocked_text(port) if port else sdc_text()
    else:
        text, count = generate(name, chains=int(env("BLOCK_CHAINS", "4")),
                               copies=int(env("BLOCK_COPIES", "3")),
                               tie_copies=int(env("BLOCK_TIE_COPIES", "3")))
        (d / f"{name}.v").write_text(text)
        sdc = sdc_text(float(env("BLOCK_PERIOD_NS", str(spec.SDC["period_ns"]))))
    (d / f"{name}.sdc").write_text(sdc)
    print(f"block {name}: {sum(count.values())} cells " + ", ".join(f"{k} x{v}" for k, v in sorted(count.items())))
    return 0


# ---------------------------------------------------------------- OpenROAD flow

def openroad(script, d, log, extra_env=None):
    e = dict(os.environ)
    e.update(extra_env or {})
    e["RESULTS_DIR"] = str(d)
    t0 = time.monotonic()
    r = run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / script)], log=log, env=e,
            cwd=d)
    return r, time.monotonic() - t0


LEF_WARN = re.compile(r"\[(WARNING|ERROR) (ODB|ORD|STA)-\d+\].*", re.I)


def cmd_flow(name):
    d = out_dir(name)
    times = {}
    logs = d / "logs"
    logs.mkdir(exist_ok=True)
    for step in STEPS:
        r, dt = openroad(f"{step}.tcl", d, logs / f"{step}.log")
        times[step] = round(dt, 2)
        print(f"{name}: {step} {dt:.1f} s (exit {r.returncode})")
        if r.returncode != 0 or "[ERROR" in r.stdout:
            errors = re.findall(r"\[ERROR [^\n]*", r.stdout + r.stderr)
            (d / "metrics.json").write_text(json.dumps(
                {"failed_step": step, "errors": errors, "step_seconds": times}, indent=1) + "\n")
            tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
            raise ToolError(f"{step} failed for {name} (see {logs / (step + '.log')}):\n{tail}")
    m = metrics(name)
    m["step_seconds"] = times
    m["failed_step"] = None
    (d / "metrics.json").write_text(json.dumps(m, indent=1, sort_keys=True) + "\n")
    print(json.dumps({k: m[k] for k in ("utilisation_pct", "signal_wirelength_um", "drt_violations",
                                        "drt_iterations", "core_area_um2")}))
    return 0 if route_clean(m["drt_violations"]) else 1


def metrics(name):
    d = out_dir(name)
    logs = d / "logs"
    route = (logs / "route.log").read_text()
    fin = (d / "finish_metrics.txt").read_text().splitlines()
    m = {}
    insts = {}
    for line in fin:
        f = line.split()
        if f[0] == "inst":
            insts[f[1]] = (f[2], float(f[3]))
        elif f[0] in ("die_um", "core_um"):
            m[f[0]] = [float(f[1]), float(f[2])]
    core = m["core_um"][0] * m["core_um"][1]
    m["core_area_um2"] = round(core, 3)
    m["die_area_um2"] = round(m["die_um"][0] * m["die_um"][1], 3)
    kinds = {}
    area = {"logic": 0.0, "tap": 0.0, "fill": 0.0, "decap": 0.0}
    for _, (master, a) in insts.items():
        kinds[master] = kinds.get(master, 0) + 1
        k = t.CELLS.get(master, {}).get("kind", "logic")
        area[k if k in area else "logic"] += a
    m["instances"] = kinds
    m["area_um2"] = {k: round(v, 3) for k, v in area.items()}
    # utilisation as OpenROAD defines it: placed std cells (logic + taps) / core area
    m["utilisation_pct"] = round(100.0 * (area["logic"] + area["tap"]) / core, 2)
    m["logic_utilisation_pct"] = round(100.0 * area["logic"] / core, 2)
    m["filled_pct"] = round(100.0 * sum(area.values()) / core, 2)
    util = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", (logs / "fill.log").read_text())
    m["openroad_util_report"] = util[0] if util else None
    it = re.findall(r"Start (\d+)(?:st|nd|rd|th) optimization iteration", route)
    m["drt_iterations"] = len(it)
    m["drt_violations"] = route_violations(route)
    drt_wl = re.findall(r"Total wire length = ([\d.]+) um", route)
    # routed signal wire length as the detailed router reports it after its last iteration
    m["signal_wirelength_um"] = float(drt_wl[-1]) if drt_wl else None
    grt_wl = re.findall(r"Total wirelength: ([\d.]+) um", route)
    m["grt_wirelength_um"] = float(grt_wl[-1]) if grt_wl else None
    m["lef_warnings"] = lef_warnings(name)
    m["repair"] = repair_moves((logs / "place.log").read_text())
    return m


REPAIR_MOVES = {"buffers": r"Inserted (\d+) buffers", "hold_buffers": r"Inserted (\d+) hold buffers",
                "resized": r"Resized (\d+) instances", "pin_swaps": r"Swapped pins on (\d+) instances",
                "cloned": r"Cloned (\d+) instances", "removed_buffers": r"Removed (\d+) buffers"}


def repair_moves(place_log):
    """What OpenROAD's repair_timing changed in a clocked block's netlist (place step), by move."""
    return {k: sum(int(x) for x in re.findall(rx, place_log)) for k, rx in REPAIR_MOVES.items()}


def route_violations(route_log):
    """Violations left by the detailed router: the last count flow/route.tcl printed, None without one."""
    viol = re.findall(r"sa13: detailed route violations (\d+)", route_log)
    return int(viol[-1]) if viol else None


def route_clean(violations):
    """A routed block signs off with no violation left (a log without the count is not clean)."""
    return violations == 0


def lef_warnings(name):
    """OpenROAD warnings that name one of our cells (or our LEF) in any step log."""
    logs = out_dir(name) / "logs"
    out = []
    for f in sorted(logs.glob("*.log")):
        for line in f.read_text().splitlines():
            if "WARNING" in line and ("sa13" in line or "sa13rings.lef" in line):
                out.append(f"{f.stem}: {line.strip()}")
    return out


# ---------------------------------------------------------------- GDS merge

def merge(def_file, out_gds, topname, cell_gds=None, lefs=None, lyt=None):
    """Read the routed DEF (kit layer map) and replace every cell by our GDS cell."""
    import klayout.db as db
    tech = db.Technology()
    tech.load(str(lyt or env("KLAYOUT_TECH")))
    opt = tech.load_layout_options
    cfg = opt.lefdef_config
    cfg.map_file = str(Path(env("KIT_TECH_DIR")) / "klayout" / "tech" / "sg13g2.map")
    cfg.lef_files = [str(x) for x in (lefs or [env("TECH_LEF"), env("RAIL_VIA_LEF"), env("SC_LEF")])]
    cfg.macro_resolution_mode = 1  # cells from LEF outlines only; GDS replaces them below
    cfg.read_lef_with_def = False
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(str(def_file), opt)
    lib = db.Layout()
    lib.read(str(cell_gds or env("SC_GDS")))
    missing = []
    for c in list(ly.each_cell()):
        if c.name.startswith("VIA") or c.name == topname:
            continue
        src = lib.cell(c.name)
        if src is None:
            missing.append(c.name)
            continue
        c.clear()
        c.copy_tree(src)
    if missing:
        raise ToolError(f"cells in the DEF without GDS: {missing}")
    # The block's only labels are its own pins (from the DEF).  The kit LVS runs flat, and the
    # cells' pin texts (A, Y, ...) would otherwise name internal nets and become extra ports
    # that fail its strict top-port check.  Only texts go; no geometry changes.
    for c in ly.each_cell():
        if c.name == topname:
            continue
        for li in ly.layer_indexes():
            texts = [sh for sh in c.shapes(li).each() if sh.is_text()]
            for sh in texts:
                c.shapes(li).erase(sh)
    top = ly.cell(topname)
    if top is None:
        raise ToolError(f"top cell {topname} not in {def_file}")
    # drop anything outside the top's tree (stray LEF macro cells)
    keep = set(top.called_cells()) | {top.cell_index()}
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        ly.delete_cell(ci)
    ly.write(str(out_gds))
    return out_gds


def cmd_gds(name):
    d = out_dir(name)
    merge(d / f"{name}.def", d / f"{name}.gds", name)
    print(f"wrote {d / (name + '.gds')}")
    return 0


# ---------------------------------------------------------------- every cell in a block

def def_components(def_file):
    """{master: count} of a DEF's COMPONENTS section; a file that is missing, has no such section
    or whose count does not match the lines read stops with one message."""
    p = Path(def_file)
    if not p.exists():
        raise ToolError(f"{p} missing: run the block flow first")
    m = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", p.read_text(), re.M | re.S)
    if not m:
        raise ToolError(f"{p}: no COMPONENTS section")
    comps = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", m.group(2), re.M)
    if len(comps) != int(m.group(1)):
        raise ToolError(f"{p}: COMPONENTS {m.group(1)}, {len(comps)} read")
    count = {}
    for _, master in comps:
        count[master] = count.get(master, 0) + 1
    return count


def lef_macros(lef):
    """The MACRO names of a LEF (none stops)."""
    p = Path(lef)
    if not p.exists():
        raise ToolError(f"{p} missing")
    names = re.findall(r"^MACRO\s+(\S+)", p.read_text(), re.M)
    if not names:
        raise ToolError(f"{p}: no MACRO")
    return names


def signed_off(name, root=None):
    """A routed block's merged GDS clean in the kit DRC and matching in the kit LVS (its results)."""
    from .drc import clean
    d = Path(root) / name if root else out_dir(name)
    got = {}
    for k in ("drc", "lvs"):
        f = d / k / "result.json"
        if not f.exists():
            raise ToolError(f"{f} missing: run the block's {k} first")
        got[k] = json.loads(f.read_text())
    return clean(got["drc"]["violations"]) and got["lvs"]["match"] is True


def unplaced(macros, blocks, root=None):
    """[cell]: the MACROs of the library placed in no routed block whose merged GDS passes the kit
    DRC and LVS (issue 31); blocks: their names, each with <root>/<name>/<name>.def."""
    if not blocks:
        raise ToolError("no block to look in")
    placed = set()
    for b in blocks:
        d = Path(root) / b if root else out_dir(b)
        comps = def_components(d / f"{b}.def")
        if signed_off(b, root):
            placed |= set(comps)
    return [m for m in macros if m not in placed]


# ---------------------------------------------------------------- LVS netlist

def subckt_pins(cdl_text):
    return {m.group(1): m.group(2).split() for m in
            re.finditer(r"^\.SUBCKT\s+(\S+)\s+(.*)$", cdl_text, re.M | re.I)}


def lvs_netlist(final_v, cdl, out):
    """CDL top built from OpenROAD's final Verilog (with taps, fill, decap and power pins)
    plus the library's subckts (written from the circuits). Nothing from the layout. Each
    instance is written by position in the cell table's port order (template.port_order), not in
    the order of its .SUBCKT line: a line whose ports are exchanged then connects the block's nets
    to the wrong devices and LVS fails (issue 30)."""
    from .lvs import positional
    cdl_text = Path(cdl).read_text()
    pins = subckt_pins(cdl_text)
    mname, ports, insts = parse_verilog(Path(final_v).read_text())
    for p in ("VDD", "VSS"):
        if p not in ports:
            ports.append(p)
    lines = [f"* LVS netlist of {mname}: top from {Path(final_v).name}, cells from {Path(cdl).name}",
             cdl_text, f".SUBCKT {mname} {' '.join(ports)}"]
    for master, iname, conns in insts:
        if master not in pins:
            raise ToolError(f"{master} has no subckt in {cdl}")
        if master not in t.CELLS:
            raise ToolError(f"{iname} ({master}): not a cell of the table, no port order to write it in")
        # physical-only cells have no supply pins in the netlist: each joins the block net of its role
        for role, p in t.supplies(master).items():
            conns.setdefault(p, BLOCK_SUPPLY[role])
        lines.append(positional(iname, master, conns))
    lines.append(".ENDS")
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def block_lvs(name, cdl, run_dir, gds=None):
    """The kit LVS of a routed block's merged GDS against its netlist on the cells of cdl (the
    library CDL, or a damaged copy in the tests): (ok, reason)."""
    from .lvs import run_kit_lvs
    d = out_dir(name)
    gds = Path(gds or d / f"{name}.gds")
    rd = Path(run_dir)
    for need_file in (gds, d / f"{name}_final.v", Path(cdl)):
        if not need_file.exists():
            raise ToolError(f"{need_file} missing: run the flow first")
    rd.mkdir(parents=True, exist_ok=True)
    net = lvs_netlist(d / f"{name}_final.v", cdl, rd / f"{name}.cdl")
    return run_kit_lvs(gds, net, name, rd)


def cmd_lvs(name, gds=None, run_dir=None):
    d = out_dir(name)
    gds = Path(gds or d / f"{name}.gds")
    rd = Path(run_dir or d / "lvs")
    t0 = time.monotonic()
    ok, why = block_lvs(name, env("SC_CDL"), rd, gds)
    dt = time.monotonic() - t0
    res = {"match": ok, "reason": why, "seconds": round(dt, 1), "gds": str(gds)}
    (rd / "result.json").write_text(json.dumps(res, indent=1) + "\n")
    print(f"lvs {name}: {'match' if ok else 'MISMATCH ' + why} ({dt:.0f} s)")
    return 0 if ok else 1


def cmd_drc(name, gds=None, run_dir=None):
    from .drc import clean, run_kit_drc
    d = out_dir(name)
    gds = Path(gds or d / f"{name}.gds")
    rd = Path(run_dir or d / "drc")
    if not gds.exists():
        raise ToolError(f"{gds} missing: run the flow first")
    t0 = time.monotonic()
    found = run_kit_drc(gds, name, rd)
    dt = time.monotonic() - t0
    res = {"violations": found, "seconds": round(dt, 1), "gds": str(gds)}
    (rd / "result.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    print(f"drc {name}: {sum(found.values())} violations {found if found else ''} ({dt:.0f} s)")
    return 0 if clean(found) else 1


# ---------------------------------------------------------------- STA

def cmd_sta(name):
    d = out_dir(name)
    res = {}
    for corner, var in (("typ", "TYP_LIB"), ("slow", "SLOW_LIB")):
        lib = Path(env(var))
        if not lib.exists():
            raise ToolError(f"{lib} missing: STA needs the committed Liberty")
        log = d / f"sta_{corner}.log"
        r, dt = openroad("sta.tcl", d, log, {"LIB_FILES": str(lib), "STA_CORNER": corner,
                                               "SDC_FILE": str(d / f"{name}.sdc")})
        text = log.read_text()
        if r.returncode != 0 or "[ERROR" in text:
            raise ToolError(f"STA {corner} failed (see {log})")
        res[corner] = parse_sta(text)
        res[corner].update(parse_checks(text))
        res[corner]["seconds"] = round(dt, 1)
        res[corner]["lib"] = str(lib.relative_to(ROOT)) if lib.is_relative_to(ROOT) else str(lib)
        c = res[corner]
        print(f"sta {name} {corner}: {c['startpoint']} -> {c['endpoint']} arrival {c['arrival_ns']} ns, "
              f"setup slack {c['setup_slack_ns']} ns, hold slack {c['hold_slack_ns']} ns, "
              f"{c['registers']} registers")
    (d / "sta.json").write_text(json.dumps(res, indent=1) + "\n")
    return 0


PATH = re.compile(r"Startpoint: (\S+).*?Endpoint: (\S+).*?\n\s*([-\d.]+)\s+data arrival time"
                  r".*?\n\s*([-\d.]+)\s+slack \((MET|VIOLATED)\)", re.S)


def parse_sta(text, check="max"):
    """Critical path of the first report_checks of that check (max: setup and recovery; min: hold and
    removal): of its paths (one a path group: the clock's and, with asynchronous clears, the
    asynchronous checks') the one with the least slack; raises if the report has none."""
    first = text.split("sa13: worst setup")[0]
    other = "min" if check == "max" else "max"
    paths = [m for m in PATH.finditer(first) if f"Path Type: {other}" not in m.group(0)]
    if not paths:
        raise ToolError("timing report has no path (empty report)")
    m = min(paths, key=lambda p: float(p.group(4)))
    path = m.group(0)
    cells = set(re.findall(r"(\S+)/\w+ \((sa13_\w+)\)", path))
    return {"startpoint": m.group(1), "endpoint": m.group(2), "arrival_ns": float(m.group(3)),
            "slack_ns": float(m.group(4)), "status": m.group(5), "cells_on_path": len(cells),
            "path": path}


def _section(text, head, tail):
    """The lines of a report between the flow's "sa13: <head>" and "sa13: <tail>" lines."""
    m = re.search(rf"^sa13: {head}.*?\n(.*?)^sa13: {tail}", text, re.S | re.M)
    if not m:
        raise ToolError(f"timing report lacks the part '{head}' .. '{tail}' (flow/sta.tcl)")
    return m.group(1)


def parse_checks(text):
    """Setup and hold of the whole block and of its register-to-register paths, and what STA could
    not time (flow/sta.tcl's parts after the first path): worst setup and hold slack, the number of
    registers, the critical register-to-register path of each check (None without registers), the
    slew/capacitance/fanout violators and check_setup's findings (lines; none is clean)."""
    setup = re.search(r"^worst slack max ([-\d.]+)", _section(text, "worst setup", "limits"), re.M)
    hold = re.search(r"^worst slack min ([-\d.]+)", _section(text, "worst hold", "registers"), re.M)
    if not setup or not hold:
        raise ToolError("timing report lacks the worst setup or hold slack")
    regs = int(re.search(r"^sa13: registers (\d+)", text, re.M).group(1))
    out = {"setup_slack_ns": float(setup.group(1)), "hold_slack_ns": float(hold.group(1)),
           "registers": regs, "reg2reg_setup": None, "reg2reg_hold": None,
           "hold_path": {k: v for k, v in parse_sta(text, "min").items() if k != "path"}}
    if regs:
        for key, head, tail, check in (("reg2reg_setup", "register to register setup", "register to register hold", "max"),
                                       ("reg2reg_hold", "register to register hold", "clock skew", "min")):
            part = _section(text, head, tail)
            out[key] = parse_sta(part, check) if "Startpoint:" in part else None
        skew = _section(text, "clock skew", "check_setup")
        out["clock_skew_ns"] = {k: float(v) for v, k in re.findall(r"^\s*([-\d.]+)\s+(setup|hold) skew", skew, re.M)}
    lines = lambda part: [ln.strip() for ln in part.splitlines() if ln.strip()]
    out["limit_violations"] = lines(_section(text, "limits", "worst hold"))
    out["unchecked"] = lines(_section(text, "check_setup", "end"))
    return out


def timing_met(c):
    """A clocked block's STA record at one corner signs off: setup and hold slack of every path at or
    above 0, registers with a timed register-to-register path in both checks, no slew, capacitance
    or fanout violator and nothing check_setup found untimed (unclocked, unconstrained, loops)."""
    return (c["setup_slack_ns"] >= 0.0 and c["hold_slack_ns"] >= 0.0 and c["registers"] > 0
            and all(c[k] is not None and c[k]["slack_ns"] >= 0.0 and c[k]["cells_on_path"] >= 2
                    for k in ("reg2reg_setup", "reg2reg_hold"))
            and not c["limit_violations"] and not c["unchecked"])


def sta_ok(c):
    """An STA record that timed a real path: at least two of our cells on it and a positive arrival.
    Slack is recorded, not judged (the blocks are long chains against a nominal 5 ns clock)."""
    return c["cells_on_path"] >= 2 and c["arrival_ns"] > 0 and "data arrival time" in c["path"]


# ---------------------------------------------------------------- gate-level simulation

def cmd_gatesim(name):
    """The routed netlist against the RTL with the block's bench, and the damaged copies
    (sa13/gatesim.py); gatesim/result.json, exit 0 when gatesim_ok."""
    from . import blocksynth, gatesim
    d = out_dir(name)
    rtl, top, bench = ROOT / env("BLOCK_RTL"), env("BLOCK_TOP"), ROOT / env("BLOCK_BENCH")
    if not bench.exists():
        raise ToolError(f"bench {bench} missing")
    netlist = d / f"{name}_final_sim.v"
    if not netlist.exists():
        raise ToolError(f"{netlist} missing: run the flow first")
    work = d / "gatesim"
    (work / "result.json").unlink(missing_ok=True)
    flops = json.loads((d / "synth" / "cells.json").read_text())["flops"]
    ports = blocksynth.rtl_ports(rtl, top)
    t0 = time.monotonic()
    res = {"netlist": t.rel(netlist), "bench": t.rel(bench),
           "routed": gatesim.simulate(netlist, rtl, top, name, bench, work / "routed", ports)}
    res["routed"]["seconds"] = round(time.monotonic() - t0, 1)
    res["damaged"] = []
    for k, (what, text) in enumerate(gatesim.damaged_copies(netlist.read_text(), flops)):
        dw = work / f"damaged{k}"
        dw.mkdir(parents=True, exist_ok=True)
        (dw / "netlist.v").write_text(text)
        r = gatesim.simulate(dw / "netlist.v", rtl, top, name, bench, dw, ports)
        res["damaged"].append({"what": what, **r})
    (work / "result.json").write_text(json.dumps(res, indent=1) + "\n")
    r = res["routed"]
    print(f"gatesim {name}: {r['mismatches']} mismatches in {r['cycles']} cycles; damaged: "
          + "; ".join(f"{x['what']}: {x['mismatches']}" for x in res["damaged"]))
    return 0 if gatesim_ok(res) else 1


def gatesim_ok(res):
    """The routed netlist equals the RTL in every cycle of a bench that ran, and every damaged copy
    differs in at least one cycle."""
    r = res["routed"]
    return (r["cycles"] > 0 and r["mismatches"] == 0 and bool(res["damaged"])
            and all(x["cycles"] > 0 and x["mismatches"] > 0 for x in res["damaged"]))


# ---------------------------------------------------------------- report

def cmd_main(argv):
    cmds = {"verilog": cmd_verilog, "flow": cmd_flow, "gds": cmd_gds, "drc": cmd_drc,
            "lvs": cmd_lvs, "sta": cmd_sta, "gatesim": cmd_gatesim}
    if len(argv) < 2 or argv[0] not in cmds:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        return cmds[argv[0]](argv[1])
    except ToolError as e:
        print(f"sa13.block: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(cmd_main(sys.argv[1:]))


def damage_lef(src, dst, cell, pin, dx, dy):
    """Copy of a LEF with one pin's port shapes shifted by (dx, dy) um, off the metal the
    GDS draws for it (for the damaged-copy test)."""
    out, in_cell, in_pin, moved = [], False, False, 0
    for line in Path(src).read_text().splitlines():
        s = line.split()
        if s[:2] == ["MACRO", cell]:
            in_cell = True
        elif s[:2] == ["END", cell]:
            in_cell = False
        elif in_cell and s[:2] == ["PIN", pin]:
            in_pin = True
        elif in_cell and s[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and s and s[0] == "RECT":
            x1, y1, x2, y2 = (float(v) for v in s[1:5])
            line = (f"        RECT {x1 + dx:.3f} {y1 + dy:.3f} {x2 + dx:.3f} {y2 + dy:.3f} ;")
            moved += 1
        out.append(line)
    if not moved:
        raise ToolError(f"pin {cell}/{pin} not found in {src}")
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(out) + "\n")
    return moved
