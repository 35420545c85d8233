"""Issue 13: the sequence check of the sequential cells and the faults it must catch.

The sequence (sa13/sequence.py) is derived from the table's ff description; what it covers is
read back here from the stimulus and the model's outputs, not from its step texts. The check
(sa13/postlayout.py `sequential`) must pass the hand schematic and fail damaged copies: a keeper
removed, D and CLK swapped (schematic), the master-slave link cut and the D/CLK pin labels swapped
(layout, extracted)."""
import pytest

from sa13 import logic, postlayout, sequence
from sa13 import template as t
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
