# KLayout macro: picture of a routed block.
#   klayout -zz -rd gds=X.gds -rd cell=TOP -rd out=X.png -rd lyp=sg13g2.lyp -rd width=900 -r flow/block_png.py
import pya

ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
bb = top.dbbox()
w = int(globals().get("width", "900"))
h = max(200, int(w * bb.height() / bb.width()))
# cells' devices faintly, the routing layers clearly; labels off (too many for a picture)
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (19, 0), (29, 0), (49, 0), (66, 0), (31, 0)}
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
idx = view.create_layout(False)
view.cellview(idx).layout().assign(ly)
view.cellview(idx).cell_name = cell
view.load_layer_props(lyp)
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    it.next()
view.max_hier()
view.zoom_box(bb.enlarged(bb.width() * 0.02, bb.height() * 0.02))
view.save_image(out, w, h)
print(f"wrote {out} {w}x{h}")
