"""Every Liberty entry type seen by a second simulation (issue 14): one sample per released
combinational cell (sa13/crosscheck.py, decks and measurements of its own), the committed lib/
held to it within the stated tolerances, and each damaged copy the issue lists caught."""
import re
import shutil

import pytest

from sa13 import crosscheck as xc
from sa13 import release
from sa13 import template as t
from sa13.spice import CORNERS

PLAN = xc.sample_plan()
ENTRIES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "timing_sense",
           "rise_capacitance", "fall_capacitance", "capacitance", "rise_capacitance_range",
           "fall_capacitance_range", "leakage_power", "cell_leakage_power", "internal_power rise_power",
           "internal_power fall_power", "max_transition", "max_capacitance", "function"}
_RECORDS = {}


def record(name):
    """The simulations of one cell's samples, once per test session (nothing is kept across runs)."""
    if name not in _RECORDS:
        _, corner, k = next(p for p in PLAN if p[0] == name)
        _RECORDS[name] = xc.measure(name, corner, k)
    return _RECORDS[name]


def _bad(rows):
    return [f"{r['cell']} {r['corner']} {r['entry']} [{r['where']}]: lib {r['lib']} sim {r['sim']}"
            + (f" ({100 * r['error']:+.1f} %, limit {100 * r['tol']:.0f} %)" if r["error"] is not None and r["tol"] else "")
            for r in rows if not r["ok"]]


def test_every_released_combinational_cell_is_sampled():
    """Logic and tie cells are covered; what is not (by kind) is listed, and nothing else is left."""
    rel = release.released_cells()
    covered = {p[0] for p in PLAN}
    left = {n: t.kind(n) for n in rel if n not in covered}
    assert all(k in xc.NOT_COVERED for k in left.values()), left
    assert {n for n in rel if t.kind(n) in ("logic", "tie")} == covered
    assert {p[1] for p in PLAN} == set(CORNERS), "each corner's Liberty is sampled"


@pytest.mark.parametrize("name", [p[0] for p in PLAN])
def test_liberty_entries_against_a_second_simulation(name):
    rows = xc.compare(record(name))
    assert not _bad(rows), "\n".join(_bad(rows))
    got = {r["entry"] for r in rows}
    want = ENTRIES if t.cell(name).get("inputs") else {"cell_leakage_power", "function"}
    if len(t.cell(name).get("outputs", [])) > 1:
        want = want | {"internal_power sum over arcs"}
    assert want <= got, want - got


REPORT_PLAN = xc.report_plan()


@pytest.mark.parametrize("name,corner", REPORT_PLAN, ids=[n for n, _ in REPORT_PLAN])
def test_report_figures_against_a_second_simulation(name, corner):
    """FO4, Cin, leakage and internal energy of reports/characterisation.json (our cell's columns)."""
    rows = xc.report_rows(xc.report_sample(name, corner))
    assert not _bad(rows), "\n".join(_bad(rows))
    assert {r["entry"] for r in rows} == {"report fo4", "report cin", "report leakage", "report e_int"}


def test_a_doubled_report_figure_is_caught():
    import json
    name, corner = REPORT_PLAN[0]
    sample = xc.report_sample(name, corner)
    for k in range(4):
        figs = json.loads(xc.FIGURES.read_text())
        fig = next(r for r in figs if r["cell"] == name and r["corner"] == corner)
        if k == 0:
            fig["fo4"] *= 2
        else:
            fig["ours"][k - 1] *= 2
        bad = [r["entry"] for r in xc.report_rows(sample, figs) if not r["ok"]]
        assert bad == [["report fo4", "report cin", "report leakage", "report e_int"][k]], bad


# ------------------------------------------------------------------ damaged copies

