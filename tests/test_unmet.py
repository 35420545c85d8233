"""The unmet list (sa13/unmet.py, docs/brief.json): rows leave it only when their check passes."""
import json
import subprocess
import sys

import pytest

from sa13 import unmet
from sa13 import release
from sa13 import template as t

BRIEF = json.loads((t.ROOT / "docs" / "brief.json").read_text())["rows"]

# what issue 9 says the list must hold until built
REQUIRED = {"3.head_x4": ["sa13_head_x4"], "3.head_x8": ["sa13_head_x8"], "3.retention": [], "3.isolation": [],
            "3.daisy": [], "3.aon_track": [], "3.deck_aon": [], "3.deck_switch": [], "4.ring": [],
            "4.ring_order": [], "4.chain": [], "4.ripple": [], "4.frame": [], "4.domains": [],
            "5.turn_on": [], "5.droop": [], "6.tile": [], "6.bench": [], "F.xnor_mux": [], "F.save_d": [],
            "F.en_eno": [], "F.aon_vdd": [], "CI.time": [], "CI.liberty": [], "CI.reports": [],
            "CI.liberty_fixed": [], "CI.liberty_current": []}


def _junit(path, cases):
    """A pytest JUnit report with {"file::name": "passed" | "failed"}."""
    xml = ['<?xml version="1.0"?><testsuites><testsuite name="pytest">']
    for tid, status in cases.items():
        f, name = tid.split("::")
        cls = f[:-3].replace("/", ".")
        body = '<failure message="x"/>' if status == "failed" else ""
        xml.append(f'<testcase classname="{cls}" name="{name}">{body}</testcase>')
    xml.append("</testsuite></testsuites>")
    path.write_text("".join(xml))
    return unmet.junit_results(path)


def _brief(tmp_path, rows):
    p = tmp_path / "brief.json"
    p.write_text(json.dumps({"rows": rows}))
    return p


def test_brief_holds_every_required_row():
    ids = {r["id"]: r for r in BRIEF}
    assert set(REQUIRED) <= set(ids), set(REQUIRED) - set(ids)
    for rid, cells in REQUIRED.items():
        assert set(cells) <= set(ids[rid].get("cells", [])), rid
    assert len(ids) == len(BRIEF), "duplicate row ids"
    unmet.load_brief()          # every row well formed


def test_every_table_cell_is_named_by_the_brief():
    named = {c for r in BRIEF if r["kind"] == "cells" for c in r["cells"]}
    assert set(t.CELLS) <= named, set(t.CELLS) - named


def test_tests_row_leaves_only_when_every_test_passes(tmp_path):
    tid = "tests/test_x.py::test_a[p1]"
    brief = _brief(tmp_path, [{"id": "r", "kind": "tests", "what": "w", "tests": [tid, "tests/test_y.py"]}])
    ok = {tid: "passed", "tests/test_y.py::test_b": "passed", "tests/test_y.py::test_c": "passed"}
    assert "r" not in {r[0] for r in unmet.unmet(brief, _junit(tmp_path / "a.xml", ok))}
    one_fails = dict(ok, **{"tests/test_y.py::test_c": "failed"})
    rows = [r for r in unmet.unmet(brief, _junit(tmp_path / "b.xml", one_fails)) if r[0] == "r"]
    assert rows and "1 of 3 tests fail" in rows[0][3]
    missing = {k: v for k, v in ok.items() if k != tid}
    rows = [r for r in unmet.unmet(brief, _junit(tmp_path / "c.xml", missing)) if r[0] == "r"]
    assert rows and "not built" in rows[0][3] and tid in rows[0][3]
    met, text = unmet.tests_status([tid], None)
    assert not met and "no pytest result" in text


def test_a_bare_file_with_no_test_is_not_met(tmp_path):
    brief = _brief(tmp_path, [{"id": "r", "kind": "fault", "what": "w", "tests": ["tests/test_none.py"]}])
    rows = [r for r in unmet.unmet(brief, _junit(tmp_path / "a.xml", {"tests/test_nonex.py::t": "passed"}))
            if r[0] == "r"]
    assert rows and rows[0][2] == "caught by a test that damages a copy"


@pytest.mark.parametrize("wall,cores,met", [(3599, 2, True), (3601, 2, False), (3000, 8, False)])
def test_ci_time_figure_at_its_limit(tmp_path, monkeypatch, wall, cores, met):
    """3599 s on 2 cores meets the 3600 s budget, 3601 s does not; a run on 8 cores says nothing."""
    build = tmp_path / "build"
    (build / "ci").mkdir(parents=True)
    (build / "ci" / "run.json").write_text(json.dumps({"cores": cores, "wall_s": wall, "rc": 0, "passed": 1}))
    monkeypatch.setattr(t, "BUILD", build)
    monkeypatch.setattr(t, "ROOT", tmp_path)       # no committed record either
    (tmp_path / "reports").mkdir()
    brief = _brief(tmp_path, [{"id": "CI.time", "kind": "figure", "what": "w", "figure": "ci_time",
                               "target": 3600, "unit": "s"}])
    rows = [r for r in unmet.unmet(brief, {}) if r[0] == "CI.time"]
    assert (rows == []) is met, rows


