"""reports/characterisation.md: FO4 benches of our cells beside the nearest kit cells,
the kit reference check of the characteriser, the accuracy table and the benchmark."""
import json
import time
from multiprocessing import Pool
from pathlib import Path

from . import libparse
from . import template as t
from .charlib import Netlist, characterise
from .liberty import lib_path
from .kitadder import extract_kit_cell
from .libcheck import resimulate
from .spice import CORNERS, END, header, instance, run_deck
from .tools import KIT_STDCELL, ToolError

KIT_LIB = {c: KIT_STDCELL / "lib" / f"sg13g2_stdcell_{CORNERS[c].lib_name}.lib" for c in CORNERS}
REPORT = t.ROOT / "reports" / "characterisation.md"
WORK = t.BUILD / "charreport"
KIT_FO4_NOTE = {"typ": 47.9, "slow": 74.3}   # ps, kit inv_1 FO4 from ../shared/KIT_NOTES.md


def kit_netlist(name):
    cell = libparse.cell_from_text(KIT_LIB["typ"], name)
    if cell is None:
        raise ToolError(f"{name} not in the kit Liberty")
    ins = [p.args[0] for p in cell.find("pin") if p.attrs.get("direction") == "input"]
    outs = [p.args[0] for p in cell.find("pin") if p.attrs.get("direction") == "output"]
    fns = {p.args[0]: p.attrs["function"] for p in cell.find("pin") if "function" in p.attrs}
    return Netlist.kit(name, ins, outs, fns)


def fo4(nl, corner, workdir):
    """Ideal 20 ps ramp -> copy of the cell -> DUT -> four copies of the cell (input pins).

    Side inputs of all copies sit at the arc's sensitising vector.  Delay = mean of the
    output rise and fall, 50 %-50 % from DUT input to DUT output (ps)."""
    pin, out, sense, cases = nl.arcs()[0]
    vec = cases[0][0]
    vdd = corner.vdd
    d = [header(corner, f"FO4 {nl.name}"), f".include {nl.name}.sp\n", f"Vdd vdd 0 {vdd}\nVss vss 0 0\n",
         f"Vin src 0 PULSE(0 {vdd} 50p 20p 20p 1.5n 3n)\n"]
    for j, p in enumerate(nl.inputs):
        if p != pin:
            d.append(f"Vside_{p} side_{p} 0 {vec[j] * vdd}\n")

    def inst(iname, a, y):
        b = nl.bind_supplies()
        for p in nl.inputs:
            b[p] = a if p == pin else f"side_{p}"
        for o in nl.outputs:
            b[o] = y if o == out else f"nc_{iname}_{o}"
        return instance(iname, nl.name, nl.ports, b)
    d.append(inst("shape", "src", "a"))
    d.append(inst("dut", "a", "b"))
    for k in range(4):
        d.append(inst(f"load{k}", "b", f"l{k}"))
    h = vdd / 2
    d.append(".control\ntran 1p 3.05n\n"
             f"meas tran dr trig v(a) val={h} rise=1 targ v(b) val={h} cross=1\n"
             f"meas tran df trig v(a) val={h} fall=1 targ v(b) val={h} cross=2\n"
             "echo \"@@ dr $&dr\"\necho \"@@ df $&df\"\n" + END + ".endc\n.end\n")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    (Path(workdir) / f"{nl.name}.sp").write_text(nl.text)
    r = run_deck(workdir, f"fo4_{nl.name}", "".join(d))
    if r.get("dr") is None or r.get("df") is None:
        raise ToolError(f"FO4 bench of {nl.name} failed ({workdir})")
    return 0.5 * (r["dr"] + r["df"]) * 1e12


def _summary(data):
    """Input cap (fF), mean leakage (pW), internal energy (fJ, mean of rise/fall at slew 0.1 ns, 10 fF)."""
    leak = sum(data["leakage"].values()) / len(data["leakage"])
    if not data["arcs"]:
        return None, leak, None
    a = data["arcs"][0]
    vals = [v for row in a["cin_rise"] + a["cin_fall"] for v in row]
    cin = sum(vals) / len(vals) * 1e3
    tab = lambda k: (a["slews"], a["loads"], a[k])
    e = 0.5 * (libparse.interp(tab("energy_rise"), 0.1, 0.01) + libparse.interp(tab("energy_fall"), 0.1, 0.01)) * 1e3
    return cin, leak, e


