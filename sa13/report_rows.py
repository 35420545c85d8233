"""reports/row_cells.md: area and device widths of each cell beside the nearest kit cell.
   python -m sa13.report_rows [out]"""
import re
import sys
from pathlib import Path

from . import libparse, release
from . import template as t
from .liberty import lib_path
from .spice import CORNERS
from .tools import KIT_STDCELL

KIT_LIB_TYP = KIT_STDCELL / "lib" / f"sg13g2_stdcell_{CORNERS['typ'].lib_name}.lib"
E_SLEW, E_LOAD = 0.1, 0.01      # ns, pF: the internal energy point of reports/characterisation.md


def cdl_widths(text):
    """{subckt: (sum Wn, sum Wp in um, gate area in um2)} from a CDL file."""
    out, cur = {}, None
    for line in text.splitlines():
        if m := re.match(r"\.SUBCKT\s+(\S+)", line, re.I):
            cur = m.group(1)
            out[cur] = [0.0, 0.0, 0.0]
        elif cur and re.match(r"\.ENDS", line, re.I):
            cur = None
        elif cur and line[:1] in "Mm":
            w = re.search(r"\bw=([\d.]+)([un]?)", line)
            val = float(w.group(1)) * (1e-3 if w.group(2) == "n" else 1.0)
            out[cur][0 if "nmos" in line else 1] += val
            ln = re.search(r"\bl=([\d.]+)([un]?)", line)
            out[cur][2] += val * float(ln.group(1)) * (1e-3 if ln.group(2) == "n" else 1.0)
    return {k: tuple(v) for k, v in out.items()}


def lef_sizes(text):
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)}


