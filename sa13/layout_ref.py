"""Stored digests of the drawn cells (tests/cases/layout_ref/<cell>.json), so that a change of the
layout macros or the generator that moves any shape is caught by a test, not by eye.

A digest holds, per layer/datatype of the cell (shapes of its whole hierarchy), the merged
polygons' count, area (dbu^2) and bounding box, and a sha256 of their sorted point lists; labels
are digested by string and position.  Merging makes the digest independent of how a shape was
split into boxes, so only a change of the drawn geometry shows.

  python -m sa13.layout_ref [--update] [CELL...]   print the digests of build/gds (differences
      from the stored ones on stderr, exit 1), or with --update rewrite the stored ones
"""
import functools
import hashlib
import json
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

from . import template as t
from .tools import KIT_TECH

REF_DIR = t.ROOT / "tests" / "cases" / "layout_ref"
GDS_DIR = t.BUILD / "gds"


def _sha(lines):
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


def layer_digest(region, texts):
    """Digest of one layer: merged polygons and the labels on it."""
    d = {}
    merged = region.merged()
    if merged.count():
        b = merged.bbox()
        d.update(polygons=merged.count(), area=merged.area(), bbox=[b.left, b.bottom, b.right, b.top],
                 sha256=_sha(p.to_s() for p in merged.each()))
    if texts:
        d.update(texts=len(texts), texts_sha256=_sha(texts))
    return d


def digest(ly, name):
    """{cell, dbu, layers: {"l/d": layer digest}} of cell name in layout ly."""
    cell = ly.cell(name)
    if cell is None:
        raise KeyError(f"no cell {name} in the layout")
    layers = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        region = db.Region(cell.begin_shapes_rec(li))
        texts = []
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                tx = s.text.transformed(it.trans())
                texts.append(f"{tx.string}@{tx.x},{tx.y}")
            it.next()
        d = layer_digest(region, texts)
        if d:
            layers[f"{info.layer}/{info.datatype}"] = d
    return {"cell": name, "dbu": ly.dbu, "layers": dict(sorted(layers.items(), key=lambda kv: _key(kv[0])))}


def _key(ld):
    return tuple(int(x) for x in ld.split("/"))


def gds_digest(gds, name):
    ly = db.Layout()
    ly.read(str(gds))
    return digest(ly, name)


@functools.lru_cache(maxsize=None)
def _layer_names():
    """{"l/d": "Metal1.drawing"} from the kit's layer properties (names for the messages)."""
    names = {}
    lyp = KIT_TECH / "klayout" / "tech" / "sg13g2.lyp"
    if lyp.exists():
        for p in ET.parse(lyp).getroot().iter("properties"):
            name, src = p.findtext("name"), p.findtext("source")
            if name and src:
                names[src.split("@")[0].strip()] = name
    return names


def layer_label(ld):
    return f"{_layer_names().get(ld, 'layer')} ({ld})"


def differences(ref, got):
    """One message per difference between two digests, naming the layer; [] when equal."""
    out = [f"{k}: {ref.get(k)} != {got.get(k)}" for k in ("cell", "dbu") if ref.get(k) != got.get(k)]
    rl, gl = ref["layers"], got["layers"]
    for ld in sorted(set(rl) | set(gl), key=_key):
        a, b = rl.get(ld), gl.get(ld)
        if a is None or b is None:
            out.append(f"{layer_label(ld)}: {'drawn but not in the reference' if a is None else 'missing'}")
            continue
        diff = [f"{k} {a.get(k)} -> {b.get(k)}" if not k.endswith("sha256") else f"{k} differs"
                for k in sorted(set(a) | set(b)) if a.get(k) != b.get(k)]
        if diff:
            out.append(f"{layer_label(ld)}: " + ", ".join(diff))
    return out


def ref_path(name, ref_dir=REF_DIR):
    return ref_dir / f"{name}.json"


def check(name, got, ref_dir=REF_DIR):
    """Differences of digest got from the stored digest of name; a missing one is a difference."""
    p = ref_path(name, ref_dir)
    if not p.exists():
        return [f"no stored layout digest {p}: draw the cell and run "
                f"'python -m sa13.layout_ref --update {name}', then review the new file"]
    return differences(json.loads(p.read_text()), got)


def dumps(d):
    """The digest as JSON, one line per layer (short diffs in review)."""
    rows = ",\n".join(f'  "{ld}": {json.dumps(v)}' for ld, v in d["layers"].items())
    return (f'{{\n "cell": {json.dumps(d["cell"])},\n "dbu": {json.dumps(d["dbu"])},\n'
            f' "layers": {{\n{rows}\n }}\n}}\n')


def main(argv):
    update = "--update" in argv
    names = [a for a in argv if a != "--update"] or list(t.CELLS)
    bad = 0
    for n in names:
        gds = GDS_DIR / f"{n}.gds"
        if not gds.exists():
            print(f"{n}: {gds} missing (python -m sa13 gds {n})", file=sys.stderr)
            bad = 2
            continue
        d = gds_digest(gds, n)
        if update:
            REF_DIR.mkdir(parents=True, exist_ok=True)
            ref_path(n).write_text(dumps(d))
            print(f"wrote {ref_path(n).relative_to(t.ROOT)}")
        else:
            print(dumps(d), end="")
            diff = check(n, d)
            for m in diff:
                print(f"{n}: {m}", file=sys.stderr)
            bad = bad or (1 if diff else 0)
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
