"""Sizing sweep of an adder cell on the adder test bed (issue 5: "size each: target, sweep, result").

The schematic (cdl/sa13rings.cdl) is resized and run on the same bench as the extracted
cells (sa13.adderbench: two extracted sa13_inv_x1 driving each input, four loading each output,
all 56 transitions at the nominal VDD), at typ for power, delay and PDP and at slow for the
release levels. Two knobs: the core devices (every device that does not drive a cell output)
and the output inverters (the devices whose drain is an output pin), each an (Wn, Wp) pair.

Schematic level, so no wiring parasitics: the report states the schematic figures of the
committed size beside its extracted ones, so the offset between the two is visible. The layout
bounds the sweep from above: the generator's device rows hold Wn <= 0.74 and Wp <= 1.12 um
(template two-track rows); fingers (m) stand in for wider output devices.

    python -m sa13.sizing CELL [-jN]     build/sizing/CELL/*.json, reports/sizing_CELL.md + png
"""
import itertools
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import template as t
from .adderbench import STEPS_NOMINAL, committed, inv_netlist, pins, run_points, tper, truth
from .postlayout import cdl_subckt
from .spice import CORNERS
from .tools import ToolError

OUT = t.BUILD / "sizing"
REPORTS = t.ROOT / "reports"
W_MAX = {"n": 0.74, "p": 1.12}          # two-track device rows of the template (layout/gen.rb)
CORE_N = (0.42, 0.50, 0.62, 0.74)
CORE_P = (0.74, 0.94, 1.12)
OUT_M = (1, 2)                          # output inverter fingers at (0.74, 1.12)
_DEV = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)


def resized(name, core, out_m):
    """The CDL subcircuit with core devices at core = (wn, wp) um and out_m fingers on the
    output inverters (each finger at the committed width)."""
    ins, outs = pins(name)
    lines = []
    for ln in cdl_subckt(name).splitlines():
        m = _DEV.match(ln)
        if not m:
            lines.append(ln)
            continue
        inst, d, g, s, b, model, params = m.groups()
        kind = "n" if model.lower().endswith("nmos") else "p"
        if d in outs or s in outs:
            params = re.sub(r"\bm=\S+", f"m={out_m}", params)
        else:
            params = re.sub(r"\bw=\S+", f"w={core[0 if kind == 'n' else 1]:.2f}u", params)
        lines.append(f"{inst} {d} {g} {s} {b} {model} {params}")
    return "\n".join(lines) + "\n"


def _tag(core, out_m):
    return f"n{core[0]:.2f}_p{core[1]:.2f}_m{out_m}"


def run_point(args):
    """One size at typ and slow nominal VDD; returns its figures (cached in build/sizing)."""
    name, core, out_m = args
    d = OUT / name / _tag(core, out_m)
    d.mkdir(parents=True, exist_ok=True)
    res_file = d / "result.json"
    net = d / f"{name}.sp"
    text = resized(name, core, out_m)
    if res_file.exists() and net.exists() and net.read_text() == text:
        return json.loads(res_file.read_text())
    net.write_text(text)
    inv = inv_netlist()
    table = truth(name)
    row = {"cell": name, "core_wn": core[0], "core_wp": core[1], "out_m": out_m}
    for cn in ("typ", "slow"):
        c = CORNERS[cn]
        (r,), _ = run_points(name, c, [(c.vdd, tper(c.vdd), STEPS_NOMINAL)], net, name, inv, d / cn, "nom", table)
        row[cn] = {k: r[k] for k in ("pass", "n_fail", "tpd", "p_fa", "p_fa_inputs", "pdp_fa")}
    res_file.write_text(json.dumps(row, indent=1) + "\n")
    return row


def sweep(name, jobs=2):
    points = [(name, (wn, wp), m) for wn, wp, m in itertools.product(CORE_N, CORE_P, OUT_M)]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(run_point, points))


def choose(rows):
    """Target: least PDP at typ among sizes whose levels pass at typ and slow; ties by delay."""
    ok = [r for r in rows if r["typ"]["pass"] and r["slow"]["pass"] and r["typ"]["pdp_fa"]]
    if not ok:
        raise ToolError("no size passes at typ and slow")
    return min(ok, key=lambda r: (round(r["typ"]["pdp_fa"] * 1e15, 2), r["typ"]["tpd"]))


