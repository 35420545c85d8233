"""Every gate closes just past its limit (issue 11): for each gate of docs/gates.md, a case just
inside the limit that passes and one just past it that fails, on each side the gate has. The
gates read constructed measurements (results dicts, small files under tests/cases/gates/), so
the edge is exact; the decisions are the functions the sign-off and the other tests use."""
import re
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

import test_pin_access as pin_access
from sa13 import adderbench, block, charlib, drc, fo4kit, libcheck, liberty, lvs, postlayout
from sa13 import release
from sa13.sequence import Step
from sa13 import template as t
from sa13.tools import ToolError, first_difference

CASES = Path(__file__).parent / "cases" / "gates"
MV = 0.001
TYP, SLOW = 1.20, 1.08       # the corners' supplies (docs/spec.json), stated here as the issues do


# ------------------------------------------------------------------ DRC and template deck markers

def _lyrdb(path, markers, rules):
    """A report database as the decks write it: a category for every rule, markers[rule] items."""
    r = rdb.ReportDatabase("gates")
    cell = r.create_cell("sa13_inv_x1")
    for rule in rules:
        cat = r.create_category(rule)
        for k in range(markers.get(rule, 0)):
            item = r.create_item(cell.rdb_id(), cat.rdb_id())
            item.add_value(db.DBox(0.1 * k, 0, 0.1 * k + 0.05, 0.05))
    r.save(str(path))
    return path


@pytest.mark.parametrize("rules", [("M1.b", "M1.a", "LU.a"), ("T.rail.VSS", "T.rail.VDD", "T.nwell")],
                         ids=["kit_drc", "template_deck"])
def test_marker_count(tmp_path, rules):
    clean = drc.count(_lyrdb(tmp_path / "clean.lyrdb", {}, rules))
    assert clean == {} and drc.clean(clean)
    one = drc.count(_lyrdb(tmp_path / "one.lyrdb", {rules[0]: 1}, rules))
    assert one == {rules[0]: 1} and not drc.clean(one)


# ------------------------------------------------------------------ kit LVS verdict

@pytest.mark.parametrize("log,ok", [("lvs_match.log", True), ("lvs_mismatch.log", False),
                                    ("lvs_no_verdict.log", False)])
def test_lvs_verdict(log, ok):
    got, why = lvs.verdict((CASES / log).read_text())
    assert got is ok
    assert why == {"lvs_match.log": "match", "lvs_mismatch.log": "netlists don't match",
                   "lvs_no_verdict.log": "no LVS verdict in the log"}[log]


# ------------------------------------------------------------------ output levels

def _inside_outside(want, vdd):
    """(1 mV inside the 90 %/10 % limit, 1 mV past it) for an expected 1 or 0; the limit is written
    out, not read from sa13.spec, so a wrong level there fails here."""
    lim = (0.90 if want else 0.10) * vdd
    return (lim + MV, lim - MV) if want else (lim - MV, lim + MV)


@pytest.mark.parametrize("want", [1, 0], ids=["high", "low"])
def test_release_gate_levels_at_slow(want):
    """adderbench.compare on the kit full adder's truth table: every sample 1 mV inside passes;
    one sample 1 mV outside is the one mismatch."""
    table = adderbench.truth(adderbench.KIT)
    inside = {w: _inside_outside(w, SLOW)[0] for w in (0, 1)}
    samples = [{"vector": "".join(map(str, v)), "output": o, "volts": inside[table[v][o]]}
               for v in sorted(table) for o in ("S", "CO")]
    assert adderbench.compare(samples, table, SLOW) == []
    k = next(i for i, s in enumerate(samples) if table[tuple(map(int, s["vector"]))][s["output"]] == want)
    samples[k]["volts"] = _inside_outside(want, SLOW)[1]
    bad = adderbench.compare(samples, table, SLOW)
    assert [(b["vector"], b["output"], b["model"]) for b in bad] == [(samples[k]["vector"], samples[k]["output"], want)]


