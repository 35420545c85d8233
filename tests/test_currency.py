"""The measurement reports are made by `make reports`, not by CI (issue 20); CI holds each committed
report to the fresh build through its record (sa13/currency.py): the digests of the netlists it
simulated, the bench sources, the spec values and the files it read. A stale report fails here,
named with the input that changed.

The gate's own edges run on copies: a tree of links to this repository and its build with one
file changed (one netlist byte, one bench source line), or a changed spec table, against records
written into a temporary folder from the unchanged tree."""
import copy
import json
import os
import shutil

import pytest

from sa13 import currency
from sa13 import template as t

REPORTS = list(currency.REPORTS)


@pytest.mark.parametrize("name", REPORTS)
def test_committed_report_is_current(name):
    found = currency.check(name)
    assert not found, "\n".join(found)


def test_every_report_of_make_reports_has_a_rule_and_a_record():
    mk = (t.ROOT / "mk" / "reports.mk").read_text()
    for r in currency.REPORTS.values():
        assert f"\n{r.target}:" in mk and f"$(RECORD) {r.name}\n" in mk, r.target
        assert (currency.RECORDS / f"{r.name}.json").exists(), f"no record of {r.name}: make {r.target}"


# ---------------------------------------------------------------- digests stable across runs and folders

def test_extraction_digest_is_stable_across_runs_and_folders(tmp_path):
    """One layout extracted twice into two folders of different depth gives one digest, the
    build's; the same for a kit cell through the same flow."""
    from sa13.extract import extract
    from sa13.kitadder import extract_kit_cell
    cell = "sa13_fa_mirror_x1"
    a = extract(cell, outdir=tmp_path / "a" / cell)
    b = extract(cell, outdir=tmp_path / "b" / "c" / "d" / cell)
    assert a.read_bytes() == b.read_bytes()
    assert currency.netlist_digest(a) == currency.netlist_digest(b) == \
        currency.netlist_digest(t.BUILD / "pex" / cell / f"{cell}.spice")
    k1 = extract_kit_cell("sg13g2_xor2_1", tmp_path / "k1", cache=False)
    k2 = extract_kit_cell("sg13g2_xor2_1", tmp_path / "k" / "2", cache=False)
    assert currency.netlist_digest(k1) == currency.netlist_digest(k2)


def test_netlist_digest_ignores_folders_and_comments_only(tmp_path):
    """An include is digested by what it includes, not where it lies; comments and blank runs do
    not count; one value does."""
    for d in ("x", "y/z"):
        (tmp_path / d).mkdir(parents=True)
        (tmp_path / d / "cell.spice").write_text(".subckt c A Y\nR0 A Y 15.1\n.ends\n")
        (tmp_path / d / "top.sp").write_text(f"* made in {tmp_path / d} on a day\n"
                                             f".include {tmp_path / d / 'cell.spice'}\nX1  a   y c\n\n")
    x, y = currency.netlist_digest(tmp_path / "x" / "top.sp"), currency.netlist_digest(tmp_path / "y" / "z" / "top.sp")
    assert x == y
    (tmp_path / "y" / "z" / "cell.spice").write_text(".subckt c A Y\nR0 A Y 15.2\n.ends\n")
    assert currency.netlist_digest(tmp_path / "y" / "z" / "top.sp") != x


# ---------------------------------------------------------------- the gate on copies

def _shadow(dst, src, changed):
    """dst: links to every entry of src, but the folders on the way to a changed file (relative
    path -> new bytes, or None to leave it out) are real, one level at a time."""
    dst.mkdir(parents=True, exist_ok=True)
    heads = {p.split("/", 1)[0] for p in changed}
    for e in src.iterdir():
        name = e.name
        if name in changed:
            if changed[name] is not None:
                (dst / name).write_bytes(changed[name])
        elif name in heads and e.is_dir():
            _shadow(dst / name, e, {p.split("/", 1)[1]: v for p, v in changed.items() if p.startswith(name + "/")})
        else:
            os.symlink(e, dst / name)
    return dst


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    """Records of every report written from this tree (the check's own digests), so the edges
    below do not depend on whether the committed reports are current."""
    d = tmp_path_factory.mktemp("records")
    for n in REPORTS:
        currency.record(n, records=d, fresh=True)
    return d


def _check_all(records, **kw):
    return {n: currency.check(n, records=records, **kw) for n in REPORTS}


def _changed_inputs(found):
    return sorted({f.split("input ", 1)[1].split(" changed")[0] for f in found if " changed (record" in f})


def test_unchanged_tree_is_current(records):
    assert _check_all(records) == {n: [] for n in REPORTS}


