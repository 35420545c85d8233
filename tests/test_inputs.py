"""Bad input stops with one clear message and leaves no half-written output."""
import json
import os
import subprocess
import sys

import pytest

from sa13 import template as t


def sa13(args, tmp_path, **env):
    e = dict(os.environ, SA13_BUILD=str(tmp_path / "build"), **env)
    return subprocess.run([sys.executable, "-m", "sa13"] + args, cwd=t.ROOT, env=e,
                          capture_output=True, text=True)


def no_output(tmp_path):
    gds = list((tmp_path / "build").rglob("*.gds")) if (tmp_path / "build").exists() else []
    return gds == []


def test_unknown_cell(tmp_path):
    r = sa13(["gds", "sa13_nosuch"], tmp_path)
    assert r.returncode == 2
    assert r.stderr.strip().count("\n") == 0 and "unknown cell 'sa13_nosuch'" in r.stderr
    assert no_output(tmp_path)


def _cells_with(tmp_path, **change):
    cells = json.loads(t.CELLS_FILE.read_text())
    cells["sa13_inv_x1"].update(change)
    p = tmp_path / "cells.json"
    p.write_text(json.dumps(cells))
    return str(p)


def test_width_off_site_grid(tmp_path):
    r = sa13(["gds", "sa13_inv_x1"], tmp_path, SA13_CELLS=_cells_with(tmp_path, sites=2.5))
    assert r.returncode == 2 and "whole number" in r.stderr, r.stderr
    assert no_output(tmp_path)


def test_width_too_narrow_for_the_cell(tmp_path):
    r = sa13(["gds", "sa13_inv_x1"], tmp_path, SA13_CELLS=_cells_with(tmp_path, sites=2))
    assert r.returncode == 2 and "sa13_inv_x1: needs" in r.stderr, r.stderr
    assert no_output(tmp_path)


def test_a_fault_inside_a_macro_stops_with_one_line_naming_it(tmp_path):
    """An error that is not a layout error of ours (here a stage's fingers given as text, which the
    macro's arithmetic refuses) stops the drawing with one line that names the Ruby error and
    where it was raised, not the last line of KLayout's backtrace; nothing is written."""
    params = {"out": "Y", "stages": [{"fingers": "one", "wn": 0.74, "wp": 1.12}]}
    r = sa13(["gds", "sa13_inv_x1"], tmp_path, SA13_CELLS=_cells_with(tmp_path, params=params))
    assert r.returncode == 2, r.stderr
    assert r.stderr.strip().count("\n") == 0, r.stderr
    assert "sa13 layout error:" in r.stderr and "Error" in r.stderr and ".rb:" in r.stderr, r.stderr
    assert no_output(tmp_path)


def _draw_with_template(tmp_path, change):
    """`sa13 gds sa13_inv_x1` with a copy of the template that change(template dict) altered."""
    tp = json.loads(t.TEMPLATE_FILE.read_text())
    change(tp)
    p = tmp_path / "template.json"
    p.write_text(json.dumps(tp))
    return sa13(["gds", "sa13_inv_x1"], tmp_path, SA13_TEMPLATE=str(p))


def test_template_value_breaking_a_kit_rule(tmp_path):
    r = _draw_with_template(tmp_path, lambda tp: tp["rail"].update(width=0.12))
    assert r.returncode == 2 and "M1.a" in r.stderr, r.stderr
    assert no_output(tmp_path)


def test_nwell_edge_breaking_a_kit_rule(tmp_path):
    r = _draw_with_template(tmp_path, lambda tp: tp.update(nwell_y=1.30))
    assert r.returncode == 2 and "NW.d" in r.stderr, r.stderr


def test_missing_tool(tmp_path):
    empty = tmp_path / "empty_path"
    empty.mkdir()
    r = sa13(["gds", "sa13_inv_x1"], tmp_path, PATH=str(empty))
    assert r.returncode == 2 and "required tool 'klayout' not found" in r.stderr, r.stderr
    assert no_output(tmp_path)


def test_template_rule_name_not_in_the_kit_table(tmp_path):
    """A template rule given by a name the kit's rule table lacks stops with that name."""
    assert json.loads(t.TEMPLATE_FILE.read_text())["rules"]["cont"] == "Cnt.a"
    r = _draw_with_template(tmp_path, lambda tp: tp["rules"].update(cont="Cnt.zz"))
    assert r.returncode == 2 and "rules.cont: kit rule Cnt.zz not in" in r.stderr, r.stderr
    assert no_output(tmp_path)


def test_kernel_and_python_read_the_same_kit_rules(tmp_path):
    """layout/sa13.rb and sa13/template.py resolve rule names alike (Metal2..5 share Mn_*)."""
    names = ["M1.b", "M2.a", "M2.b", "M3.b", "V1.a", "V1.b", "V1.c", "V1.c1", "pSD.c1", "pSD.d1", "Cnt.a"]
    script = tmp_path / "rules.rb"
    script.write_text(f"require '{t.ROOT / 'layout' / 'sa13.rb'}'\n"
                      f"puts {names!r}.map {{ |n| SA13.rule(n) }}.join(' ')\n")
    r = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert [int(x) for x in r.stdout.split()] == [t.nm(t.rule(n)) for n in names]
    assert t.nm(t.rule("M2.b")) == t.nm(t.rule("M3.b")) and t.nm(t.rule("M2.b")) != t.nm(t.rule("M1.b"))


@pytest.mark.parametrize("margin,ok", [("NW.b1", True), (1.8, True), (1.795, False), (None, False)])
def test_switch_nwell_margin_below_nw_b1_stops(margin, ok, tmp_path):
    """The template's switch_nwell_margin (a switch's NWell island to its side edges, docs/template.md)
    may not fall below the kit's NW.b1 (1.8 um): at the limit, by name or by number, the template
    holds; one grid step below, or left out, it stops with the rule named."""
    def change(tp):
        if margin is None:
            del tp["rules"]["switch_nwell_margin"]
        else:
            tp["rules"]["switch_nwell_margin"] = margin
    r = _draw_with_template(tmp_path, change)
    if ok:
        assert r.returncode == 0, r.stderr
    else:
        assert r.returncode == 2 and "switch_nwell_margin" in r.stderr and "NW.b1" in r.stderr, r.stderr
        assert no_output(tmp_path)