@pytest.mark.parametrize("vdd", [TYP, SLOW], ids=["typ", "slow"])
@pytest.mark.parametrize("want", [1, 0], ids=["high", "low"])
def test_postlayout_levels(vdd, want):
    """postlayout.level_rows on an inverter's samples (0, 1, back to 0): 1 mV inside passes,
    1 mV past the limit and a missing measurement fail."""
    expect = {(0,): {"Y": 1}, (1,): {"Y": 0}}
    seq = [(0,), (1,), (0,)]
    j = seq.index((1 - want,))            # the period whose output should be `want`
    inside, outside = _inside_outside(want, vdd)
    measured = {f"v_{i}_Y": _inside_outside(expect[v]["Y"], vdd)[0] for i, v in enumerate(seq)}
    ok, rows = postlayout.level_rows(seq, ["Y"], expect, measured, vdd)
    assert ok and len(rows) == 3 and rows[j]["volts"] == inside
    for volts in (outside, None):
        ok, rows = postlayout.level_rows(seq, ["Y"], expect, {**measured, f"v_{j}_Y": volts}, vdd)
        assert not ok and [r["pass"] for r in rows] == [i != j for i in range(3)]


@pytest.mark.parametrize("sample", ["v", "x"], ids=["end_of_step", "extreme_over_held_step"])
@pytest.mark.parametrize("vdd", [TYP, SLOW], ids=["typ", "slow"])
@pytest.mark.parametrize("want", [1, 0], ids=["high", "low"])
def test_postlayout_sequence_levels(vdd, want, sample):
    """postlayout.sequence_rows on a flip-flop's samples (capture, a held step, the inactive edge):
    the sample at the end of the held step, or its extreme over the step, 1 mV inside passes;
    1 mV past the limit and a missing measurement fail that row only; the unknown initial state
    is not judged, and a sequence with nothing judged fails."""
    seq = [Step("", 0, "initial"), Step("CLK", 1, "capture"), Step("D", 1 - want, "held"),
           Step("CLK", 0, "inactive edge")]
    expect = [{"Q": None}, {"Q": want}, {"Q": want}, {"Q": want}]
    inside, outside = _inside_outside(want, vdd)
    measured = {f"{s}_{k}_Q": inside for k in (1, 2, 3) for s in "vx"}
    ok, rows = postlayout.sequence_rows(seq, ["Q"], expect, measured, vdd)
    keys = [(r["step"], r["sample"]) for r in rows]
    assert ok and keys == [(1, "end of step"), (2, "end of step"), (2, "extreme over the step"),
                           (3, "end of step"), (3, "extreme over the step")]
    target = (2, "end of step" if sample == "v" else "extreme over the step")
    for volts in (outside, None):
        ok, rows = postlayout.sequence_rows(seq, ["Q"], expect, {**measured, f"{sample}_2_Q": volts}, vdd)
        assert not ok and [r["pass"] for r in rows] == [k != target for k in keys]
    assert postlayout.sequence_rows(seq[:1], ["Q"], expect[:1], {}, vdd)[0] is False


# ------------------------------------------------------------------ Liberty re-simulation, FO4

@pytest.mark.parametrize("error,ok", [(0.099, True), (0.105, False), (-0.099, True), (-0.105, False)])
def test_liberty_resimulation_tolerance(error, ok):
    """A Liberty value too slow (+) or too fast (-) against the re-simulated one."""
    sim = 0.0421
    err, good = libcheck.resim_error(sim * (1 + error), sim)
    assert err == pytest.approx(error) and good is ok


@pytest.mark.parametrize("ratio,ok", [(1.099, True), (1.105, False), (0.901, True), (0.895, False)])
def test_fo4_target(ratio, ok):
    kit = 48.3
    assert fo4kit.within_target(kit * ratio, kit) is ok


# ------------------------------------------------------------------ LEF and Liberty equality

