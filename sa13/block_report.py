"""reports/block.md from the measured results in build/blocks/<name>/ (metrics.json,
drc/result.json, lvs/result.json, sta.json) and a KLayout picture of each routed block."""
import json
import os
from pathlib import Path

from . import render, spec
from . import template as t
from .block import STEPS, config, gatesim_ok, synthesised, timing_met
from .tools import ToolError

REPORTS = t.ROOT / "reports"
TRACKS = t.TEMPLATE["tracks"]


def _load(p):
    p = Path(p)
    if not p.exists():
        raise ToolError(f"{p} missing: run make block-report (or blocks-all) first")
    return json.loads(p.read_text())


def picture(name, d, width=600):
    return render.png(d / f"{name}.gds", name, REPORTS / f"{name}.png", width=width,
                      layers=render.ROUTING, texts=False)


def _slack(sta, key):
    return " / ".join(f"{sta[c][key]:.3f}" if key in sta[c] else "-" for c in ("typ", "slow"))


def _sim_cell(sim):
    if not sim:
        return "-"
    return f"{sim['routed']['mismatches']} ({', '.join(str(x['mismatches']) for x in sim['damaged'])})"


def write_report(names):
    REPORTS.mkdir(exist_ok=True)
    rows, sections = [], []
    for name in names:
        d = t.BUILD / "blocks" / name
        m = _load(d / "metrics.json")
        drc = _load(d / "drc" / "result.json")
        lvs = _load(d / "lvs" / "result.json")
        sta = _load(d / "sta.json")
        cfg = config(name)
        port = cfg.get("BLOCK_CLOCK_PORT")
        sim = _load(d / "gatesim" / "result.json") if synthesised(cfg) else None
        png = picture(name, d)
        steps = m["step_seconds"]
        flow_s = sum(steps.values())
        logic = sum(v for k, v in m["instances"].items() if k not in t.CELLS or not t.physical(k))
        rows.append(f"| {name} | {m['die_um'][0]:.2f} x {m['die_um'][1]:.2f} | {m['core_area_um2']:.1f} | "
                    f"{logic} | {m['utilisation_pct']:.1f} | {m['signal_wirelength_um']:.0f} | "
                    f"{m['drt_iterations']} | {m['drt_violations']} | "
                    f"{sum(drc['violations'].values())} | {'match' if lvs['match'] else 'MISMATCH'} | "
                    f"{sta['typ']['arrival_ns']:.3f} / {sta['slow']['arrival_ns']:.3f} | "
                    f"{_slack(sta, 'setup_slack_ns')} | {_slack(sta, 'hold_slack_ns')} | "
                    f"{_sim_cell(sim)} |")
        inst = ", ".join(f"{k} {v}" for k, v in sorted(m["instances"].items()))
        step_t = ", ".join(f"{k} {steps[k]:.1f}" for k in STEPS if k in steps)
        ou = m["openroad_util_report"]
        ou = f"{ou[0]} um2, {ou[1]} %" if ou else "not found in the log"
        s = [f"## {name}", "", f"![{name}]({png.name})", "",
             f"- Instances: {inst}.",
             f"- Area (um2): logic+tie {m['area_um2']['logic']:.1f}, taps/endcaps {m['area_um2']['tap']:.1f}, "
             f"decap {m['area_um2']['decap']:.1f}, fill {m['area_um2']['fill']:.1f}; core {m['core_area_um2']:.1f}, "
             f"die {m['die_area_um2']:.1f}. Utilisation (cells + taps / core) {m['utilisation_pct']:.2f} %, "
             f"netlist cells alone {m['logic_utilisation_pct']:.2f} %; "
             f"OpenROAD `report_design_area` after filler: {ou}; rows filled to {m['filled_pct']:.1f} %.",
             f"- Routing: global route {m['grt_wirelength_um']} um estimated, detailed route "
             f"{m['signal_wirelength_um']:.0f} um, {m['drt_iterations']} DRT iterations, "
             f"{m['drt_violations']} violations left.",
             f"- OpenROAD warnings naming our cells or LEF: {len(m['lef_warnings'])}"
             + (": " + "; ".join(m["lef_warnings"][:5]) if m["lef_warnings"] else "") + ".",
             f"- Kit DRC (run_drc.py full deck, --no_density): "
             f"{sum(drc['violations'].values())} violations {drc['violations'] or ''} ({drc['seconds']:.0f} s).",
             f"- Kit LVS (run_lvs.py, against {name}.cdl built from OpenROAD's final Verilog + "
             f"cdl/sa13rings.cdl): {lvs['reason']} ({lvs['seconds']:.0f} s).",
             f"- Step times (s, OpenROAD, 2 threads): {step_t}; flow total {flow_s:.1f}.",
             ]
        if synthesised(cfg):
            syn = _load(d / "synth" / "cells.json")
            s.insert(4, f"- Synthesis (Yosys onto `{Path(syn['liberty']).name}`, sa13/blocksynth.py) of "
                        f"`{cfg['BLOCK_RTL']}` (top `{cfg['BLOCK_TOP']}`): {sum(syn['cells'].values())} cells, "
                        f"{sum(syn['flops'].values())} flip-flops ("
                        + ", ".join(f"{k} {v}" for k, v in sorted(syn["flops"].items())) + "), "
                        f"{syn['area_um2']:.1f} um2 of cells.")
        clock = (f"a {spec.SDC_CLOCKED['period_ns']} ns clock on port {port} (propagated through the routed "
                 f"clock net, no clock tree)" if port else f"a {spec.SDC['period_ns']} ns virtual clock")
        for corner in ("typ", "slow"):
            c = sta[corner]
            s.append(f"- STA {corner} ({c['lib']}): critical path {c['startpoint']} -> {c['endpoint']} through "
                     f"{c['cells_on_path']} cells, arrival {c['arrival_ns']:.3f} ns, slack {c['slack_ns']:.3f} ns "
                     f"({c['status']}) against {clock}; parasitics estimated from placement.")
            if port:
                r2r = ", ".join(f"{k.split('_')[1]} {c[k]['startpoint']} -> {c[k]['endpoint']} slack "
                                f"{c[k]['slack_ns']:.3f} ns" for k in ("reg2reg_setup", "reg2reg_hold") if c.get(k))
                h = c["hold_path"]
                s.append(f"  Worst setup slack {c['setup_slack_ns']:.3f} ns, worst hold slack {c['hold_slack_ns']:.3f} ns "
                         f"({h['startpoint']} -> {h['endpoint']}) over {c['registers']} registers; clock skew setup "
                         f"{c['clock_skew_ns'].get('setup', 0):.3f} / hold {c['clock_skew_ns'].get('hold', 0):.3f} ns; "
                         f"register to register: {r2r or 'none'}; "
                         f"slew/capacitance/fanout violators {len(c['limit_violations'])}, check_setup findings "
                         f"{len(c['unchecked'])}: {'met' if timing_met(c) else 'NOT MET'}.")
        if sim:
            r = sim["routed"]
            cover = ", ".join(f"{k} {v}" for k, v in r.items() if k not in ("cycles", "mismatches", "seconds"))
            s.append(f"- Gate-level simulation (Icarus, `{sim['netlist']}` over verilog/sa13rings.v against the RTL, "
                     f"`{sim['bench']}`): {r['mismatches']} mismatches in {r['cycles']} cycles ({cover}); damaged "
                     "copies: " + "; ".join(f"{x['what']}: {x['mismatches']} mismatches" for x in sim["damaged"])
                     + f" ({'passes' if gatesim_ok(sim) else 'FAILS'}).")
        sections.append("\n".join(s))
    head = ["# Routed blocks of sa13rings cells", "",
            "Generated by `make block-report` (`python -m sa13.block report`) from the measured results "
            "in build/blocks/ (the notes at the end come from reports/block_notes.md, written directly, not generated).", "",
            f"Flow: platform/sa13 (kit tech LEF read in place, build/lef/sa13rings.lef with {t.SITE_NAME}, "
            f"tracks Metal1/3/5 H {TRACKS['metal1']['pitch']}, Metal2/4 V {TRACKS['metal2']['pitch']}), "
            "flow/*.tcl run by `openroad -exit -no_init`: "
            "floorplan, tapcell (sa13_tap every tap_distance in a row, sa13_tap as endcap), pdn "
            "(Metal1 followpins, Metal4/Metal5 straps), global placement, IO pins (Metal2/Metal3), "
            "detailed placement (a clocked block: repair_timing -setup -hold at typ and slow, placed again), "
            "filler (decap_x8/x4, fill_x4/x2/x1, before routing), global and "
            "detailed route (Metal2-Metal5), finish (DEF, Verilog with power pins); merge with "
            "klayout.db (sa13/block.py) into the block GDS. A block whose config.mk names BLOCK_RTL is synthesised "
            "first (Yosys onto the typ Liberty, sa13/blocksynth.py), and its routed netlist is simulated against the "
            "RTL (Icarus, sa13/gatesim.py).", "",
            "| block | die (um) | core (um2) | logic cells | util % | wire (um) | DRT iter | DRT viol | DRC | LVS | "
            "crit. path typ / slow (ns) | setup slack typ / slow (ns) | hold slack typ / slow (ns) | gate sim mismatches (damaged) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    src = os.environ.get("SA13_REPORT_SOURCE")
    if src:
        head[2:2] = [f"Source: {src}.", ""]
    text = "\n".join(head + rows) + "\n\n" + "\n\n".join(sections) + "\n"
    extra = REPORTS / "block_notes.md"
    if extra.exists():
        text += "\n" + extra.read_text()
    (REPORTS / "block.md").write_text(text)
    print(f"wrote {REPORTS / 'block.md'}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(write_report(sys.argv[1:]))
