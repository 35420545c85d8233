"""Issue 29: a Liberty delay entry against the settled cell (../shared/cases/c-hybrid-held-input).

The case names a cell, a corner, an arc, a grid point of the tables and the side inputs. A deck
written here (not the characteriser's, not the cross-check's) starts from the DC operating point
with the related pin at its level before the edge (the input held, the cell settled), ramps the
pin once, and measures from its 50 % crossing to the output's last 50 % crossing. The Liberty
entry at that grid point (lib/, the committed file) must not be more than the case's tolerance
below the settled delay (issue 29: "at least the delay of the settled cell, or within the 10 %
tolerance of it"). The same deck at every side vector that sensitises the arc in that direction
gives the largest settled delay, which the entry (the worst over the vectors) must match within
the tolerance on both sides.
"""
import itertools
import json

import pytest

from sa13 import libparse, logic
from sa13 import template as t
from sa13.extract import netlist
from sa13.spice import CORNERS, END, header, instance, run_deck, subckt_ports
from sa13.tools import ToolError

from conftest import CASES  # noqa: E402

CASE = CASES / "c-hybrid-held-input"
FIELDS = ("cell", "corner", "model_section", "vdd", "temp_c", "arc", "index", "side_inputs", "settled_delay_ns",
          "tolerance")
# our deck against the case's own settled figure: step control and the solver's tolerances only
BENCH_TOL = 0.02


def load_case(folder):
    """The case's expected.json; a missing file or field stops with one message."""
    f = folder / "expected.json"
    if not f.exists():
        raise ToolError(f"{f} missing: the case folder ../shared/cases must lie beside the project")
    try:
        case = json.loads(f.read_text())
    except json.JSONDecodeError as e:
        raise ToolError(f"{f}: not JSON ({e})")
    missing = [k for k in FIELDS if k not in case]
    if missing:
        raise ToolError(f"{f}: fields {missing} missing")
    return case


def edge_of(case, side):
    """(input level before, output level before) of the case's edge at the side vector side: the
    output edge the Liberty entry names (cell_rise/cell_fall), the related pin's edge from the
    cell's function; None when the pin does not switch the output at side."""
    arc = case["arc"]
    fn = logic.functions(case["cell"])[arc["pin"]]
    out_after = {"cell_rise": 1, "cell_fall": 0}[arc["entry"]]
    for before in (0, 1):
        a = logic.evaluate(fn, {**side, arc["related_pin"]: before})
        b = logic.evaluate(fn, {**side, arc["related_pin"]: 1 - before})
        if a != b and b == out_after:
            return before, a
    return None


def settled_delay(case, side, workdir):
    """The settled delay (ns) of the case's edge at side: one transient from the DC operating point."""
    corner = CORNERS[case["corner"]]
    vdd = corner.vdd
    arc = case["arc"]
    got = edge_of(case, side)
    if got is None:
        raise ToolError(f"{case['cell']}: {arc['related_pin']} does not make {arc['pin']} {arc['entry']} at {side}")
    before, out_before = got
    slew = case["index"]["input_transition_ns"]
    ramp = slew / 0.6 * 1e-9                  # 20 %-80 % -> 0 %-100 %, a linear ramp
    t0, tstop = 0.1e-9, 0.1e-9 + slew / 0.6 * 1e-9 + 6e-9
    v0, v1 = before * vdd, (1 - before) * vdd
    path = netlist(case["cell"])
    ports = subckt_ports(path.read_text(), case["cell"])
    sup = t.supplies(case["cell"])
    bind = {sup["power"]: "vdd", sup["ground"]: "0", arc["related_pin"]: "in"}
    bind.update({p: f"s_{p}" for p in side})
    bind.update({o: ("out" if o == arc["pin"] else f"nc_{o}") for o in t.cell(case["cell"])["outputs"]})
    mid = 0.5 * vdd
    din, dout = ("rise" if before == 0 else "fall"), ("fall" if out_before else "rise")
    deck = [header(corner, f"held input {case['cell']} {arc['related_pin']}->{arc['pin']}"),
            f".include {path.resolve()}\n", f"Vdd vdd 0 {vdd}\n",
            f"Vin in 0 PWL(0 {v0} {t0:.6e} {v0} {t0 + ramp:.6e} {v1})\n",
            "".join(f"Vs_{p} s_{p} 0 {b * vdd}\n" for p, b in side.items()),
            instance("dut", case["cell"], ports, bind),
            f"Cl out 0 {case['index']['load_pf'] * 1e-12:.6e}\n",
            ".control\n", f"tran 1e-12 {tstop:.6e} 0 2e-12\n",
            f"meas tran d trig v(in) val={mid} {din}=1 targ v(out) val={mid} {dout}=LAST\n",
            f"meas tran vend find v(out) at={tstop - 1e-12:.6e}\n",
            'echo "@@ d $&d"\necho "@@ vend $&vend"\n', END, ".endc\n.end\n"]
    res = run_deck(workdir, "held", "".join(deck))
    if res.get("d") is None or res.get("vend") is None:
        raise ToolError(f"{case['cell']} at {side}: no delay measured (see {workdir})")
    if abs(res["vend"] - (1 - out_before) * vdd) > 0.1 * vdd:
        raise ToolError(f"{case['cell']} at {side}: output at {res['vend']:.3f} V, not settled (see {workdir})")
    return res["d"] * 1e9


