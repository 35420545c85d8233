"""Issue 13: the Liberty of the flip-flops (sa13/seqchar.py writes, sa13/libcheck.py checks).

The groups: ff, the clock pin, rising_edge and clear arcs (7x7), setup/hold and recovery/removal
(3x3 against the constrained pin's and the clock's slews), min_pulse_width, input capacitance,
leakage per state, internal power with the clock's. An independent deck re-simulates them (clk->Q
within 10 %; each constraint: the edge beyond the tabled value passes, the edge short of it fails),
OpenSTA times a register-to-register path with them, Yosys maps $dff/$adff onto them. Three damaged
copies (setup and hold swapped, a clk->Q table halved, a min_pulse_width doubled) are each caught,
and every tolerance has a case just inside and one just past its limit."""
import re

import pytest

from sa13 import libcheck, liberty, libparse, seqchar, spec
from sa13 import release
from sa13 import template as t
from sa13.spice import CORNERS as SPICE_CORNERS
from sa13.spice import END, run_deck
from sa13.tools import ToolError

CORNERS = ("typ", "slow", "fast")
FLOPS = [n for n in release.released_cells() if t.sequential(n)]
CLEARED = [n for n in FLOPS if t.ff(n)["clear"]]
S = spec.SEQ["constraint_slew_index_ns"]


@pytest.fixture(scope="module")
def libs():
    return {c: libparse.read(liberty.lib_path(c)) for c in CORNERS}


def _timing(pin, typ):
    return [g for g in pin.find("timing") if g.attrs.get("timing_type") == typ]


def _7x7(table):
    i1, i2, v = table
    return len(i1) == 7 and len(i2) == 7 and len(v) == 7 and all(len(r) == 7 for r in v)


# ------------------------------------------------------------------ what the groups hold

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", FLOPS)
def test_flop_group(libs, name, corner):
    cell = libs[corner].one("cell", name)
    assert cell is not None, f"{name} not in the {corner} Liberty"
    ff = t.ff(name)
    entry = t.cell(name)["ff"]
    assert cell.one("ff").args == ["IQ", "IQN"]
    assert {k: v for k, v in cell.one("ff").attrs.items()} == entry
    clk, d = cell.one("pin", ff["clock"]), cell.one("pin", ff["data"])
    assert clk.attrs.get("clock") == "true" and d.attrs.get("nextstate_type") == "data"
    for p in t.cell(name)["inputs"]:
        c = float(cell.one("pin", p).attrs["capacitance"])
        assert 0.0005 < c < 0.05, (p, c)
    # leakage per state: every reachable state once (the clear's asserted states hold 0 only)
    n_states = 2 ** (len(t.cell(name)["inputs"]) + 1) - (2 ** (len(t.cell(name)["inputs"]) - 1) if ff["clear"] else 0)
    whens = [g.attrs["when"] for g in cell.find("leakage_power")]
    assert len(whens) == len(set(whens)) == n_states
    assert all(float(g.attrs["value"]) > 0 for g in cell.find("leakage_power"))
    for o, fn in ff["state"].items():
        pin = cell.one("pin", o)
        assert pin.attrs["function"] == fn
        edge = _timing(pin, "rising_edge")
        assert len(edge) == 1 and edge[0].attrs["related_pin"] == ff["clock"]
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            i1, i2, v = edge[0].table(q)
            assert _7x7((i1, i2, v)) and i1 == spec.LIB["slew_index_ns"] and all(x > 0 for r in v for x in r)
            # a heavier load is never faster
            assert all(b >= a for r in v for a, b in zip(r, r[1:])), (o, q)
        power = [g for g in pin.find("internal_power") if g.attrs.get("related_pin") == ff["clock"]]
        assert len(power) == 1 and _7x7(power[0].table("rise_power")) and _7x7(power[0].table("fall_power"))
        if ff["clear"]:
            cl = [g for g in pin.find("timing") if g.attrs.get("related_pin") == ff["clear"]]
            assert len(cl) == 1 and cl[0].attrs["timing_type"] == ("clear" if fn == "IQ" else "preset")
            assert _7x7(cl[0].table("cell_fall" if fn == "IQ" else "cell_rise"))
    for typ in ("setup_rising", "hold_rising"):
        g = _timing(d, typ)
        assert len(g) == 1 and g[0].attrs["related_pin"] == ff["clock"]
        for tab in ("rise_constraint", "fall_constraint"):
            i1, i2, v = g[0].table(tab)
            assert i1 == S and i2 == S and len(v) == 3 and all(len(r) == 3 for r in v)
    mpw = _timing(clk, "min_pulse_width")
    assert len(mpw) == 1 and all(x > 0 for tab in ("rise_constraint", "fall_constraint")
                                 for x in [float(y) for y in mpw[0].one(tab).attrs["values"][0].split(",")])
    # the clock's own internal power: D held at Q, both states
    cp = clk.find("internal_power")
    assert len(cp) == 2 and len({g.attrs["when"] for g in cp}) == 2
    for g in cp:
        for tab in ("rise_power", "fall_power"):
            idx, vals = (g.one(tab).attrs[k][0].split(",") for k in ("index_1", "values"))
            assert len(idx) == len(vals) == 7
    if ff["clear"]:
        rn = cell.one("pin", ff["clear"])
        for typ in ("recovery_rising", "removal_rising"):
            g = _timing(rn, typ)
            assert len(g) == 1 and g[0].table("rise_constraint")[0] == S
        assert len(_timing(rn, "min_pulse_width")) == 1


