"""PNG pictures of layouts with the kit's layer colours (klayout.lay, no GUI)."""
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from .tools import KIT_TECH

LYP = KIT_TECH / "klayout" / "tech" / "sg13g2.lyp"
# layers worth seeing in a cell picture (others only clutter it)
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (8, 25), (14, 0), (31, 0), (10, 0), (19, 0), (189, 4), (189, 0)}


# routed blocks: devices faintly, every routing layer and via; labels off (too many)
ROUTING = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (19, 0), (29, 0), (49, 0), (66, 0), (31, 0)}


def png(gds, cell, out, width=900, height=None, layers=SHOWN, texts=True):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    bb = top.dbbox()
    height = height or max(200, int(width * bb.height() / max(bb.width(), 1e-9)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    idx = view.create_layout(False)
    view.cellview(idx).layout().assign(ly)
    view.cellview(idx).cell_name = cell
    view.load_layer_props(str(LYP))
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in layers
        it.next()
    view.max_hier()
    view.zoom_box(bb.enlarged(bb.width() * 0.03 + 0.2, bb.height() * 0.03 + 0.2))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out
