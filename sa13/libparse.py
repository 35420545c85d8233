"""A small Liberty reader: groups, attributes, tables (enough for ours and the kit's)."""
import re
from pathlib import Path

_TOKEN = re.compile(r'\s*(?:/\*.*?\*/\s*)*("(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+)', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.groups = {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        r = self.find(kind, name)
        return r[0] if r else None

    def table(self, kind):
        g = self.one(kind)
        if g is None:
            return None
        i1 = _nums(g.attrs["index_1"][0])
        i2 = _nums(g.attrs["index_2"][0])
        vals = [_nums(r) for r in g.attrs["values"]]
        return i1, i2, vals


def _nums(s):
    return [float(x) for x in s.replace("\\", "").split(",") if x.strip()]


def parse(text):
    text = text.replace("\\\n", " ")
    toks = [m.group(1) for m in _TOKEN.finditer(text)]
    pos = 0
    root = Group("root", [])
    stack = [root]
    while pos < len(toks):
        tok = toks[pos]
        if tok == "}":
            stack.pop()
            pos += 1
            continue
        name = tok
        nxt = toks[pos + 1] if pos + 1 < len(toks) else None
        if nxt == ":":
            val = toks[pos + 2]
            stack[-1].attrs[name] = val.strip('"')
            pos += 3
            if pos < len(toks) and toks[pos] == ";":
                pos += 1
        elif nxt == "(":
            j = pos + 2
            args = []
            while toks[j] != ")":
                if toks[j] != ",":
                    args.append(toks[j].strip('"'))
                j += 1
            j += 1
            if j < len(toks) and toks[j] == "{":
                g = Group(name, args)
                stack[-1].groups.append(g)
                stack.append(g)
                pos = j + 1
            else:
                stack[-1].attrs[name] = args
                pos = j + (1 if j < len(toks) and toks[j] == ";" else 0)
        else:
            pos += 1
    return root.groups[0]


def read(path):
    return parse(Path(path).read_text())


def cell_from_text(path, cell):
    """Parse only one cell of a big Liberty file (the kit's is 30k lines)."""
    text = Path(path).read_text()
    m = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text, re.M)
    if not m:
        return None
    depth, i = 0, m.end() - 1
    while True:
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                break
        i += 1
    return parse("library (x) {\n" + text[m.start():i + 1] + "\n}").one("cell", cell)


def interp(table, x, y):
    """Bilinear interpolation (extrapolation at the edges) as the STA tools do."""
    i1, i2, v = table

    def seg(idx, q):
        k = 0
        while k < len(idx) - 2 and q > idx[k + 1]:
            k += 1
        return k, (q - idx[k]) / (idx[k + 1] - idx[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    v00, v01, v10, v11 = v[a][b], v[a][b + 1], v[a + 1][b], v[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb + v10 * fa * (1 - fb) + v11 * fa * fb)