def test_flops_are_released_and_listed():
    """The cell table's flip-flops are in the released set (no release gate) and the list is not empty."""
    assert FLOPS and set(FLOPS) == {n for n in t.CELLS if t.sequential(n)}


@pytest.mark.parametrize("corner", CORNERS)
def test_header_states_the_criterion(corner):
    got = liberty.seq_header_values(liberty.lib_path(corner).read_text())
    want = {k: spec.SEQ[k] for k in ("pushout", "resolution_halvings", "bracket_margin_ns", "constraint_load_fraction")}
    assert got == pytest.approx(want)


def test_combinational_text_has_no_flop_header():
    """A Liberty of combinational cells only is written as before: no flip-flop templates, no criterion."""
    text = liberty.liberty("x", SPICE_CORNERS["typ"], [], {})
    assert "constraint_3x3" not in text and "Flip-flops" not in text and liberty.seq_header_values(text) is None


# ------------------------------------------------------------------ re-simulation

@pytest.mark.parametrize("name", FLOPS)
def test_clock_and_clear_arcs_resimulate(name, tmp_path):
    rows, _ = libcheck.resimulate_seq(name, liberty.lib_path("typ"), workdir=tmp_path, constraints=())
    types = {r["arc"].split()[-1] for r in rows}
    assert types == ({"rising_edge", "clear", "preset"} if name in CLEARED else {"rising_edge"})
    assert {r["point"] for r in rows} == {"grid", "off-grid"}
    bad = [r for r in rows if not r["pass"]]
    assert not bad, bad


@pytest.mark.parametrize("name", FLOPS)
def test_constraints_resimulate(name, tmp_path):
    _, rows = libcheck.resimulate_seq(name, liberty.lib_path("typ"), workdir=tmp_path, edges=())
    want = {"setup_rising rise_constraint", "setup_rising fall_constraint", "hold_rising rise_constraint",
            "hold_rising fall_constraint", "min_pulse_width CLK rise_constraint", "min_pulse_width CLK fall_constraint"}
    if name in CLEARED:
        rn = t.ff(name)["clear"]
        want |= {"recovery_rising rise_constraint", "removal_rising rise_constraint", f"min_pulse_width {rn} fall_constraint"}
    assert {r["quantity"] for r in rows} == want
    bad = [r for r in rows if not r["pass"]]
    assert not bad, bad


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_a_register_to_register_path(corner, tmp_path):
    ok, bad, out = libcheck.sta_regreg_check(liberty.lib_path(corner), tmp_path)
    assert ok, (bad, out[-3000:])


def test_yosys_maps_dff_and_adff(tmp_path):
    ok, cells, mismatches, log = libcheck.yosys_dff_check(liberty.lib_path("typ"), tmp_path)
    assert ok, (cells, mismatches, log[-2000:])
    assert set(FLOPS) <= set(cells) and mismatches == 0


