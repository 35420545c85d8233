"""What the consumers actually used, against docs/spec.json.

Reads what was written, not the constants: the decks the benches wrote (post-layout check,
the adder release gate, characterisation), the Liberty files in lib/, the committed adder figures
(reports/adders.json: the corners and levels the whole bench ran at; CI runs only the gate), the
block SDC and STA records, the wire RC the platform hands OpenROAD. Each difference is one line.

    python -m sa13.specdiff [SPEC.json]     exit 1 on a difference
"""
import json
import re
import sys
from pathlib import Path

from . import libparse
from . import template as t
from .liberty import LIB_DIR


def _close(a, b):
    return abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(b)))


def deck_corner(text):
    """(mos section, temperature, supply) of an ngspice deck written by our benches."""
    mos = re.search(r"^\.lib\s+cornerMOSlv\.lib\s+(\S+)", text, re.M)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    # a source on the supply, or the adder bench's .param vdd (its nominal, first point)
    vdd = (re.search(r"^Vdd\s+vdd\s+0\s+(?:DC\s+)?([-\d.eE+]+)\s*$", text, re.M | re.I)
           or re.search(r"^\.param\s+vdd=([-\d.eE+]+)", text, re.M))
    return (mos and mos.group(1), temp and float(temp.group(1)), vdd and float(vdd.group(1)))


def _decks():
    """{corner: [deck paths]} the benches wrote in build/ (one of each kind that exists; the adder
    release gate writes its deck at the release corner only)."""
    from .adderbench import GATE, GATE_CORNER
    b = t.BUILD
    out = {}
    for corner in ("typ", "slow", "fast"):
        cands = [b / "postlayout" / "sa13_inv_x1" / corner / f"sa13_inv_x1_{corner}.sp",
                 b / "lib-ci" / "work" / "sa13_inv_x1" / corner / "edge0.sp"]
        if corner == GATE_CORNER:
            cands.append(GATE / "sa13_fa_mirror_x1" / "gate.sp")
        out[corner] = [p for p in cands if p.exists()]
    return out


def corners(spec):
    bad = []
    decks = _decks()
    for name, c in spec["corners"].items():
        if not decks.get(name):
            bad.append(f"corner {name}: no deck written by a bench in build/ (run make test)")
        for p in decks.get(name, []):
            mos, temp, vdd = deck_corner(p.read_text())
            if mos != c["mos"] or temp is None or not _close(temp, c["temp"]) or vdd is None or not _close(vdd, c["vdd"]):
                bad.append(f"corner {name}: {t.rel(p)} uses {mos} {temp} C {vdd} V, "
                           f"spec {c['mos']} {c['temp']} C {c['vdd']} V")
    return bad