def test_one_netlist_byte_changed_is_named(records, tmp_path):
    cell = "sa13_fa_8t"      # withheld: simulated by the adder bench and the second route only
    rel = f"pex/{cell}/{cell}.spice"
    text = (t.BUILD / rel).read_text()
    i = text.index("\nR0 ")
    new = text[:i] + text[i:].replace(" ", "  ", 1)       # blanks do not count ...
    build = _shadow(tmp_path / "build", t.BUILD, {rel: new.encode()})
    assert _check_all(records, build=build)["adders"] == []
    k = next(j for j in range(i + 4, len(text)) if text[j].isdigit())
    bad = text[:k] + str((int(text[k]) + 1) % 10) + text[k + 1:]   # ... one digit does
    build = _shadow(tmp_path / "build2", t.BUILD, {rel: bad.encode()})
    found = _check_all(records, build=build)
    assert _changed_inputs(found["adders"]) == [f"netlist:{cell}"], found["adders"]
    assert _changed_inputs(found["crosscheck"]) == [f"netlist:{cell}"], found["crosscheck"]
    assert "reports/adders.md" in found["adders"][0]
    # the reports that did not simulate it stay current
    assert found["fo4_extracted"] == [] and found["row_cells"] == [] and found["characterisation"] == []


def test_one_spec_value_changed_is_named(records):
    spec = copy.deepcopy(json.loads((t.ROOT / "docs" / "spec.json").read_text()))
    spec["levels"]["high"] = 0.91
    found = _check_all(records, spec=spec)
    assert _changed_inputs(found["adders"]) == ["spec:levels.high"], found["adders"]
    assert _changed_inputs(found["crosscheck"]) == ["spec:levels.high"], found["crosscheck"]
    assert found["fo4_extracted"] == [] and found["characterisation"] == [] and found["row_cells"] == []


# (file, a line and its change, the one report that reads the file)
SOURCE_LINES = [("sa13/fo4kit.py", "TARGET = spec.TOL", "TARGET = spec.TOL  # ", "fo4_extracted"),
                ("sa13/adderbench.py", "N_LOAD = 4", "N_LOAD = 3", "adders"),
                ("sa13/seqchar.py", "TRUST = 4", "TRUST = 5", "lib_regen")]


@pytest.mark.parametrize("rel,old,new,report", SOURCE_LINES, ids=[s[3] for s in SOURCE_LINES])
def test_one_bench_source_line_changed_fails_only_its_report(records, tmp_path, rel, old, new, report):
    src = (t.ROOT / rel).read_text()
    changed = src.replace(old, new, 1)
    assert changed != src
    root = _shadow(tmp_path / "root", t.ROOT, {rel: changed.encode()})
    found = _check_all(records, root=root)
    assert _changed_inputs(found[report]) == [f"source:{rel}"], found[report]
    assert [n for n, f in found.items() if f] == [report]
    assert f"make {currency.REPORTS[report].target}" in found[report][-1]


def test_lib_regen_names_a_changed_netlist_and_a_changed_lib_file(records, tmp_path):
    """The whole-regeneration report (issue 35) is stale when a released cell's extracted netlist
    changes by one digit, or when a lib/ file changes by one byte, a comment too (the comparison is
    byte for byte)."""
    cell = "sa13_dffr_x1"        # not in another report's list
    rel = f"pex/{cell}/{cell}.spice"
    text = (t.BUILD / rel).read_text()
    k = next(j for j in range(text.index("\nR") + 3, len(text)) if text[j].isdigit())
    build = _shadow(tmp_path / "build", t.BUILD, {rel: (text[:k] + str((int(text[k]) + 1) % 10) + text[k + 1:]).encode()})
    found = _check_all(records, build=build)
    assert _changed_inputs(found["lib_regen"]) == [f"netlist:{cell}"], found["lib_regen"]
    lib = "lib/sa13rings_fast_1p32V_m40C.lib"
    libtext = (t.ROOT / lib).read_text()
    root = _shadow(tmp_path / "root", t.ROOT, {lib: libtext.replace("/*", "/* ", 1).encode()})
    found = _check_all(records, root=root)
    assert _changed_inputs(found["lib_regen"]) == [f"file:{lib}"], found["lib_regen"]
    assert [n for n, f in found.items() if f] == ["lib_regen"]      # the others read lib/ without comments


def test_lib_regen_reads_every_module_the_characteriser_imports():
    """The record's sources are charlib's import closure: every sa13 module loaded by importing
    sa13.charlib and running its CLI's import path is in it."""
    import subprocess
    import sys
    r = subprocess.run([sys.executable, "-c", "import sys, sa13.charlib, sa13.seqchar, sa13.liberty; "
                        "print(' '.join(sorted(m for m in sys.modules if m.startswith('sa13.'))))"],
                       cwd=t.ROOT, capture_output=True, text=True, check=True)
    loaded = {f"sa13/{m.split('.', 1)[1]}.py" for m in r.stdout.split()}
    assert loaded <= set(currency.source_closure("charlib")), loaded - set(currency.source_closure("charlib"))
    digests, errors = currency.inputs("lib_regen", fresh=False)
    assert not errors, errors
    assert {f"source:{p}" for p in currency.source_closure("charlib")} <= set(digests)