def test_yosys_check_sees_a_lost_clear(tmp_path, monkeypatch):
    """The same simulation with the clear of every mapped flop tied off (RN to 1) differs from the RTL."""
    real = libcheck.run

    def cut(cmd, **kw):
        if "iverilog" in str(cmd[0]):
            net = [c for c in cmd if str(c).endswith("flops_mapped.v")][0]
            text = net.read_text()
            net.write_text(re.sub(r"\.RN\(([^()]*)\)", ".RN(1'b1)", text))
        return real(cmd, **kw)
    monkeypatch.setattr(libcheck, "run", cut)
    ok, cells, mismatches, _ = libcheck.yosys_dff_check(liberty.lib_path("typ"), tmp_path)
    assert not ok and mismatches and mismatches > 0


# ------------------------------------------------------------------ damaged copies

def _blocks(text, anchor):
    """(start, end) of the innermost brace group around each occurrence of anchor."""
    out = []
    for m in re.finditer(re.escape(anchor), text):
        i, depth = m.start(), 0
        while True:
            if text[i] == "}":
                depth += 1
            elif text[i] == "{":
                if depth == 0:
                    break
                depth -= 1
            i -= 1
        j, depth = i, 0
        while True:
            if text[j] == "{":
                depth += 1
            elif text[j] == "}":
                depth -= 1
                if depth == 0:
                    break
            j += 1
        out.append((text.rfind("\n", 0, i) + 1, j + 1))
    return out


def _damaged(tmp_path, name, change):
    """A copy of the typ Liberty whose group of name is change(group text)."""
    src = liberty.lib_path("typ").read_text()
    group = liberty.cell_group(src, name)
    new = change(group)
    assert new != group
    p = tmp_path / "damaged.lib"
    p.write_text(src.replace(group, new))
    return p


def _scale_values(block, k):
    def sub(m):
        return "values (" + re.sub(r"-?\d[\d.]*(?:e-?\d+)?", lambda n: liberty.fmt(float(n.group(0)) * k), m.group(1)) + ");"
    return re.sub(r"values \((.*?)\);", sub, block, flags=re.S)


def test_swapped_setup_and_hold_are_caught(tmp_path):
    name = FLOPS[0]

    def swap(g):
        (a0, a1), = _blocks(g, "timing_type : setup_rising;")
        (b0, b1), = _blocks(g, "timing_type : hold_rising;")
        va = re.findall(r"values \(.*?\);", g[a0:a1], re.S)
        vb = re.findall(r"values \(.*?\);", g[b0:b1], re.S)
        assert va != vb
        sa, sb = g[a0:a1], g[b0:b1]
        for x, y in zip(va, vb):
            sa, sb = sa.replace(x, "\0" + y, 1), sb.replace(y, "\0" + x, 1)
        sa, sb = sa.replace("\0", ""), sb.replace("\0", "")
        return g[:a0] + sa + g[a1:b0] + sb + g[b1:] if a0 < b0 else g[:b0] + sb + g[b1:a0] + sa + g[a1:]
    lib = _damaged(tmp_path, name, swap)
    _, rows = libcheck.resimulate_seq(name, lib, workdir=tmp_path / "sim", edges=(),
                                      constraints=("setup_rising", "hold_rising"))
    assert rows and not all(r["pass"] for r in rows), "setup and hold swapped: the re-simulation passed"


def test_halved_clk_to_q_is_caught(tmp_path):
    name = FLOPS[0]
    q = next(o for o, f in t.ff(name)["state"].items() if f == "IQ")

    def halve(g):
        (p0, p1), = _blocks(g, 'function : "IQ";')                 # the Q pin's group
        pin = g[p0:p1]
        (t0, t1), = _blocks(pin, "timing_type : rising_edge;")
        tim = pin[t0:t1]
        c0 = tim.index("cell_rise (delay_7x7)")
        c1 = tim.index(");", tim.index("values (", c0)) + 2
        tim = tim[:c0] + _scale_values(tim[c0:c1], 0.5) + tim[c1:]
        return g[:p0] + pin[:t0] + tim + pin[t1:] + g[p1:]
    lib = _damaged(tmp_path, name, halve)
    rows, _ = libcheck.resimulate_seq(name, lib, workdir=tmp_path / "sim", edges=("rising_edge",), constraints=())
    bad = [r for r in rows if not r["pass"]]
    assert bad and all(r["quantity"] == "cell_rise" and r["arc"].startswith(f"{t.ff(name)['clock']}->{q}") for r in bad)


