"""Bad input stops with one clear message and leaves no half-written output."""
import json
import os
import subprocess
import sys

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


def test_template_value_breaking_a_kit_rule(tmp_path):
    tp = json.loads(t.TEMPLATE_FILE.read_text())
    tp["rail"]["width"] = 0.12
    p = tmp_path / "template.json"
    p.write_text(json.dumps(tp))
    r = sa13(["gds", "sa13_inv_x1"], tmp_path, SA13_TEMPLATE=str(p))
    assert r.returncode == 2 and "M1.a" in r.stderr, r.stderr
    assert no_output(tmp_path)


def test_nwell_edge_breaking_a_kit_rule(tmp_path):
    tp = json.loads(t.TEMPLATE_FILE.read_text())
    tp["nwell_y"] = 1.30
    p = tmp_path / "template.json"
    p.write_text(json.dumps(tp))
    r = sa13(["gds", "sa13_inv_x1"], tmp_path, SA13_TEMPLATE=str(p))
    assert r.returncode == 2 and "NW.d" in r.stderr, r.stderr


def test_missing_tool(tmp_path):
    empty = tmp_path / "empty_path"
    empty.mkdir()
    r = sa13(["gds", "sa13_inv_x1"], tmp_path, PATH=str(empty))
    assert r.returncode == 2 and "required tool 'klayout' not found" in r.stderr, r.stderr
    assert no_output(tmp_path)