def kit_extracted(name):
    """The kit cell's layout through our Magic RC flow (sa13.extract), as a Netlist: like for like
    with our extracted cells (the kit schematic carries no wiring)."""
    k = kit_netlist(name)
    text = Path(extract_kit_cell(name, WORK / "kitpex" / name, cache=False)).read_text()
    return Netlist(name, text, k.inputs, k.outputs, k.functions)


def _cell_row(name, corners=("typ", "slow")):
    """Rows of one cell: ours (extracted), the kit cell's schematic and the kit cell extracted by
    our flow, each in the FO4 bench and the characteriser (loads: ours)."""
    spec = t.cell(name)
    rows = []
    try:
        ours = Netlist.extracted(name)
        kit = kit_netlist(spec["kit"])
        kitx = kit_extracted(spec["kit"])
        for c in corners:
            wd = WORK / name / c
            d_o, _ = characterise(ours, (c,), wd / "ours")
            loads = d_o[c]["arcs"][0]["loads"]
            d_k, _ = characterise(kit, (c,), wd / "kit", loads=loads)
            d_x, _ = characterise(kitx, (c,), wd / "kitx", loads=loads)
            rows.append({"cell": name, "kit": spec["kit"], "corner": c,
                         "fo4": fo4(ours, CORNERS[c], wd), "kit_fo4": fo4(kit, CORNERS[c], wd),
                         "kitx_fo4": fo4(kitx, CORNERS[c], wd / "x"),
                         "ours": _summary(d_o[c]), "kitv": _summary(d_k[c]), "kitx": _summary(d_x[c])})
    except ToolError as e:
        rows.append({"cell": name, "kit": spec["kit"], "corner": "-", "error": str(e)})
    print(f"report {name}: done", flush=True)
    return rows


def report_cells():
    """Cells with inputs, outputs and a kit counterpart (combinational: the FO4 bench needs it)."""
    return [n for n, s in t.CELLS.items() if s.get("outputs") and s.get("inputs") and s.get("kit")
            and not t.sequential(n)]   # flip-flops: no FO4 bench (tests/test_seq_liberty.py)


def cell_rows(jobs=1):
    """Every report cell, in parallel across cells (one ngspice thread a job)."""
    names = report_cells()
    if jobs > 1:
        with Pool(jobs) as pool:
            parts = pool.map(_cell_row, names)
    else:
        parts = [_cell_row(n) for n in names]
    return [r for part in parts for r in part]


def kit_reference():
    """Our characteriser on the kit's schematic netlists, at the kit's own indices, vs the kit typ Liberty."""
    out = []
    for name in ("sg13g2_inv_1", "sg13g2_buf_2"):
        kcell = libparse.cell_from_text(KIT_LIB["typ"], name)
        nl = kit_netlist(name)
        pin, o, _, _ = nl.arcs()[0]
        tim = [g for g in kcell.one("pin", o).find("timing") if g.attrs.get("related_pin") == pin][0]
        i1, i2, _ = tim.table("cell_rise")
        d, _ = characterise(nl, ("typ",), WORK / "kitref" / name, slews=i1, loads=i2)
        a = d["typ"]["arcs"][0]
        for lq, key in (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall"),
                        ("rise_transition", "tran_rise"), ("fall_transition", "tran_fall")):
            kv = tim.table(lq)[2]
            errs = [(a[key][i][j] - kv[i][j]) / kv[i][j] for i in range(7) for j in range(7)]
            out.append({"cell": name, "quantity": lq, "mean": sum(errs) / len(errs),
                        "max": max(errs, key=abs), "mid_ours": a[key][3][3], "mid_kit": kv[3][3]})
        kc = float(kcell.one("pin", pin).attrs["capacitance"])
        vals = [v for row in a["cin_rise"] + a["cin_fall"] for v in row]
        oc = sum(vals) / len(vals)
        out.append({"cell": name, "quantity": f"pin {pin} capacitance", "mean": (oc - kc) / kc, "max": (oc - kc) / kc,
                    "mid_ours": oc, "mid_kit": kc})
    return out