def liberty(spec):
    from .spice import Corner
    bad = []
    L = spec["liberty"]
    for name, c in spec["corners"].items():
        corner = Corner(name, c["mos"], c["vdd"], c["temp"])
        p = LIB_DIR / f"sa13rings_{corner.lib_name}.lib"
        if not p.exists():
            bad.append(f"liberty {name}: {p.name} missing (spec corner {c})")
            continue
        lib = libparse.read(p)
        a = lib.attrs
        want = {"nom_voltage": c["vdd"], "nom_temperature": c["temp"],
                "input_threshold_pct_rise": L["delay_threshold_pct"], "input_threshold_pct_fall": L["delay_threshold_pct"],
                "output_threshold_pct_rise": L["delay_threshold_pct"], "output_threshold_pct_fall": L["delay_threshold_pct"],
                "slew_lower_threshold_pct_rise": L["slew_lower_pct"], "slew_lower_threshold_pct_fall": L["slew_lower_pct"],
                "slew_upper_threshold_pct_rise": L["slew_upper_pct"], "slew_upper_threshold_pct_fall": L["slew_upper_pct"],
                "default_max_transition": L["max_transition_ns"]}
        for k, v in want.items():
            if k not in a or not _close(a[k], v):
                bad.append(f"liberty {p.name}: {k} = {a.get(k)}, spec {v}")
        bad += _sequential(spec, p, lib)
        for cell in lib.find("cell"):
            for pin in cell.find("pin"):
                if "max_transition" in pin.attrs and not _close(pin.attrs["max_transition"], L["max_transition_ns"]):
                    bad.append(f"liberty {p.name}: {cell.args[0]}/{pin.args[0]} max_transition {pin.attrs['max_transition']}")
                for tg in pin.find("timing"):
                    kind = next((k for k in ("cell_rise", "cell_fall") if tg.one(k) is not None), None)
                    if kind is None:      # a constraint: _sequential compares its index
                        continue
                    s, loads, _ = tg.table(kind)
                    if [float(x) for x in s] != [float(x) for x in L["slew_index_ns"]]:
                        bad.append(f"liberty {p.name}: {cell.args[0]} slew index {s}, spec {L['slew_index_ns']}")
                    fr = [x / max(loads) for x in loads]
                    if any(abs(f - g) > 1e-3 * g for f, g in zip(fr, L["load_fractions"])) or len(fr) != len(L["load_fractions"]):
                        bad.append(f"liberty {p.name}: {cell.args[0]} load index {loads} is not Cmax x {L['load_fractions']}")
                    if "max_capacitance" not in pin.attrs or not _close(pin.attrs["max_capacitance"], max(loads)):
                        bad.append(f"liberty {p.name}: {cell.args[0]}/{pin.args[0]} max_capacitance "
                                   f"{pin.attrs.get('max_capacitance')} is not the largest load {max(loads)}")
    return bad


def _sequential(spec, path, lib):
    """The flip-flops of one Liberty file: the criterion its header states, the constraint and
    pulse-width indexes and the passive power index, against docs/spec.json."""
    from .liberty import seq_header_values
    S, L = spec["sequential"], spec["liberty"]
    flops = [c for c in lib.find("cell") if c.one("ff") is not None]
    if not flops:
        return []
    bad = []
    head = seq_header_values(path.read_text()) or {}
    for k in ("pushout", "resolution_halvings", "bracket_margin_ns", "constraint_load_fraction"):
        if head.get(k) is None or not _close(head[k], S[k]):
            bad.append(f"liberty {path.name}: the header states {k} {head.get(k)}, spec {S[k]}")
    idx = [float(x) for x in S["constraint_slew_index_ns"]]
    for cell in flops:
        for pin in cell.find("pin"):
            for tg in pin.find("timing"):
                for tab in ("rise_constraint", "fall_constraint"):
                    g = tg.one(tab)
                    if g is None:
                        continue
                    for k in ("index_1", "index_2"):
                        if k in g.attrs and [float(x) for x in g.attrs[k][0].split(",")] != idx:
                            bad.append(f"liberty {path.name}: {cell.args[0]}/{pin.args[0]} {tg.attrs.get('timing_type')} "
                                       f"{tab} {k} {g.attrs[k][0]}, spec {idx}")
            for ip in pin.find("internal_power"):
                for tab in ("rise_power", "fall_power"):
                    g = ip.one(tab)
                    if g is not None and "index_2" not in g.attrs and \
                            [float(x) for x in g.attrs["index_1"][0].split(",")] != [float(x) for x in L["slew_index_ns"]]:
                        bad.append(f"liberty {path.name}: {cell.args[0]}/{pin.args[0]} passive {tab} index "
                                   f"{g.attrs['index_1'][0]}, spec {L['slew_index_ns']}")
    return bad


