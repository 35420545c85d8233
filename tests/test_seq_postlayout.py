"""Issue 13: the sequence check of the sequential cells and the faults it must catch.

The sequence (sa13/sequence.py) is derived from the table's ff description; what it covers is
read back here from the stimulus and the model's outputs, not from its step texts. The check
(sa13/postlayout.py `sequential`) must pass the schematic (the CDL) and fail damaged copies: a keeper
removed, D and CLK swapped (schematic), the master-slave link cut and the D/CLK pin labels swapped
(layout, extracted)."""
import itertools
import re
from pathlib import Path

import klayout.db as db
import pytest

from sa13 import extract, logic, postlayout, sequence
from sa13 import template as t
from sa13.lvs import run_kit_lvs
from sa13.tools import ToolError

SEQ = [n for n in t.CELLS if logic.is_sequential(n)]


def coverage(name, trace=None):
    """The behaviours the sequence of a cell exercises, read from its stimulus and outputs."""
    f = sequence.ff_description(name)
    seq = sequence.steps(name)
    lv = sequence.levels(name, seq)
    q = [e["Q"] for e in (trace or sequence.verilog_trace(name, seq))]
    got = set()

    def released(v):
        return not any(logic.evaluate(expr, v) for _, expr, _ in f.controls)

    for k in range(1, len(seq)):
        st, v, before = seq[k], lv[k], lv[k - 1]
        level = "active" if v[f.clock] == f.active else "inactive"
        d = logic.evaluate(f.next_state, v)
        if st.pin == f.clock and released(v):
            if level == "active" and q[k - 1] is not None and q[k] == d != q[k - 1]:
                got.add(f"capture {d}")
            if level == "inactive" and d != q[k] == q[k - 1]:
                got.add("inactive edge with data != state: held")
        if st.pin in f.data and released(v) and d != q[k] == q[k - 1]:
            got.add(f"data to {d} at the {level} level: held" + (" statically" if st.static else ""))
        for kind, expr, pins in f.controls:
            forced = 0 if kind == "clear" else 1
            on, was_on = logic.evaluate(expr, v), logic.evaluate(expr, before)
            if st.pin in pins and on and not was_on and q[k - 1] != forced == q[k]:
                got.add(f"{kind} asserted at the {level} level")
            if st.pin == f.clock and level == "active" and on and logic.evaluate(f.next_state, v) != forced == q[k]:
                got.add(f"active edge while {kind} is asserted")
            if st.pin in pins and was_on and not on:
                nxt = k + 1 < len(seq) and seq[k + 1].pin == f.clock and lv[k + 1][f.clock] == f.active
                if level == "inactive" and nxt and q[k + 1] == 1 - forced:
                    got.add(f"{kind} released one step before an active edge, then capture")
                prev_edge = seq[k - 1].pin == f.clock and before[f.clock] == f.active
                if level == "active" and prev_edge and q[k] == forced != d:
                    got.add(f"{kind} released one step after an active edge: held")
    return got


def wanted(name):
    f = sequence.ff_description(name)
    want = {"capture 0", "capture 1", "inactive edge with data != state: held"}
    want |= {f"data to {d} at the {lv} level: held statically" for d in (0, 1) for lv in ("active", "inactive")}
    for kind, _, _ in f.controls:
        want |= {f"{kind} asserted at the active level", f"{kind} asserted at the inactive level",
                 f"active edge while {kind} is asserted", f"{kind} released one step before an active edge, then capture",
                 f"{kind} released one step after an active edge: held"}
    return want


@pytest.mark.parametrize("name", SEQ)
def test_sequence_covers_the_behaviour(name):
    assert wanted(name) <= coverage(name), wanted(name) - coverage(name)
    seq = sequence.steps(name)
    assert sum(s.static for s in seq) == 4 and len(seq) <= 30
    # one input changes a step
    lv = sequence.levels(name, seq)
    assert all(sum(lv[k][p] != lv[k - 1][p] for p in lv[k]) == 1 for k in range(1, len(lv)))