def _damaged(tmp_path, corner, cell, edit):
    """A copy of lib/ with one cell group edited by edit(group text) -> text; returns its folder."""
    d = tmp_path / "lib"
    d.mkdir(exist_ok=True)
    for f in xc.LIB_DIR.glob("*.lib"):
        shutil.copy(f, d / f.name)
    p = xc.lib_file(corner, d)
    text = p.read_text()
    m = re.search(rf"^  cell \({cell}\) {{\n.*?^  }}$", text, re.M | re.S)
    new = edit(m.group(0))
    assert new != m.group(0), "the damage changed nothing"
    p.write_text(text[:m.start()] + new + text[m.end():])
    return d


def _arc_block(group, pin, out, kind):
    """(start, end) of the timing (kind 'timing') or internal_power group of arc pin -> out."""
    pm = re.search(rf"^    pin \({out}\) {{\n.*?^    }}$", group, re.M | re.S)
    for m in re.finditer(rf"^      {kind} \(\) {{\n.*?^      }}$", pm.group(0), re.M | re.S):
        if f'related_pin : "{pin}";' in m.group(0):
            return pm.start() + m.start(), pm.start() + m.end()
    raise AssertionError(f"no {kind} group {pin}->{out}")


def _table(block, kind):
    return re.search(rf"^        {kind} \(\w+\) {{\n.*?^        }}$", block, re.M | re.S)


def _caught(name, libdir, entry, also=()):
    """The damaged entry fails, and nothing else but the samples that read the same table (also)."""
    rec = record(name)
    bad = [r for r in xc.compare(rec, libdir) if not r["ok"]]
    assert entry in {r["entry"] for r in bad}, f"the damaged {entry} of {name} passed"
    assert {r["entry"] for r in bad} <= {entry, *also}, _bad(bad)
    return bad


def _swap_rise_fall(pin, out):
    def edit(g):
        a, b = _arc_block(g, pin, out, "timing")
        blk = g[a:b]
        r, f = _table(blk, "cell_rise"), _table(blk, "cell_fall")
        rt = r.group(0).replace("cell_rise", "cell_fall")
        ft = f.group(0).replace("cell_fall", "cell_rise")
        blk = blk[:r.start()] + ft + blk[r.end():f.start()] + rt + blk[f.end():]
        return g[:a] + blk + g[b:]
    return edit


def _scale_table(pin, out, group_kind, kind, factor):
    def edit(g):
        a, b = _arc_block(g, pin, out, group_kind)
        blk = g[a:b]
        m = _table(blk, kind)
        vals = re.sub(r"(?<=[\s\"])(-?[\d.]+(?:e-?\d+)?)(?=[,\"])",
                      lambda x: f"{float(x.group(1)) * factor:.5g}", m.group(0).split("values")[1])
        new = m.group(0).split("values")[0] + "values" + vals
        return g[:a] + blk[:m.start()] + new + blk[m.end():] + g[b:]
    return edit


def _sample(name):
    rec = record(name)
    return rec["corner"], rec["pin"], rec["out"]


def _largest_rise_fall_gap():
    """The sampled cell whose cell_rise and cell_fall differ most at its sample point (a swap there
    is what the tolerance must see)."""
    best = None
    for name, corner, k in PLAN:
        if not t.cell(name).get("inputs"):
            continue
        rows = {r["entry"]: r for r in xc.compare(record(name))}
        gap = abs(rows["cell_rise"]["lib"] - rows["cell_fall"]["lib"]) / min(rows["cell_rise"]["lib"], rows["cell_fall"]["lib"])
        if best is None or gap > best[0]:
            best = (gap, name)
    return best[1]


def test_rise_and_fall_swapped_on_one_arc_is_caught(tmp_path):
    name = _largest_rise_fall_gap()
    corner, pin, out = _sample(name)
    d = _damaged(tmp_path, corner, name, _swap_rise_fall(pin, out))
    bad = [r for r in xc.compare(record(name), d) if not r["ok"]]
    assert {r["entry"] for r in bad} >= {"cell_rise", "cell_fall"}, _bad(bad)