def table():
    ours_w = cdl_widths((t.ROOT / "cdl" / "sa13rings.cdl").read_text())
    kit_w = cdl_widths((KIT_STDCELL / "cdl" / "sg13g2_stdcell.cdl").read_text())
    ours_a = lef_sizes((t.ROOT / "lef" / "sa13rings.lef").read_text())
    kit_a = lef_sizes((KIT_STDCELL / "lef" / "sg13g2_stdcell.lef").read_text())
    rows = ["| cell | size (um) | area (um2) | Wn / Wp (um) | gate area (um2) | kit cell | kit area (um2) | kit Wn / Wp (um) | kit gate area (um2) | area ratio | Wn ratio | Wp ratio | gate area ratio |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, spec in release.released_cells().items():
        w, h = ours_a[name]
        wn, wp, ga = ours_w.get(name, (0.0, 0.0, 0.0))
        kit = spec.get("kit")
        if kit and kit in kit_a:
            kw, kh = kit_a[kit]
            kwn, kwp, kga = kit_w.get(kit, (0.0, 0.0, 0.0))
            ratio = lambda a, b: f"{a / b:.2f}" if b else "-"
            rows.append(f"| {name} | {w:.2f} x {h:.2f} | {w*h:.2f} | {wn:.2f} / {wp:.2f} | {ga:.3f} | {kit} | {kw*kh:.2f} | "
                        f"{kwn:.2f} / {kwp:.2f} | {kga:.3f} | {ratio(w*h, kw*kh)} | {ratio(wn, kwn)} | {ratio(wp, kwp)} | {ratio(ga, kga)} |")
        else:
            rows.append(f"| {name} | {w:.2f} x {h:.2f} | {w*h:.2f} | {wn:.2f} / {wp:.2f} | {ga:.3f} | none (kit cells carry their own ties) | - | - | - | - | - | - | - |")
    for name, _ in release.withheld_cells():
        # the verdict and its figures live in build/release/<cell>.json and reports/adders.md
        rows.append(f"| {name} | withheld by the release gate (slow-corner check, `python -m sa13.release {name}`) |||||||||||| |")
    return "\n".join(rows)


def _mean(xs):
    xs = list(xs)
    return sum(xs) / len(xs)


def liberty_figures(cell):
    """Figures of one Liberty cell group (ours or the kit's, same units: ns, pF, pW, pJ):
    area (um2); mean input pin capacitance (fF); the FO4 point, load = four times that capacitance
    and input transition = the cell's own output transition there (fixed point), with cell_rise and
    cell_fall (ps) there, each the mean over the timing arcs; cell_leakage_power (pW); internal
    energy (fJ), mean of rise_power and fall_power over the arcs at E_SLEW / E_LOAD."""
    ins = [p for p in cell.find("pin") if p.attrs.get("direction") == "input"]
    outs = [p for p in cell.find("pin") if p.attrs.get("direction") == "output"]
    cin = _mean(float(p.attrs["capacitance"]) for p in ins)
    load = 4 * cin
    tims = [tm for o in outs for tm in o.find("timing")]

    def at(kind, slew):
        return _mean(libparse.interp(tm.table(kind), slew, load) for tm in tims)
    slew = 0.05
    for _ in range(100):
        new = 0.5 * (at("rise_transition", slew) + at("fall_transition", slew))
        if abs(new - slew) < 1e-7:
            break
        slew = new
    energy = _mean(0.5 * (libparse.interp(ip.table("rise_power"), E_SLEW, E_LOAD)
                          + libparse.interp(ip.table("fall_power"), E_SLEW, E_LOAD))
                   for o in outs for ip in o.find("internal_power"))
    return {"area": float(cell.attrs["area"]), "cin": cin * 1e3, "load": load * 1e3, "slew": slew * 1e3,
            "rise": at("cell_rise", slew) * 1e3, "fall": at("cell_fall", slew) * 1e3,
            "leak": float(cell.attrs["cell_leakage_power"]), "energy": energy * 1e3}


def liberty_table():
    """Released cells with inputs and outputs whose kit cell is in the kit's typ Liberty."""
    ours = {c.args[0]: c for c in libparse.read(lib_path("typ")).find("cell")}
    rows = ["| cell | kit cell | area (um2) | kit | ratio | FO4 load (fF) | kit | FO4 slew (ps) | kit | "
            "FO4 rise / fall (ps) | kit | ratio | Cin (fF) | kit | ratio | leakage (pW) | kit | ratio | "
            "E_int (fJ) | kit | ratio |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, spec in release.released_cells().items():
        kit = spec.get("kit")
        # the FO4 figures are a combinational cell's (the flip-flops: README, tests/test_seq_liberty.py)
        if not (spec.get("inputs") and spec.get("outputs") and kit and name in ours) or t.sequential(name):
            continue
        kc = libparse.cell_from_text(KIT_LIB_TYP, kit)
        if kc is None:
            continue
        o, k = liberty_figures(ours[name]), liberty_figures(kc)
        r = lambda q: f"{o[q] / k[q]:.2f}"
        d_o, d_k = 0.5 * (o["rise"] + o["fall"]), 0.5 * (k["rise"] + k["fall"])
        rows.append(f"| {name} | {kit} | {o['area']:.2f} | {k['area']:.2f} | {r('area')} | {o['load']:.2f} | "
                    f"{k['load']:.2f} | {o['slew']:.1f} | {k['slew']:.1f} | {o['rise']:.1f} / {o['fall']:.1f} | "
                    f"{k['rise']:.1f} / {k['fall']:.1f} | {d_o / d_k:.2f} | {o['cin']:.2f} | {k['cin']:.2f} | "
                    f"{r('cin')} | {o['leak']:.1f} | {k['leak']:.1f} | {r('leak')} | {o['energy']:.2f} | "
                    f"{k['energy']:.2f} | {r('energy')} |")
    return "\n".join(rows)


CHAR_FIGURES = t.ROOT / "reports" / "characterisation.json"   # written by `python -m sa13 char-report`


def extracted_table():
    """Ours against the kit cell extracted by the same Magic flow, from the char-report's rows."""
    if not CHAR_FIGURES.exists():
        return f"(no {t.rel(CHAR_FIGURES)}: run `python -m sa13 char-report`)"
    import json
    rows = ["| cell | kit cell | corner | FO4 (ps) | kit | ratio | Cin (fF) | kit | ratio | leakage (pW) | kit | ratio | "
            "E_int (fJ) | kit | ratio |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    f = lambda x: "-" if x is None else f"{x:.3g}"
    r = lambda a, b: "-" if a is None or not b else f"{a / b:.2f}"
    released = release.released_cells()
    for row in json.loads(CHAR_FIGURES.read_text()):
        if "error" in row or row["cell"] not in released or "kitx" not in row:
            continue
        o, k = row["ours"], row["kitx"]
        rows.append(f"| {row['cell']} | {row['kit']} | {row['corner']} | {row['fo4']:.1f} | {row['kitx_fo4']:.1f} | "
                    f"{row['fo4'] / row['kitx_fo4']:.2f} | " + " | ".join(f"{f(o[i])} | {f(k[i])} | {r(o[i], k[i])}" for i in range(3)) + " |")
    return "\n".join(rows)


def report():
    return f"""# Row cells against the kit

Generated by `python -m sa13.report_rows` (`make reports-rows`; the run and the digests of its inputs:
[records/row_cells.json](records/row_cells.json)) from `lef/sa13rings.lef`, `cdl/sa13rings.cdl`, `lib/` and the
kit's `sg13g2_stdcell.lef` / `.cdl` / typ `.lib`. Area from the LEF SIZE; Wn / Wp are the summed drawn widths of all
nMOS / pMOS of the cell. Ratios are sa13 / kit. Our rows are {t.ROW_H} um against the kit's 3.78 um, and our
cells carry no ties (one `sa13_tap` of {t.width_um(t.TAP)} um every {t.TEMPLATE['tap_distance']} um of row instead),
so the tap share adds about {t.width_um(t.TAP) / t.TEMPLATE['tap_distance'] * 100:.1f} % to a placed row.

{table()}

## Liberty figures beside the kit's Liberty (typ, mos_tt 1.2 V 25 C)

From `lib/sa13rings_{CORNERS['typ'].lib_name}.lib` (our characterisation of the extracted layout) and the
kit's own `sg13g2_stdcell_{CORNERS['typ'].lib_name}.lib`, for every released cell with inputs whose kit
cell is there; both use 50 % delay and 20 %-80 % transition thresholds. Area: the Liberty `area`. Cin:
mean of the input pins' `capacitance`. FO4: the load is four times that Cin (four copies of the same
cell), the input transition the cell's own output transition at that load (a fixed point of the
tables); rise / fall are `cell_rise` / `cell_fall` there, each the mean over the timing arcs, and the
ratio compares their means. Leakage: `cell_leakage_power`. E_int: internal energy, mean of `rise_power`
and `fall_power` over the arcs at {E_SLEW} ns input transition and {E_LOAD * 1e3:g} fF load. Every value
is interpolated from the tables as an STA tool does. The two characterisers differ too (ours on the
kit's own schematic netlists against the kit's Liberty: `reports/characterisation.md`, "Kit reference").

{liberty_table()}

## Extracted against extracted (our benches, typ and slow)

Our cells and the kit cells both through the same Magic RC extraction and the same benches
(`reports/characterisation.md`, "Like for like", from `reports/characterisation.json`): FO4 (mean of
rise and fall, 50 %-50 %, four copies of the cell as load), Cin (mean input charge / VDD over the
7x7 table), leakage (mean over input states), E_int (mean of rise and fall internal energy at
0.1 ns, 10 fF). Ratio = ours / kit.

{extracted_table()}

The kit schematic (no wiring) against our extracted layout, and the kit reference check of the
characteriser, are in `reports/characterisation.md`.
"""


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else t.ROOT / "reports" / "row_cells.md"
    out.write_text(report())
    print(f"wrote {out}")
