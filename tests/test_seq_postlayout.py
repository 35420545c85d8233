"""Issue 13: the sequence check of the sequential cells and the faults it must catch.

The sequence (sa13/sequence.py) is derived from the table's ff description; what it covers is
read back here from the stimulus and the model's outputs, not from its step texts. The check
(sa13/postlayout.py `sequential`) must pass the hand schematic and fail damaged copies: a keeper
removed, D and CLK swapped (schematic), the master-slave link cut and the D/CLK pin labels swapped
(layout, extracted)."""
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
    """A falling-edge flop with an active-low preset and two data inputs (next_state D&E): no
    family, no model; the same coverage from the table's ff alone."""
    entry = {"kind": "sequential", "supplies": {"power": "VDD", "ground": "VSS"}, "sites": 1,
             "inputs": ["CK", "D", "E", "SN"], "outputs": ["Q", "QN"],
             "ff": {"clocked_on": "!CK", "next_state": "D&E", "preset": "!SN"},
             "function": {"Q": "IQ", "QN": "IQN"}}
    monkeypatch.setitem(t.CELLS, "sa13_x", entry)
    trace = sequence.ff_trace("sa13_x")
    assert wanted("sa13_x") <= coverage("sa13_x", trace), wanted("sa13_x") - coverage("sa13_x", trace)
    assert sequence.levels("sa13_x")[0] == {"CK": 1, "D": 1, "E": 1, "SN": 1}
    assert sequence.asymmetric_input_pairs(["sa13_x"]) == [("sa13_x", "CK", "D")]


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


# ------------------------------------------------------------------ the hand schematic and damaged copies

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
WIRING = {"metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0)}
TEXTS = [(8, 25), (10, 25)]
CLOCK_PHASES = {"CP", "CN"}       # the local clock pair of the hand schematics


def _flat_layout(name, d):
    """The cell between two taps, flattened, top cell named like the cell (what LVS and the
    extraction check)."""
    from sa13.extract import layout_for
    return layout_for(name, Path(d))


def _cdl_devices(name):
    """{device: [d, g, s, b]} of the hand schematic."""
    text = CDL.read_text()
    m = re.search(rf"^\.SUBCKT\s+{name}\s.*?^\.ENDS", text, re.M | re.S | re.I)
    return {f[0]: f[1:5] for f in (ln.split() for ln in m.group(0).splitlines()) if f and f[0][:1] == "M"}


def _slave_gate(name, net="MB"):
    """The transmission gate the master output MB passes through: the devices with MB on a
    source or drain and a clock phase on the gate."""
    devs = {d: ts for d, ts in _cdl_devices(name).items() if net in (ts[0], ts[2]) and ts[1] in CLOCK_PHASES}
    assert len(devs) == 2 and {d[:2] for d in devs} == {"MN", "MP"}, devs
    return set(devs)


def _cut_cdl(name, net, devices, out):
    """The CDL with the terminals of devices on net moved to a new net: the link cut."""
    text = CDL.read_text()
    body = re.search(rf"^\.SUBCKT\s+{name}\s.*?^\.ENDS", text, re.M | re.S | re.I).group(0)
    lines = []
    for line in body.splitlines():
        f = line.split()
        if f and f[0] in devices:
            line = " ".join([f[0]] + [f"{net}_CUT" if x == net else x for x in f[1:5]] + f[5:])
        lines.append(line)
    out.write_text(text.replace(body, "\n".join(lines)))
    return out


def _net_wiring(gds, lvsdb, net):
    """{layer: Region}: the Metal1/Via1/Metal2 of schematic net `net` in the layout, through the
    kit LVS's cross-reference (its layers are told apart by being equal to the layout's)."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    layers = {}
    for spec in WIRING.values():
        g = db.Region(top.begin_shapes_rec(ly.layer(*spec))).merged()
        if g.is_empty():
            continue
        same = [i for i in lvs.layer_indexes() if not g.is_empty() and (lvs.layer_by_index(i).merged() ^ g).is_empty()]
        assert same, f"no LVS layer is the layout's {spec}"
        layers[spec] = lvs.layer_by_index(same[0])
    xr = lvs.xref()
    nets = [p.first() for c in xr.each_circuit_pair() for p in xr.each_net_pair(c)
            if p.first() and p.second() and p.second().name.upper() == net.upper()]
    assert len(nets) == 1, f"{net}: {len(nets)} layout nets paired"
    return {spec: lvs.shapes_of_net(nets[0], r, True) for spec, r in layers.items()}


def _candidates(gds, wiring):
    """Every Metal1/Via1/Metal2 shape of the layout on the net, in layer and position order."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    out = []
    for spec, region in wiring.items():
        for s in top.shapes(ly.layer(*spec)).each():
            if not db.Region(s.polygon).interacting(region).is_empty():
                out.append((spec, s.polygon))
    return sorted(out, key=lambda c: (c[0], c[1].bbox().left, c[1].bbox().bottom))


def _without(gds, spec, poly, out):
    ly = db.Layout()
    ly.read(str(gds))
    sh = ly.top_cell().shapes(ly.layer(*spec))
    hit = [s for s in sh.each() if s.polygon == poly]
    assert len(hit) == 1
    sh.erase(hit[0])
    ly.write(str(out))
    return out


def _postlayout_fails(name, gds, d):
    net = extract.extract(name, gds=gds, outdir=d / "pex")
    ok, res = postlayout.check(name, net=net, workdir=d / "pl")
    failing = {c: sorted({r["step"] for r in rows if not r["pass"]}) for c, rows in res.items()}
    return not ok, failing


@pytest.mark.parametrize("name", SEQ)
def test_master_slave_link_cut_is_caught(name, tmp_path):
    """Cut the wiring that joins the master output MB to the slave transmission gate: the shape is
    found on the layout by net (the kit LVS's cross-reference gives MB's Metal1/Via1/Metal2; the
    cut is the one shape whose removal makes the layout match the schematic with exactly that
    link open), then the damaged copy is extracted and the sequence check must fail. The kit
    LVS against the intact schematic catches it as well."""
    gds = _flat_layout(name, tmp_path / "src")
    ok, why = run_kit_lvs(gds, CDL, name, tmp_path / "lvs")
    assert ok, f"the intact layout must match to be probed: {why}"
    wiring = _net_wiring(gds, tmp_path / "lvs" / f"{name}.lvsdb", "MB")
    cut = _cut_cdl(name, "MB", _slave_gate(name), tmp_path / "cut.cdl")
    damaged = None
    for k, (spec, poly) in enumerate(_candidates(gds, wiring)):
        dmg = tmp_path / f"try{k}" / f"{name}.gds"
        dmg.parent.mkdir()
        _without(gds, spec, poly, dmg)
        if run_kit_lvs(dmg, cut, name, tmp_path / f"try{k}" / "lvs")[0]:
            damaged = dmg
            break
    assert damaged, "no single Metal1/Via1/Metal2 shape of MB is the link to the slave gate alone"
    lvs_ok, why = run_kit_lvs(damaged, CDL, name, tmp_path / "lvs_damaged")
    assert not lvs_ok, "kit LVS passed the cut link"
    caught, failing = _postlayout_fails(name, damaged, tmp_path)
    assert caught, "the sequence check passed a flip-flop whose master-slave link is cut"
    print(f"{name}: cut {spec} {poly.bbox()}; LVS: {why}; failing steps {failing}")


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