def _plot(name, rows, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    for m, mk in zip(OUT_M, ("o", "s")):
        for wp, col in zip(CORE_P, ("C0", "C1", "C2")):
            sel = sorted((r for r in rows if r["out_m"] == m and r["core_wp"] == wp), key=lambda r: r["core_wn"])
            x = [r["core_wn"] for r in sel]
            ax[0].plot(x, [r["typ"]["tpd"] * 1e12 for r in sel], marker=mk, color=col,
                       ls="-" if m == 1 else "--", label=f"Wp {wp:.2f}, out x{m}")
            ax[1].plot(x, [r["typ"]["pdp_fa"] * 1e15 for r in sel], marker=mk, color=col, ls="-" if m == 1 else "--")
    ax[0].set(xlabel="core Wn (um)", ylabel="worst tpd (ps)", title=f"{name}: delay, typ 1.2 V")
    ax[1].set(xlabel="core Wn (um)", ylabel="PDP (fJ)", title="power-delay product (P fa x tpd)")
    ax[0].legend(fontsize=7)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def committed_size(name):
    """(Wn, Wp) of the committed core and the output fingers, read from the CDL."""
    ins, outs = pins(name)
    wn = wp = None
    for ln in cdl_subckt(name).splitlines():
        m = _DEV.match(ln)
        if m and m.group(2) not in outs and m.group(4) not in outs:
            w = float(re.search(r"\bw=([\d.]+)(u|n)", m.group(7)).group(1)) * \
                (1e-3 if re.search(r"\bw=[\d.]+n", m.group(7)) else 1)
            if m.group(6).lower().endswith("nmos"):
                wn = w
            else:
                wp = w
    return round(wn, 2), round(wp, 2)


def write_report(name, rows):
    """reports/sizing_<name>.md; returns the chosen size, or None when no size passes (the
    report then says so with each size's failing count: a result, not an error)."""
    try:
        best = choose(rows)
    except ToolError:
        best = None
    cw = committed_size(name)
    now = [r for r in rows if (r["core_wn"], r["core_wp"], r["out_m"]) == (cw[0], cw[1], 1)]
    # the extracted cell's figures as committed in reports/adders.json (none when it was not benched)
    ext = committed().get(name, {}).get("corners", {}).get("typ", {}).get("nominal")
    png = REPORTS / "img" / f"sizing_{name}.png"
    png.parent.mkdir(parents=True, exist_ok=True)
    _plot(name, rows, png)
    L = [f"# Sizing sweep: {name}", "",
         f"Generated by `python -m sa13.sizing {name}` (the CDL's schematic resized, adder test bed of "
         "`reports/adders.md`, all 56 transitions at nominal VDD; schematic level, no wiring). "
         "Core = every device that does not drive an output; output inverters at "
         f"(0.74, 1.12) um per finger. Layout bound: Wn <= {W_MAX['n']}, Wp <= {W_MAX['p']} um a device row.", "",
         "**Target**: least PDP (P fa x worst tpd) at typ 1.2 V with correct 10 %/90 % levels at typ and at "
         "slow (mos_ss 1.08 V 125 C); ties by delay.", "",
         "| core Wn | core Wp | out fingers | tpd typ ps | P fa uW | of it from inputs uW | PDP fJ | tpd slow ps | slow levels (failing samples) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: (r["out_m"], r["core_wp"], r["core_wn"])):
        ty, sl = r["typ"], r["slow"]
        mark = " **(best)**" if r is best else (" (committed)" if r in now else "")
        L.append(f"| {r['core_wn']:.2f} | {r['core_wp']:.2f} | {r['out_m']}{mark} | "
                 f"{ty['tpd'] * 1e12:.1f} | {ty['p_fa'] * 1e6:.2f} | {ty['p_fa_inputs'] * 1e6:.2f} | "
                 f"{ty['pdp_fa'] * 1e15:.2f} | {sl['tpd'] * 1e12:.1f} | "
                 f"{'pass' if sl['pass'] else 'FAIL (%d)' % sl['n_fail']} |")
    L += ["", f"![sizing_{name}](img/sizing_{name}.png)", "", "## Result", ""]
    if best is None:
        L.append(f"- **No size passes** the levels at typ and slow: {sum(not r['typ']['pass'] for r in rows)} of "
                 f"{len(rows)} sizes fail at typ, {sum(not r['slow']['pass'] for r in rows)} at slow. Resizing does "
                 "not restore the lost threshold; the circuit needs it (the release gate withholds the cell).")
    else:
        L += _best_lines(best, cw, now, ext)
    (REPORTS / f"sizing_{name}.md").write_text("\n".join(L) + "\n")
    return best


def _best_lines(best, cw, now, ext):
    L = []
    b = best["typ"]
    L.append(f"- Best by the target: core ({best['core_wn']:.2f}, {best['core_wp']:.2f}) um, output x{best['out_m']}: "
             f"tpd {b['tpd'] * 1e12:.1f} ps, PDP {b['pdp_fa'] * 1e15:.2f} fJ (schematic).")
    if now:
        c = now[0]["typ"]
        L.append(f"- Committed layout size core ({cw[0]:.2f}, {cw[1]:.2f}) um, output x1: "
                 f"tpd {c['tpd'] * 1e12:.1f} ps, PDP {c['pdp_fa'] * 1e15:.2f} fJ (schematic); "
                 f"PDP {100 * (c['pdp_fa'] / b['pdp_fa'] - 1):+.1f} % against the best.")
    if ext:
        L.append(f"- The committed layout extracted (reports/adders.md): tpd {ext['tpd'] * 1e12:.1f} ps, "
                 f"PDP {ext['pdp_fa'] * 1e15:.2f} fJ: the wiring the schematic lacks.")
    return L


def main(argv):
    jobs = 2
    names = []
    for a in argv:
        if a.startswith("-j"):
            jobs = int(a[2:])
        else:
            names.append(a)
    if len(names) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        t.cell(names[0])
        rows = sweep(names[0], jobs)
        best = write_report(names[0], rows)
    except (ToolError, t.CellError) as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 2
    if best is None:
        print(f"sizing {names[0]}: no size passes at typ and slow; reports/sizing_{names[0]}.md")
        return 1
    print(f"sizing {names[0]}: best core ({best['core_wn']}, {best['core_wp']}) out x{best['out_m']}, "
          f"PDP {best['typ']['pdp_fa'] * 1e15:.2f} fJ; reports/sizing_{names[0]}.md")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