def levels(spec):
    """The release verdicts and the post-layout rows were judged with the spec's levels and corners."""
    bad = []
    lo, hi = spec["levels"]["low"], spec["levels"]["high"]
    rel = spec["corners"][spec["levels"]["release_corner"]]
    from .adderbench import GATE
    gates = sorted(GATE.glob("*/result.json"))
    if not gates:
        bad.append(f"release gate: no result in {t.rel(GATE)} (run make)")
    for p in gates:
        r = json.loads(p.read_text())
        nom = r["corners"].get(spec["levels"]["release_corner"], {}).get("nominal")
        if nom is None or not _close(nom["vdd"], rel["vdd"]):
            bad.append(f"release gate {p.parent.name}: judged at {nom and nom['vdd']} V, spec {rel['vdd']} V")
            continue
        for s in nom["samples"]:
            want_pass = s["volts"] >= hi * nom["vdd"] if s.get("expect", s.get("model", 1)) else s["volts"] <= lo * nom["vdd"]
            if "pass" in s and s["pass"] != want_pass:
                bad.append(f"release gate {p.parent.name}: sample {s} judged against other levels")
                break
    # the limits the verdicts quote: "(>= 0.9720 V)" in a withheld cell's reason (slow corner)
    for p in sorted((t.BUILD / "release").glob("*.json")):
        v = json.loads(p.read_text())
        for op, x in re.findall(r"\((>=|<=) ([\d.]+) V\)", v.get("reason", "")):
            want = (hi if op == ">=" else lo) * rel["vdd"]
            if abs(float(x) - want) > 5e-4:
                bad.append(f"release gate {p.stem}: limit {op} {x} V, spec {want:.4f} V")
    for p in sorted((t.BUILD / "postlayout").glob("*/result.json")):
        r = json.loads(p.read_text())
        if sorted(r["corners"]) != sorted(spec["levels"]["postlayout_corners"]):
            bad.append(f"post-layout {p.parent.name}: corners {sorted(r['corners'])}, spec {spec['levels']['postlayout_corners']}")
        for corner, rows in r["corners"].items():
            vdd = spec["corners"][corner]["vdd"]
            for row in rows:
                m = re.fullmatch(r"(>=|<=) ([\d.]+) V", str(row.get("limit", "")))
                if m and "level" in row.get("test", ""):
                    want = (hi if m.group(1) == ">=" else lo) * vdd
                    if abs(float(m.group(2)) - want) > 5e-4:
                        bad.append(f"post-layout {p.parent.name} {corner}: {row['test']} limit {m.group(0)}, spec {want:.3f} V")
                if "expect" in row and row["volts"] is not None:
                    want_pass = row["volts"] >= hi * vdd if row["expect"] else row["volts"] <= lo * vdd
                    if row["pass"] != want_pass:
                        bad.append(f"post-layout {p.parent.name} {corner}: {row} judged against other levels")
    return bad


def _block_clock_port(name):
    """The clock port a block's config.mk names (a clocked block), None for a block without one
    (the generated blocks, the damaged-copy runs that are no block of their own)."""
    from .block import config
    from .tools import ToolError
    try:
        return config(name).get("BLOCK_CLOCK_PORT") or None
    except ToolError:
        return None


def block_sdc(text, c, port=None):
    """What differs between one block SDC and its spec entry (block_sdc, or block_sdc_clocked with
    the block's clock port)."""
    bad = []
    clk = re.escape(c["clock"])
    inputs = r"\[all_inputs -no_clocks\]" if port else r"\[all_inputs\]"
    target = rf" \[get_ports {re.escape(port)}\]" if port else r"\s*$"
    got = {
        "period_ns": re.search(rf"^create_clock -name {clk} -period (\S+){target}", text, re.M),
        "input_delay_ns": re.search(rf"set_input_delay (\S+) -clock {clk} {inputs}", text),
        "output_delay_ns": re.search(rf"set_output_delay (\S+) -clock {clk} \[all_outputs\]", text),
        "load_pf": re.search(r"set_load (\S+) \[all_outputs\]", text)}
    for k, m in got.items():
        if not m or not _close(m.group(1), c[k]):
            bad.append(f"{k} {m and m.group(1)}, spec {c[k]}")
    drv = f"set_driving_cell -lib_cell {c['driving_cell']} -pin {c['driving_pin']} [all_inputs]"
    if drv not in text:
        bad.append(f"lacks `{drv}`")
    if c["derates"] == "none" and "derate" in text:
        bad.append("has a derate, spec none")
    propagated = "set_propagated_clock [all_clocks]" in text
    if port and (c["clock_latency"] == "propagated") != propagated:
        bad.append(f"clock latency {'propagated' if propagated else 'ideal'}, spec {c['clock_latency']}")
    return bad


