"""Pictures for docs/: one cell and a small mirrored abutment array.
   python -m sa13.pictures   (needs build/gds from make)"""
from . import template as t
from .layout import load, row
from .render import png

GDS = t.BUILD / "gds"
OUT = t.ROOT / "docs" / "img"
SAMPLE = [t.TAP, "sa13_inv_x1", "sa13_buf_x2", "sa13_tiehi", "sa13_decap_x4", "sa13_fill_x2", t.TAP]


def main():
    png(GDS / "sa13_inv_x1.gds", "sa13_inv_x1", OUT / "sa13_inv_x1.png", width=420)
    ly = load(GDS / f"{t.TAP}.gds")
    for n in set(SAMPLE + ["sa13_inv_x4", "sa13_tielo", "sa13_fill_x1"]):
        if n != t.TAP:
            ly.read(str(GDS / f"{n}.gds"))
    top = ly.create_cell("sample_array")
    row(ly, top, SAMPLE, 0.0)
    row(ly, top, [t.TAP, "sa13_inv_x4", "sa13_tielo", "sa13_fill_x1", "sa13_buf_x2", "sa13_inv_x1", t.TAP],
        t.ROW_H, mirror=True)
    gds = t.BUILD / "pictures" / "sample_array.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    png(gds, "sample_array", OUT / "sample_array.png", width=1200)


if __name__ == "__main__":
    main()