def test_a_dropped_row_stays_with_its_reason_even_when_its_tests_pass(tmp_path):
    tid = "tests/test_x.py::test_a"
    rows = [{"id": "r", "kind": "tests", "what": "w", "tests": [tid], "dropped": "too slow for CI"}]
    got = [r for r in unmet.unmet(_brief(tmp_path, rows), _junit(tmp_path / "a.xml", {tid: "passed"})) if r[0] == "r"]
    assert got and "not run in CI: too slow for CI" in got[0][3]
    with pytest.raises(t.CellError, match="dropped"):
        unmet.load_brief(_brief(tmp_path, [dict(rows[0], dropped=" ")]))


@pytest.mark.parametrize("other_met", [True, False])
def test_a_row_that_requires_another_is_unmet_while_that_one_is(tmp_path, monkeypatch, other_met):
    """CI.time35 holds only with the whole sign-off list: a met figure is listed while a row it
    requires is unmet, and leaves with it."""
    build = tmp_path / "build"
    (build / "ci").mkdir(parents=True)
    (build / "ci" / "run.json").write_text(json.dumps({"cores": 2, "wall_s": 2000, "rc": 0, "passed": 1}))
    monkeypatch.setattr(t, "BUILD", build)
    monkeypatch.setattr(t, "ROOT", tmp_path)
    (tmp_path / "reports").mkdir()
    tid = "tests/test_x.py::test_a"
    rows = [{"id": "whole", "kind": "tests", "what": "w", "tests": [tid]},
            {"id": "fast", "kind": "figure", "what": "f", "figure": "ci_time", "target": 2100, "unit": "s",
             "requires": ["whole"]}]
    got = {r[0]: r for r in unmet.unmet(_brief(tmp_path, rows),
                                        _junit(tmp_path / "a.xml", {tid: "passed" if other_met else "failed"}))}
    assert ("fast" in got) is (not other_met), got
    if not other_met:
        assert "2000 s" in got["fast"][3] and "without whole" in got["fast"][3]
    with pytest.raises(t.CellError, match="requires"):
        unmet.load_brief(_brief(tmp_path, [dict(rows[1], requires=["nokit_row"])]))


@pytest.mark.parametrize("slack,met", [(0.0, True), (-0.001, False)])
@pytest.mark.parametrize("key", ["setup_slack_ns", "hold_slack_ns", "slack_ns"])
def test_block_slack_figure_at_its_limit(tmp_path, monkeypatch, slack, met, key):
    """A block at 0.000 ns slack meets its clock, at -0.001 ns (setup or hold, typ or slow) it does not."""
    build = tmp_path / "build"
    for name, corner in (("good", "typ"), ("edge", "slow")):
        (build / "blocks" / name).mkdir(parents=True)
        rec = {c: {"setup_slack_ns": 1.0, "hold_slack_ns": 0.5} for c in ("typ", "slow")}
        if name == "edge":
            rec[corner] = {key: slack} if key == "slack_ns" else dict(rec[corner], **{key: slack})
        (build / "blocks" / name / "sta.json").write_text(json.dumps(rec))
    monkeypatch.setattr(t, "BUILD", build)
    brief = _brief(tmp_path, [{"id": "B", "kind": "figure", "what": "w", "figure": "block_slack",
                               "target": 0, "unit": "ns"}])
    rows = [r for r in unmet.unmet(brief, {}) if r[0] == "B"]
    assert (rows == []) is met, rows
    if not met:
        assert "edge slow" in rows[0][3] and "-0.001" in rows[0][3]


def test_no_timed_block_is_not_met(tmp_path, monkeypatch):
    monkeypatch.setattr(t, "BUILD", tmp_path / "build")
    brief = _brief(tmp_path, [{"id": "B", "kind": "figure", "what": "w", "figure": "block_slack",
                               "target": 0, "unit": "ns"}])
    rows = [r for r in unmet.unmet(brief, {}) if r[0] == "B"]
    assert rows and "no block timed" in rows[0][3]


def test_a_cell_not_in_the_table_is_not_built(tmp_path):
    brief = _brief(tmp_path, [{"id": "c", "kind": "cells", "what": "w", "cells": ["sa13_nokit_cell"]}])
    rows = [r for r in unmet.unmet(brief, {}) if r[0] == "c"]
    assert rows and rows[0][3].startswith("not built")