def block(spec):
    bad = []
    blocks = sorted(p for p in (t.BUILD / "blocks").glob("*/*.sdc"))
    if not blocks:
        bad.append("block SDC: none written in build/blocks (run make test)")
    for cfg in sorted((t.ROOT / "blocks").glob("*/config.mk")):
        name = cfg.parent.name
        if _block_clock_port(name) and not (t.BUILD / "blocks" / name / f"{name}.sdc").exists():
            bad.append(f"block SDC: the clocked block {name} wrote none: nothing to compare (run make test)")
    for p in blocks:
        port = _block_clock_port(p.parent.name)
        entry = spec["block_sdc_clocked"] if port else spec["block_sdc"]
        bad += [f"block SDC {t.rel(p)}: {b}" for b in block_sdc(p.read_text(), entry, port)]
    c = spec["block_sdc"]
    flow_derates = [f.name for f in (t.ROOT / "flow").glob("*.tcl") if "set_timing_derate" in f.read_text()]
    if c["derates"] == "none" and flow_derates:
        bad.append(f"flow: set_timing_derate in {flow_derates}, spec none")
    rc = (t.ROOT / "platform" / "sa13" / "setRC.tcl").read_text()
    for kind, v in spec["parasitics"]["block_wire_rc"].items():
        m = re.search(rf"set_wire_rc -{kind} -resistance (\S+) -capacitance (\S+)", rc)
        if not m or not _close(m.group(1), v["resistance"]) or not _close(m.group(2), v["capacitance"]):
            bad.append(f"setRC.tcl {kind}: {m and m.groups()}, spec {v}")
    for p in sorted((t.BUILD / "blocks").glob("*/sta.json")):
        r = json.loads(p.read_text())
        if sorted(r) != sorted(spec["parasitics"]["block_sta_corners"]):
            bad.append(f"block STA {p.parent.name}: corners {sorted(r)}, spec {spec['parasitics']['block_sta_corners']}")
        from .spice import Corner
        if _block_clock_port(p.parent.name):
            for name, rec in r.items():
                if "setup_slack_ns" not in rec or "hold_slack_ns" not in rec:
                    bad.append(f"block STA {p.parent.name} {name}: setup and hold not both judged")
        for name in r:
            cc = spec["corners"].get(name)
            if cc is None:
                continue
            lib = f"sa13rings_{Corner(name, cc['mos'], cc['vdd'], cc['temp']).lib_name}.lib"
            if not r[name].get("lib", "").endswith(lib):
                bad.append(f"block STA {p.parent.name} {name}: read {r[name].get('lib')}, spec {lib}")
    return bad


