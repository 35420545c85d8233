"""LEF abstract from the layout: pins from the Metal1 pin shapes and their
labels, OBS for the rest of Metal1/Metal2, SIZE from the outline. The same
module reads a LEF back and checks it against the GDS (pins on their shapes).
"""
import re
from pathlib import Path

import klayout.db as db

from . import release
from . import template as t

PIN_LAYERS = {"Metal1": ((8, 0), (8, 2), (8, 25)), "Metal2": ((10, 0), (10, 2), (10, 25))}
BOUNDARY = (189, 4)
CLASS = {"WELLTAP": "CORE WELLTAP", "SPACER": "CORE SPACER"}


def _fmt(v):
    return f"{v:.3f}"


def _rects(region):
    """Manhattan region as sorted boxes (deterministic)."""
    boxes = []
    for poly in region.merged().each():
        for tr in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(tr.bbox())
    return sorted((b.left, b.bottom, b.right, b.top) for b in boxes)


def pin_shapes(ly, cell, layer="Metal1"):
    """{net: [boxes in dbu]} from pin-purpose shapes named by the label inside them."""
    _, pin_ld, text_ld = PIN_LAYERS[layer]
    pins = db.Region(cell.begin_shapes_rec(ly.layer(*pin_ld)))
    labels = []
    for it in cell.begin_shapes_rec(ly.layer(*text_ld)).each():
        if it.shape().is_text():
            labels.append((it.shape().text_string, it.trans() * it.shape().text_pos))
    out = {}
    for poly in pins.merged().each():
        names = {n for n, p in labels if poly.inside(p)}
        if len(names) != 1:
            raise t.CellError(f"{cell.name}: pin shape at {poly.bbox()} has labels {sorted(names) or 'none'}")
        name = names.pop()
        out.setdefault(name, db.Region()).insert(poly)
    return {n: _rects(r) for n, r in out.items()}


def macro_text(ly, cell, spec):
    um = ly.dbu
    bnd = db.Region(cell.begin_shapes_rec(ly.layer(*BOUNDARY))).bbox()
    w, h = bnd.width() * um, bnd.height() * um
    lines = [f"MACRO {cell.name}",
             f"  CLASS {CLASS.get(spec.get('class'), 'CORE')} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {_fmt(w)} BY {_fmt(h)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {t.SITE_NAME} ;"]
    # LEF USE of each supply pin by its role in the cell table (always-on and switched: power)
    supply_use = {pin: ("GROUND" if role == "ground" else "POWER") for role, pin in t.supplies(cell.name).items()}
    all_pins = {}
    for layer in PIN_LAYERS:
        for net, rects in pin_shapes(ly, cell, layer).items():
            all_pins.setdefault(net, []).append((layer, rects))
    order = list(spec["inputs"]) + list(spec["outputs"]) + sorted(
        n for n in all_pins if n not in spec["inputs"] + spec["outputs"])
    for net in order:
        if net not in all_pins:
            raise t.CellError(f"{cell.name}: pin {net} has no shape in the layout")
        if net in spec["inputs"]:
            direction, use = "INPUT", "SIGNAL"
        elif net in spec["outputs"]:
            direction, use = "OUTPUT", "SIGNAL"
        elif net in supply_use:
            direction, use = "INOUT", supply_use[net]
        else:
            raise t.CellError(f"{cell.name}: pin {net} is not declared in cells/cells.json")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, rects in all_pins[net]:
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {_fmt(a*um)} {_fmt(b*um)} {_fmt(c*um)} {_fmt(d*um)} ;" for a, b, c, d in rects]
        lines += ["    END", f"  END {net}"]
    obs = []
    for layer, (draw, pin_ld, _) in PIN_LAYERS.items():
        r = db.Region(cell.begin_shapes_rec(ly.layer(*draw))) - db.Region(cell.begin_shapes_rec(ly.layer(*pin_ld)))
        rects = _rects(r)
        if rects:
            obs.append(f"    LAYER {layer} ;")
            obs += [f"      RECT {_fmt(a*um)} {_fmt(b*um)} {_fmt(c*um)} {_fmt(d*um)} ;" for a, b, c, d in rects]
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def lef_text(gds, names=None):
    ly = db.Layout()
    ly.read(str(gds))
    names = names or list(release.released_cells())
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {t.SITE_NAME}",
            "  CLASS CORE ;",
            "  SYMMETRY Y ;",
            f"  SIZE {_fmt(t.SITE_W)} BY {_fmt(t.ROW_H)} ;",
            f"END {t.SITE_NAME}", ""]
    body = []
    for n in names:
        c = ly.cell(n)
        if c is None:
            raise t.CellError(f"{gds} has no cell {n}")
        body.append(macro_text(ly, c, t.cell(n)))
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


def write_lef(gds, out):
    text = lef_text(gds)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)


def read_lef_pins(text):
    """{macro: {pin: [(layer, x0, y0, x1, y1) um]}} from LEF text."""
    out, macro, pin, layer = {}, None, None, None
    for line in text.splitlines():
        s = line.strip()
        if m := re.match(r"MACRO (\S+)", s):
            macro, pin = m.group(1), None
            out[macro] = {}
        elif macro and (m := re.match(r"PIN (\S+)", s)):
            pin = m.group(1)
            out[macro][pin] = []
        elif macro and s.startswith("OBS"):
            pin = None
        elif m := re.match(r"LAYER (\S+) ;", s):
            layer = m.group(1)
        elif pin and (m := re.match(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", s)):
            out[macro][pin].append((layer,) + tuple(float(v) for v in m.groups()))
        elif macro and s == f"END {macro}":
            macro = None
    return out


def check_lef_against_gds(lef_path, gds):
    """Problems where a LEF pin rectangle is not covered by the same net's pin shape in the GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    problems = []
    for macro, pins in read_lef_pins(Path(lef_path).read_text()).items():
        cell = ly.cell(macro)
        if cell is None:
            problems.append(f"{macro}: in LEF but not in {gds}")
            continue
        for layer in PIN_LAYERS:
            gpins = pin_shapes(ly, cell, layer)
            for pin, rects in pins.items():
                for lay, *r in rects:
                    if lay != layer:
                        continue
                    box = db.Region(db.DBox(*r).to_itype(ly.dbu))
                    shape = db.Region([db.Box(*b) for b in gpins.get(pin, [])])
                    if not (box - shape).is_empty():
                        problems.append(f"{macro}/{pin}: LEF rect {r} on {lay} is off the layout pin shape")
    return problems
