"""The one list of what is unmet:  python -m sa13.unmet [--strict]   (make unmet)
(.ci/run also records its run with --record RC WALL_S and ends with --closing.)

Every row of the brief (docs/brief.json) whose check does not pass on the current build, one
line each: id, what, target, what was measured or "not built", where the evidence is. Also every
cell the release gate withholds, every committed measurement report that is stale against the
build (sa13/currency.py) and every test that cannot run yet. Nothing is ticked in a file: a cell
row reads the cell table, the release verdicts (the build's gate), lef/, lib/ and the sign-off
results; a test or fault row reads the last pytest run (build/test/junit.xml); a figure row reads
its measurement from a committed report (reports/*.json) or the build. A figure is read from a
committed report only while that report is current. Prints only its heading when all is met.
--strict: exit 1 while a row remains (no release is cut then).
"""
import json
import os
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from . import release
from . import template as t

BRIEF = Path(os.environ.get("SA13_BRIEF", t.ROOT / "docs" / "brief.json"))
JUNIT = t.BUILD / "test" / "junit.xml"


def reports_dir():
    """reports/ under the project root, read when asked (the tests move the root)."""
    return t.ROOT / "reports"


HEADING = "sa13rings: unmet (brief rows not built or not met, withheld cells, checks that cannot run yet)"


# ---------------------------------------------------------------- test results

def junit_results(path=None):
    """{"file::name[param]": "passed" | "failed"} from a pytest JUnit report; None if absent."""
    path = Path(path or JUNIT)
    if not path.exists():
        return None
    out = {}
    for tc in ET.parse(path).getroot().iter("testcase"):
        mod = tc.get("classname", "").replace(".", "/") + ".py"
        bad = any(ch.tag in ("failure", "error", "skipped") for ch in tc)
        out[f"{mod}::{tc.get('name')}"] = "failed" if bad else "passed"
    return out


def tests_status(ids, results):
    """(met, measured text) for a list of test ids; a bare file id stands for all its tests."""
    if results is None:
        return False, f"no pytest result ({t.rel(JUNIT)} missing: run make test)"
    missing, failed, n = [], [], 0
    for tid in ids:
        # file::name also stands for its parametrisations file::name[...]; a bare file for all its tests
        hits = {k: v for k, v in results.items()
                if (k == tid or k.startswith(tid + "[") if "::" in tid else k.startswith(tid + "::"))}
        if not hits:
            missing.append(tid)
        n += len(hits)
        failed += [k for k, v in hits.items() if v != "passed"]
    if missing:
        return False, "not built (no test ran: " + ", ".join(missing) + ")"
    if failed:
        return False, f"{len(failed)} of {n} tests fail: " + ", ".join(failed[:3]) + (" ..." if len(failed) > 3 else "")
    return True, f"{n} tests pass"


# ---------------------------------------------------------------- cells

def _json(p):
    p = Path(p)
    return json.loads(p.read_text()) if p.exists() else None


def cell_status(name):
    """(met, measured text, evidence) for one cell of the brief."""
    if name not in t.CELLS:
        return False, "not built (not in cells/cells.json)", "cells/cells.json"
    if name not in release.released_cells():
        why = dict(release.withheld_cells()).get(name, "not released")
        return False, withheld_text(name, why), withheld_evidence(name)
    lef = t.ROOT / "lef" / "sa13rings.lef"
    if not re.search(rf"^MACRO {name}$", lef.read_text(), re.M):
        return False, "released but not in lef/sa13rings.lef (make release)", t.rel(lef)
    for lib in sorted((t.ROOT / "lib").glob("*.lib")):
        if f"cell ({name})" not in lib.read_text():
            return False, f"released but not in {lib.name} (make lib)", t.rel(lib)
    from .drc import clean
    checks = [("drc", lambda r: clean(r["violations"]), "kit DRC"),
              ("lvs", lambda r: r["match"], "kit LVS"),
              ("tdrc", lambda r: clean(r["violations"]), "template deck"),
              ("postlayout", lambda r: r.get("pass", False), "post-layout check")]
    for kind, ok, label in checks:
        p = t.BUILD / kind / name / "result.json"
        r = _json(p)
        if r is None:
            return False, f"{label} not run (make signoff)", t.rel(p)
        if not ok(r):
            return False, f"{label} fails", t.rel(p)
    return True, "released and signed off", ""


def adder_figures():
    """{cell: figures} of the committed adder bench (reports/adders.json), {} when absent or
    unreadable (the report's own currency row says so)."""
    from .tools import ToolError, read_json
    try:
        return read_json(reports_dir() / "adders.json", "make reports-adders")
    except ToolError:
        return {}


