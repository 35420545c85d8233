"""The CPU profile of a CI run (issue 20): where `make test` spends its CPU and wall seconds.

Inputs, both written during the run:
  build/ci/steps.jsonl     one line per recipe line of the make run (mk/step-shell): target, make
                           level, start, wall and CPU seconds (the line and every process it
                           waited for), exit code
  build/ci/pytest/*.jsonl  one line per test (sa13/pytest_profile.py): wall and CPU seconds

    python -m sa13.ciprofile            build/ci/profile.json: per make step (targets grouped by
                                        kind: drc, lvs, lib-ci, block drc ...) and per pytest file
    python -m sa13.ciprofile --report   also reports/ci_profile.md and reports/ci_time.json from this
                                        build's CI record (build/ci/run.json: the last .ci/run)

An unreadable line, a missing input or a record without its fields stops with one message: a
profile with a hole would understate what a step costs. Standard library only (.ci/run calls it
with the system python3).
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CI = ROOT / "build" / "ci"
REPORT = ROOT / "reports" / "ci_profile.md"
TIME_RECORD = ROOT / "reports" / "ci_time.json"
# the recipe lines of these targets run the other steps through a sub-make (make test's phases):
# counted as phases, never again as steps
PHASE_TARGETS = ("test",)


class ProfileError(Exception):
    pass


def _lines(path, fields):
    if not path.exists():
        raise ProfileError(f"{path}: missing (the CI profile needs it)")
    out = []
    for k, line in enumerate(path.read_text().splitlines(), 1):
        try:
            rec = json.loads(line)
        except json.JSONDecodeError:
            raise ProfileError(f"{path}:{k}: not a JSON record: {line[:80]!r}") from None
        if not isinstance(rec, dict) or any(f not in rec for f in fields):
            raise ProfileError(f"{path}:{k}: a record without {', '.join(fields)}: {line[:80]!r}")
        out.append(rec)
    return out


def target_name(target):
    """A make target relative to the project root (the block steps name their targets in full)."""
    return target[len(str(ROOT)) + 1:] if target.startswith(str(ROOT) + "/") else target


def group(target):
    """The kind of step a make target is: build/<kind>/... by its folder, a block step by its file."""
    parts = target_name(target).split("/")
    if parts[0] != "build" or len(parts) < 2:
        return target
    if parts[1] == "blocks" and len(parts) >= 4:
        sub = parts[3] if len(parts) > 4 else parts[3].split(".")[0]
        return f"block {sub}"                           # block flow / drc / lvs / sta / gatesim
    if parts[1] == "drc" and len(parts) > 2 and parts[2] == "array":
        return "drc-array"
    if len(parts) == 2:                                 # build/sa13rings.gds
        return "library " + parts[1]
    return parts[1]


def _add(table, key, rec):
    row = table.setdefault(key, {"cpu": 0.0, "wall": 0.0, "n": 0, "start": None, "end": None})
    row["cpu"] += rec["cpu"]
    row["wall"] += rec["wall"]
    row["n"] += 1
    if "start" in rec:
        s, e = float(rec["start"]), float(rec["start"]) + rec["wall"]
        row["start"] = s if row["start"] is None else min(row["start"], s)
        row["end"] = e if row["end"] is None else max(row["end"], e)


def _finish(table):
    """Rounded rows, largest CPU first; span = first start to last end of the kind's jobs."""
    out = {}
    for k, r in sorted(table.items(), key=lambda kv: (-kv[1]["cpu"], kv[0])):
        row = {"cpu_s": round(r["cpu"], 1), "wall_s": round(r["wall"], 1), "n": r["n"]}
        if r["start"] is not None:
            row["span_s"] = round(r["end"] - r["start"], 1)
        out[k] = row
    return out