def test_released_signed_off_cells_leave_the_list():
    """On this build: a row cell that passed sign-off is not listed; a withheld cell is, with its reason."""
    rows = unmet.unmet()
    listed = {r[1].split(": ")[-1] for r in rows if r[0].startswith(("1.", "2."))}
    assert "sa13_inv_x1" not in listed, [r for r in rows if "sa13_inv_x1" in r[1]]
    for name, why in release.withheld_cells():
        hit = [r for r in rows if r[1].endswith(name)]
        assert hit and "withheld" in hit[0][3] and why in hit[0][3]


def test_bad_brief_stops_with_one_message(tmp_path):
    brief = _brief(tmp_path, [{"id": "x", "kind": "nokind", "what": "w"}])
    with pytest.raises(t.CellError, match="row x"):
        unmet.load_brief(brief)
    r = subprocess.run([sys.executable, "-m", "sa13.unmet"], cwd=t.ROOT, capture_output=True, text=True,
                       env={"SA13_BRIEF": str(brief), "PATH": "/usr/bin:/bin"})
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and r.stdout == ""


def test_make_unmet_prints_the_heading_and_strict_fails_while_rows_remain():
    r = subprocess.run([sys.executable, "-m", "sa13.unmet", "--strict"], cwd=t.ROOT, capture_output=True, text=True)
    lines = r.stdout.splitlines()
    assert lines[0] == unmet.HEADING
    assert r.returncode == (1 if len(lines) > 1 else 0)


def test_ci_record_reads_the_run(tmp_path, monkeypatch):
    """.ci/run's record: counts from the JUnit report, phase times from make test's marks."""
    build = tmp_path / "build"
    (build / "ci").mkdir(parents=True)
    (build / "ci" / "phases").write_text("1000\nall 1300\nsignoff 2900\npytest 3200\n")
    junit = build / "test" / "junit.xml"
    junit.parent.mkdir()
    _junit(junit, {"tests/test_a.py::test_x": "passed", "tests/test_a.py::test_y": "failed",
                   "tests/test_b.py::test_z": "passed"})
    monkeypatch.setattr(t, "BUILD", build)
    monkeypatch.setattr(unmet, "JUNIT", junit)
    r = unmet.record_ci(2, 2200)
    assert (r["passed"], r["failed"], r["rc"], r["wall_s"]) == (2, 1, 2, 2200)
    assert r["phases_s"] == {"all": 300, "signoff": 1600, "pytest": 300}
    assert json.loads((build / "ci" / "run.json").read_text()) == r


# ---------------------------------------------------------------- the committed reports (issue 20)

def test_a_stale_report_is_a_row_naming_its_input(tmp_path):
    """A report whose record matches the build gives no row; one input digest off gives a row that
    names the report and that input; a report without a record gives a row too."""
    from sa13 import currency
    currency.record("fo4_extracted", records=tmp_path, fresh=True)
    assert unmet.report_rows(["fo4_extracted"], records=tmp_path) == []
    p = tmp_path / "fo4_extracted.json"
    rec = json.loads(p.read_text())
    rec["inputs"]["source:sa13/fo4kit.py"] = "0" * 16
    p.write_text(json.dumps(rec))
    rows = unmet.report_rows(["fo4_extracted"], records=tmp_path)
    assert len(rows) == 1 and rows[0][0] == "report" and rows[0][1] == "reports/fo4_extracted.md"
    assert "input source:sa13/fo4kit.py changed" in rows[0][3] and "make reports-fo4" in rows[0][2]
    p.unlink()
    rows = unmet.report_rows(["fo4_extracted"], records=tmp_path)
    assert len(rows) == 1 and "no record" in rows[0][3]


def test_withheld_cell_without_a_verdict_quotes_the_committed_figures(tmp_path, monkeypatch):
    """With no gate verdict in the build (make not run), a withheld cell's line gives the verdict and
    failing figure of the committed bench (reports/adders.json) and says the build has none."""
    figs = unmet.adder_figures()
    withheld = [n for n, r in figs.items() if r.get("release") and not r["release"]["released"]]
    assert withheld, "no withheld cell in reports/adders.json"
    monkeypatch.setattr(release, "RELEASE", tmp_path)
    n = withheld[0]
    text = unmet.withheld_text(n, dict(release.withheld_cells())[n])
    assert "no gate verdict in this build" in text and figs[n]["release"]["reason"] in text
    row = [r for r in unmet.unmet(results={}) if r[1].endswith(n)]
    assert row and figs[n]["release"]["reason"] in row[0][3]