def test_doubled_min_pulse_width_is_caught(tmp_path):
    name = FLOPS[0]

    def double(g):
        (a0, a1), = _blocks(g, "timing_type : min_pulse_width;")[:1]
        return g[:a0] + _scale_values(g[a0:a1], 2.0) + g[a1:]
    lib = _damaged(tmp_path, name, double)
    _, rows = libcheck.resimulate_seq(name, lib, workdir=tmp_path / "sim", edges=(), constraints=("min_pulse_width",))
    clk = t.ff(name)["clock"]
    bad = [r for r in rows if not r["pass"]]
    assert bad and all(r["quantity"].startswith(f"min_pulse_width {clk}") for r in bad)
    assert all(r["safe"] and r["unsafe"] for r in bad)      # caught because a narrower pulse still works


# ------------------------------------------------------------------ every tolerance at its limit

def test_edge_resimulation_tolerance():
    """clk->Q and the clear arc use the combinational tolerance (10 %)."""
    assert libcheck.resim_error(1.099, 1.0)[1] and libcheck.resim_error(0.901, 1.0)[1]
    assert not libcheck.resim_error(1.105, 1.0)[1] and not libcheck.resim_error(0.895, 1.0)[1]


def test_capture_criterion_at_its_limit():
    """A capture passes up to 1.10 x the reference delay and needs the 90 %/10 % level at the end."""
    vdd, ref = 1.2, {"Q": 200e-12, "QN": 250e-12}
    want, ends = {"Q": 1, "QN": 0}, {"Q": 1.2, "QN": 0.0}
    inside = {o: 1.10 * r * 0.999 for o, r in ref.items()}
    assert libcheck.capture_passes(inside, ref, ends, want, vdd)
    for o in ref:
        assert not libcheck.capture_passes({**inside, o: 1.10 * ref[o] * 1.001}, ref, ends, want, vdd)
        assert not libcheck.capture_passes({**inside, o: None}, ref, ends, want, vdd)     # no crossing
    assert libcheck.capture_passes(inside, ref, {"Q": 0.9 * vdd + 0.001, "QN": 0.1 * vdd - 0.001}, want, vdd)
    assert not libcheck.capture_passes(inside, ref, {"Q": 0.9 * vdd - 0.001, "QN": 0.0}, want, vdd)
    assert not libcheck.capture_passes(inside, ref, {"Q": 1.2, "QN": 0.1 * vdd + 0.001}, want, vdd)


def test_removal_criterion_at_its_limit():
    vdd, keep = 1.2, {"Q": 0, "QN": 1}
    assert libcheck.stays({"Q": 0.12 - 0.001, "QN": 1.08 + 0.001}, keep, vdd)
    assert not libcheck.stays({"Q": 0.12 + 0.001, "QN": 1.2}, keep, vdd)
    assert not libcheck.stays({"Q": 0.0, "QN": 1.08 - 0.001}, keep, vdd)


def test_constraint_margin_and_judgement():
    """The re-simulated edges lie 10 % of the value beyond it, at least 10 ps; the value holds when
    the safe edge passes and the unsafe one fails."""
    assert libcheck.constraint_margin(0.2) == pytest.approx(0.02)
    assert libcheck.constraint_margin(-0.3) == pytest.approx(0.03)
    assert libcheck.constraint_margin(0.05) == pytest.approx(0.01) == libcheck.constraint_margin(0.0)
    assert libcheck.constraint_margin(0.101) > 0.0101 > libcheck.constraint_margin(0.099)
    assert libcheck.constraint_judgement(True, False)
    assert not libcheck.constraint_judgement(True, True)       # the table is pessimistic beyond the margin
    assert not libcheck.constraint_judgement(False, False)     # the table is optimistic
    assert not libcheck.constraint_judgement(False, True)