def _f(x, n=3):
    return "-" if x is None else f"{x:.{n}g}"


def write_report(rows, kref, acc, bench):
    L = ["# sa13rings characterisation", "",
         "Generated by `python -m sa13 char-report` (sa13/charreport.py) from the Magic RC-extracted",
         "layouts (sa13/extract.py), ngspice 45 with the kit PSP models. Kit cells are simulated from",
         "the kit's schematic spice netlist (libs.ref/sg13g2_stdcell/spice) in the same benches. The run and the",
         "digests of its inputs: [records/characterisation.json](records/characterisation.json)",
         "(`make reports-characterisation`).", "",
         "## Per cell, beside the nearest kit cell", "",
         "FO4 bench: an ideal 20 ps ramp drives a copy of the cell, which drives the DUT; the DUT drives",
         "four copies of the cell (their input pins). Delay = mean of output rise and fall, 50 %-50 %.",
         "Input capacitance: mean over the 7x7 table of the input charge during the input ramp / VDD.",
         "Leakage: mean over input states. Internal energy: mean of rise/fall internal energy at",
         "0.1 ns input slew and 10 fF load (Liberty convention of sa13/charlib.py). Ratio = ours / kit.", "",
         "| cell | kit cell | corner | FO4 ps | kit FO4 ps | ratio | Cin fF | kit Cin fF | ratio | leakage pW | kit pW | ratio | E_int fJ | kit fJ | ratio |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    rat = lambda a, b: "-" if a is None or b in (None, 0) else f"{a / b:.2f}"
    for r in rows:
        if "error" in r:
            L.append(f"| {r['cell']} | {r['kit']} | - | not measured: {r['error']} |||||||||||||")
            continue
        o, k = r["ours"], r["kitv"]
        L.append(f"| {r['cell']} | {r['kit']} | {r['corner']} | {r['fo4']:.1f} | {r['kit_fo4']:.1f} | "
                 f"{r['fo4'] / r['kit_fo4']:.2f} | {_f(o[0])} | {_f(k[0])} | {rat(o[0], k[0])} | {_f(o[1])} | "
                 f"{_f(k[1])} | {rat(o[1], k[1])} | {_f(o[2])} | {_f(k[2])} | {rat(o[2], k[2])} |")
    L += ["", "### Like for like: the kit cell extracted by the same flow", "",
          "The same benches on the kit cell's layout through our Magic RC extraction (`sa13.extract`, the kit",
          "cell alone with its own ties), so both sides carry wiring parasitics. Ratio = ours / kit extracted.", "",
          "| cell | kit cell | corner | FO4 ps | kit FO4 ps | ratio | Cin fF | kit Cin fF | ratio | leakage pW | kit pW | ratio | E_int fJ | kit fJ | ratio |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if "error" in r:
            continue
        o, k = r["ours"], r["kitx"]
        L.append(f"| {r['cell']} | {r['kit']} | {r['corner']} | {r['fo4']:.1f} | {r['kitx_fo4']:.1f} | "
                 f"{r['fo4'] / r['kitx_fo4']:.2f} | {_f(o[0])} | {_f(k[0])} | {rat(o[0], k[0])} | {_f(o[1])} | "
                 f"{_f(k[1])} | {rat(o[1], k[1])} | {_f(o[2])} | {_f(k[2])} | {rat(o[2], k[2])} |")
    L += ["", "### Sizing target: sa13_inv_x1 against the kit inv_1 FO4", ""]
    for r in rows:
        if r["cell"] == "sa13_inv_x1" and "error" not in r:
            c = r["corner"]
            note = KIT_FO4_NOTE.get(c)
            L.append(f"- {c}: sa13_inv_x1 (extracted) {r['fo4']:.1f} ps; kit inv_1 (schematic) in the same bench "
                     f"{r['kit_fo4']:.1f} ps ({100 * (r['fo4'] / r['kit_fo4'] - 1):+.1f} %); against the "
                     f"KIT_NOTES figure {note} ps: {100 * (r['fo4'] / note - 1):+.1f} % -> "
                     f"{'within' if abs(r['fo4'] / note - 1) <= 0.10 else 'NOT within'} 10 %.")
    L += ["", "These compare our extracted layout with the kit's schematic, which carries no wiring. Like for like",
          "(both extracted by the same Magic flow) is in reports/fo4_extracted.md (python -m sa13.fo4kit, tested",
          "in tests/test_fo4.py): there sa13_inv_x1 is within 10 % of sg13g2_inv_1 at typ and slow."]
    L += ["", "## Kit reference: our characteriser on sg13g2_inv_1 and sg13g2_buf_2 vs the kit typ Liberty", "",
          "Kit schematic netlists, the kit's own 7x7 indices; errors over all 49 points ((ours - kit) / kit).", "",
          "| kit cell | quantity | mean error | worst error | ours @[3][3] | kit @[3][3] |", "|---|---|---|---|---|---|"]
    for r in kref:
        L.append(f"| {r['cell']} | {r['quantity']} | {100 * r['mean']:+.1f} % | {100 * r['max']:+.1f} % | "
                 f"{r['mid_ours']:.4g} | {r['mid_kit']:.4g} |")
    L += ["", "## Accuracy: re-simulation against the committed typ Liberty", "",
          "First arc of every cell with an arc, at a grid point (index 3, 3) and an off-grid point",
          "(geometric means of indices 2-3 and 4-5), Liberty value bilinearly interpolated. Limit 10 %.", "",
          "| cell | arc | point | slew ns | load pF | quantity | Liberty | re-sim | error |", "|---|---|---|---|---|---|---|---|---|"]
    for r in acc:
        L.append(f"| {r['cell']} | {r['arc']} | {r['point']} | {r['slew']:.4g} | {r['load']:.4g} | {r['quantity']} | "
                 f"{r['lib']:.4g} | {r['sim']:.4g} | {100 * r['err']:+.2f} % |")
    if acc:
        L.append(f"\nWorst |error|: {100 * max(abs(r['err']) for r in acc):.2f} % over {len(acc)} values.")
    L += ["", "## Benchmark", ""]
    if bench:
        # the committed benchmark (a digested input of this report: sa13/currency.py)
        L.append(f"`make lib-bench` ([lib_bench.json](lib_bench.json)): {bench['cells']} cells, {bench['arcs']} arcs, "
                 f"3 corners, {bench['transients']} transients, {bench['timepoints']} time points, "
                 f"{bench['wall_s']} s wall on {bench['cores']} cores"
                 f"{'' if bench.get('complete') else ' (incomplete: not every cell was characterised)'}.")
    else:
        L.append("No benchmark: reports/lib_bench.json missing (make lib-bench).")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L) + "\n")
    return REPORT


FIGURES = t.ROOT / "reports" / "characterisation.json"   # the per-cell rows, read by sa13.report_rows


def cmd_report(args):
    """char-report [-jN]: N cells at a time (default 1)."""
    t0 = time.time()
    jobs = next((int(a[2:]) for a in args if a.startswith("-j") and a[2:].isdigit()), 1)
    rows = cell_rows(jobs)
    FIGURES.write_text(json.dumps(rows, indent=1) + "\n")
    kref = kit_reference()
    acc = []
    typ = lib_path("typ")
    for c in libparse.read(typ).find("cell"):
        acc += resimulate(c.args[0], typ, workdir=WORK / "acc" / c.args[0])
    bfile = t.ROOT / "reports" / "lib_bench.json"
    bench = json.loads(bfile.read_text()) if bfile.exists() else None
    p = write_report(rows, kref, acc, bench)
    print(f"wrote {p} in {time.time() - t0:.0f} s")
    return 0
