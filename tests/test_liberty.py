"""Issue 3: the committed Liberty files: coverage, readers, determinism, accuracy."""
import re
import shutil

import pytest

from sa13 import charlib, libcheck, liberty, libparse, logic
from sa13 import release
from sa13 import template as t

CORNERS = ("typ", "slow", "fast")


@pytest.fixture(scope="module")
def libs():
    return {c: libparse.read(liberty.lib_path(c)) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_every_table_cell_is_in_the_liberty(libs, corner):
    have = set(libcheck.lib_cells(libs[corner]))
    missing = [n for n in release.released_cells() if n not in have]
    assert not missing, f"not characterised: {missing}"


@pytest.mark.parametrize("corner", CORNERS)
def test_function_sense_and_tables(libs, corner):
    for cell in libs[corner].find("cell"):
        n = cell.args[0]
        spec = t.CELLS[n]
        assert abs(float(cell.attrs["area"]) - t.width_um(n) * t.ROW_H) < 1e-3
        assert {g.args[0] for g in cell.find("pg_pin")} == {"VDD", "VSS"}
        fns = logic.functions(n) if spec.get("outputs") else {}
        for o, f in fns.items():
            pin = cell.one("pin", o)
            assert pin.attrs["function"] == f
            for tim in pin.find("timing"):
                # a flip-flop's clear arc has the falling table only (tests/test_seq_liberty.py)
                i1, i2, v = tim.table("cell_rise") or tim.table("cell_fall")
                assert len(i1) == 7 and len(i2) == 7 and len(v) == 7 and all(len(r) == 7 for r in v)
                assert all(x > 0 for r in v for x in r)
        if t.sequential(n):     # its arcs come from its ff group, not from a function
            continue
        for a in charlib.Netlist.extracted(n).arcs() if spec.get("inputs") else []:
            tim = [g for g in cell.one("pin", a[1]).find("timing") if g.attrs["related_pin"] == a[0]]
            assert tim and tim[0].attrs["timing_sense"] == a[2]
        for p in spec.get("inputs", []):
            c = float(cell.one("pin", p).attrs["capacitance"])
            assert 0.0005 < c < 0.05


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads(corner, tmp_path):
    ok, out, n = libcheck.sta_check(liberty.lib_path(corner), tmp_path)
    assert ok, out
    assert n == len(libcheck.lib_cells(libparse.read(liberty.lib_path(corner))))


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads(corner):
    ok, out = libcheck.yosys_check(liberty.lib_path(corner))
    assert ok, out


REGEN = t.BUILD / "lib-regen"


@pytest.mark.parametrize("corner", CORNERS)
def test_full_regeneration_equals_committed(corner):
    """make lib-regen (part of make test) characterises every released cell at three corners again,
    nothing cached, into build/lib-regen/: each file equals the committed one byte for byte."""
    new = REGEN / liberty.lib_path(corner).name
    assert new.exists(), f"{new} missing: run make lib-regen (make test does)"
    bad = libcheck.regeneration_differences(new.read_text(), liberty.lib_path(corner).read_text(), release.released_cells())
    assert not bad, f"{new.name}: differs from lib/ in {bad}"


def test_update_mode_reproduces_the_committed_files(tmp_path):
    """`python -m sa13 liberty CELL` simulates CELL again and keeps every other released cell's
    group from lib/: the three files it writes equal the committed ones."""
    paths, bench = charlib.write_libs(["sa13_inv_x1"], jobs=2, out_dir=tmp_path, update=True, work=tmp_path / "w")
    assert not bench["failed"] and bench["cells"] == 1
    for p in paths:
        assert p.read_text() == (liberty.LIB_DIR / p.name).read_text(), f"{p.name}: differs from lib/"


# the flip-flops' arcs and constraints are re-simulated in tests/test_seq_liberty.py
TIMED = [n for n, c in release.released_cells().items() if c.get("inputs") and c.get("outputs") and not t.sequential(n)]


@pytest.mark.parametrize("name", TIMED)
def test_accuracy_resimulation(name, tmp_path):
    rows = libcheck.resimulate(name, liberty.lib_path("typ"), workdir=tmp_path)
    assert {r["point"] for r in rows} == {"grid", "off-grid"}
    bad = [r for r in rows if not r["pass"]]
    assert not bad, bad


def test_halved_delay_is_caught(tmp_path):
    src = liberty.lib_path("typ").read_text()
    name = "sa13_inv_x1"
    lib = libparse.parse(src)
    cell = lib.one("cell", name)
    i1, i2, v = cell.one("pin", "Y").find("timing")[0].table("cell_rise")
    start = src.index(f"cell ({name})")
    k = src.index("cell_rise", start)
    vk = src.index("values", k)
    rows_start = src.index('"', vk)
    # row 3 of the values: halve its element 3 (the grid point the check re-simulates)
    pos = rows_start
    for _ in range(3):
        pos = src.index('"', src.index('"', pos + 1) + 1)
    row_end = src.index('"', pos + 1)
    row = src[pos + 1:row_end].split(", ")
    assert float(row[3]) == v[3][3]
    row[3] = liberty.fmt(float(row[3]) / 2)
    bad = src[:pos + 1] + ", ".join(row) + src[row_end:]
    p = tmp_path / "halved.lib"
    p.write_text(bad)
    rows = libcheck.resimulate(name, p, workdir=tmp_path / "sim")
    assert not all(r["pass"] for r in rows), "a halved delay passed the re-simulation check"


@pytest.mark.parametrize("corner", CORNERS)
def test_withheld_cells_are_not_in_the_liberty(libs, corner):
    have = set(libcheck.lib_cells(libs[corner]))
    leaked = [n for n, _ in release.withheld_cells() if n in have]
    assert not leaked, f"in the Liberty but not released: {leaked}"


def test_update_mode_refuses_an_unreleased_cell(tmp_path):
    with pytest.raises(charlib.ToolError, match="not released"):
        charlib.write_libs(["sa13_no_such_cell"], jobs=1, out_dir=tmp_path, update=True)


def test_an_aborted_sweep_point_is_rerun_with_gear(tmp_path, monkeypatch):
    """A point whose transient aborts (its measurements missing) is simulated again alone with
    Gear integration; the other points keep the first run's values."""
    from sa13.spice import CORNERS
    real, decks = charlib.run_deck, []

    def flaky(wd, name, text, **kw):
        decks.append(text)
        out = real(wd, name, text, **kw)
        if len(decks) == 1:                      # the first deck "aborts" at point p0_1
            out.update({k: None for k in out if k.startswith("p0_1")})
        return out

    monkeypatch.setattr(charlib, "run_deck", flaky)
    nl = charlib.Netlist.extracted("sa13_inv_x1")
    p, o, sense, cases = nl.arcs()[0]
    vec, up = cases[0]
    q, st = charlib.sweep(nl, p, {o: up}, vec, CORNERS["typ"], [0.04], [0.002, 0.01], tmp_path)
    q = q[o]
    assert st["transients"] == 4 and len(decks) == 2     # two points, each edge a transient
    assert ".option method=gear" in decks[1] and "p0_1d1" in decks[1] and "p0_0d1" not in decks[1]
    assert all(v is not None and v > 0 for v in q["delay_rise"][0] + q["delay_fall"][0])
    monkeypatch.setattr(charlib, "run_deck", real)
    q0, _ = charlib.sweep(nl, p, {o: up}, vec, CORNERS["typ"], [0.04], [0.002, 0.01], tmp_path / "ref")
    q0 = q0[o]
    assert q0["delay_rise"][0][0] == q["delay_rise"][0][0]            # untouched point
    assert abs(q0["delay_rise"][0][1] / q["delay_rise"][0][1] - 1) < 0.02  # Gear agrees closely


def _fake(functions, inputs=("A", "B", "CI")):
    outs = list(functions)
    text = f".subckt fake {' '.join(inputs)} {' '.join(outs)} VDD VSS\n.ends\n"
    return charlib.Netlist("fake", text, list(inputs), outs, functions)


def _edge_tables(outs, sw, rise_edge, fall_edge):
    """Sweep results of one edge as sweep() gives them: every output the whole edge's energy."""
    q = {}
    for o in outs:
        e_up, e_dn = ("energy_rise", "energy_fall") if sw[o] else ("energy_fall", "energy_rise")
        q[o] = {e_up: [row[:] for row in rise_edge], e_dn: [row[:] for row in fall_edge]}
    return q


def test_an_edge_that_switches_two_outputs_is_booked_once():
    """A full adder's A edge at B=0, CI=1 (S falls and CO rises on A's rise): S, the keeper, books
    the edge at the smallest load, CO, the rising output, what the loads add; on A's fall S rises
    and books the whole edge, CO (falling) 0. At every common load the shares sum to the edge."""
    nl = _fake({"S": "A^B^CI", "CO": "(A&B)|(CI&(A|B))"})
    vec = (0, 0, 1)
    sw = nl.switching("A", vec)
    assert sw == {"S": False, "CO": True} and nl.keeper("A") == "S"
    up, down = [[3.0, 2.0, -1.0], [4.0, 3.5, 0.5]], [[5.0, 5.5, 6.0], [6.0, 6.5, 7.0]]
    q = charlib.book_energy(nl, "A", vec, _edge_tables(["S", "CO"], sw, up, down))
    assert q["S"]["energy_fall"] == [[3.0, 3.0, 3.0], [4.0, 4.0, 4.0]]
    assert q["CO"]["energy_rise"] == [[0.0, -1.0, -4.0], [0.0, -0.5, -3.5]]
    assert q["S"]["energy_rise"] == down and q["CO"]["energy_fall"] == [[0.0] * 3] * 2
    for i in range(2):
        for j in range(3):
            assert q["S"]["energy_fall"][i][j] + q["CO"]["energy_rise"][i][j] == up[i][j]
    # an edge that switches one output keeps the whole edge
    one = charlib.book_energy(nl, "A", (0, 0, 0), _edge_tables(["S"], {"S": True}, up, down))
    assert one["S"]["energy_rise"] == up and one["S"]["energy_fall"] == down


def test_an_edge_with_no_single_rising_output_stops():
    """Two outputs that rise together (no rule says which books the loads' part): one message."""
    nl = _fake({"X": "A", "Y": "A|B"}, inputs=("A", "B"))
    tabs = [[1.0, 2.0]]
    with pytest.raises(charlib.ToolError, match="no energy booking"):
        charlib.book_energy(nl, "A", (0, 0), _edge_tables(["X", "Y"], nl.switching("A", (0, 0)), tabs, tabs))
