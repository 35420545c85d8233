"""Issue 3: extraction and post-layout function checks (typ and slow corners)."""
import re

import klayout.db as db
import pytest

from conftest import result
from sa13 import extract, logic, postlayout, sequence, spec
from sa13 import template as t
from sa13.tools import ToolError

LOGIC = [n for n, c in t.CELLS.items() if c.get("outputs")]


@pytest.mark.parametrize("name", LOGIC)
def test_function_field_matches_verilog(name):
    """The table's function (and ff, on the sequence of a sequential cell) against the model."""
    if logic.is_sequential(name):
        assert sequence.ff_trace(name) == sequence.verilog_trace(name)
    else:
        assert logic.function_truth(name) == logic.verilog_truth(name)


@pytest.mark.parametrize("name", list(t.CELLS))
def test_postlayout(name):
    """The check `make postlayout` ran on the current extraction (build/postlayout/<cell>/result.json,
    rebuilt whenever the netlist changes), its level rows judged again from their measured volts."""
    r = result("postlayout", name)
    res = r["corners"]
    bad = [(c, row) for c, rows in res.items() for row in rows if not row["pass"]]
    assert r["pass"] and not bad, f"{name}: failing checks {bad}"
    assert set(res) == {"typ", "slow"}
    for c, rows in res.items():
        vdd = spec.CORNERS[c]["vdd"]
        for row in rows:
            if "expect" in row:
                assert spec.level_ok(row["volts"], row["expect"], vdd), (c, row)


def test_cut_inner_node_of_buf_x2_is_caught(tmp_path):
    """Delete the Metal1 link (lower gap track y=1.14..1.38) from stage-1 drain to stage-2 gate."""
    src = extract.layout_for("sa13_buf_x2", tmp_path / "src")
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    m1 = ly.layer(8, 0)
    hits = [s for s in top.shapes(m1).each() if s.is_box() and abs(s.dbox.bottom - 1.14) < 1e-6
            and abs(s.dbox.top - 1.38) < 1e-6 and s.dbox.width() > 0.5]
    assert len(hits) == 1, f"expected one link box, found {[s.dbox for s in hits]}"
    top.shapes(m1).erase(hits[0])
    dmg = tmp_path / "sa13_buf_x2.gds"
    ly.write(str(dmg))
    net = extract.extract("sa13_buf_x2", gds=dmg, outdir=tmp_path / "pex")
    ok, res = postlayout.check("sa13_buf_x2", net=net, workdir=tmp_path / "pl")
    assert not ok, "post-layout check passed a buffer whose middle node is cut"


# cells with two inputs whose swap changes the function (or a sequential cell's behaviour); until
# one exists the unmet list (python -m sa13.unmet) holds this test as a row, and it runs as soon
# as one does
PAIRS = sequence.asymmetric_input_pairs()


def swap_nets(text, name, a, b):
    """The netlist with nets a and b exchanged inside the subcircuit: the pin named a now reaches
    what b reached. (Exchanging the two names on the .subckt line alone changes nothing, since
    the benches bind pins by name.)"""
    out, inside = [], False
    for line in text.splitlines():
        if re.match(rf"\s*\.subckt\s+{name}\s", line, re.I):
            inside = True
        elif inside and re.match(r"\s*\.ends", line, re.I):
            inside = False
        elif inside and not line.lstrip().startswith("*"):
            line = " ".join(b if w == a else a if w == b else w for w in line.split())
        out.append(line)
    return "\n".join(out) + "\n"


def test_swap_nets_exchanges_the_nets():
    text = ".subckt c A B Y\nX0 Y A n1 VSS m\nR0 B B.n0 1\n+ A\n.ends\n"
    assert swap_nets(text, "c", "A", "B") == ".subckt c A B Y\nX0 Y B n1 VSS m\nR0 A B.n0 1\n+ B\n.ends\n"


def _swapped_inputs_are_caught(case, tmp_path):
    name, a, b = case
    text = extract.netlist(name).read_text()
    swapped = swap_nets(text, name, a, b)
    assert swapped != text
    p = tmp_path / f"{name}.spice"
    p.write_text(swapped)
    ok, _ = postlayout.check(name, net=p, workdir=tmp_path / "pl")
    assert not ok, f"{name}: pins {a} and {b} swapped and the check passed"


if PAIRS:       # defined only when it can run (no empty parametrisation)
    test_swapped_inputs_are_caught = pytest.mark.parametrize(
        "case", PAIRS, ids=["-".join(c) for c in PAIRS])(_swapped_inputs_are_caught)


def test_lost_pin_label_is_an_error(tmp_path):
    src = extract.layout_for("sa13_inv_x1", tmp_path / "src")
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string == "Y":
                top.shapes(li).erase(s)
    ly.write(str(tmp_path / "sa13_inv_x1.gds"))
    with pytest.raises(ToolError):
        extract.extract("sa13_inv_x1", gds=tmp_path / "sa13_inv_x1.gds", outdir=tmp_path / "pex")


def test_extraction_is_deterministic(tmp_path):
    """Two extractions of the same layout give the same netlist text (Magic orders its coupling
    capacitors differently on a rerun; sa13.spice.canonical fixes one order), so the
    characterisation cache key of an unchanged cell does not move."""
    name = "sa13_fa_mirror_x1"
    a = extract.extract(name, outdir=tmp_path / "a").read_text()
    b = extract.extract(name, outdir=tmp_path / "b").read_text()
    assert a == b
    assert a == extract.netlist(name).read_text()


def test_canonical_order_ignores_the_order_magic_writes():
    import random
    from sa13.spice import canonical, short_small_resistors
    text = extract.netlist("sa13_fa_mirror_x1").read_text()
    lines = text.splitlines()
    rc = [i for i, ln in enumerate(lines) if ln[:1] and ln[:1] in "RC"]
    shuffled = [lines[i] for i in rc]
    random.Random(3).shuffle(shuffled)
    for i, ln in zip(rc, shuffled):
        lines[i] = ln
    assert canonical("\n".join(lines) + "\n") == canonical(text)
    # the last-digit jitter seen between two Magic runs of sa13_fa_srcpl, and a capacitor split in two
    jitter = "* x\n.subckt c a b\nC0 a b 1.09098f\nR0 a b 15.1105\n.ends\n"
    assert canonical(jitter) == canonical(jitter.replace("1.09098f", "1.09099f"))
    assert canonical(jitter) == canonical(jitter.replace("C0 a b 1.09098f", "C0 b a 0.59098f\nC1 a b 0.5f"))
    assert canonical(jitter) != canonical(jitter.replace("1.09098f", "1.10098f"))
    # resistors under 1 ohm merge their nodes; the ports stay
    short = short_small_resistors(text, 1.0)
    assert short.count("\nR") < text.count("\nR")
    assert short.splitlines()[2] == text.splitlines()[2]          # the .subckt line
