"""The supplies of a power-gated domain (issue 15): the figures docs/template.md states for them,
computed from the kit's own files and the template.

  * the always-on Metal2 band (template aon_metal2): its resistance per um from the kit tech LEF's
    Metal2 sheet resistance (RESISTANCE RPERSQ), its average-current limit from the same LEF's
    DCCURRENTDENSITY AVERAGE (mA per um of width), and the IR drop along it at stated currents;
  * the NWell of a header switch: an island on the domain's unswitched supply, kept the template's
    switch_nwell_margin (the kit's NW.b1, NWells on different nets) from the gated row's NWell on
    either side.

    python -m sa13.supplies    prints the table docs/template.md holds (tests/test_supplies.py
                               compares the two)
"""
import re
import sys

from . import template as t
from .tools import KIT_STDCELL, ToolError

TECH_LEF = KIT_STDCELL / "lef" / "sg13g2_tech.lef"
# the currents the band is stated at (uA): a retention flop's or clamp's leakage-level load
# (10), the gate charge of a header's switch turning on over a few ns (100), and the band's
# average-current limit itself
STATED_UA = (10, 100)
LENGTHS_UM = (100, 500)


def metal2_lef():
    """(sheet resistance Ohm/sq, average DC current density mA/um) of Metal2 in the kit tech LEF."""
    if not TECH_LEF.exists():
        raise ToolError(f"kit tech LEF {TECH_LEF} missing (PDK_ROOT)")
    text = TECH_LEF.read_text()
    m = re.search(r"^LAYER Metal2\s*$(.*?)^END Metal2", text, re.M | re.S)
    if not m:
        raise ToolError(f"{TECH_LEF}: no LAYER Metal2")
    body = m.group(1)
    rsq = re.search(r"^\s*RESISTANCE RPERSQ\s+([\d.eE+-]+)\s*;", body, re.M)
    jdc = re.search(r"^\s*DCCURRENTDENSITY AVERAGE\s+([\d.eE+-]+)\s*;", body, re.M)
    if not rsq or not jdc:
        raise ToolError(f"{TECH_LEF}: Metal2 without RESISTANCE RPERSQ or DCCURRENTDENSITY AVERAGE")
    return float(rsq.group(1)), float(jdc.group(1))


def band():
    """The always-on band's figures: width (um), Ohm per um, average-current limit (mA)."""
    rsq, jdc = metal2_lef()
    w = t.TEMPLATE["aon_metal2"]["width"]
    return {"width_um": w, "ohm_per_um": rsq / w, "limit_ma": jdc * w, "rsq": rsq, "j_ma_per_um": jdc}


def ir_drop_mv(current_ua, length_um, b=None):
    """The drop (mV) along length_um of the band carrying current_ua at its far end (the worst
    case: the whole current over the whole length)."""
    b = b or band()
    return current_ua * 1e-6 * b["ohm_per_um"] * length_um * 1e3


def table():
    """The lines of the table docs/template.md holds."""
    b = band()
    rows = [("sheet resistance of Metal2 (kit tech LEF, RPERSQ)", f"{b['rsq']:g} Ohm/sq"),
            (f"band resistance ({b['width_um']:g} um wide)", f"{b['ohm_per_um']:.3f} Ohm/um"),
            ("average-current limit (kit tech LEF, DCCURRENTDENSITY AVERAGE "
             f"{b['j_ma_per_um']:g} mA/um x width)", f"{b['limit_ma']:.2f} mA")]
    for i in list(STATED_UA) + [b["limit_ma"] * 1e3]:
        for length in LENGTHS_UM:
            rows.append((f"IR drop, {i:g} uA over {length} um", f"{ir_drop_mv(i, length, b):.2f} mV"))
    rows.append(("NWell of a switch to a gated row's NWell (template switch_nwell_margin: "
                 f"{t.TEMPLATE['rules']['switch_nwell_margin']}, NWells on different nets)",
                 f"{t.trule('switch_nwell_margin'):g} um"))
    return ["| figure | value |", "|---|---|"] + [f"| {a} | {v} |" for a, v in rows]


def main(argv):
    if argv:
        print("usage: python -m sa13.supplies", file=sys.stderr)
        return 2
    try:
        print("\n".join(table()))
    except ToolError as e:
        print(f"sa13 supplies: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