@pytest.mark.parametrize("attr", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_one_capacitance_doubled_is_caught(tmp_path, attr):
    name = "sa13_inv_x1"
    corner, pin, _ = _sample(name)

    def edit(g):
        return re.sub(rf"(pin \({pin}\) {{.*?\n      {attr} : )([\d.e-]+);",
                      lambda m: f"{m.group(1)}{2 * float(m.group(2)):.5g};", g, count=1, flags=re.S)
    # the pin's `capacitance` is the mean of its rise and fall values: each is judged on its own
    _caught(name, _damaged(tmp_path, corner, name, edit), attr)


def test_one_leakage_value_halved_is_caught(tmp_path):
    name = "sa13_nand2_x1"
    corner, _, _ = _sample(name)

    def edit(g):
        return re.sub(r"(leakage_power \(\) {\n      value : )([\d.e-]+);",
                      lambda m: f"{m.group(1)}{0.5 * float(m.group(2)):.5g};", g, count=1)
    bad = [r for r in xc.compare(record(name), _damaged(tmp_path, corner, name, edit)) if not r["ok"]]
    # only the halved `when` fails: cell_leakage_power is untouched and still the simulated mean
    assert [r["entry"] for r in bad] == ["leakage_power"], _bad(bad)


@pytest.mark.parametrize("name", ["sa13_inv_x1", "sa13_buf_x2", "sa13_fa_mirror_x1"])
def test_one_timing_sense_flipped_is_caught(tmp_path, name):
    corner, pin, out = _sample(name)
    flip = {"negative_unate": "positive_unate", "positive_unate": "negative_unate", "non_unate": "positive_unate"}

    def edit(g):
        a, b = _arc_block(g, pin, out, "timing")
        blk = re.sub(r"timing_sense : (\w+);", lambda m: f"timing_sense : {flip[m.group(1)]};", g[a:b])
        return g[:a] + blk + g[b:]
    _caught(name, _damaged(tmp_path, corner, name, edit), "timing_sense")


def test_one_internal_power_table_doubled_is_caught(tmp_path):
    name = "sa13_inv_x2"
    corner, pin, out = _sample(name)
    d = _damaged(tmp_path, corner, name, _scale_table(pin, out, "internal_power", "rise_power", 2.0))
    _caught(name, d, "internal_power rise_power", also=("internal_power sum over arcs",))


def test_cell_rise_halved_is_caught_and_the_undamaged_copy_passes(tmp_path):
    """The copy machinery itself: an untouched copy agrees, a halved delay table does not."""
    name = "sa13_inv_x1"
    corner, pin, out = _sample(name)
    d = _damaged(tmp_path, corner, name, lambda g: g.replace("area :", "area  :", 1))
    assert not _bad(xc.compare(record(name), d))
    (tmp_path / "h").mkdir()
    # max_transition's sample reads the same table at the largest slew
    _caught(name, _damaged(tmp_path / "h", corner, name, _scale_table(pin, out, "timing", "cell_rise", 0.5)),
            "cell_rise", also=("max_transition",))


def _multi_output_sample():
    return next(p[0] for p in PLAN if len(t.cell(p[0]).get("outputs", [])) > 1)


def test_an_edge_energy_booked_on_two_arcs_is_caught(tmp_path):
    """The full adder's booking: S's arcs carry each input edge's energy, CO's only what its own load
    adds. A copy whose CO arc carries the whole energy again (as every arc did before issue 14)
    counts an edge that switches S and CO twice: the sum over the arcs disagrees with the
    simulation of that edge."""
    name = _multi_output_sample()
    corner, pin, _ = _sample(name)
    keeper = record(name)["keeper"]
    other = next(o for o in t.cell(name)["outputs"] if o != keeper)

    def edit(g):
        a, b = _arc_block(g, pin, keeper, "internal_power")
        whole = g[a:b]
        c, e = _arc_block(g, pin, other, "internal_power")
        # the keeper's tables (the edge's whole energy) on the other output's arc as well
        return g[:c] + whole + g[e:] if c > b else g[:c] + whole + g[e:a] + g[a:b] + g[b:]
    bad = [r for r in xc.compare(record(name), _damaged(tmp_path, corner, name, edit)) if not r["ok"]]
    assert "internal_power sum over arcs" in {r["entry"] for r in bad}, _bad(bad)
