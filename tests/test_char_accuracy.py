"""Characterisation speed settings against the fine reference, and the Liberty energies against an
independent integration of the supply current (issue 10)."""
import copy

import pytest

from sa13 import charlib, energycheck, liberty, libparse, spec
from sa13 import release
from sa13 import template as t
from sa13.spice import CORNERS

# one cell per family that has timing arcs (the first released one in table order); the flip-flops'
# sweeps have their own guard (tests/test_seq_liberty.py)
FAMILY = {}
for _n, _c in release.released_cells().items():
    if _c.get("inputs") and _c.get("outputs") and not t.sequential(_n):
        FAMILY.setdefault(_c["family"], _n)
CORNER_POINTS = (0, len(charlib.SLEWS) - 1)      # the table's corners: fastest/slowest, lightest/heaviest

ENERGY_TOL = spec.TOL["char_guard_energy"]


def _lib_loads(name, pin, out):
    """The load index (pF) of arc pin -> out of the committed typ Liberty."""
    cell = libparse.read(liberty.lib_path("typ")).one("cell", name)
    tim = [g for g in cell.one("pin", out).find("timing") if g.attrs.get("related_pin") == pin]
    assert tim, f"{name}: no arc {pin} -> {out} in the typ Liberty"
    idx = tim[0].table("cell_rise")[1]
    loads = liberty.load_index(idx[-1])       # the floats the characteriser swept (idx as printed)
    assert [float(liberty.fmt(c)) for c in loads] == idx, (loads, idx)
    return loads


@pytest.mark.parametrize("family", sorted(FAMILY))
def test_fast_settings_match_the_fine_reference(family, tmp_path):
    """One input edge of one cell per family at the table's four corners, typ: the fast settings
    (charlib.FAST) against the fine settings the library was first characterised with (1 ps
    step: charlib.REFERENCE), same windows, both with the DC-leakage energy. The edge: the first
    arc's input at the side vector that switches the most outputs (a full adder's S and CO in one
    transient), every output it switches held to the guard, its energy as measured and as booked."""
    name = FAMILY[family]
    nl = charlib.Netlist.extracted(name)
    pin = nl.arcs()[0][0]
    _, vec, outs = max((e for e in nl.edges() if e[0] == pin), key=lambda e: len(e[2]))
    corner = CORNERS["typ"]
    # the load index as the committed Liberty holds it (CI's regeneration holds lib/ to the
    # characteriser: tests/test_liberty.py, reports/lib_regen.json); charlib.index_loads would search
    # it again at about half this test's cost
    loads = _lib_loads(name, pin, sorted(outs)[0])
    r, td = charlib.slowest_output(charlib.probe_r(nl, pin, outs, vec, corner, tmp_path / "probe_arc"))
    slews = [charlib.SLEWS[i] for i in CORNER_POINTS]
    loads = [loads[i] for i in CORNER_POINTS]
    fast, st_f = charlib.sweep(nl, pin, outs, vec, corner, slews, loads, tmp_path / "fast", r_est=r, t_int=td)
    ref, st_r = charlib.sweep(nl, pin, outs, vec, corner, slews, loads, tmp_path / "ref", r_est=r, t_int=td,
                              sim=charlib.REFERENCE)
    assert st_f["timepoints"] * 5 < st_r["timepoints"], (st_f, st_r)      # the fast settings are fast
    bad = {o: charlib.guard_differences(fast[o], ref[o]) for o in outs}
    booked = [charlib.book_energy(nl, pin, vec, copy.deepcopy(q)) for q in (fast, ref)]
    edge = max(abs(v) for q in ref.values() for k in ("energy_rise", "energy_fall") for row in q[k] for v in row)
    bad.update({f"{o} booked": charlib.guard_differences(booked[0][o], booked[1][o], edge) for o in outs})
    assert not any(bad.values()), f"{name} {pin} at {vec}: {bad}"


def test_guard_catches_a_two_percent_delay_error():
    ref = {k: [[1.0, 2.0], [3.0, 4.0]] for k in ("delay_rise", "tran_fall", "energy_rise", "energy_fall")}
    ok = {k: [[v * 1.019 for v in row] for row in ref[k]] for k in ref}
    assert charlib.guard_differences(ok, ref) == []
    bad = {k: [row[:] for row in v] for k, v in ok.items()}
    bad["delay_rise"][1][0] = 3.0 * 1.021
    assert [b[:3] for b in charlib.guard_differences(bad, ref)] == [("delay_rise", 1, 0)]
    bad = {k: [row[:] for row in v] for k, v in ok.items()}
    bad["energy_fall"][0][1] = 2.0 * 0.948
    assert [b[:3] for b in charlib.guard_differences(bad, ref)] == [("energy_fall", 0, 1)]


def test_liberty_energy_against_an_independent_integration(tmp_path):
    """sa13_fa_mirror_x1 A->S at typ (the keeper: at the table's smallest load it books each A edge's
    whole energy, charlib.book_energy), the table's first point: the committed Liberty entry and
    energycheck's own deck and numpy integration agree within 5 % for a short and a long window."""
    name, pin, out = "sa13_fa_mirror_x1", "A", "S"
    corner = CORNERS["typ"]
    lib = libparse.read(liberty.lib_path("typ"))
    cell = lib.one("cell", name)
    ip = [g for g in cell.one("pin", out).find("internal_power") if g.attrs.get("related_pin") == pin][0]
    slews, loads, rise = ip.table("rise_power")
    fall = ip.table("fall_power")[2]
    from sa13.extract import netlist
    net = netlist(name)
    for w in (1.5e-9, 4e-9):
        got = energycheck.table_energy(net, name, pin, out, corner, slews[0], loads[0], w, tmp_path / f"w{w}")
        assert got["rise"] == pytest.approx(rise[0][0], rel=ENERGY_TOL), (w, got, rise[0][0])
        assert got["fall"] == pytest.approx(fall[0][0], rel=ENERGY_TOL), (w, got, fall[0][0])