def test_sta_report_agreement_at_its_limit():
    """OpenSTA's 4-digit figures against the Liberty: 1.5e-4 ns + 0.1 % of the value."""
    for want in (0.03, 0.2, -0.05):
        tol = 1.5e-4 + 1e-3 * abs(want)
        assert libcheck.report_agrees(want + 0.99 * tol, want) and libcheck.report_agrees(want - 0.99 * tol, want)
        assert not libcheck.report_agrees(want + 1.01 * tol, want) and not libcheck.report_agrees(want - 1.01 * tol, want)


def test_search_criterion_in_ngspice_at_its_limit(tmp_path):
    """The deck text the constraint search judges with (seqchar.capture_lines, stay_lines), run by
    ngspice on waveforms whose delay and levels sit just inside and just past each limit; the
    margin q the search steers by is 1 at the delay (excursion) limit: at most 1 exactly where
    that part of the criterion passes."""
    vdd = 1.2
    runs = []   # (Q pwl, QN pwl, limits (Q, QN), kind, expect ok, expect q <= 1)
    up = lambda end: f"0 0 1e-9 0 1.1e-9 {end}"                    # crosses 0.6 V at 1.05 ns (end 1.2)
    down = lambda end: f"0 {vdd} 1e-9 {vdd} 1.1e-9 {end}"
    d = 1.05e-9
    runs.append((up(vdd), down(0), (d * 1.001, d * 1.001), "capture", 1, 1))
    runs.append((up(vdd), down(0), (d * 0.999, d * 1.001), "capture", 0, 0))      # Q 0.1 % late
    runs.append((up(vdd), down(0), (d * 1.001, d * 0.999), "capture", 0, 0))      # QN 0.1 % late
    d9 = 1e-9 + 0.1e-9 * 0.6 / (0.9 * vdd + 0.001)                                 # 50 % of a 1.081 V ramp
    runs.append((up(0.9 * vdd + 0.001), down(0), (d9 * 1.001, d * 1.001), "capture", 1, 1))
    d9 = 1e-9 + 0.1e-9 * 0.6 / (0.9 * vdd - 0.001)
    runs.append((up(0.9 * vdd - 0.001), down(0), (d9 * 1.001, d * 1.001), "capture", 0, 1))  # Q ends below 90 %
    runs.append((up(vdd), down(0.1 * vdd + 0.001), (d * 1.001, 1.2e-9), "capture", 0, 1))  # QN ends above 10 %
    bump = lambda top: f"0 0 1e-9 0 1.1e-9 {top} 1.2e-9 0"
    runs.append((bump(0.1 * vdd - 0.001), f"0 {vdd}", None, "stay", 1, 1))
    runs.append((bump(0.1 * vdd + 0.001), f"0 {vdd}", None, "stay", 0, 0))
    runs.append((bump(0), f"0 {vdd} 1e-9 {vdd} 1.1e-9 {0.9 * vdd - 0.001} 1.2e-9 {vdd}", None, "stay", 0, 0))
    L = ["* search criterion\n", "Vq out_Q 0 0\nVqn out_QN 0 0\nR1 out_Q 0 1e6\nR2 out_QN 0 1e6\n", ".control\n",
         "let lq = 0\nlet lqn = 0\n"]
    for k, (q, qn, lim, kind, *_) in enumerate(runs):
        L.append(f"alter @vq[pwl] = [ {q} ]\nalter @vqn[pwl] = [ {qn} ]\n")
        if lim:
            L.append(f"let lq = {lim[0]:.9e}\nlet lqn = {lim[1]:.9e}\n")
        L.append("tran 1e-12 3e-9 0 1e-12\n")
        if kind == "capture":
            L.append(seqchar.capture_lines(["Q", "QN"], {"Q": 1, "QN": 0}, 0.0, 0.5e-9, 2.9e-9, vdd,
                                           {"Q": "lq", "QN": "lqn"}))
        else:
            L.append(seqchar.stay_lines(["Q", "QN"], {"Q": 0, "QN": 1}, 0.5e-9, 2.9e-9, vdd))
        L.append(f"echo \"@@ ok{k} $&ok\"\necho \"@@ q{k} $&q\"\ndestroy all\n")
    res = run_deck(tmp_path, "criterion", "".join(L) + END + ".endc\n.end\n")
    assert [int(res[f"ok{k}"]) for k in range(len(runs))] == [r[4] for r in runs]
    assert [int(res[f"q{k}"] <= 1) for k in range(len(runs))] == [r[5] for r in runs]