def _change_char(text, at):
    """text with the digit at or after index `at` replaced by another digit."""
    i = next(k for k in range(at, len(text)) if text[k].isdigit())
    return text[:i] + ("1" if text[i] != "1" else "2") + text[i + 1:], text.count("\n", 0, i) + 1


def test_lef_equality():
    committed = (t.ROOT / "lef" / "sa13rings.lef").read_text()
    assert first_difference(committed, committed) is None
    changed, line = _change_char(committed, committed.index(" RECT ", committed.index("MACRO sa13_inv_x1")))
    diff = first_difference(changed, committed)
    assert diff is not None and diff[0] == line and diff[1] != diff[2]
    # one character fewer at the end (the last newline) is a difference too
    assert first_difference(committed[:-1], committed) is not None


@pytest.mark.parametrize("where", ["cell", "header"])
def test_liberty_equality(where):
    committed = liberty.lib_path("typ").read_text()
    cells = release.released_cells()
    assert libcheck.regeneration_differences(committed, committed, cells) == []
    at = committed.index("values", committed.index("cell (sa13_inv_x1)")) if where == "cell" \
        else committed.index("nom_voltage")
    changed, line = _change_char(committed, at)
    bad = libcheck.regeneration_differences(changed, committed, cells)
    assert bad == (["sa13_inv_x1"] if where == "cell" else [f"outside the cell groups, line {line}"])


# ------------------------------------------------------------------ block routing and STA

@pytest.mark.parametrize("log,n", [("route_0.log", 0), ("route_1.log", 1)])
def test_route_violations(log, n):
    found = block.route_violations((CASES / log).read_text())
    assert found == n and block.route_clean(found) is (n == 0)


def test_route_log_without_the_count_is_not_clean():
    text = (CASES / "route_0.log").read_text()
    cut = text[:text.index("sa13: detailed route violations")]
    assert block.route_violations(cut) is None and not block.route_clean(None)


STA = (CASES / "sta_slack_zero.rpt").read_text()


def test_sta_slack_at_the_limit_is_accepted():
    c = block.parse_sta(STA)
    assert (c["startpoint"], c["endpoint"], c["arrival_ns"]) == ("in0", "out0", 5.0)
    assert (c["slack_ns"], c["status"], c["cells_on_path"]) == (0.0, "MET", 2)
    assert block.sta_ok(c)


def test_sta_slack_just_past_the_limit_is_read_as_violated():
    # slack is recorded, not judged (docs/gates.md): the parser must still read its sign
    text = STA.replace("-5.000   data arrival time", "-5.001   data arrival time") \
              .replace("0.000   slack (MET)", "-0.001   slack (VIOLATED)")
    c = block.parse_sta(text)
    assert (c["slack_ns"], c["status"]) == (-0.001, "VIOLATED")


def test_sta_path_with_one_cell_fails():
    lines = [ln for ln in STA.splitlines(keepends=True) if "u2_sa13_buf_x2" not in ln]
    c = block.parse_sta("".join(lines))
    assert c["cells_on_path"] == 1 and not block.sta_ok(c)


def test_sta_zero_arrival_fails():
    c = block.parse_sta(STA.replace("5.000   data arrival time", "0.000   data arrival time", 1))
    assert c["arrival_ns"] == 0.0 and not block.sta_ok(c)


@pytest.mark.parametrize("text", ["No paths found.\n", STA[:STA.index("data required time")]],
                         ids=["empty", "cut_before_slack"])
def test_sta_parser_rejects(text):
    with pytest.raises(ToolError):
        block.parse_sta(text)


# a clocked block's STA report as flow/sta.tcl writes it: sa13_block_cnt16 at typ, 5 ns clock on port clk,
# 17 registers (16 x sa13_dffr_x1, 1 x sa13_dff_x1)
CLOCKED = (CASES / "sta_clocked.rpt").read_text()


