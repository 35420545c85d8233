"""The Liberty writer: NLDM tables of the characterised data (sa13/charlib.py) as text, and the
text's cell groups read back (the update mode and the regeneration check).

Conventions (as the kit's Liberty): time ns, capacitance pF, leakage pW, energy pJ (internal_power
tables), delay thresholds and slew thresholds from docs/spec.json (50 %; 20 %/80 %).
"""
import math
import os
import re
from pathlib import Path

from . import spec
from . import template as t
from .spice import CORNERS

# SA13_LIB points the checks at another folder of Liberty files (one written by `python -m sa13
# liberty --out DIR`, before it is committed)
LIB_DIR = Path(os.environ.get("SA13_LIB", t.ROOT / "lib"))

# input transition index (ns, 20-80 %): from a sharp edge to the slowest edge the
# library allows (max_transition); the load index is per cell (see load_index).
SLEWS = spec.LIB["slew_index_ns"]
LOAD_FRACTIONS = spec.LIB["load_fractions"]
MAX_TRANSITION = spec.LIB["max_transition_ns"]
DELAY_PCT = spec.LIB["delay_threshold_pct"]
SLEW_LO_PCT, SLEW_HI_PCT = spec.LIB["slew_lower_pct"], spec.LIB["slew_upper_pct"]
SIG = 5                  # significant digits in the Liberty
TARGET_TRANSITION = spec.LIB["target_transition_ns"]  # ns: output transition at the largest load, typ
PROBE_LOAD = 0.02        # pF: the load at which a cell's drive is probed


def fmt(x):
    if x == 0:
        return "0"
    s = f"{x:.{SIG}g}"
    return s


def load_index(cmax):
    """The load index of a cell whose largest load is cmax (pF)."""
    return [round(cmax * f, 7) for f in LOAD_FRACTIONS]


def nice_floor(x):
    """Largest 1-2-5 value <= x."""
    e = math.floor(math.log10(x))
    for m in (5, 2, 1):
        if m * 10 ** e <= x:
            return round(m * 10 ** e, 12)
    return round(10 ** e, 12)


def drive_load_index(r_typ):
    """The load index of a cell whose output resistance at typ is r_typ (kOhm): its largest load
    the 1-2-5 value that gives about TARGET_TRANSITION there."""
    return load_index(nice_floor(TARGET_TRANSITION / (math.log(4) * r_typ)))


def cell_group(text, name):
    """The `cell (name) { ... }` group of a Liberty text written by liberty(), or None."""
    m = re.search(rf"^  cell \({re.escape(name)}\) {{\n.*?^  }}$", text, re.M | re.S)
    return m.group(0) if m else None


def _table(lines, ind, kind, tmpl, slews, loads, vals):
    lines.append(f"{ind}{kind} ({tmpl}) {{")
    lines.append(f"{ind}  index_1 (\"{', '.join(fmt(s) for s in slews)}\");")
    lines.append(f"{ind}  index_2 (\"{', '.join(fmt(c) for c in loads)}\");")
    rows = [f"\"{', '.join(fmt(v) for v in row)}\"" for row in vals]
    lines.append(f"{ind}  values ( \\")
    for k, r in enumerate(rows):
        lines.append(f"{ind}    {r}{', ' if k < len(rows) - 1 else ' '}\\")
    lines.append(f"{ind}  );")
    lines.append(f"{ind}}}")


def _mean(tab):
    vals = [v for row in tab for v in row]
    return sum(vals) / len(vals)


def _when(inputs, vec):
    return "&".join((p if b == "1" else f"!{p}") for p, b in zip(inputs, vec))


def pass_inputs(name):
    """Inputs of a cell of the table that drive a source or drain (sa13/pins.py). Their charge
    depends on the load beyond the pass transistor: the Liberty gives their mean over the table
    (rise/fall_capacitance) and no range, since a max-delay STA takes a range's upper end, the
    table's largest load at its slowest slew, for every such pin (issue 14: the block's critical
    path 65.6 ns at typ with the ranges; sa13/passpin.py has the circuit beside ngspice)."""
    from .pins import pass_inputs as cdl_pass_inputs
    return cdl_pass_inputs(name) if name in t.CELLS else []