# ------------------------------------------------------------------ the constraint search

def _search_deck(tmp_path, cases):
    """seqchar.search_lines run by ngspice with a verdict computed from the offset x itself (a
    limit X0: x >= X0 passes) instead of a flip-flop: [(lo, hi, guess, near, q expression in x)]."""
    L = ["* search\nV1 a 0 1\nR1 a 0 1e3\n.control\n", seqchar.search_head(len(cases))]
    for k, (lo, hi, x0, guess, near, q) in enumerate(cases):
        verdict = f"let ok = x ge {x0:.9e}\nlet q = {q.format(x0=f'{x0:.9e}')}\n"
        L.append(seqchar.search_lines(k, lo, hi, guess, near, "tran 1e-12 2e-12\n", verdict))
    return run_deck(tmp_path, "search", "".join(L) + END + ".endc\n.end\n")


EXP_Q = "exp(({x0} - x) / 20e-12)"          # ln q linear in x, 1 at the limit


def _within(got, dl):
    """The passing and failing offsets within dl, to the 6 digits ngspice prints them with."""
    return got["value"] - got["lo"] <= dl + 1e-5 * (abs(got["value"]) + abs(got["lo"]))


def test_search_closes_within_the_resolution(tmp_path):
    """Limits across the bracket, with guesses near and far, and a margin that helps, one that
    tells nothing (always beyond the usable range) and one that points the wrong way: every search
    ends with a passing offset at or above the limit and a failing one below it, within
    (hi - lo) / 2**STEPS, inside the run cap."""
    lo, hi = -0.6e-9, 0.6e-9
    dl = (hi - lo) / 2 ** seqchar.STEPS
    x0s = [lo + 0.3 * dl, -0.3512345678e-9, -1.0123456e-12, 0.0, 0.1234567891e-9, hi - 1.5 * dl]
    qs = [EXP_Q, "1e10", "exp((x - {x0}) / 20e-12)"]
    cases = [(lo, hi, x0, guess, near, q) for x0 in x0s for q in qs
             for guess, near in ((None, "edge"), (f"{x0 + 3 * dl:.9e}", "inside"), (f"{x0 - 200 * dl:.9e}", "edge"))]
    res = _search_deck(tmp_path, cases)
    for k, (lo_, hi_, x0, guess, near, q) in enumerate(cases):
        got = seqchar.search_result(res, k, lo_, f"case {k}")
        tol = 1e-5 * abs(x0)          # the 6 digits ngspice prints
        assert got["lo"] < x0 + tol and x0 <= got["value"] + tol and _within(got, dl), (k, got, x0)
        assert got["runs"] < 4 * seqchar.STEPS
        if q == EXP_Q and guess and near == "inside":
            assert got["runs"] <= 4, (k, got)          # a near guess and a telling margin: a few runs


def test_search_refuses_a_limit_below_its_bracket(tmp_path):
    """A limit below the bracket's low end (every offset passes) is refused; one just above it is found."""
    lo, hi = -0.6e-9, 0.6e-9
    dl = (hi - lo) / 2 ** seqchar.STEPS
    res = _search_deck(tmp_path, [(lo, hi, lo - 0.1 * dl, None, "edge", EXP_Q), (lo, hi, lo + 0.1 * dl, None, "edge", EXP_Q)])
    with pytest.raises(ToolError, match="no offset in the bracket failed"):
        seqchar.search_result(res, 0, lo, "below")
    got = seqchar.search_result(res, 1, lo, "inside")
    assert got["lo"] == pytest.approx(lo, abs=1e-15) and _within(got, dl)