def sequential_decks(spec):
    """The constraint-search decks of the flip-flops CI characterises again (build/lib-ci, typ;
    sa13/libregen.py ci_cells): the resolution each search ends at (its bracket /
    2**resolution_halvings) and the pushout limit. Every flip-flop's search is the same code
    (sa13/seqchar.py search_lines); the fixed list holds one, and none is an error."""
    from .libregen import ci_cells
    S = spec["sequential"]
    bad = []
    flops = [n for n in ci_cells() if t.sequential(n)]
    if not flops:
        bad.append("constraint search: no flip-flop in the fixed list CI characterises (sa13/libregen.py)")
    for n in flops:
        p = t.BUILD / "lib-ci" / "work" / n / "typ" / "setup_rising_rise.sp"
        if not p.exists():
            bad.append(f"constraint search {n}: no deck {t.rel(p)} (run make lib-ci)")
            continue
        text = p.read_text()
        div = re.findall(r"^let srdl = \(srhi - srlo\) / (\d+)$", text, re.M)
        push = re.findall(r"^let lim\w* = cd_\w+ \* (\S+)$", text, re.M)
        want = 2 ** S["resolution_halvings"]
        if not div or any(int(x) != want for x in div):
            bad.append(f"constraint search {n}: resolution bracket / {sorted(set(div))} in {t.rel(p)}, spec "
                       f"resolution_halvings {S['resolution_halvings']} (/ {want})")
        if not push or any(not _close(x, 1 + S["pushout"]) for x in push):
            bad.append(f"constraint search {n}: pushout limit x {sorted(set(push))} in {t.rel(p)}, spec 1 + {S['pushout']}")
    return bad


def tolerances(spec):
    from . import fo4kit, libcheck
    T = spec["tolerances"]
    bad = []
    if not _close(libcheck.TOL, T["liberty_resim"]):
        bad.append(f"Liberty re-simulation tolerance {libcheck.TOL}, spec {T['liberty_resim']}")
    if not _close(libcheck.C_TOL, T["constraint_resim"]) or not _close(libcheck.C_FLOOR, T["constraint_resim_floor_ns"]):
        bad.append(f"constraint re-simulation margin {libcheck.C_TOL} (floor {libcheck.C_FLOOR} ns), spec "
                   f"{T['constraint_resim']} ({T['constraint_resim_floor_ns']} ns)")
    if not _close(fo4kit.TARGET, T["fo4_vs_kit"]):
        bad.append(f"FO4 target {fo4kit.TARGET}, spec {T['fo4_vs_kit']}")
    return bad


def adder_figures(spec):
    """The committed figures of the whole adder bench (reports/adders.json, made by make reports):
    every corner at the spec's transistor section, temperature and supply, and the limits its
    release verdicts quote at the spec's levels."""
    from .adderbench import committed
    from .tools import ToolError
    try:
        figs = committed()
    except ToolError as e:
        return [f"adder figures: {e}"]
    bad = []
    lo, hi = spec["levels"]["low"], spec["levels"]["high"]
    rel = spec["levels"]["release_corner"]
    for cell, r in figs.items():
        for name, c in r["corners"].items():
            want = spec["corners"].get(name)
            got = (c.get("mos"), c.get("temp"), c.get("vdd"), c.get("nominal", {}).get("vdd"))
            if want is None or got[0] != want["mos"] or None in got[1:] or not _close(got[1], want["temp"]) \
                    or not _close(got[2], want["vdd"]) or not _close(got[3], want["vdd"]):
                bad.append(f"corner {name}: reports/adders.json {cell} ran at {got[0]} {got[1]} C {got[2]} V "
                           f"(nominal {got[3]} V), spec {want}")
        for op, x in re.findall(r"\((>=|<=) ([\d.]+) V\)", r.get("release", {}).get("reason", "")):
            want = (hi if op == ">=" else lo) * spec["corners"][rel]["vdd"]
            if abs(float(x) - want) > 5e-4:
                bad.append(f"release gate reports/adders.json {cell}: limit {op} {x} V, spec {want:.4f} V")
    return bad


CHECKS = (corners, liberty, sequential_decks, levels, adder_figures, block, tolerances)


def mismatches(spec=None):
    if spec is None:
        from . import spec as sp
        spec = sp.SPEC
    return [line for check in CHECKS for line in check(spec)]


if __name__ == "__main__":
    s = json.loads(Path(sys.argv[1]).read_text()) if len(sys.argv) > 1 else None
    bad = mismatches(s)
    for b in bad:
        print(b)
    print(f"{len(bad)} differences from docs/spec.json")
    sys.exit(1 if bad else 0)
