"""Every full-adder figure of reports/adders.md seen by a second simulation (issue 14): the test bed
written again (sa13/crossadder.py, its own deck, stimulus order and measurements) for each adder
with committed figures, at typ or slow in turn, on the fresh build's extraction; the committed
figures (reports/adders.json, made by make reports-adders) held to it, and a figures file whose tpd
is the best transition instead of the worst caught."""
import copy
import json

import pytest

from sa13 import crossadder as xa

PLAN = xa.sample_plan()
_MEAS = {}


def measured(name):
    """One adder's simulations, once per test session."""
    if name not in _MEAS:
        corner = dict(PLAN)[name]
        _MEAS[name] = xa.measure(name, corner, xa.result(name))
    return _MEAS[name]


def _bad(rows):
    return [f"{r['cell']} {r['corner']} {r['figure']}: result {r['result']} sim {r['sim']} "
            + (f"({100 * r['error']:+.1f} %, limit {100 * r['tol']:.0f} %)" if r["error"] is not None and r["tol"] else "")
            + r.get("detail", "") for r in rows if not r["ok"]]


def test_every_adder_of_the_report_is_sampled():
    from sa13 import template as t
    assert [n for n, _ in PLAN] == [n for n in t.CELLS if t.release_gated(n)], \
        "an adder without committed figures (reports/adders.json): make reports-adders"
    assert {c for _, c in PLAN} == {"typ", "slow"}


@pytest.mark.parametrize("name", [n for n, _ in PLAN])
def test_adder_figures_against_a_second_simulation(name):
    res = xa.result(name)
    rows = xa.compare(measured(name), res)
    assert not _bad(rows), "\n".join(_bad(rows))
    figs = {r["figure"] for r in rows}
    corner = dict(PLAN)[name]
    want = {"levels", "vdd_min"}
    if res["corners"][corner]["nominal"]["pass"]:
        want |= {"p_tb", "p_fa", "tpd", "pdp"}
        if res["corners"][corner].get("ripple16", {}).get("ok"):
            want |= {"ripple_per_stage"}
    assert want <= figs, want - figs


def test_tpd_taken_as_the_minimum_over_transitions_is_caught(tmp_path):
    """A result file whose tpd (and PDP) is the best of the transitions, not the worst."""
    name = next(n for n, c in PLAN if xa.result(n)["corners"][c]["nominal"]["pass"]
                and xa.result(n)["corners"][c].get("ripple16", {}).get("ok"))
    m = measured(name)
    res = copy.deepcopy(xa.result(name))
    nom = res["corners"][m["corner"]]["nominal"]
    best = min(d[3] for d in m["nominal"]["delays"])
    nom["pdp_fa"] = nom["p_fa"] * best
    nom["tpd"] = best
    damaged = tmp_path / "result.json"
    damaged.write_text(json.dumps(res))
    bad = [r for r in xa.compare(m, json.loads(damaged.read_text())) if not r["ok"]]
    assert {r["figure"] for r in bad} == {"tpd", "pdp"}, _bad(bad)
    # the undamaged file passes with the same simulation
    assert not _bad(xa.compare(m, xa.result(name)))