def test_search_result_at_its_limit():
    """The printed search: a and b within dl (to the 6 printed digits) passes; 0.1 % further, no
    failing offset, the low end reached, or a value missing is refused."""
    dl = 1.0e-12
    good = {"c0b": 5e-12, "c0a": 4e-12, "c0w": dl, "c0at": 1, "c0fails": 3, "c0n": 5, "c0dl": dl, "c0bad": 0}
    assert seqchar.search_result(good, 0, -1e-9, "x")["value"] == 5e-12
    assert seqchar.search_result({**good, "c0w": dl * 1.00009}, 0, -1e-9, "x")
    for bad, msg in (({"c0w": dl * 1.001}, "apart"), ({"c0at": 0}, "no offset"), ({"c0bad": 1}, "no offset"),
                     ({"c0b": None}, "no result")):
        with pytest.raises(ToolError, match=msg):
            seqchar.search_result({**good, **bad}, 0, -1e-9, "x")


# ------------------------------------------------------------------ the cell table's roles

def test_leakage_states():
    class B:
        def __init__(self, name):
            self.ff = t.ff(name)
            self.nl = type("N", (), {"inputs": t.cell(name)["inputs"]})()
            self.clear = self.ff["clear"]
    for n in FLOPS:
        sts = seqchar.states(B(n))
        assert len(sts) == len({seqchar.state_key(B(n), s) for s in sts}) == (12 if t.ff(n)["clear"] else 8)


FF = {"clocked_on": "CLK", "next_state": "D"}


@pytest.mark.parametrize("change,msg", [
    ({"inputs": ["CLK", "D", "SN"], "ff": {**FF, "preset": "!SN"}}, "ff must be"),
    ({"ff": {**FF, "clocked_on": "!CLK"}}, "ff must be"),
    ({"inputs": ["CLK", "D", "RN"], "ff": {**FF, "next_state": "D&RN"}}, "ff must be"),
    ({"inputs": ["CLK", "D", "SE"], "ff": FF}, "have no role"),
    ({"function": {"Q": "IQ", "QN": "!D"}}, "IQ or IQN"),
    ({"inputs": ["CLK", "D", "RN"], "ff": {**FF, "clear": "!CLK"}}, "ff must be"),
], ids=["preset", "falling_clock", "data_function", "input_without_role", "output_function", "clock_as_clear"])
def test_a_flop_the_sweeps_do_not_cover_is_refused(monkeypatch, change, msg):
    base = {**t.cell(FLOPS[0]), "inputs": ["CLK", "D"], "outputs": ["Q", "QN"], "clock": "CLK", "ff": FF,
            "function": {"Q": "IQ", "QN": "IQN"}}
    monkeypatch.setitem(t.CELLS, "sa13_x", base)
    assert t.ff("sa13_x")["clock"] == "CLK"          # the base is a flop the sweeps cover
    monkeypatch.setitem(t.CELLS, "sa13_x", {**base, **change})
    with pytest.raises(t.CellError, match=msg):
        t.ff("sa13_x")


# ------------------------------------------------------------------ speed settings against the fine reference

def test_flop_sweep_fast_settings_match_the_fine_reference(tmp_path):
    """The clk->Q sweep of the first flip-flop at the table's four corners, typ: charlib.FAST
    against charlib.REFERENCE (1 ps largest step), delays and transitions within 2 %, energies
    within 5 % (charlib.guard_differences, the combinational guard)."""
    from sa13 import charlib
    from sa13.spice import CORNERS as C
    name = FLOPS[0]
    nl = charlib.Netlist.extracted(name)
    loads = seqchar.index_loads(nl, tmp_path / "probe", charlib.FAST)
    slews, loads = [charlib.SLEWS[0], charlib.SLEWS[-1]], [loads[0], loads[-1]]
    got = {}
    for label, sim in (("fast", charlib.FAST), ("ref", charlib.REFERENCE)):
        b = seqchar.Bench(nl, C["typ"], sim, tmp_path / label)
        seqchar.probe(b)
        got[label] = (seqchar.edge_arcs(b, seqchar.leakage(b), slews, loads), b.stats["timepoints"])
    assert got["fast"][1] * 3 < got["ref"][1], (got["fast"][1], got["ref"][1])
    for fast, ref in zip(got["fast"][0], got["ref"][0]):
        keys = [k for k in ref if k.startswith(("delay", "tran", "energy"))]
        bad = charlib.guard_differences({k: fast[k] for k in keys}, {k: ref[k] for k in keys})
        assert not bad, (ref["out"], bad)