def test_sequence_is_derived_from_the_ff_description(monkeypatch):
    """A falling-edge flop with an active-low preset and two data inputs (next_state D&E), and one
    with a clear and a preset: no family, no model; the same coverage from the table's ff alone."""
    entry = {"kind": "sequential", "supplies": {"power": "VDD", "ground": "VSS"}, "sites": 1,
             "inputs": ["CK", "D", "E", "SN"], "outputs": ["Q", "QN"],
             "ff": {"clocked_on": "!CK", "next_state": "D&E", "preset": "!SN"},
             "function": {"Q": "IQ", "QN": "IQN"}}
    monkeypatch.setitem(t.CELLS, "sa13_x", entry)
    trace = sequence.ff_trace("sa13_x")
    assert wanted("sa13_x") <= coverage("sa13_x", trace), wanted("sa13_x") - coverage("sa13_x", trace)
    assert sequence.levels("sa13_x")[0] == {"CK": 1, "D": 1, "E": 1, "SN": 1}
    assert sequence.asymmetric_input_pairs(["sa13_x"]) == [("sa13_x", "CK", "D")]
    both = {**entry, "inputs": ["CK", "D", "RN", "SN"], "ff": {"clocked_on": "CK", "next_state": "D",
                                                                "clear": "!RN", "preset": "!SN"}}
    monkeypatch.setitem(t.CELLS, "sa13_x", both)
    trace = sequence.ff_trace("sa13_x")
    assert wanted("sa13_x") <= coverage("sa13_x", trace), wanted("sa13_x") - coverage("sa13_x", trace)


@pytest.mark.parametrize("ff,msg", [({"next_state": "D"}, "clocked_on"),
                                    ({"clocked_on": "CK", "next_state": "X"}, "next_state"),
                                    ({"clocked_on": "CK&D", "next_state": "D"}, "one input pin"),
                                    ({"clocked_on": "CK", "next_state": "D"}, "are not each one")])
def test_a_bad_ff_description_is_refused(monkeypatch, ff, msg):
    entry = {"kind": "sequential", "supplies": {"power": "VDD", "ground": "VSS"}, "sites": 1,
             "inputs": ["CK", "D", "RN"], "outputs": ["Q"], "ff": ff, "function": {"Q": "IQ"}}
    monkeypatch.setitem(t.CELLS, "sa13_x", entry)
    with pytest.raises(ToolError, match=msg):
        sequence.steps("sa13_x")


# ------------------------------------------------------------------ the schematic and damaged copies

def _schematic(name, tmp_path, damage=None):
    text = postlayout.cdl_subckt(name)
    if damage:
        text = damage(text)
        assert text != postlayout.cdl_subckt(name)
    p = tmp_path / f"{name}.sp"
    p.write_text(text)
    return p


def _without_devices_on(nets):
    """Drop every device with a terminal on one of nets (names of cdl/sa13rings.cdl)."""
    def damage(text):
        keep = []
        for line in text.splitlines():
            f = line.split()
            if f and f[0][:1] == "X" and set(f[1:5]) & nets:
                continue
            keep.append(line)
        return "\n".join(keep) + "\n"
    return damage


def _swap_d_clk(text):
    from test_postlayout import swap_nets
    name = text.split()[1]
    return swap_nets(text, name, "D", "CLK")


DAMAGES = {"master_keeper_removed": _without_devices_on({"n4", "p4"}),
           "slave_keeper_removed": _without_devices_on({"n8", "p8"}),
           "d_clk_swapped": _swap_d_clk}


@pytest.mark.parametrize("name", SEQ)
def test_sequence_check_passes_the_schematic(name, tmp_path):
    ok, res = postlayout.check(name, net=_schematic(name, tmp_path), workdir=tmp_path / "pl")
    assert ok, [r for rows in res.values() for r in rows if not r["pass"]]


@pytest.mark.parametrize("damage", list(DAMAGES))
@pytest.mark.parametrize("name", SEQ)
def test_sequence_check_catches_a_damaged_schematic(name, damage, tmp_path):
    ok, res = postlayout.check(name, net=_schematic(name, tmp_path, DAMAGES[damage]), workdir=tmp_path / "pl")
    assert not ok
    # caught at both corners
    assert all(not all(r["pass"] for r in rows) for rows in res.values())


# ------------------------------------------------------------------ layout faults, extracted