@pytest.mark.parametrize("check", ["max", "min"], ids=["setup", "hold"])
def test_block_slack_limit(check):
    """The clocked block's worst setup (hold) slack at the spec's clock: 0.000 passes, -0.001 fails."""
    assert block.timing_met(block.parse_checks(CLOCKED))
    at = re.sub(rf"^worst slack {check} \S+", f"worst slack {check} 0.000", CLOCKED, flags=re.M)
    past = re.sub(rf"^worst slack {check} \S+", f"worst slack {check} -0.001", CLOCKED, flags=re.M)
    key = "setup_slack_ns" if check == "max" else "hold_slack_ns"
    assert block.parse_checks(at)[key] == 0.0 and block.timing_met(block.parse_checks(at))
    assert block.parse_checks(past)[key] == -0.001 and not block.timing_met(block.parse_checks(past))


def test_clocked_report_without_a_part_is_refused():
    with pytest.raises(ToolError):
        block.parse_checks(CLOCKED[:CLOCKED.index("sa13: check_setup")])


# ------------------------------------------------------------------ pin access

X = pin_access.OFFSET + 2 * pin_access.PITCH         # a Metal2 track
M2_B, V1_B = 210, 220    # kit rules M2.b and V1.b (nm), written out: the limits under test


@pytest.mark.parametrize("gap,ok", [(0, True), (-1, False)], ids=["at_M2.b", "1nm_closer"])
def test_row_cell_pin_metal2_spacing(gap, ok):
    """A Metal1 pin on a track with the cell's Metal2 M2.b (+ gap nm) left of the router's via."""
    pin = db.Polygon(db.Box(X - 100, 0, X + 100, 1000))
    edge = X - pin_access.VIA_M2[0] - M2_B - gap
    m2 = db.Region(db.Box(edge - 500, -2000, edge, 3000))
    assert bool(pin_access.free_crossings(pin, m2, db.Region(), 10000)) is ok


@pytest.mark.parametrize("gap,ok", [(0, True), (-1, False)], ids=["at_V1.b", "1nm_closer"])
def test_row_cell_pin_via1_spacing(gap, ok):
    pin = db.Polygon(db.Box(X - 100, 0, X + 100, 1000))
    edge = X - pin_access.CUT - V1_B - gap
    via1 = db.Region(db.Box(edge - 190, -2000, edge, 3000))
    assert bool(pin_access.free_crossings(pin, db.Region(), via1, 10000)) is ok


@pytest.mark.parametrize("room,ok", [(0, True), (-1, False)], ids=["at_patch_length", "1nm_short"])
def test_row_cell_pin_patch_room(room, ok):
    """Cell Metal2 above and below the pin: the router's via needs M2.b around it and its
    minimum-area patch (0.57 from the via centre) M2.b from the Metal2 on one side, so the two
    Metal2 edges must be 0.315 + 0.57 + 0.21 = 1.095 um apart."""
    pin = db.Polygon(db.Box(X - 100, 0, X + 100, 1000))
    below = -(pin_access.VIA_M2[1] + M2_B)                  # the via at y=0 just clears it
    above = below + pin_access.VIA_M2[1] + M2_B + 570 + M2_B + room
    m2 = db.Region(db.Box(X - 600, below - 400, X + 600, below)) + db.Region(db.Box(X - 600, above, X + 600, above + 400))
    assert bool(pin_access.free_crossings(pin, m2, db.Region(), 10000)) is ok


LANDING_CELL = "sa13_xor2_gdi"


