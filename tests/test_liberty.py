"""Issue 3: the committed Liberty files: coverage, readers, determinism, accuracy."""
import re
import shutil

import pytest

from sa13 import charlib, libcheck, liberty, libparse, libregen, logic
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


CI_DIR = t.BUILD / "lib-ci"


def test_fixed_list_is_the_one_ci_characterised():
    """make lib-ci wrote the list it ran (build/lib-ci/cells.txt): the fixed list of
    sa13/libregen.py, every released cell but the adder-family cells and the flip-flops, plus one
    of each."""
    p = CI_DIR / "cells.txt"
    assert p.exists(), f"{p} missing: run make lib-ci (make test does)"
    got = p.read_text().split()
    assert got == libregen.ci_cells()
    rel = release.released_cells()
    assert [n for n in got if n not in libregen.CI_EXTRA] == \
        [n for n in rel if not (t.sequential(n) or t.release_gated(n))]
    assert [n for n in got if n in libregen.CI_EXTRA] == [n for n in rel if n in libregen.CI_EXTRA]
    assert {"sequential"} <= {t.kind(n) for n in got} and any(t.release_gated(n) for n in got)


@pytest.mark.parametrize("corner", CORNERS)
def test_fixed_list_regenerates_equal_to_committed(corner):
    """make lib-ci (part of make test) characterises the fixed list again at three corners, nothing
    cached, into build/lib-ci/ (the other cells' groups copied from lib/): each file equals the
    committed one byte for byte."""
    f = liberty.lib_path(corner).name
    got = libregen.compare(CI_DIR, cells=libregen.ci_cells())[f]      # the report's comparison, one piece
    assert got == {"equal": True, "differences": []}, f"{CI_DIR.name}/{f}: differs from lib/ in {got['differences']}"


def test_whole_regeneration_report_shows_lib_equal():
    """reports/lib_regen.json (make reports-lib-regen): every released cell characterised again at
    three corners, each file equal to lib/. Its record is held to this build's netlists, sources,
    spec values, models and lib/ by tests/test_currency.py (report lib_regen)."""
    assert libregen.report_findings() == []


def _regen_report():
    return {"cells": list(release.released_cells()),
            "files": {f: {"equal": True, "differences": []} for f in libregen.lib_files().values()}}


def _damaged_reports():
    typ = libregen.lib_files()["typ"]
    rel = list(release.released_cells())
    out = {}
    r = _regen_report()
    r["cells"] = rel[:-1]
    out["last released cell missing"] = r
    r = _regen_report()
    r["cells"] = rel + ["sa13_nokit_x1"]
    out["a cell that is not released"] = r
    r = _regen_report()
    del r["files"][typ]
    out["typ file missing"] = r
    r = _regen_report()
    r["files"][libregen.lib_files()["fast"]] = {"equal": False, "differences": []}
    out["fast marked not equal"] = r
    r = _regen_report()
    r["files"][libregen.lib_files()["slow"]] = {"equal": True, "differences": ["sa13_inv_x1"]}
    out["slow: one cell differs"] = r
    r = _regen_report()
    r["files"]["sa13rings_other.lib"] = {"equal": True, "differences": []}
    out["a file that is not the library's"] = r
    out["not a report"] = ["cells", "files"]
    out["no files"] = {"cells": rel}
    return out


def test_regeneration_report_gate_at_each_fault():
    """The report's gate (libregen.findings): the intact report passes; each damage alone fails."""
    rel = list(release.released_cells())
    assert libregen.findings(_regen_report(), rel) == []
    for what, rep in _damaged_reports().items():
        assert libregen.findings(rep, rel), what


def test_regeneration_report_missing_or_garbled_fails(tmp_path):
    assert libregen.report_findings(tmp_path / "none.json")
    p = tmp_path / "lib_regen.json"
    p.write_text('{"cells": [')
    assert libregen.report_findings(p)


def test_regeneration_compare_names_the_damaged_cell_and_file(tmp_path):
    """compare() of a regeneration folder: lib/'s own files are equal; one digit of one cell's group
    in one file changed names that cell in that file only; a missing file is a difference."""
    for f in libregen.lib_files().values():
        shutil.copy(liberty.LIB_DIR / f, tmp_path / f)
    assert all(r == {"equal": True, "differences": []} for r in libregen.compare(tmp_path).values())
    slow = libregen.lib_files()["slow"]
    text = (tmp_path / slow).read_text()
    grp = liberty.cell_group(text, "sa13_fa_mirror_x2")
    m = re.search(r"\d\.\d+", grp[len(grp) // 2:])
    damaged = grp[:len(grp) // 2 + m.start()] + str((int(m.group(0)[0]) + 1) % 10) + grp[len(grp) // 2 + m.start() + 1:]
    (tmp_path / slow).write_text(text.replace(grp, damaged))
    got = libregen.compare(tmp_path)
    assert got[slow] == {"equal": False, "differences": ["sa13_fa_mirror_x2"]}
    assert all(r["equal"] for f, r in got.items() if f != slow)
    (tmp_path / libregen.lib_files()["fast"]).unlink()
    assert not libregen.compare(tmp_path)[libregen.lib_files()["fast"]]["equal"]


def test_fixed_list_refuses_a_withheld_cell(monkeypatch):
    rel = dict(release.released_cells())
    rel.pop("sa13_fa_hybrid")
    monkeypatch.setattr(release, "released_cells", lambda: rel)
    with pytest.raises(Exception, match="sa13_fa_hybrid"):
        libregen.ci_cells()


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
