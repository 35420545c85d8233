"""A family lives in one place (issue 12): the cell table states each cell's kind, supplies by role
and release gate, and the Python modules read them through sa13/template.py; no module imports
another in a circle, and no library module imports the command line."""
import ast
import json
import re

import pytest

from sa13 import template as t

SA13 = t.ROOT / "sa13"


def _imports():
    """{module: {modules of sa13 it imports, at the top or inside a function}}."""
    graph = {}
    for p in SA13.glob("*.py"):
        deps = set()
        for node in ast.walk(ast.parse(p.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                deps |= {node.module.split(".")[0]} if node.module else {a.name for a in node.names}
        graph[p.stem] = deps
    return graph


def _cycle(graph):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(m, path):
        state[m] = 1
        for d in sorted(graph.get(m, ())):
            if state.get(d) == 1:
                return path[path.index(d):] + [d]
            if d in graph and not state.get(d):
                found = visit(d, path + [d])
                if found:
                    return found
        state[m] = 2
        return None
    for m in sorted(graph):
        if not state.get(m):
            found = visit(m, [m])
            if found:
                return found
    return None


def test_no_import_cycle():
    assert _cycle(_imports()) is None, _cycle(_imports())


def test_the_cycle_finder_finds_one():
    assert _cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert _cycle({"a": {"b"}, "b": set()}) is None


def test_no_library_module_imports_the_command_line():
    users = sorted(m for m, deps in _imports().items() if "__main__" in deps)
    assert users == [], users


def test_no_module_tests_a_family_name():
    """What a cell is comes from its kind; the family only selects its layout macro (Ruby)."""
    hits = []
    for p in SA13.glob("*.py"):
        for k, line in enumerate(p.read_text().splitlines(), 1):
            if re.search(r"""\[["']family["']\]|\.get\(["']family["']""", line):
                hits.append(f"{p.name}:{k}: {line.strip()}")
    assert hits == [], hits


@pytest.mark.parametrize("name", list(t.CELLS))
def test_every_cell_states_kind_supplies_and_gate(name):
    assert t.kind(name) in t.KINDS
    sup = t.supplies(name)
    assert {"power", "ground"} <= set(sup) and len(set(sup.values())) == len(sup)
    assert t.release_gate(name) in (None,) + t.GATES
    # the supply pins are the CDL subckt's pins beside the signal pins
    cdl = (t.ROOT / "cdl" / "sa13rings.cdl").read_text()
    m = re.search(rf"^\.SUBCKT\s+{name}\s+(.*)$", cdl, re.M | re.I)
    assert m, f"{name} not in the CDL"
    spec = t.cell(name)
    assert set(m.group(1).split()) == set(spec.get("inputs", []) + spec.get("outputs", []) + t.supply_pins(name))


def test_a_bad_kind_supply_or_gate_is_refused(tmp_path, monkeypatch):
    cells = json.loads(t.CELLS_FILE.read_text())
    monkeypatch.setitem(t.CELLS, "sa13_x", {**cells["sa13_inv_x1"], "kind": "nokind"})
    with pytest.raises(t.CellError, match="kind 'nokind'"):
        t.kind("sa13_x")
    monkeypatch.setitem(t.CELLS, "sa13_x", {**cells["sa13_inv_x1"], "supplies": {"power": "VDD"}})
    with pytest.raises(t.CellError, match="supplies"):
        t.supplies("sa13_x")
    monkeypatch.setitem(t.CELLS, "sa13_x", {**cells["sa13_inv_x1"], "gate": "nogate"})
    with pytest.raises(t.CellError, match="release gate"):
        t.release_gate("sa13_x")


def test_supply_binding_by_role():
    assert t.supply_binding("sa13_inv_x1", power="vdd", ground="vss") == {"VDD": "vdd", "VSS": "vss"}
    with pytest.raises(t.CellError, match="ground"):
        t.supply_binding("sa13_inv_x1", power="vdd")


# the second route (issue 14) shares nothing with the benches it checks: it reads the extracted
# netlist, the corners, the cell table, the Liberty under test and the run folders, and no more
SECOND_ROUTE = ("crosscheck", "crossadder", "passpin")
SECOND_ROUTE_MAY_IMPORT = {"template", "spec", "spice", "extract", "tools", "libparse", "logic", "pins", "release"}


BENCHES = {"charlib", "adderbench", "energycheck", "libcheck", "charreport", "testbench", "liberty", "kitadder"}


def _closure(graph, m):
    seen, todo = set(), [m]
    while todo:
        for d in graph.get(todo.pop(), ()):
            if d not in seen:
                seen.add(d)
                todo.append(d)
    return seen


def test_the_second_route_imports_no_bench():
    graph = _imports()
    for m in SECOND_ROUTE:
        extra = graph[m] - SECOND_ROUTE_MAY_IMPORT
        assert not extra, f"sa13/{m}.py imports {sorted(extra)}: the second route must not share the bench's code"
        assert not _closure(graph, m) & BENCHES, f"sa13/{m}.py reaches {sorted(_closure(graph, m) & BENCHES)}"


def test_the_import_rule_catches_a_bench_import():
    graph = {**_imports(), "crosscheck": _imports()["crosscheck"] | {"charlib"}}
    assert graph["crosscheck"] - SECOND_ROUTE_MAY_IMPORT == {"charlib"}
    # and through an allowed module
    graph = {**_imports(), "pins": _imports()["pins"] | {"liberty"}}
    assert "liberty" in _closure(graph, "crosscheck") & BENCHES