def profile(ci=None):
    """{"phases", "steps", "targets", "pytest_files", "totals"} of the run recorded in ci/."""
    ci = Path(ci or CI)
    steps = _lines(ci / "steps.jsonl", ("step", "level", "start", "wall", "cpu", "rc"))
    tests = []
    pdir = ci / "pytest"
    files = sorted(pdir.glob("*.jsonl")) if pdir.is_dir() else []
    if not files:
        raise ProfileError(f"{pdir}: no pytest records (the CI profile needs them)")
    for f in files:
        tests += _lines(f, ("test", "file", "wall", "cpu"))
    phases, kinds, targets, pyfiles = {}, {}, {}, {}
    for r in steps:
        if r["step"] in PHASE_TARGETS:
            _add(phases, r["step"], r)
            continue
        _add(kinds, group(r["step"]), r)
        _add(targets, target_name(r["step"]), r)
    for r in tests:
        _add(pyfiles, r["file"], r)
    steps_cpu = sum(r["cpu"] for r in steps if r["step"] not in PHASE_TARGETS)
    tests_cpu = sum(r["cpu"] for r in tests)
    return {"phases": _finish(phases), "steps": _finish(kinds),
            "targets": dict(list(_finish(targets).items())[:25]), "pytest_files": _finish(pyfiles),
            "totals": {"make_steps_cpu_s": round(steps_cpu, 1), "pytest_cpu_s": round(tests_cpu, 1),
                       "failed_lines": sum(1 for r in steps if r["rc"] != 0)}}


def write(ci=None):
    ci = Path(ci or CI)
    p = profile(ci)
    (ci / "profile.json").write_text(json.dumps(p, indent=1) + "\n")
    return p


def _table(rows, head):
    L = [f"| {head} | CPU s | job wall s | span s | lines/tests |", "|---|---|---|---|---|"]
    for k, r in rows.items():
        L.append(f"| {k} | {r['cpu_s']:.0f} | {r['wall_s']:.0f} | {r.get('span_s', '-')} | {r['n']} |")
    return L


def report(ci=None):
    """reports/ci_profile.md and reports/ci_time.json from this build's CI record (build/ci/)."""
    ci = Path(ci or CI)
    p = write(ci)
    runf = ci / "run.json"
    if not runf.exists():
        raise ProfileError(f"{runf}: missing: the report is written from a .ci/run record")
    run = json.loads(runf.read_text())
    for k in ("commit", "cores", "wall_s", "rc"):
        if k not in run:
            raise ProfileError(f"{runf}: no {k}")
    rec = {**run, "profile": {"phases": p["phases"], "steps": p["steps"], "pytest_files": p["pytest_files"],
                              "totals": p["totals"]}}
    TIME_RECORD.write_text(json.dumps(rec, indent=1) + "\n")
    tot = p["totals"]
    L = ["# CI profile", "",
         f"Written by `python -m sa13.ciprofile --report` from the CI record of commit {run['commit']} "
         f"({run.get('date', '?')}): `.ci/run` on {run['cores']} cores, exit {run['rc']}, "
         f"{run['wall_s']} s wall ({run.get('passed', '?')} passed, {run.get('failed', '?')} failed). "
         f"{run.get('note', '')}".rstrip(), "",
         "CPU s: user + system seconds of a step's processes and everything they waited for "
         "(mk/step-shell per make recipe line, sa13/pytest_profile.py per test). Job wall s: the sum of "
         "the lines' (tests') wall times, which parallel jobs overlap; span s: first start to last end "
         "of the kind's lines.", "",
         f"Totals: make steps {tot['make_steps_cpu_s']:.0f} CPU s, pytest {tot['pytest_cpu_s']:.0f} CPU s; "
         f"{tot['failed_lines']} recipe lines exited non-zero (steps whose checks the tests judge "
         "carry on with `|| true`).", "", "## make test phases", ""]
    L += _table(p["phases"], "phase (recipe line of `make test`)")
    L += ["", "## Make steps (targets grouped by kind), largest CPU first", ""]
    L += _table(p["steps"], "step")
    L += ["", "## The 25 costliest targets", ""]
    L += _table(p["targets"], "target")
    L += ["", "## pytest files, largest CPU first", ""]
    L += _table(p["pytest_files"], "file")
    REPORT.write_text("\n".join(L) + "\n")
    return REPORT


def main(argv):
    try:
        if argv[:1] == ["--report"]:
            print(f"wrote {report()} and {TIME_RECORD}")
        elif not argv:
            p = write()
            t = p["totals"]
            print(f"CI profile: make steps {t['make_steps_cpu_s']:.0f} CPU s, pytest {t['pytest_cpu_s']:.0f} "
                  f"CPU s (build/ci/profile.json)")
        else:
            print("usage: python -m sa13.ciprofile [--report]", file=sys.stderr)
            return 2
    except ProfileError as e:
        print(f"sa13 ciprofile: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
