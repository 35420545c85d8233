"""Cross-check of the extractor against the schematic (cdl/sa13rings.cdl): Magic (ngspice(lvs) style) + netgen.

The kit LVS (KLayout) signs the layout off; the post-layout benches use Magic's netlist. Both tools
read the same GDS differently in places (Magic grows Via1 cuts by 0.11 a side to merge arrays, so two
vias of different nets at the 0.22 minimum spacing become one contact), so a cell whose benches run
on Magic's netlist is also compared with its CDL through netgen.

    python -m sa13.magic_lvs CELL...      exit 0 = every cell matches, 1 = a mismatch
"""
import re
import sys
from pathlib import Path

from . import template as t
from .extract import PEX, layout_for, magic_extract
from .tools import KIT_TECH, ToolError, need, run

SETUP = KIT_TECH / "netgen" / "ihp-sg13g2_setup.tcl"
SCRIPT = """gds read {gds}
load {cell}
select top cell
extract path .
extract style ngspice(lvs)
extract all
ext2spice lvs
ext2spice -o {out}
quit -noprompt
"""


def magic_lvs(name, cdl=None, outdir=None):
    """(match, summary line) for the cell's Magic extraction against cdl (default: ours)."""
    cdl = Path(cdl or t.ROOT / "cdl" / "sa13rings.cdl")
    outdir = Path(outdir or PEX / name / "netgen")
    outdir.mkdir(parents=True, exist_ok=True)
    magic_extract(layout_for(name, outdir), name, outdir, script_text=SCRIPT, out_name="lvs.spice")
    report = outdir / "netgen.out"
    r = run([need("netgen"), "-batch", "lvs", f"lvs.spice {name}", f"{cdl.resolve()} {name}",
             str(SETUP), report.name], log=outdir / "netgen.log", cwd=outdir)
    if not report.exists():
        raise ToolError(f"netgen gave no report for {name}; see {outdir / 'netgen.log'}")
    text = report.read_text()
    ok = "Circuits match uniquely" in text and "Property errors were found" not in text \
        and not re.search(r"Netlists do not match|Cells have no pins|mismatch", text, re.I)
    last = [ln for ln in text.splitlines() if "match" in ln.lower()]
    return ok, (last[-1].strip() if last else "no verdict line")


def main(argv):
    if not argv:
        print(__doc__)
        return 2
    bad = 0
    for n in argv:
        try:
            ok, why = magic_lvs(n)
        except (ToolError, t.CellError) as e:
            print(f"magic_lvs {n}: {e}")
            return 2
        print(f"magic_lvs {n}: {'match' if ok else 'MISMATCH'} ({why})")
        bad += not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
