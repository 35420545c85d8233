"""Checks of the written Liberty: OpenSTA and Yosys read it; re-simulation accuracy."""
import json
import math
import re
import tempfile
from pathlib import Path

from . import libparse, spec
from . import template as t
from .charlib import Netlist, probe_r, sweep
from .liberty import cell_group, lib_path
from .spice import CORNERS
from .tools import ToolError, first_difference, need, run

TOL = spec.TOL["liberty_resim"]
QUANTS = (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall"),
          ("rise_transition", "tran_rise"), ("fall_transition", "tran_fall"))


def lib_cells(lib):
    return [c.args[0] for c in lib.find("cell")]


def test_netlist(lib):
    """Structural Verilog using every cell with a function: inputs from ports, outputs to ports."""
    lines, ports, body = [], [], []
    for c in lib.find("cell"):
        name = c.args[0]
        pins = c.find("pin")
        if not pins:
            continue
        conns = []
        for p in pins:
            net = f"{name}_{p.args[0]}"
            ports.append((p.attrs.get("direction"), net))
            conns.append(f".{p.args[0]}({net})")
        body.append(f"  {name} u_{name} ({', '.join(conns)});")
    decl = [f"  {'input' if d == 'input' else 'output'} {n};" for d, n in ports]
    lines.append(f"module sa13_libcheck ({', '.join(n for _, n in ports)});")
    return "\n".join(lines + decl + body + ["endmodule", ""])


def sta_check(libfile, workdir=None):
    """OpenSTA reads the Liberty, links a netlist of every cell and reports a path."""
    lib = libparse.read(libfile)
    with tempfile.TemporaryDirectory() as d:
        d = Path(workdir or d)
        d.mkdir(parents=True, exist_ok=True)
        (d / "top.v").write_text(test_netlist(lib))
        (d / "sta.tcl").write_text(
            f"read_liberty {Path(libfile).resolve()}\nread_verilog top.v\nlink_design sa13_libcheck\n"
            "set_input_delay 0 [all_inputs]\nset_input_transition 0.1 [all_inputs]\n"
            "set_load 0.01 [all_outputs]\nreport_checks -unconstrained -path_delay max -format full\n"
            "puts \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
        r = run([need("sta"), "-no_init", "-exit", "sta.tcl"], cwd=d)
    out = r.stdout + r.stderr
    ok = r.returncode == 0 and "data arrival time" in out and not re.search(r"^(Error|Warning)", out, re.M)
    m = re.search(r"CELLS (\d+)", out)
    return ok, out, int(m.group(1)) if m else 0


def yosys_check(libfile):
    with tempfile.TemporaryDirectory() as d:
        import os
        env = dict(os.environ, TMPDIR="/tmp")
        lib = libparse.read(libfile)
        (Path(d) / "top.v").write_text(test_netlist(lib))
        r = run([need("yosys"), "-q", "-p",
                 f"read_liberty -lib {Path(libfile).resolve()}; read_verilog {d}/top.v; "
                 "hierarchy -check -top sa13_libcheck; stat"], env=env)
    out = r.stdout + r.stderr
    return r.returncode == 0 and "ERROR" not in out, out


def regeneration_differences(text, committed, cells):
    """Where a regenerated Liberty text differs from the committed one: the cells whose group
    differs, else the first differing line outside the groups; [] when the texts are equal."""
    bad = [n for n in cells if cell_group(text, n) != cell_group(committed, n)]
    if not bad and text != committed:
        bad.append(f"outside the cell groups, line {first_difference(text, committed)[0]}")
    return bad


# ------------------------------------------------------------ accuracy by re-simulation

def resim_error(lib, sim):
    """(relative error of the Liberty value against the re-simulated one, within TOL)."""
    err = (lib - sim) / sim
    return err, abs(err) <= TOL


def check_points(table_idx):
    """One grid point and one off-grid point (geometric means of neighbours) of a 7x7 table."""
    i1, i2 = table_idx
    grid = (i1[3], i2[3])
    off = (math.sqrt(i1[2] * i1[3]), math.sqrt(i2[4] * i2[5]))
    return {"grid": grid, "off-grid": off}


def resimulate(name, libfile, corner="typ", workdir=None, net=None):
    """Re-simulate the first arc of a cell at a grid and an off-grid point; compare with the Liberty.

    Returns rows {point, quantity, lib, sim, err, pass}."""
    lib = libparse.read(libfile)
    cell = lib.one("cell", name)
    if cell is None:
        raise ToolError(f"{name} not in {libfile}")
    nl = Netlist.extracted(name, net)
    arcs = nl.arcs()
    if not arcs:
        return []
    pin, out, sense, cases = arcs[0]
    timing = [g for g in cell.one("pin", out).find("timing") if g.attrs.get("related_pin") == pin][0]
    tabs = {q: timing.table(q) for q, _ in QUANTS}
    pts = check_points(tabs["cell_rise"][:2])
    rows = []
    wd = Path(workdir) if workdir else t.BUILD / "libcheck" / name / corner
    for label, (s, c) in pts.items():
        sim = None
        for ci, (vec, up) in enumerate(cases):
            r, td = probe_r(nl, pin, out, vec, up, CORNERS[corner], wd / f"probe{ci}")
            q, _ = sweep(nl, pin, out, vec, up, CORNERS[corner], [s], [c], wd, tag=f"{label}_{ci}", r_est=r,
                         t_int=td)
            sim = q if sim is None else {k: [[max(sim[k][0][0], q[k][0][0])]] for k in q}
        for lq, key in QUANTS:
            lv = libparse.interp(tabs[lq], s, c)
            sv = sim[key][0][0]
            err, ok = resim_error(lv, sv)
            rows.append({"cell": name, "arc": f"{pin}->{out}", "point": label, "slew": s, "load": c,
                         "quantity": lq, "lib": lv, "sim": sv, "err": err, "pass": ok})
    return rows


def cmd_check(args):
    bad = 0
    report = {}
    for c in ("typ", "slow", "fast"):
        f = lib_path(c)
        ok, out, n = sta_check(f)
        print(f"sta {f.name}: {'ok' if ok else 'FAIL'} ({n} lib cells)")
        bad += not ok
        ok, out = yosys_check(f)
        print(f"yosys {f.name}: {'ok' if ok else 'FAIL'}")
        bad += not ok
    rows = []
    for name in lib_cells(libparse.read(lib_path("typ"))):
        r = resimulate(name, lib_path("typ"))
        rows += r
        if r:
            worst = max(abs(x["err"]) for x in r)
            print(f"accuracy {name}: worst {100 * worst:.2f} % over {len(r)} values "
                  f"{'ok' if all(x['pass'] for x in r) else 'FAIL'}")
            bad += not all(x["pass"] for x in r)
    report["accuracy"] = rows
    out = t.BUILD / "libcheck" / "accuracy.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1) + "\n")
    return 1 if bad else 0
