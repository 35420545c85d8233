"""The spec's values in one place (docs/spec.json): what every consumer used equals the table,
and a changed value in the table is caught (sa13/specdiff.py reads what was written)."""
import copy
import json

import pytest

from sa13 import liberty, spec, specdiff
from sa13 import template as t

SPEC = json.loads((t.ROOT / "docs" / "spec.json").read_text())


def test_spec_states_the_brief_and_the_issues():
    """The values the brief and issues 3, 5, 10 and 11 state, written out here once more."""
    c = SPEC["corners"]
    assert c["typ"] == {"mos": "mos_tt", "vdd": 1.20, "temp": 25.0}
    assert c["slow"] == {"mos": "mos_ss", "vdd": 1.08, "temp": 125.0}
    assert c["fast"] == {"mos": "mos_ff", "vdd": 1.32, "temp": -40.0}
    assert (SPEC["levels"]["low"], SPEC["levels"]["high"]) == (0.10, 0.90)
    assert SPEC["levels"]["release_corner"] == "slow"
    L = SPEC["liberty"]
    assert (L["delay_threshold_pct"], L["slew_lower_pct"], L["slew_upper_pct"]) == (50, 20, 80)
    assert SPEC["tolerances"]["liberty_resim"] == 0.10 and SPEC["tolerances"]["fo4_vs_kit"] == 0.10
    assert SPEC["tolerances"]["char_guard_delay"] == 0.02 and SPEC["tolerances"]["char_guard_energy"] == 0.05
    assert SPEC["vddmin_step_v"] <= 0.02
    assert SPEC["block_sdc"]["derates"] == "none"
    # issue 13: a clocked block's clock, propagated through its routed net (no clock tree)
    assert SPEC["block_sdc_clocked"]["derates"] == "none" and SPEC["block_sdc_clocked"]["clock_latency"] == "propagated"
    # issue 13: clk->Q grows by 10 %, the resolution of 8-10 bisection steps (issue 20: the search
    # that reaches it need not bisect)
    S = SPEC["sequential"]
    assert S["pushout"] == 0.10 and 8 <= S["resolution_halvings"] <= 10 and len(S["constraint_slew_index_ns"]) == 3


def test_every_consumer_uses_the_spec():
    assert specdiff.mismatches(SPEC) == []


def test_the_modules_read_the_spec():
    from sa13 import adderbench, charlib, fo4kit, libcheck
    from sa13.spice import CORNERS
    assert {k: (v.mos, v.vdd, v.temp) for k, v in CORNERS.items()} == \
        {k: (v["mos"], v["vdd"], v["temp"]) for k, v in SPEC["corners"].items()}
    assert charlib.SLEWS == SPEC["liberty"]["slew_index_ns"] and liberty.MAX_TRANSITION == SPEC["liberty"]["max_transition_ns"]
    assert libcheck.TOL == SPEC["tolerances"]["liberty_resim"] and fo4kit.TARGET == SPEC["tolerances"]["fo4_vs_kit"]
    assert adderbench.fine_points(0.60, [{"vdd": 0.5}]) == [0.58, 0.56, 0.54, 0.52]
    from sa13 import seqchar
    S = SPEC["sequential"]
    assert (seqchar.PUSHOUT, seqchar.STEPS, seqchar.CONSTRAINT_SLEWS) == \
        (S["pushout"], S["resolution_halvings"], S["constraint_slew_index_ns"])
    assert seqchar.MARGIN == S["bracket_margin_ns"] * 1e-9 and liberty.CONSTRAINT_SLEWS == S["constraint_slew_index_ns"]
    assert spec.level_ok(0.9 * 1.08, 1, 1.08) and not spec.level_ok(0.9 * 1.08 - 0.001, 1, 1.08)
    assert spec.level_ok(0.1 * 1.08, 0, 1.08) and not spec.level_ok(0.1 * 1.08 + 0.001, 0, 1.08)


def _changed(path, value):
    s = copy.deepcopy(SPEC)
    d = s
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value
    return s


CHANGES = [
    (("corners", "typ", "vdd"), 1.25, "corner typ"),
    (("corners", "slow", "mos"), "mos_sf", "corner slow"),
    (("corners", "fast", "temp"), -55.0, "corner fast"),
    (("levels", "high"), 0.85, "gate"),
    (("liberty", "delay_threshold_pct"), 45, "threshold_pct"),
    (("liberty", "slew_upper_pct"), 90, "slew_upper"),
    (("liberty", "slew_index_ns"), [0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 2.0], "slew index"),
    (("liberty", "load_fractions"), [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0], "load index"),
    (("liberty", "max_transition_ns"), 2.0, "max_transition"),
    (("tolerances", "liberty_resim"), 0.105, "re-simulation"),
    (("tolerances", "fo4_vs_kit"), 0.2, "FO4"),
    (("block_sdc", "period_ns"), 4.0, "period_ns"),
    (("block_sdc", "load_pf"), 0.01, "load_pf"),
    (("block_sdc", "driving_cell"), "sa13_buf_x4", "set_driving_cell"),
    (("parasitics", "block_wire_rc", "signal", "capacitance"), 2e-4, "setRC"),
    (("parasitics", "block_sta_corners"), ["typ", "slow", "fast"], "block STA"),
    (("block_sdc_clocked", "period_ns"), 4.0, "period_ns"),
    (("block_sdc_clocked", "clock"), "clk2", "period_ns"),
    (("block_sdc_clocked", "clock_latency"), "ideal", "latency"),
    (("block_sdc_clocked", "input_delay_ns"), 0.1, "input_delay_ns"),
    (("block_sdc_clocked", "load_pf"), 0.01, "load_pf"),
    (("sequential", "pushout"), 0.2, "pushout"),
    (("sequential", "resolution_halvings"), 8, "resolution_halvings"),
    (("sequential", "bracket_margin_ns"), 0.4, "bracket_margin_ns"),
    (("sequential", "constraint_load_fraction"), 0.1, "constraint_load_fraction"),
    (("sequential", "constraint_slew_index_ns"), [0.01, 0.1, 1.5], "rise_constraint index_1"),
    (("tolerances", "constraint_resim"), 0.2, "constraint re-simulation"),
]


@pytest.mark.parametrize("path,value,what", CHANGES, ids=[".".join(c[0]) for c in CHANGES])
def test_a_changed_value_is_caught(path, value, what):
    bad = specdiff.mismatches(_changed(path, value))
    assert bad and any(what in b for b in bad), bad