def _landings(first_width=720, first_gap=None):
    """Every signal pin of LANDING_CELL as a 0.20 high Metal2 landing on its own track; the first
    one first_width nm wide and, with first_gap, other Metal2 of the cell first_gap nm beyond
    M2.b above the router's Via2_XX on it."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(LANDING_CELL)
    m2, pin, lbl = ly.layer(10, 0), ly.layer(10, 2), ly.layer(10, 25)
    pins = t.CELLS[LANDING_CELL]["inputs"] + t.CELLS[LANDING_CELL]["outputs"]
    for k, p in enumerate(pins):
        x, y0 = pin_access.OFFSET + 2 * k * pin_access.PITCH, 3000 * k
        w = first_width if k == 0 else 720
        box = db.Box(x - w // 2, y0, x - w // 2 + w, y0 + 200)
        c.shapes(m2).insert(box)
        c.shapes(pin).insert(box)
        c.shapes(lbl).insert(db.Text(p, db.Trans(box.center().x, box.center().y)))
        if k == 0 and first_gap is not None:
            bottom = box.center().y + pin_access.VIA_M2[1] + M2_B + first_gap
            c.shapes(m2).insert(db.Box(x - 600, bottom, x + 600, bottom + 200))
    return ly


@pytest.mark.parametrize("width,ok", [(720, True), (715, False)], ids=["at_M2.d", "under_M2.d"])
def test_landing_area(width, ok):
    """0.720 x 0.200 = 0.144 um2 is M2.d exactly; 0.715 x 0.200 is under it."""
    first = t.CELLS[LANDING_CELL]["inputs"][0]
    assert pin_access.landing_problems(_landings(first_width=width), LANDING_CELL) == ([] if ok else [first])


@pytest.mark.parametrize("gap,ok", [(0, True), (-1, False)], ids=["at_M2.b", "1nm_closer"])
def test_landing_metal2_spacing(gap, ok):
    first = t.CELLS[LANDING_CELL]["inputs"][0]
    assert pin_access.landing_problems(_landings(first_gap=gap), LANDING_CELL) == ([] if ok else [first])


# ------------------------------------------------------------------ VDDmin search

def _search(coarse, passes):
    """adderbench's search on results from passes(vdd): the coarse sweep, then the fine points
    below its lowest passing one (the deck stops at the first failing point)."""
    res = [{"vdd": v, "pass": passes(v)} for v in coarse]
    lo = adderbench.vdd_min(res)
    fine = adderbench.fine_points(lo, res)
    tried = []
    for v in fine:
        tried.append({"vdd": v, "pass": passes(v)})
        if not tried[-1]["pass"]:
            break
    return fine, tried, adderbench.vdd_min(sorted(res + tried, key=lambda r: -r["vdd"]))


def test_vddmin_step_and_the_point_below():
    coarse = [1.08, 1.0, 0.8, 0.6, 0.5]
    fine, tried, vmin = _search(coarse, lambda v: v >= 0.56 - 1e-9)
    assert fine == [0.58, 0.56, 0.54, 0.52]
    assert all(a - b == pytest.approx(0.02) for a, b in zip([0.6] + fine, fine + [0.5]))
    assert vmin == 0.56
    # the point one step below the last passing one was tried, and failed
    assert tried[-1] == {"vdd": round(vmin - 0.02, 3), "pass": False}


def test_vddmin_needs_every_point_above_to_pass():
    """A failing point above a passing one ends the search there: 0.58 fails, 0.56 would pass."""
    fine, tried, vmin = _search([1.08, 1.0, 0.8, 0.6, 0.5], lambda v: v >= 0.6 - 1e-9 or abs(v - 0.56) < 1e-9)
    assert tried == [{"vdd": 0.58, "pass": False}] and vmin == 0.6


def test_vddmin_search_down_to_the_floor():
    # every coarse point passes: the fine points go down to 0.2 V in 20 mV steps
    fine, tried, vmin = _search([1.08, 1.0, 0.8, 0.6, 0.5, 0.4, 0.3], lambda v: v >= 0.24 - 1e-9)
    assert fine == [0.28, 0.26, 0.24, 0.22] and vmin == 0.24 and tried[-1] == {"vdd": 0.22, "pass": False}


# ------------------------------------------------------------------ characterisation accuracy guard

def _ref():
    keys = ("delay_rise", "delay_fall", "tran_rise", "tran_fall", "energy_rise", "energy_fall")
    return {k: [[1.0, 2.0], [3.0, 4.0]] for k in keys}


@pytest.mark.parametrize("key,tol", [("delay_rise", 0.02), ("tran_fall", 0.02), ("energy_rise", 0.05)])
@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "faster"])
def test_char_guard(key, tol, sign):
    """The fast settings 0.1 % inside the tolerance pass, 0.1 % past it fail, both directions
    (the energy entry is the arc's largest: the floor does not apply)."""
    ref = _ref()
    for err, ok in ((tol - 0.001, True), (tol + 0.001, False)):
        fast = {k: [row[:] for row in v] for k, v in ref.items()}
        fast[key][1][1] = ref[key][1][1] * (1 + sign * err)
        assert charlib.guard_differences(fast, ref) == ([] if ok else [(key, 1, 1, fast[key][1][1], ref[key][1][1])])


@pytest.mark.parametrize("sign", [1, -1])
def test_char_guard_energy_floor(sign):
    """An energy entry near zero is judged on 5 % of 5 % of the arc's largest energy (4.0 here)."""
    ref = _ref()
    ref["energy_fall"][0][0] = 0.04          # 1 % of the largest
    floor = 0.05 * 0.05 * 4.0
    for err, ok in ((floor * 0.98, True), (floor * 1.02, False)):
        fast = {k: [row[:] for row in v] for k, v in ref.items()}
        fast["energy_fall"][0][0] = 0.04 + sign * err
        assert (charlib.guard_differences(fast, ref) == []) is ok


@pytest.mark.parametrize("sign", [1, -1])
def test_char_guard_energy_floor_of_a_booked_share(sign):
    """A booked share of an edge (charlib.book_energy: what the loads add) is judged on 5 % of 5 %
    of the edge's largest energy, passed as scale (40.0 here, ten times the table's own largest)."""
    ref = _ref()
    ref["energy_fall"][0][0] = 0.04
    floor = 0.05 * 0.05 * 40.0
    for err, ok in ((floor * 0.98, True), (floor * 1.02, False)):
        fast = {k: [row[:] for row in v] for k, v in ref.items()}
        fast["energy_fall"][0][0] = 0.04 + sign * err
        assert (charlib.guard_differences(fast, ref, 40.0) == []) is ok


# ------------------------------------------------------------------ post-layout DC limits

@pytest.mark.parametrize("limit", [1e-6, 1e-9], ids=["tie_decap_1uA", "tap_fill_1nA"])
def test_postlayout_rail_and_tie_limits(limit):
    """The supply-current limits of the cells without a logic function, drawn or sourced (the sign
    of i(vdd) depends on the deck): 0.1 % inside passes, 0.1 % past fails, no measurement fails."""
    assert limit in (postlayout.IDD_MAX_CELL, postlayout.IDD_MAX_NO_DEVICES)
    for sign in (1, -1):
        assert postlayout.current_ok(sign * 0.999 * limit, limit)
        assert not postlayout.current_ok(sign * 1.001 * limit, limit)
    assert not postlayout.current_ok(None, limit)


def test_decap_capacitance_limit():
    """A decap's extracted C(VDD, VSS) at 90 % of its schematic's passes; 0.1 % less fails."""
    ref = 10e-15
    assert postlayout.DECAP_CAP_SHARE == 0.9
    assert postlayout.decap_cap_ok(0.9 * ref, ref) and postlayout.decap_cap_ok(1.5 * ref, ref)
    assert not postlayout.decap_cap_ok(0.899 * ref, ref)
    assert not postlayout.decap_cap_ok(None, ref) and not postlayout.decap_cap_ok(ref, None)


# ------------------------------------------------------------------ the second route (issue 14)

from sa13 import crossadder, crosscheck  # noqa: E402

XC_TOL = {"delay": 0.05, "transition": 0.05, "energy": 0.10, "leakage": 0.02, "fo4": 0.03, "cin_mean": 0.03}
XA_TOL = {"power": 0.03, "tpd": 0.05, "pdp": 0.06, "ripple": 0.03}


@pytest.mark.parametrize("key", sorted(XC_TOL))
@pytest.mark.parametrize("sign", [1, -1], ids=["lib_above", "lib_below"])
def test_crosscheck_tolerance(key, sign):
    """Liberty entry (and report figure) against the second simulation: 0.99 x the limit away
    passes, 1.01 x fails, on both sides; the limits are written out here."""
    tol = XC_TOL[key]
    assert crosscheck.TOL[key] == tol
    sim = 0.25
    assert crosscheck.row("c", "typ", key, "", sim * (1 + sign * 0.99 * tol), sim, crosscheck.TOL[key])["ok"]
    assert not crosscheck.row("c", "typ", key, "", sim * (1 + sign * 1.01 * tol), sim, crosscheck.TOL[key])["ok"]


@pytest.mark.parametrize("sign", [1, -1])
def test_crosscheck_energy_floor(sign):
    """An energy near zero is judged on 10 % of 5 % of the arc's largest entry (0.04 pJ here)."""
    assert crosscheck.TOL["energy_floor"] == 0.05
    floor = 0.05 * 0.04
    sim = 0.0001
    for err, ok in ((0.99 * 0.10 * floor, True), (1.01 * 0.10 * floor, False)):
        r = crosscheck.row("c", "typ", "e", "", sim + sign * err, sim, crosscheck.TOL["energy"], floor)
        assert r["ok"] is ok


def test_crosscheck_exact_entries():
    """timing_sense, function, max_capacitance, max_transition within the index: equal or not."""
    assert crosscheck.row("c", "typ", "timing_sense", "", "negative_unate", "negative_unate", None, exact=True)["ok"]
    assert not crosscheck.row("c", "typ", "timing_sense", "", "positive_unate", "negative_unate", None, exact=True)["ok"]
    assert not crosscheck.row("c", "typ", "max_capacitance", "", 0.5, 1.0, None, exact=True)["ok"]
    assert not crosscheck.row("c", "typ", "d", "", None, 1.0, 0.05)["ok"]


@pytest.mark.parametrize("tr,want", [((1.5, 3.0), 0.2), ((1.501, 3.0), None), ((0.7, 1.5), 0.5), ((0.7, 1.501), 0.2)])
def test_max_capacitance_rule(tr, want):
    """The largest 1-2-5 load whose transition is within 1.5 ns (the target is written out): at the
    target passes, 1 ps past fails."""
    assert crosscheck.largest_within((0.2, 0.5), tr, 1.5) == want


@pytest.mark.parametrize("key", sorted(XA_TOL))
@pytest.mark.parametrize("sign", [1, -1], ids=["result_above", "result_below"])
def test_crossadder_tolerance(key, sign):
    tol = XA_TOL[key]
    assert crossadder.TOL[key] == tol
    sim = 3.4e-10
    assert crossadder.row("c", "typ", key, sim * (1 + sign * 0.99 * tol), sim, crossadder.TOL[key])["ok"]
    assert not crossadder.row("c", "typ", key, sim * (1 + sign * 1.01 * tol), sim, crossadder.TOL[key])["ok"]


@pytest.mark.parametrize("at,below,ok", [(True, False, True), (False, False, False), (True, True, False)],
                         ids=["passes_at_fails_below", "fails_at", "passes_below"])
def test_crossadder_vddmin(at, below, ok):
    """VDDmin seen again: the levels pass at the result's VDDmin and fail 20 mV below, or it is wrong."""
    m = {"cell": "c", "corner": "typ", "levels_at": {0.54: at, 0.52: below}, "ripple": None,
         "nominal": {"p_tb": 1.0, "p_fa": 1.0, "tpd": 1.0, "pdp": 1.0, "levels_ok": True}}
    res = {"corners": {"typ": {"vdd_min": 0.54, "nominal": {"p_tb": 1.0, "p_fa": 1.0, "tpd": 1.0, "pdp_fa": 1.0,
                                                            "pass": True}}}}
    rows = {r["figure"]: r for r in crossadder.compare(m, res)}
    assert rows["vdd_min"]["ok"] is ok
    assert all(r["ok"] for f, r in rows.items() if f != "vdd_min")