def liberty_cell(d, entry=None):
    """One cell group from its characterised data d; entry: its cell-table entry (for its kind)."""
    kind = (entry or {}).get("kind")
    L = []
    L.append(f"  cell ({d['name']}) {{")
    L.append(f"    area : {fmt(d['area'])};")
    if kind in t.PHYSICAL:
        L.append("    dont_touch : true;")
        L.append("    dont_use : true;")
    if kind == "fill":
        L.append("    is_filler_cell : true;")
    if kind == "decap":
        L.append("    is_decap_cell : true;")
    leak = d["leakage"]
    L.append(f"    cell_leakage_power : {fmt(sum(leak.values()) / len(leak))};")
    if d["inputs"]:
        for vec in sorted(leak):
            L.append("    leakage_power () {")
            L.append(f"      value : {fmt(leak[vec])};")
            L.append(f"      when : \"{_when(d['inputs'], vec)}\";")
            L.append("    }")
    L.append("    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }")
    L.append("    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }")
    passing = pass_inputs(d["name"])
    for p in d["inputs"]:
        arcs = [a for a in d["arcs"] if a["pin"] == p]
        cr = max(_mean(a["cin_rise"]) for a in arcs) if arcs else None
        cf = max(_mean(a["cin_fall"]) for a in arcs) if arcs else None
        rr = (min(min(map(min, a["cin_rise"])) for a in arcs), max(max(map(max, a["cin_rise"])) for a in arcs)) if arcs else None
        rf = (min(min(map(min, a["cin_fall"])) for a in arcs), max(max(map(max, a["cin_fall"])) for a in arcs)) if arcs else None
        L.append(f"    pin ({p}) {{")
        L.append("      direction : input;")
        L.append("      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";")
        if cr is not None:
            L.append(f"      capacitance : {fmt(0.5 * (cr + cf))};")
            L.append(f"      rise_capacitance : {fmt(cr)};")
            if p not in passing:
                L.append(f"      rise_capacitance_range ({fmt(rr[0])}, {fmt(rr[1])});")
            L.append(f"      fall_capacitance : {fmt(cf)};")
            if p not in passing:
                L.append(f"      fall_capacitance_range ({fmt(rf[0])}, {fmt(rf[1])});")
        L.append(f"      max_transition : {fmt(MAX_TRANSITION)};")
        L.append("    }")
    for o in d["outputs"]:
        arcs = [a for a in d["arcs"] if a["out"] == o]
        _output_pin_head(L, o, d)
        if arcs:
            L.append(f"      max_capacitance : {fmt(max(arcs[0]['loads']))};")
        for a in arcs:
            L.append("      timing () {")
            L.append(f"        related_pin : \"{a['pin']}\";")
            L.append(f"        timing_sense : {a['sense']};")
            L.append("        timing_type : combinational;")
            for kind, key in (("cell_rise", "delay_rise"), ("rise_transition", "tran_rise"),
                              ("cell_fall", "delay_fall"), ("fall_transition", "tran_fall")):
                _table(L, "        ", kind, "delay_7x7", a["slews"], a["loads"], a[key])
            L.append("      }")
        for a in arcs:
            L.append("      internal_power () {")
            L.append(f"        related_pin : \"{a['pin']}\";")
            _table(L, "        ", "rise_power", "energy_7x7", a["slews"], a["loads"], a["energy_rise"])
            _table(L, "        ", "fall_power", "energy_7x7", a["slews"], a["loads"], a["energy_fall"])
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


# ---------------------------------------------------------------- sequential cells

SEQ = spec.SEQ
CONSTRAINT_SLEWS = SEQ["constraint_slew_index_ns"]


def _vector(lines, ind, kind, tmpl, index, vals):
    """A one-index table (pulse widths, passive power)."""
    lines.append(f"{ind}{kind} ({tmpl}) {{")
    lines.append(f"{ind}  index_1 (\"{', '.join(fmt(s) for s in index)}\");")
    lines.append(f"{ind}  values (\"{', '.join(fmt(v) for v in vals)}\");")
    lines.append(f"{ind}}}")


def _output_pin_head(lines, o, d):
    """The opening lines of output pin o's group (combinational and flip-flop cells alike)."""
    lines.append(f"    pin ({o}) {{")
    lines.append("      direction : output;")
    lines.append(f"      function : \"{d['functions'][o]}\";")
    lines.append("      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";")


def _constraint(lines, ind, kind, i1, i2, vals):
    _table(lines, ind, kind, "constraint_3x3", i1, i2, vals)


DIRECTIONS = (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition"))


def liberty_seq_cell(d):
    """The group of a flip-flop from its characterised data (sa13/seqchar.py): the ff group, the
    clock pin, rising_edge and clear/preset arcs, setup/hold and recovery/removal tables,
    min_pulse_width, passive internal power of each input, leakage per state."""
    L = [f"  cell ({d['name']}) {{", f"    area : {fmt(d['area'])};"]
    rows = d["leakage"]
    L.append(f"    cell_leakage_power : {fmt(sum(r['value'] for r in rows) / len(rows))};")
    for r in rows:
        L += ["    leakage_power () {", f"      value : {fmt(r['value'])};", f"      when : \"{r['when']}\";", "    }"]
    L.append("    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }")
    L.append("    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }")
    ff = d["ff"]
    L.append("    ff (IQ, IQN) {")
    for k in ("clocked_on", "next_state", "clear"):
        if k in ff:
            L.append(f"      {k} : \"{ff[k]}\";")
    L.append("    }")
    for p in d["inputs"]:
        c = d["cin"][p]
        L.append(f"    pin ({p}) {{")
        L.append("      direction : input;")
        if p == d["clock"]:
            L.append("      clock : true;")
        if p == d["next_state_pin"]:
            L.append("      nextstate_type : data;")
        L.append("      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";")
        L.append(f"      capacitance : {fmt(0.5 * (c['rise'] + c['fall']))};")
        L.append(f"      rise_capacitance : {fmt(c['rise'])};")
        L.append(f"      rise_capacitance_range ({fmt(c['rise_range'][0])}, {fmt(c['rise_range'][1])});")
        L.append(f"      fall_capacitance : {fmt(c['fall'])};")
        L.append(f"      fall_capacitance_range ({fmt(c['fall_range'][0])}, {fmt(c['fall_range'][1])});")
        L.append(f"      max_transition : {fmt(MAX_TRANSITION)};")
        for g in d["constraints"]:
            if g["pin"] != p:
                continue
            L += ["      timing () {", f"        related_pin : \"{g['related']}\";", f"        timing_type : {g['type']};"]
            for dr in ("rise", "fall"):
                if dr in g:
                    _constraint(L, "        ", f"{dr}_constraint", g["index_1"], g["index_2"], g[dr])
            L.append("      }")
        for g in d["mpw"]:
            if g["pin"] != p:
                continue
            L += ["      timing () {", f"        related_pin : \"{p}\";", "        timing_type : min_pulse_width;"]
            for dr in ("rise", "fall"):
                if dr in g:
                    _vector(L, "        ", f"{dr}_constraint", "mpw_3", g["index"], g[dr])
            L.append("      }")
        for g in d["passive"].get(p, []):
            L += ["      internal_power () {", f"        when : \"{g['when']}\";"]
            _vector(L, "        ", "rise_power", "passive_7", g["slews"], g["rise"])
            _vector(L, "        ", "fall_power", "passive_7", g["slews"], g["fall"])
            L.append("      }")
        L.append("    }")
    for o in d["outputs"]:
        arcs = [a for a in d["arcs"] if a["out"] == o]
        _output_pin_head(L, o, d)
        L.append(f"      max_capacitance : {fmt(max(arcs[0]['loads']))};")
        for a in arcs:
            L += ["      timing () {", f"        related_pin : \"{a['pin']}\";",
                  f"        timing_sense : {a['sense']};", f"        timing_type : {a['type']};"]
            for dr, cell, tran in DIRECTIONS:
                if f"delay_{dr}" in a:
                    _table(L, "        ", cell, "delay_7x7", a["slews"], a["loads"], a[f"delay_{dr}"])
                    _table(L, "        ", tran, "delay_7x7", a["slews"], a["loads"], a[f"tran_{dr}"])
            L.append("      }")
        for a in arcs:
            L += ["      internal_power () {", f"        related_pin : \"{a['pin']}\";"]
            for dr in ("rise", "fall"):
                if f"energy_{dr}" in a:
                    _table(L, "        ", f"{dr}_power", "energy_7x7", a["slews"], a["loads"], a[f"energy_{dr}"])
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def _sequential(d, specs):
    """Whether an entry of liberty()'s list is a flip-flop (a kept group: it has an ff group)."""
    if isinstance(d, str):
        return "\n    ff (" in d
    return (specs.get(d["name"]) or {}).get("kind") == "sequential" or d.get("kind") == "sequential"


MULTI_OUTPUT_HEADER = [
    "   A cell with several outputs (the full adders): one transient measures every output an input edge switches,",
    "   each loaded with the table's load (an output the edge does not switch is left open). Each input edge's",
    "   internal energy is booked once: the output that switches on every edge of that input (S) books the edge at",
    "   the smallest load of the index, the output that rises books what the loads add, the other books 0."]
SEQ_HEADER = [
    "   Flip-flops (sa13/seqchar.py; values from docs/spec.json \"sequential\"): a capture passes when every output",
    "   crosses 50 % toward its new level within (1 + {pushout:g}) x its reference clk->Q delay (the data or the clear",
    "   settled {margin:g} ns before the clock's ramp; a pulse {margin:g} ns wider than its ramp) and ends at its 10 %/90 %",
    "   level. setup_rising, hold_rising, recovery_rising: the data-to-clock (clear-to-clock) offset, 50 % to 50 %, at",
    "   that limit, searched over +-(half of both ramps + {margin:g} ns) until a passing and a failing offset lie within",
    "   the bracket / 2^{steps} (the interval of {steps} bisection steps), the passing end; removal_rising: the clear",
    "   released after the clock edge, no output leaving its level; min_pulse_width: the narrowest pulse, 50 % to",
    "   50 %, that still captures (clears), searched alike over [0, ramp + {margin:g} ns].",
    "   Constraint tables are simulated with {load:g} x the cell's largest load on each output. The clock->output",
    "   and clear energy is split evenly between the outputs (both switch); the inputs' internal power with no",
    "   output switching is booked on the input under its `when`."]


def seq_header_values(text):
    """The flip-flop criterion as a Liberty header states it: {pushout, resolution_halvings,
    bracket_margin_ns, constraint_load_fraction} (None: no flip-flop header)."""
    head = text[:text.find("*/")]
    pats = {"pushout": r"within \(1 \+ ([\d.eE+-]+)\) x", "resolution_halvings": r"the bracket / 2\^(\d+)",
            "bracket_margin_ns": r"both ramps \+ ([\d.eE+-]+) ns\)", "constraint_load_fraction": r"simulated with ([\d.eE+-]+) x"}
    got = {k: re.search(v, head.replace("\n  ", " ").replace("\n", " ")) for k, v in pats.items()}
    if not any(got.values()):
        return None
    return {k: (float(m.group(1)) if m else None) for k, m in got.items()}


def liberty(libname, corner, cells, specs=None):
    specs = specs or {}
    seq = any(_sequential(d, specs) for d in cells)
    L = [f"/* {libname}: sa13rings standard cells, IHP SG13G2. Characterised by sa13/charlib.py",
         "   from Magic RC-extracted layouts with ngspice and the kit's PSP models. Generated: do not edit.",
         "   Input history: every edge of a combinational cell is simulated from the DC operating point of the inputs",
         "   before it (held, the cell settled), with the other inputs held; README \"Input history\" gives what an edge",
         "   that follows the other one within a few ns does instead."]
    L += MULTI_OUTPUT_HEADER
    if seq:
        L += [x.format(pushout=SEQ["pushout"], margin=SEQ["bracket_margin_ns"], steps=SEQ["resolution_halvings"],
                       load=SEQ["constraint_load_fraction"]) for x in SEQ_HEADER]
    L[-1] += " */"
    L += [
         f"library ({libname}) {{",
         "  delay_model : table_lookup;",
         "  capacitive_load_unit (1,pf);",
         "  current_unit : \"1uA\";",
         "  leakage_power_unit : \"1pW\";",
         "  pulling_resistance_unit : \"1kohm\";",
         "  time_unit : \"1ns\";",
         "  voltage_unit : \"1V\";",
         "  default_cell_leakage_power : 0;",
         "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.006;",
         "  default_input_pin_cap : 0.006;",
         "  default_output_pin_cap : 0;",
         f"  default_max_transition : {fmt(MAX_TRANSITION)};",
         f"  input_threshold_pct_fall : {DELAY_PCT};",
         f"  input_threshold_pct_rise : {DELAY_PCT};",
         f"  output_threshold_pct_fall : {DELAY_PCT};",
         f"  output_threshold_pct_rise : {DELAY_PCT};",
         "  slew_derate_from_library : 1;",
         f"  slew_lower_threshold_pct_fall : {SLEW_LO_PCT};",
         f"  slew_lower_threshold_pct_rise : {SLEW_LO_PCT};",
         f"  slew_upper_threshold_pct_fall : {SLEW_HI_PCT};",
         f"  slew_upper_threshold_pct_rise : {SLEW_HI_PCT};",
         "  nom_process : 1;",
         f"  nom_temperature : {fmt(corner.temp)};",
         f"  nom_voltage : {fmt(corner.vdd)};",
         f"  voltage_map (VDD, {fmt(corner.vdd)});",
         "  voltage_map (VSS, 0);",
         f"  operating_conditions ({libname}) {{",
         "    process : 1;",
         f"    temperature : {fmt(corner.temp)};",
         f"    voltage : {fmt(corner.vdd)};",
         "  }",
         f"  default_operating_conditions : {libname};",
         "  lu_table_template (delay_7x7) {",
         "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         f"    index_1 (\"{', '.join(fmt(s) for s in SLEWS)}\");",
         f"    index_2 (\"{', '.join(fmt(c) for c in load_index(0.1))}\");",
         "  }",
         "  power_lut_template (energy_7x7) {",
         "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;",
         f"    index_1 (\"{', '.join(fmt(s) for s in SLEWS)}\");",
         f"    index_2 (\"{', '.join(fmt(c) for c in load_index(0.1))}\");",
         "  }"]
    if seq:
        L += ["  lu_table_template (constraint_3x3) {",
              "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;",
              f"    index_1 (\"{', '.join(fmt(s) for s in CONSTRAINT_SLEWS)}\");",
              f"    index_2 (\"{', '.join(fmt(s) for s in CONSTRAINT_SLEWS)}\");",
              "  }",
              "  lu_table_template (mpw_3) {",
              "    variable_1 : constrained_pin_transition;",
              f"    index_1 (\"{', '.join(fmt(s) for s in CONSTRAINT_SLEWS)}\");",
              "  }",
              "  power_lut_template (passive_7) {",
              "    variable_1 : input_transition_time;",
              f"    index_1 (\"{', '.join(fmt(s) for s in SLEWS)}\");",
              "  }"]
    for d in cells:
        # a str is a cell group kept verbatim from a committed Liberty (write_libs update mode)
        if isinstance(d, str):
            L.append(d)
        elif _sequential(d, specs):
            L += liberty_seq_cell(d)
        else:
            L += liberty_cell(d, specs.get(d["name"]))
    L.append("}")
    return "\n".join(L) + "\n"


def lib_path(corner):
    return LIB_DIR / f"sa13rings_{CORNERS[corner].lib_name}.lib"
