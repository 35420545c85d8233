"""Parasitic extraction with Magic (RC: capacitance, coupling, extresist).

Logic cells are extracted flattened between two tap cells, exactly the layout
that the kit LVS checks (bodies tied through the taps); tap and fill cells,
which have no devices, are extracted alone.  Output: build/pex/<cell>/<cell>.spice,
one .subckt named like the cell whose ports are the labelled pins (any order:
benches bind them by name).
"""
from pathlib import Path

from . import template as t
from .spice import canonical, subckt_ports
from .tools import KIT_TECH, ToolError, need, run

MAGICRC = KIT_TECH / "magic" / "ihp-sg13g2.magicrc"
PEX = t.BUILD / "pex"

SCRIPT = """gds read {gds}
load {cell}
select top cell
extract path .
extract style ngspice()
extract do capacitance
extract do coupling
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice format ngspice
ext2spice -o {out}
quit -noprompt
"""


def cell_pins(name):
    spec = t.cell(name)
    return list(spec.get("inputs", [])) + list(spec.get("outputs", [])) + t.supply_pins(name)


def layout_for(name, outdir):
    """The layout to extract: cell between taps, flattened, top cell named like the cell."""
    from .layout import between_taps, cell_gds, flatten_as, load_with_tap
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{name}.gds"
    if not t.has_devices(name):
        from .layout import load
        ly = load(cell_gds(name))
        return flatten_as(ly, ly.cell(name), name, gds)
    ly = load_with_tap(name)
    top = between_taps(ly, name, f"{name}_w")
    return flatten_as(ly, top, name, gds)


def magic_extract(gds, name, outdir, script_text=SCRIPT, out_name=None):
    """Run Magic on gds (top cell name) with script_text (default: the RC extraction);
    return the netlist path."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / (out_name or f"{name}.spice")
    if out.exists():
        out.unlink()
    script = outdir / "extract.tcl"
    script.write_text(script_text.format(gds=Path(gds).resolve(), cell=name, out=out.name))
    r = run([need("magic"), "-dnull", "-noconsole", "-rcfile", MAGICRC, script.name],
            log=outdir / "magic.log", cwd=outdir)
    if r.returncode != 0 or not out.exists():
        raise ToolError(f"magic extraction of {name} failed; see {outdir / 'magic.log'}")
    return out


def check_ports(netlist, name, pins):
    """Every pin of the cell must be a port of the extracted subcircuit (lost label -> error)."""
    ports = subckt_ports(Path(netlist).read_text(), name)
    missing = [p for p in pins if p not in ports]
    if missing:
        raise ToolError(f"{name}: extracted ports {ports} lack pins {missing}")
    return ports


def extract(name, gds=None, outdir=None):
    """Extract cell name (or a given gds whose top cell is name); returns the netlist path."""
    outdir = Path(outdir) if outdir else PEX / name
    if gds is None:
        gds = layout_for(name, outdir)
    net = magic_extract(gds, name, outdir)
    # one text for one layout: Magic's coupling-capacitor order changes between reruns
    net.write_text(canonical(net.read_text()))
    check_ports(net, name, cell_pins(name))
    return net


def netlist(name):
    """Path of the extracted netlist of a cell; extracts it if missing or older than its GDS."""
    from .layout import GDS
    net = PEX / name / f"{name}.spice"
    src = GDS / f"{name}.gds"
    if not net.exists() or (src.exists() and src.stat().st_mtime > net.stat().st_mtime):
        return extract(name)
    return net