CDL = t.ROOT / "cdl" / "sa13rings.cdl"
# the layers a net's conductors are drawn on, and which of them join where they overlap
CONDUCTORS = {"poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0)}
JOINS = {("cont", "poly"), ("cont", "metal1"), ("metal1", "via1"), ("via1", "metal2")}
WIRING = ("metal1", "via1", "metal2")      # what a cut removes
TEXTS = [(8, 25), (10, 25)]
CLOCK_PHASES = {"CP", "CN"}       # the local clock pair of the schematics


def _flat_layout(name, d):
    """The cell between two taps, flattened, top cell named like the cell (what LVS and the
    extraction check)."""
    from sa13.extract import layout_for
    return layout_for(name, Path(d))


def _cdl_devices(name):
    """{device: [d, g, s, b]} of the schematic (the CDL)."""
    text = CDL.read_text()
    m = re.search(rf"^\.SUBCKT\s+{name}\s.*?^\.ENDS", text, re.M | re.S | re.I)
    return {f[0]: f[1:5] for f in (ln.split() for ln in m.group(0).splitlines()) if f and f[0][:1] == "M"}


def _slave_gate(name, net="MB"):
    """The transmission gate the master output MB passes through: the devices with MB on a
    source or drain and a clock phase on the gate."""
    devs = {d: ts for d, ts in _cdl_devices(name).items() if net in (ts[0], ts[2]) and ts[1] in CLOCK_PHASES}
    assert len(devs) == 2 and {d[:2] for d in devs} == {"MN", "MP"}, devs
    return set(devs)


def _probe(gds, lvsdb, net):
    """The conductors of schematic net `net` in the layout and the device terminals on it, through
    the kit LVS's cross-reference: (shapes [(layer, polygon)], joins {i: {j}}, anchors
    {(device, terminal): {i}}). Shapes drawn twice count once; two shapes join when they touch on
    one layer or overlap on layers in JOINS; a source/drain terminal anchors on the contacts over
    it, a gate on the poly over it."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    index = {}
    for k, spec in CONDUCTORS.items():
        g = db.Region(top.begin_shapes_rec(ly.layer(*spec))).merged()
        same = [i for i in lvs.layer_indexes() if (lvs.layer_by_index(i).merged() ^ g).is_empty()]
        assert same, f"no LVS layer is the layout's {k}"
        index[k] = same[0]
    xr = lvs.xref()
    (cp,) = list(xr.each_circuit_pair())
    (lnet,) = [p.first() for p in xr.each_net_pair(cp) if p.first() and p.second() and p.second().name.upper() == net.upper()]
    shapes = []
    for k, spec in CONDUCTORS.items():
        mine = lvs.shapes_of_net(lnet, lvs.layer_by_index(index[k]), True)
        found = {s.polygon for s in top.shapes(ly.layer(*spec)).each() if not db.Region(s.polygon).interacting(mine).is_empty()}
        shapes += sorted(((k, p) for p in found), key=lambda c: (c[1].bbox().left, c[1].bbox().bottom, str(c[1])))
    regions = [db.Region(p) for _, p in shapes]
    joins = {i: set() for i in range(len(shapes))}
    for i, j in itertools.combinations(range(len(shapes)), 2):
        (a, _), (b, _) = shapes[i], shapes[j]
        touch = not regions[i].interacting(regions[j]).is_empty() if a == b else \
            ((a, b) in JOINS or (b, a) in JOINS) and not regions[i].overlapping(regions[j]).is_empty()
        if touch:
            joins[i].add(j)
            joins[j].add(i)
    names = {p.first().id(): "M" + p.second().name.upper() for p in xr.each_device_pair(cp) if p.first() and p.second()}
    anchors = {}
    for tr in lnet.each_terminal():
        term = tr.terminal_def().name
        on = "poly" if term == "G" else "cont"
        region = db.Region()
        for r in lvs.shapes_of_terminal(tr).values():
            region += r
        anchors[(names[tr.device().id()], term)] = {i for i, (k, _) in enumerate(shapes)
                                                    if k == on and not regions[i].overlapping(region).is_empty()}
    assert all(anchors.values()), anchors
    return shapes, joins, anchors


def _components(n, joins, removed):
    seen, comps = set(removed), []
    for s in range(n):
        if s in seen:
            continue
        comp, todo = set(), [s]
        while todo:
            i = todo.pop()
            if i in seen:
                continue
            seen.add(i)
            comp.add(i)
            todo += joins[i] - seen
        comps.append(comp)
    return comps


def _link_cut(shapes, joins, anchors, far, most=3):
    """The smallest set of wiring shapes (Metal1/Via1/Metal2; at most `most`, first in shape
    order) whose removal parts the terminals of the devices `far` from every other terminal of
    the net and leaves those others joined: (removed shape indexes, {far terminal: component})."""
    near = {k: v for k, v in anchors.items() if k[0] not in far}
    away = {k: v for k, v in anchors.items() if k[0] in far}
    wiring = [i for i, (k, _) in enumerate(shapes) if k in WIRING]
    for size in range(1, most + 1):
        for cut in itertools.combinations(wiring, size):
            comps = _components(len(shapes), joins, cut)
            where = {k: [c for c, comp in enumerate(comps) if v & comp] for k, v in anchors.items()}
            if any(len(w) != 1 for w in where.values()):
                continue
            home = {where[k][0] for k in near}
            if len(home) == 1 and not home & {where[k][0] for k in away}:
                return set(cut), {k: where[k][0] for k in away}
    return None, None


def _cut_cdl(name, net, parts, out):
    """The CDL with the terminals {(device, terminal): part} moved to new nets <net>_CUT<part>
    (source and drain are one kind of terminal: the one on net moves)."""
    text = CDL.read_text()
    body = re.search(rf"^\.SUBCKT\s+{name}\s.*?^\.ENDS", text, re.M | re.S | re.I).group(0)
    lines = []
    for line in body.splitlines():
        f = line.split()
        for (dev, term), part in parts.items():
            if f and f[0] == dev:
                (k,) = [k for k in ((2,) if term == "G" else (1, 3)) if f[k] == net]
                f[k] = f"{net}_CUT{part}"
                line = " ".join(f)
        lines.append(line)
    out.write_text(text.replace(body, "\n".join(lines)))
    return out


def _without(gds, cut, out):
    """A copy of the layout without the shapes cut [(layer, polygon)] (every copy drawn)."""
    ly = db.Layout()
    ly.read(str(gds))
    for k, poly in cut:
        sh = ly.top_cell().shapes(ly.layer(*CONDUCTORS[k]))
        hit = [s for s in sh.each() if s.polygon == poly]
        assert hit
        for s in hit:
            sh.erase(s)
    ly.write(str(out))
    return out


def _postlayout_fails(name, gds, d):
    net = extract.extract(name, gds=gds, outdir=d / "pex")
    ok, res = postlayout.check(name, net=net, workdir=d / "pl")
    failing = {c: sorted({r["step"] for r in rows if not r["pass"]}) for c, rows in res.items()}
    return not ok, failing


@pytest.mark.parametrize("name", SEQ)
def test_master_slave_link_cut_is_caught(name, tmp_path):
    """Cut the wiring that joins the master output MB to the slave transmission gate, found on the
    layout by net: the kit LVS's cross-reference gives MB's conductors and the terminals on it;
    the cut is the smallest set of Metal1/Via1/Metal2 shapes that parts the slave gate's
    terminals from the master's, and the kit LVS confirms it (the damaged copy matches the
    schematic with exactly that link open). The copy is extracted and the sequence check must
    fail; the kit LVS against the intact schematic must fail too."""
    gds = _flat_layout(name, tmp_path / "src")
    ok, why = run_kit_lvs(gds, CDL, name, tmp_path / "lvs")
    assert ok, f"the intact layout must match to be probed: {why}"
    shapes, joins, anchors = _probe(gds, tmp_path / "lvs" / f"{name}.lvsdb", "MB")
    cut, parts = _link_cut(shapes, joins, anchors, _slave_gate(name))
    assert cut, f"no set of at most 3 wiring shapes parts MB from the slave gate: {anchors}"
    damaged = _without(gds, [shapes[i] for i in sorted(cut)], tmp_path / f"{name}.gds")
    ok, why = run_kit_lvs(damaged, _cut_cdl(name, "MB", parts, tmp_path / "cut.cdl"), name, tmp_path / "lvs_cut")
    assert ok, f"the damaged layout is not the schematic with the link open: {why}"
    lvs_ok, why = run_kit_lvs(damaged, CDL, name, tmp_path / "lvs_damaged")
    assert not lvs_ok, "kit LVS passed the cut link"
    caught, failing = _postlayout_fails(name, damaged, tmp_path)
    assert caught, "the sequence check passed a flip-flop whose master-slave link is cut"
    print(f"{name}: cut {[(shapes[i][0], str(shapes[i][1].bbox())) for i in sorted(cut)]}; "
          f"parts {parts}; kit LVS: {why}; failing steps {failing}")


@pytest.mark.parametrize("name", SEQ)
def test_d_clk_labels_swapped_is_caught(name, tmp_path):
    """Swap the D and CLK pin texts in a copy of the layout: the extracted netlist then has the
    clock pair on D and the master gate on CLK, and the sequence check must fail; the kit LVS
    (pins paired by name) must fail too."""
    gds = _flat_layout(name, tmp_path / "src")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    swapped = 0
    for spec in TEXTS:
        for s in top.shapes(ly.layer(*spec)).each():
            if s.is_text() and s.text_string in ("D", "CLK"):
                s.text_string = "CLK" if s.text_string == "D" else "D"
                swapped += 1
    assert swapped >= 2
    dmg = tmp_path / f"{name}.gds"
    ly.write(str(dmg))
    lvs_ok, why = run_kit_lvs(dmg, CDL, name, tmp_path / "lvs")
    assert not lvs_ok, "kit LVS passed D and CLK swapped"
    caught, failing = _postlayout_fails(name, dmg, tmp_path)
    assert caught, "the sequence check passed D and CLK swapped in the layout"
    print(f"{name}: LVS: {why}; failing steps {failing}")