def withheld_text(cell, why):
    """A withheld cell's line: the build's gate verdict; without one (no build), the verdict of the
    committed bench and its failing figure (reports/adders.json)."""
    if release.verdict(cell) is not None:
        return f"withheld by the release gate: {why}"
    v = adder_figures().get(cell, {}).get("release")
    if v is None:
        return f"withheld by the release gate: {why}"
    state = "released" if v["released"] else f"withheld: {v['reason']}"
    return f"withheld: no gate verdict in this build (run make); the committed bench (reports/adders.json) {state}"


def withheld_evidence(cell):
    return f"{t.rel(t.BUILD / 'release' / (cell + '.json'))}, reports/adders.md"


# ---------------------------------------------------------------- committed reports

def report_rows(names=None, records=None):
    """One row per committed measurement report that is stale against this build (sa13/currency.py),
    with the first input that changed; a report that cannot be checked is listed too."""
    from . import currency
    records = Path(records or reports_dir() / "records")
    rows = []
    for n in names or currency.REPORTS:
        found = currency.check(n, root=reports_dir().parent, records=records)
        if found:
            rep = currency.REPORTS[n]
            # the first finding without the report's name in front; the closing "stale since" line
            # is no finding of its own
            first = found[0].split(": ", 1)[1]
            more = len(found) - 1 - ("stale since" in found[-1])
            more = f" (+{more} more)" if more > 0 else ""
            rows.append(("report", ", ".join(rep.outputs), f"current with its inputs (make {rep.target})",
                         f"stale: {first}{more}", t.rel(records / f"{n}.json")))
    return rows


# ---------------------------------------------------------------- figures

def fig_ci_time():
    """make test wall time on 2 cores: this build's .ci/run record when it ran on 2 cores or
    fewer, else the committed record of the last 2-core clean-clone run. A run that failed
    gives its time but no figure that can meet the budget."""
    for p in (ci_record_path(), reports_dir() / "ci_time.json"):
        r = _json(p)
        if r and r.get("cores", 99) <= 2:
            text = (f"{r['wall_s']:.0f} s on {r['cores']} cores ({r.get('passed', '?')} passed, "
                    f"{r.get('failed', 0)} failed, commit {r.get('commit', '?')})")
            return (r["wall_s"] if r.get("rc") == 0 else None), text, t.rel(p)
    return None, "not measured on 2 cores", "reports/ci_time.json"


def ci_record_path():
    return t.BUILD / "ci" / "run.json"


def record_ci(rc, wall_s):
    """build/ci/run.json of a .ci/run: make test's exit code and wall time, the cores it had,
    the phase times make test wrote (build/ci/phases) and the counts of its JUnit report."""
    import subprocess
    results = junit_results() or {}
    counts = {"passed": sum(v == "passed" for v in results.values()),
              "failed": sum(v != "passed" for v in results.values())}
    phases, lines = {}, (t.BUILD / "ci" / "phases").read_text().split() if (t.BUILD / "ci" / "phases").exists() else []
    prev = int(lines[0]) if lines else 0
    for k, v in zip(lines[1::2], lines[2::2]):
        phases[k], prev = int(v) - prev, int(v)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=t.ROOT, capture_output=True,
                            text=True).stdout.strip()
    import datetime
    rec = {"commit": commit, "date": datetime.date.today().isoformat(), "cores": len(os.sched_getaffinity(0)),
           "wall_s": wall_s, "rc": rc, **counts, "home": "empty", "phases_s": phases}
    ci_record_path().parent.mkdir(parents=True, exist_ok=True)
    ci_record_path().write_text(json.dumps(rec, indent=1) + "\n")
    return rec


def fig_lib_bench():
    r = _json(reports_dir() / "lib_bench.json")
    if r and r.get("cores", 99) <= 2 and r.get("complete"):
        return r["wall_s"], f"{r['wall_s']:.0f} s on {r['cores']} cores", "reports/lib_bench.json"
    return None, "not measured (no whole-library benchmark on 2 cores)", "reports/lib_bench.json"


def fig_block_slack():
    """The worst timing deficit (ns, -slack) of every routed block at typ and slow, setup and hold, at
    the spec's clock, from build/blocks/*/sta.json: 0 or less when every block meets its clock."""
    worst = None
    for f in sorted((t.BUILD / "blocks").glob("*/sta.json")):
        r = _json(f) or {}
        for corner in ("typ", "slow"):
            c = r.get(corner) or {}
            for check, key in (("setup", "setup_slack_ns"), ("hold", "hold_slack_ns"), ("setup", "slack_ns")):
                if key in c and (key != "slack_ns" or "setup_slack_ns" not in c):
                    cand = (-c[key], f"{f.parent.name} {corner} {check} slack {c[key]:.3f} ns")
                    worst = max(worst, cand) if worst else cand
    if worst is None:
        return None, "no block timed (build/blocks/*/sta.json)", "build/blocks"
    return worst[0], f"worst: {worst[1]}", "build/blocks/*/sta.json, reports/block.md"


FIGURES = {"ci_time": fig_ci_time, "lib_bench": fig_lib_bench, "block_slack": fig_block_slack}