def lib_entry(case, libdir=None):
    """The case's table entry at its grid point (ns) in the committed Liberty of its corner."""
    corner = CORNERS[case["corner"]]
    path = (libdir or t.ROOT / "lib") / f"sa13rings_{corner.lib_name}.lib"
    if not path.exists():
        raise ToolError(f"{path} missing")
    g = libparse.cell_from_text(path, case["cell"])
    if g is None:
        raise ToolError(f"{case['cell']} not in {path}")
    arc = case["arc"]
    pin = g.one("pin", arc["pin"])
    tg = next((x for x in (pin.find("timing") if pin else []) if x.attrs.get("related_pin") == arc["related_pin"]), None)
    tb = tg.table(arc["entry"]) if tg is not None else None
    if tb is None:
        raise ToolError(f"{case['cell']}: no {arc['entry']} of {arc['related_pin']}->{arc['pin']} in {path}")
    i1, i2, v = tb
    x, y = case["index"]["input_transition_ns"], case["index"]["load_pf"]
    hit = [(i, j) for i, a in enumerate(i1) for j, b in enumerate(i2) if abs(a - x) < 1e-9 and abs(b - y) < 1e-9]
    if not hit:
        raise ToolError(f"({x} ns, {y} pF) is not a grid point of {case['cell']} {arc['entry']} in {path}")
    return v[hit[0][0]][hit[0][1]]


def held_input_verdict(entry, settled, tol):
    """(ok, error): the entry at least the settled delay less tol of it (issue 29's criterion)."""
    err = (entry - settled) / settled
    return err >= -tol, err


def within_verdict(entry, settled, tol):
    """(ok, error): the entry within tol of the settled delay on both sides (a worst over vectors)."""
    err = (entry - settled) / settled
    return abs(err) <= tol, err


@pytest.fixture(scope="module")
def case():
    return load_case(CASE)


def test_case_names_our_corner(case):
    """The case's corner is the corner of that name here (model section, supply, temperature)."""
    c = CORNERS[case["corner"]]
    assert (c.mos, c.vdd, c.temp) == (case["model_section"], case["vdd"], case["temp_c"])


def test_liberty_entry_not_below_the_settled_cell(case, tmp_path):
    """c-hybrid-held-input: the entry against our settled deck at the case's vector, and our deck
    against the case's own settled figure (the bench itself)."""
    settled = settled_delay(case, case["side_inputs"], tmp_path)
    assert within_verdict(settled, case["settled_delay_ns"], BENCH_TOL)[0], \
        f"our settled deck gives {settled:.4f} ns, the case {case['settled_delay_ns']} ns"
    entry = lib_entry(case)
    ok, err = held_input_verdict(entry, settled, case["tolerance"])
    assert ok, f"{case['cell']} {case['arc']}: Liberty {entry} ns, settled {settled:.4f} ns ({100 * err:+.1f} %)"


def test_liberty_entry_is_the_worst_settled_vector(case, tmp_path):
    """The entry is the worst over the side vectors: within the tolerance of the largest settled delay
    over every vector at which the arc makes that edge (a least value for the greatest fails when the
    vectors differ by more than the tolerance; the two largest are listed)."""
    ins = [p for p in t.cell(case["cell"])["inputs"] if p != case["arc"]["related_pin"]]
    delays = {}
    for k, bits in enumerate(itertools.product((0, 1), repeat=len(ins))):
        side = dict(zip(ins, bits))
        if edge_of(case, side) is not None:
            delays[bits] = settled_delay(case, side, tmp_path / f"v{k}")
    assert len(delays) >= 2, f"{case['cell']}: fewer than two sensitising vectors: {delays}"
    entry = lib_entry(case)
    worst = max(delays.values())
    ok, err = within_verdict(entry, worst, case["tolerance"])
    assert ok, f"Liberty {entry} ns against the worst settled vector {worst:.4f} ns ({100 * err:+.1f} %): {delays}"


@pytest.mark.parametrize("entry,ok", [(0.424 * 0.9 * (1 - 1e-6), False), (0.424 * 0.9 * (1 + 1e-6), True),
                                      (0.424 * 2, True), (0.424 / 2, False)])
def test_verdict_at_its_limit(entry, ok):
    """Just below 10 % under the settled delay fails, just above passes; a larger entry passes."""
    assert held_input_verdict(entry, 0.424, 0.10)[0] is ok


@pytest.mark.parametrize("entry,ok", [(0.9 * (1 - 1e-6), False), (0.9 * (1 + 1e-6), True), (1.1 * (1 - 1e-6), True),
                                      (1.1 * (1 + 1e-6), False), (2.0, False), (0.5, False)])
def test_worst_verdict_both_sides(entry, ok):
    """The worst-vector check fails just past its tolerance on either side (a least value taken for
    the greatest, or a factor of 2), and passes just inside."""
    assert within_verdict(entry, 1.0, 0.10)[0] is ok


def test_the_found_fault_fails(case):
    """The Liberty entry the case found (f67528f) fails the verdict against the case's settled delay."""
    assert held_input_verdict(case["liberty_at_f67528f_ns"], case["settled_delay_ns"], case["tolerance"])[0] is False


def test_missing_case_stops(tmp_path):
    with pytest.raises(ToolError, match="missing"):
        load_case(tmp_path / "nothing")


def test_garbled_case_stops(tmp_path):
    (tmp_path / "expected.json").write_text('{"cell": "sa13_fa_hybrid"')
    with pytest.raises(ToolError, match="not JSON"):
        load_case(tmp_path)
    (tmp_path / "expected.json").write_text('{"cell": "sa13_fa_hybrid"}')
    with pytest.raises(ToolError, match="fields"):
        load_case(tmp_path)


def test_off_grid_point_stops(case):
    with pytest.raises(ToolError, match="not a grid point"):
        lib_entry({**case, "index": {"input_transition_ns": 0.21, "load_pf": 0.02}})


def test_missing_liberty_stops(case, tmp_path):
    with pytest.raises(ToolError, match="missing"):
        lib_entry(case, tmp_path)