def test_edited_report_is_not_the_one_its_run_wrote(records, tmp_path):
    text = (t.ROOT / "reports" / "fo4_extracted.md").read_text()
    root = _shadow(tmp_path / "root", t.ROOT, {"reports/fo4_extracted.md": text.replace("|", "| ", 1).encode()})
    found = _check_all(records, root=root)
    assert any("reports/fo4_extracted.md is not the file its run wrote" in f for f in found["fo4_extracted"])
    assert [n for n, f in found.items() if f] == ["fo4_extracted"]


def test_input_that_cannot_be_computed_fails(records, tmp_path):
    build = _shadow(tmp_path / "build", t.BUILD, {"pex/sa13_inv_x1": None})
    found = _check_all(records, build=build)
    for n in ("adders", "characterisation", "fo4_extracted", "crosscheck"):
        assert any("input netlist:sa13_inv_x1 cannot be computed" in f for f in found[n]), (n, found[n])
    assert found["row_cells"] == []


@pytest.mark.parametrize("damage", ["missing", "garbled", "other report", "no inputs", "digest not text"])
def test_missing_or_garbled_record_fails(records, tmp_path, damage):
    d = tmp_path / "records"
    shutil.copytree(records, d)
    p = d / "fo4_extracted.json"
    rec = json.loads(p.read_text())
    if damage == "missing":
        p.unlink()
    elif damage == "garbled":
        p.write_text(p.read_text()[:-40])
    elif damage == "other report":
        p.write_text(json.dumps(dict(rec, report="adders")))
    elif damage == "no inputs":
        p.write_text(json.dumps(dict(rec, inputs={})))
    else:
        p.write_text(json.dumps(dict(rec, inputs=dict(rec["inputs"], **{"tool:ngspice": 45}))))
    found = _check_all(d)
    assert len(found["fo4_extracted"]) == 1 and "fo4_extracted" in found["fo4_extracted"][0], found["fo4_extracted"]
    assert [n for n, f in found.items() if f] == ["fo4_extracted"]


def test_input_added_or_dropped_is_named(records, tmp_path):
    d = tmp_path / "records"
    shutil.copytree(records, d)
    p = d / "row_cells.json"
    rec = json.loads(p.read_text())
    inputs = dict(rec["inputs"])
    dropped = inputs.pop("source:sa13/report_rows.py")
    inputs["source:sa13/old_rows.py"] = dropped
    p.write_text(json.dumps(dict(rec, inputs=inputs)))
    found = currency.check("row_cells", records=d)
    assert any("input source:sa13/report_rows.py is new" in f for f in found), found
    assert any("input source:sa13/old_rows.py is gone" in f for f in found), found


def test_record_refuses_an_input_it_cannot_compute(tmp_path):
    build = _shadow(tmp_path / "build", t.BUILD, {"pex/sa13_inv_x1": None})
    with pytest.raises(currency.InputError, match="netlist:sa13_inv_x1"):
        currency.record("fo4_extracted", build=build, records=tmp_path / "rec", fresh=True)
    assert not (tmp_path / "rec" / "fo4_extracted.json").exists()


def test_record_names_the_run(records):
    rec = json.loads((records / "adders.json").read_text())
    run = rec["run"]
    assert run["commit"] and run["date"] and run["cores"] == len(run["cpus"]) >= 1
    assert set(run["tools"]) == {"ngspice", "magic", "klayout", "yosys"}
    assert run["tools"]["ngspice"].startswith("ngspice-")
    assert set(rec["outputs"]) == {"reports/adders.md", "reports/adders.json"}


def test_a_list_of_inputs_that_cannot_be_made_fails(records, monkeypatch):
    """A report whose input list cannot be made (a module that does not import) is stale, not skipped."""
    def broken(x):
        raise ImportError("No module named 'nomodule'")
    rep = currency.REPORTS["fo4_extracted"]
    monkeypatch.setitem(currency.REPORTS, "fo4_extracted", currency.Report(**{**rep.__dict__, "inputs": broken}))
    found = currency.check("fo4_extracted", records=records)
    assert any("(the list of inputs) cannot be computed: ImportError" in f for f in found), found


def test_figures_digest_ignores_run_times_only(tmp_path):
    figs = json.loads((t.ROOT / "reports" / "adders.json").read_text())
    cell = next(iter(figs))
    p = tmp_path / "adders.json"
    p.write_text(json.dumps(figs))
    before = currency.figures_digest(p)
    figs[cell]["wall_s"] = figs[cell].get("wall_s", 0) + 100.0
    figs[cell]["cpu_s"] = 1.0
    p.write_text(json.dumps(figs, indent=3))
    assert currency.figures_digest(p) == before
    figs[cell]["corners"]["typ"]["nominal"]["tpd"] *= 1.001
    p.write_text(json.dumps(figs))
    assert currency.figures_digest(p) != before