def figure_status(row):
    value, text, evidence = FIGURES[row["figure"]]()
    met = value is not None and value <= row["target"]
    return met, text, evidence


# ---------------------------------------------------------------- the list

def load_brief(path=None):
    path = Path(path or BRIEF)
    try:
        rows = json.loads(path.read_text())["rows"]
    except (OSError, ValueError, KeyError) as e:
        raise t.CellError(f"brief table {path}: {e}")
    kinds = {"cells", "tests", "fault", "figure"}
    for r in rows:
        if r.get("kind") not in kinds or not r.get("id") or not r.get("what"):
            raise t.CellError(f"brief table {path}: row {r.get('id', r)} needs id, what and a kind of {sorted(kinds)}")
        if r["kind"] == "figure" and r.get("figure") not in FIGURES:
            raise t.CellError(f"brief table {path}: row {r['id']}: unknown figure {r.get('figure')!r}")
        if "dropped" in r and not (isinstance(r["dropped"], str) and r["dropped"].strip()):
            raise t.CellError(f"brief table {path}: row {r['id']}: 'dropped' must say why")
    ids = {r["id"] for r in rows}
    for r in rows:
        bad = [q for q in r.get("requires", []) if q not in ids or q == r["id"]]
        if bad or not isinstance(r.get("requires", []), list):
            raise t.CellError(f"brief table {path}: row {r['id']}: requires unknown rows {bad}")
    return rows


def unmet(brief=None, results=None):
    """[(id, what, target, measured, evidence)] of everything not met."""
    rows = load_brief(brief)
    if results is None:
        results = junit_results()
    out = []
    named = set()
    for r in rows:
        if r["kind"] == "cells":
            named.update(r["cells"])
            for c in r["cells"]:
                met, text, ev = cell_status(c)
                if not met:
                    out.append((r["id"], f"{r['what']}: {c}", "released, signed off", text, ev))
        elif r.get("dropped"):
            # a requirement CI no longer runs, with the reason (the row stays until it runs again)
            out.append((r["id"], r["what"], "tests pass", f"not run in CI: {r['dropped']}", "docs/brief.json"))
        elif r["kind"] in ("tests", "fault"):
            met, text = tests_status(r["tests"], results)
            if not met:
                target = "caught by a test that damages a copy" if r["kind"] == "fault" else "tests pass"
                out.append((r["id"], r["what"], target, text, t.rel(JUNIT)))
        else:
            met, text, ev = figure_status(r)
            if not met:
                out.append((r["id"], r["what"], f"<= {r['target']} {r['unit']}", text, ev))
    # a row that holds only together with others (CI's time with the whole sign-off list): unmet
    # while one of them is
    unmet_ids = {x[0] for x in out}
    for r in rows:
        need = [q for q in r.get("requires", []) if q in unmet_ids]
        if need and r["id"] not in unmet_ids:
            target = f"<= {r['target']} {r['unit']}" if r["kind"] == "figure" else "tests pass"
            text = figure_status(r)[1] if r["kind"] == "figure" else "met"
            out.append((r["id"], r["what"], target, f"{text}, but without {', '.join(need)} (unmet above)",
                        "docs/brief.json"))
    # withheld cells the brief does not name, stale reports, and tests that wait for a cell
    for c, why in release.withheld_cells():
        if c not in named:
            out.append(("gate", c, "released", withheld_text(c, why), withheld_evidence(c)))
    out += report_rows()
    from .sequence import asymmetric_input_pairs
    if not asymmetric_input_pairs():
        out.append(("wait", "swapped-inputs post-layout test (tests/test_postlayout.py)",
                    "runs on an asymmetric two-input cell", "cannot run yet: no asymmetric cell in the table",
                    "sa13/sequence.py asymmetric_input_pairs"))
    return out


def format_rows(rows):
    lines = [HEADING]
    for rid, what, target, measured, ev in rows:
        lines.append(f"{rid:<13} {what} | target: {target} | now: {measured}" + (f" | {ev}" if ev else ""))
    return "\n".join(lines)


def main(argv):
    if argv[:1] == ["--record"]:       # .ci/run: --record RC WALL_S
        r = record_ci(int(argv[1]), int(argv[2]))
        print(f"sa13 CI: make test rc {r['rc']}, {r['wall_s']} s on {r['cores']} cores, {r['passed']} passed, "
              f"{r['failed']} failed; phases (s): {r['phases_s']}")
        return 0
    if argv[:1] == ["--closing"]:      # .ci/run's last line: the counts of its run
        r = json.loads(ci_record_path().read_text())
        print(f"CI: {r['passed']} passed, {r['failed']} failed")
        return 0
    strict = "--strict" in argv
    try:
        rows = unmet()
    except t.CellError as e:
        print(f"sa13: {e}", file=sys.stderr)
        return 2
    print(format_rows(rows))
    return 1 if strict and rows else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
