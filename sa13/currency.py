"""Currency of the measurement reports (issue 20): what a report was made from, and whether it
still is what the sources and the fresh build would make.

The measurements (the adder test bed, the like-for-like characterisation, the FO4 comparison, the
second route, the row report) are made by `make reports`, not by CI. Each report has a record,
reports/records/<report>.json, written right after its run:

    {"report": name, "made_by": "make reports-...",
     "outputs": {"reports/x.md": digest, ...},           the files the run wrote
     "run": {"commit", "uncommitted", "date", "cores", "cpus", "python", "tools": {...}},
     "inputs": {"netlist:sa13_fa_dpl": digest, "spec:levels.high": digest, ...}}

CI recomputes every input digest from the fresh build (the netlists the build extracted, the kit
cells extracted again into build/currency/, the sources, docs/spec.json, lib/, the committed
reports a report reads) and holds the record to it (tests/test_currency.py): a changed, added or
dropped input, a committed output that is not the file the run wrote, a missing or unreadable
record, or an input that cannot be computed makes that report stale, named with the input.

Digests are sha256 (first 16 hex digits) of a normalised text, so that they do not depend on the
folder or the day of a run:
  * SPICE netlists: `.include` lines replaced by the normalised text they include (the paths are
    absolute and name the run folder), comment lines (`*`, Magic's header) dropped, runs of blanks
    made one, blank lines dropped. Magic's own jitter (capacitor order, last digits) is removed
    where the netlist is written (sa13.spice.canonical), so two extractions of a layout are
    byte-equal before this (tests/test_currency.py extracts cells twice into two folders);
  * Liberty: /* */ comments dropped, blanks as above; CDL and the kit's spice: the one subcircuit;
    Verilog: the one module, // comments dropped;
  * JSON values (the spec's entries, a cell's entry in cells/cells.json): sorted keys, no blanks;
  * a committed figures file another report reads (reports/adders.json, characterisation.json): its
    JSON without the run times (wall_s, walls, cpu_s), so a rerun with the same figures keeps the
    reader current;
  * sources, other committed files and kit files: their bytes.

    python -m sa13.currency record REPORT     write reports/records/REPORT.json (after its run)
    python -m sa13.currency check [REPORT...]  exit 1 when a report is stale, one line a finding
    python -m sa13.currency stale              the make targets of the stale reports
"""
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import template as t
from .tools import KIT, KIT_STDCELL, KIT_TECH, read_json

RECORDS = t.ROOT / "reports" / "records"
# build/currency/<pid>: the kit cells extracted again for the check, a folder per process (two
# test files computing the same digests at once under xdist must not extract into one folder)
FRESH = f"currency/{os.getpid()}"
SCHEMA = ("report", "made_by", "outputs", "run", "inputs")


class InputError(Exception):
    """An input that cannot be computed (missing file, failed extraction)."""


# the kit cells extracted again, once a process (the same kit layout gives the same netlist in
# every folder: tests/test_currency.py)
_FRESH = {}


# ---------------------------------------------------------------- normalised digests

def _sha(text):
    if isinstance(text, str):
        text = text.encode()
    return hashlib.sha256(text).hexdigest()[:16]


def _blank(lines):
    return [re.sub(r"\s+", " ", ln).strip() for ln in lines if ln.strip()]


def spice_text(path, _seen=()):
    """A SPICE file as its digest sees it: includes inlined, comments and blank runs dropped."""
    path = Path(path)
    if not path.exists():
        raise InputError(f"{t.rel(path)} missing")
    if path in _seen:
        raise InputError(f"{t.rel(path)} includes itself")
    out = []
    for ln in path.read_text().splitlines():
        s = ln.strip()
        if s.startswith("*"):
            continue
        m = re.match(r"\.include\s+['\"]?([^'\"\s]+)", s, re.I)
        if m:
            inc = Path(m.group(1))
            out.append(spice_text(inc if inc.is_absolute() else path.parent / inc, _seen + (path,)))
            continue
        out.append(ln)
    return "\n".join(_blank(out))


def netlist_digest(path):
    return _sha(spice_text(path))


def liberty_digest(path):
    path = Path(path)
    if not path.exists():
        raise InputError(f"{t.rel(path)} missing")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    return _sha("\n".join(_blank(text.splitlines())))


def file_digest(path):
    path = Path(path)
    if not path.exists():
        raise InputError(f"{t.rel(path)} missing")
    return _sha(path.read_bytes())


def value_digest(value):
    return _sha(json.dumps(value, sort_keys=True, separators=(",", ":")))


RUN_TIMES = ("wall_s", "walls", "cpu_s")


def figures_digest(path):
    """A committed figures file (JSON) without its run times: a report that reads another's
    figures is not made stale by a rerun that gave the same figures in another time."""
    def strip(v):
        if isinstance(v, dict):
            return {k: strip(x) for k, x in v.items() if k not in RUN_TIMES}
        return [strip(x) for x in v] if isinstance(v, list) else v
    return value_digest(strip(read_json(path, "a committed figures file", InputError)))


def block_digest(path, pattern, what):
    """Digest of the one block of a text file that pattern (a regex with re.S | re.M) finds."""
    path = Path(path)
    if not path.exists():
        raise InputError(f"{t.rel(path)} missing")
    m = re.search(pattern, path.read_text(), re.I | re.M | re.S)
    if not m:
        raise InputError(f"{what} not in {t.rel(path)}")
    text = re.sub(r"//[^\n]*", "", m.group(0)) if path.suffix == ".v" else m.group(0)
    return _sha("\n".join(_blank(ln for ln in text.splitlines() if not ln.strip().startswith("*"))))


# ---------------------------------------------------------------- the inputs of a report

class Inputs:
    """Collects {name: digest} for one report; an input that cannot be computed is kept as an
    error beside it (never a silent gap). fresh=True: the kit cells are extracted again into
    build/currency (the check); False: the files the run used are read (the record)."""

    def __init__(self, root=None, build=None, spec=None, fresh=True):
        self.root = Path(root or t.ROOT)
        self.build = Path(build or t.BUILD)
        if spec is None:
            from . import spec as sp
            spec = sp.SPEC if root is None else json.loads((self.root / "docs" / "spec.json").read_text())
        self.spec = spec
        self.fresh = fresh
        self.digests, self.errors = {}, {}

    def add(self, name, fn, *args):
        try:
            self.digests[name] = fn(*args)
        except (InputError, OSError, ValueError, KeyError) as e:
            self.errors[name] = str(e)
        except Exception as e:       # a failed extraction (ToolError) and the like: named, not raised
            self.errors[name] = f"{type(e).__name__}: {e}"

    # our files ---------------------------------------------------------------
    def netlist(self, cell):
        self.add(f"netlist:{cell}", netlist_digest, self.build / "pex" / cell / f"{cell}.spice")

    def source(self, rel):
        self.add(f"source:{rel}", file_digest, self.root / rel)

    def committed(self, rel):
        self.add(f"file:{rel}", file_digest, self.root / rel)

    def figures(self, rel):
        self.add(f"figures:{rel}", figures_digest, self.root / rel)

    def liberty(self, rel):
        self.add(f"liberty:{rel}", liberty_digest, self.root / rel)

    def cell(self, name):
        cells = json.loads((self.root / "cells" / "cells.json").read_text())
        self.add(f"cell:{name}", lambda: value_digest(cells[name]))

    def cdl(self, name):
        self.add(f"cdl:{name}", block_digest, self.root / "cdl" / "sa13rings.cdl",
                 rf"^\.SUBCKT\s+{re.escape(name)}\s.*?^\.ENDS", f"subcircuit {name}")

    def verilog(self, name):
        self.add(f"verilog:{name}", block_digest, self.root / "verilog" / "sa13rings.v",
                 rf"^\s*module\s+{re.escape(name)}\b.*?endmodule", f"module {name}")

    def spec_value(self, dotted):
        def get():
            v = self.spec
            for k in dotted.split("."):
                v = v[k]
            return value_digest(v)
        self.add(f"spec:{dotted}", get)

    def released(self):
        """Which gated cells the release gate released (the fresh verdicts, build/release)."""
        def get():
            out = {}
            for n in (n for n in t.CELLS if t.release_gated(n)):
                p = self.build / "release" / f"{n}.json"
                out[n] = bool(json.loads(p.read_text())["released"]) if p.exists() else False
            return value_digest(out)
        self.add("release:gated cells", get)

    # the kit -----------------------------------------------------------------
    def kit_file(self, path):
        self.add(f"kit:{Path(path).relative_to(KIT)}", file_digest, path)

    def kit_models(self):
        """The model files every deck reads (.lib cornerMOSlv.lib, its lv includes, the PSP OSDI)."""
        def get():
            ng = KIT_TECH / "ngspice"
            files = [ng / ".spiceinit", ng / "osdi" / "psp103.osdi", ng / "models" / "cornerMOSlv.lib"]
            files += sorted((ng / "models").glob("sg13g2_moslv_*.lib"))
            return _sha("".join(f"{f.relative_to(KIT)} {file_digest(f)}\n" for f in files))
        self.add("kit:ngspice lv models", get)

    def kit_schematic(self, name):
        self.add(f"kit-schematic:{name}", block_digest, KIT_STDCELL / "spice" / "sg13g2_stdcell.spice",
                 rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", f"subcircuit {name}")

    def kit_netlist(self, name, used):
        """A kit cell through our Magic flow: `used` is the file the report simulated; the check
        extracts it again into build/currency/kitpex."""
        def get():
            if not self.fresh:
                return netlist_digest(used)
            key = ("kit-netlist", name)
            if key not in _FRESH:
                from .kitadder import extract_kit_cell
                _FRESH[key] = netlist_digest(extract_kit_cell(name, self.build / FRESH / "kitpex" / name, cache=False))
            return _FRESH[key]
        self.add(f"kit-netlist:{name}", get)

    def kit_adder(self):
        """The Yosys-mapped kit full adder (kit cells extracted, wire capacitances)."""
        def get():
            if not self.fresh:
                return netlist_digest(self.build / "kitadder" / "kit_fa.sp")
            key = ("kit_fa",)
            if key not in _FRESH:
                from .kitadder import build
                _FRESH[key] = netlist_digest(build(self.build / FRESH / "kitadder", cache=False)["netlist"])
            return _FRESH[key]
        self.add("netlist:kit_fa", get)

    # tools -------------------------------------------------------------------
    def tool(self, name):
        self.add(f"tool:{name}", lambda: tool_version(name))


def tool_version(name):
    """The version a tool prints (the one line that names it)."""
    cmd = {"ngspice": ["ngspice", "-v"], "magic": ["magic", "--version"], "klayout": ["klayout", "-v"],
           "yosys": ["yosys", "-V"], "openroad": ["openroad", "-version"], "sta": ["sta", "-version"]}[name]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as e:
        raise InputError(f"{name} not runnable: {e}")
    text = r.stdout + r.stderr
    m = re.search(r"ngspice-\S+" if name == "ngspice" else r"\S*\d+\.\d+\S*|\d+Q\d", text)
    if not m:
        raise InputError(f"{name}: no version in {text[:80]!r}")
    return m.group(0)


# ---------------------------------------------------------------- the reports

SIM_SPEC = ("corners.typ", "corners.slow", "levels.low", "levels.high")


def _adders(x):
    from .adderbench import INV, topologies
    cells = topologies()
    for c in cells + [INV]:
        x.netlist(c)
        x.cell(c)
    for c in cells:
        x.cdl(c)          # transistor counts
        x.verilog(c)      # the truth tables the levels are judged against
    x.kit_adder()
    x.kit_file(KIT_STDCELL / "lef" / "sg13g2_stdcell.lef")   # the kit adder's area
    x.kit_file(KIT_STDCELL / "spice" / "sg13g2_stdcell.spice")   # its transistor count
    for s in ("adderbench", "testbench", "spice", "kitadder", "logic"):
        x.source(f"sa13/{s}.py")
    for k in SIM_SPEC + ("levels.release_corner", "vddmin_step_v"):
        x.spec_value(k)
    x.kit_models()
    x.tool("ngspice")


def _kit_cells(names):
    return sorted({t.cell(n)["kit"] for n in names})


def _characterisation(x):
    from .charreport import KIT_LIB, WORK, report_cells
    ours = report_cells()
    lib = f"lib/sa13rings_{_lib_name('typ')}.lib"
    in_lib = re.findall(r"^\s*cell \((\S+)\)", (x.root / lib).read_text(), re.M) if (x.root / lib).exists() else []
    for c in sorted(set(ours) | set(in_lib)):     # the FO4 rows and the accuracy re-simulation
        x.netlist(c)
    for c in ours:
        x.cell(c)
    for k in _kit_cells(ours):
        x.kit_netlist(k, WORK / "kitpex" / k / f"{k}.spice")      # charreport.kit_extracted
    for k in sorted(set(_kit_cells(ours)) | {"sg13g2_inv_1", "sg13g2_buf_2"}):
        x.kit_schematic(k)
    x.kit_file(KIT_LIB["typ"])
    x.liberty(lib)
    x.committed("reports/lib_bench.json")
    for s in ("charreport", "charlib", "libcheck", "libparse", "pins", "logic", "spice", "kitadder"):
        x.source(f"sa13/{s}.py")
    for k in ("corners.typ", "corners.slow", "liberty", "tolerances.liberty_resim"):
        x.spec_value(k)
    x.kit_models()
    x.tool("ngspice")


def _fo4(x):
    from .charreport import KIT_LIB
    from .fo4kit import WORK, inverting_row_cells
    cells = inverting_row_cells()
    for c in cells:
        x.netlist(c)
        x.cell(c)
    for k in _kit_cells(cells):
        x.kit_netlist(k, WORK / "pex" / k / f"{k}.spice")         # fo4kit.compare
        x.kit_schematic(k)
    x.kit_file(KIT_LIB["typ"])
    for s in ("fo4kit", "charreport", "charlib", "spice", "kitadder", "libparse"):
        x.source(f"sa13/{s}.py")
    for k in ("corners.typ", "corners.slow", "tolerances.fo4_vs_kit"):
        x.spec_value(k)
    x.kit_models()
    x.tool("ngspice")


def _crosscheck(x):
    from . import crossadder as xa
    from . import crosscheck as xc
    cells = {n for n, _, _ in xc.sample_plan()} | {n for n, _ in xc.report_plan()}
    cells |= {n for n, _ in xa.sample_plan()} | {xa.INV}
    for c in sorted(cells):
        x.netlist(c)
        x.cell(c)
    for corner in ("typ", "slow", "fast"):
        x.liberty(f"lib/sa13rings_{_lib_name(corner)}.lib")
    x.figures("reports/characterisation.json")
    x.figures("reports/adders.json")
    x.released()
    for s in ("crossreport", "crosscheck", "crossadder", "spice", "logic", "pins", "libparse"):
        x.source(f"sa13/{s}.py")
    for k in ("corners", "levels.low", "levels.high", "vddmin_step_v"):
        x.spec_value(k)
    x.kit_models()
    x.tool("ngspice")


def _row_cells(x):
    from .report_rows import KIT_LIB_TYP
    for rel in ("lef/sa13rings.lef", "cdl/sa13rings.cdl", "cells/cells.json", "template/sa13_template.json"):
        x.committed(rel)
    x.figures("reports/characterisation.json")
    x.liberty(f"lib/sa13rings_{_lib_name('typ')}.lib")
    x.released()
    for f in (KIT_STDCELL / "lef" / "sg13g2_stdcell.lef", KIT_STDCELL / "cdl" / "sg13g2_stdcell.cdl", KIT_LIB_TYP):
        x.kit_file(f)
    for s in ("report_rows", "libparse"):
        x.source(f"sa13/{s}.py")
    x.spec_value("corners.typ")


def source_closure(module):
    """sa13/<module>.py and every sa13 module it imports, at any depth (function-level imports
    too): the sources a run of it reads. Sorted paths relative to the root."""
    todo, seen = [module], set()
    while todo:
        m = todo.pop()
        if m in seen:
            continue
        seen.add(m)
        text = (t.ROOT / "sa13" / f"{m}.py").read_text()
        for a, b in re.findall(r"^\s*from \.(\w*) import ([\w, ()\n]+?)(?:$|#)", text, re.M):
            if a:
                todo.append(a)
            else:       # from . import x, y as z
                todo += [n.split()[0] for n in b.replace("(", "").replace(")", "").split(",") if n.strip()]
    return sorted(f"sa13/{m}.py" for m in seen if (t.ROOT / "sa13" / f"{m}.py").exists())


def _lib_regen(x):
    """The whole regeneration (sa13/libregen.py): what the characteriser reads, and lib/."""
    from . import release
    for c in release.released_cells():
        x.netlist(c)
        x.cell(c)
    x.released()
    x.committed("template/sa13_template.json")
    for corner in ("typ", "slow", "fast"):
        x.committed(f"lib/sa13rings_{_lib_name(corner)}.lib")      # bytes: the comparison is byte for byte
    for rel in source_closure("charlib"):
        x.source(rel)
    for k in ("corners", "liberty", "sequential"):
        x.spec_value(k)
    x.kit_models()
    x.tool("ngspice")


def _lib_name(corner):
    from .spice import CORNERS
    return CORNERS[corner].lib_name


@dataclass(frozen=True)
class Report:
    name: str
    outputs: tuple          # the files the run writes (committed)
    target: str             # the make target that runs it and writes its record
    command: str            # what the target runs
    tools: tuple            # tool versions the record names
    inputs: object          # fn(Inputs)


REPORTS = {r.name: r for r in (
    Report("adders", ("reports/adders.md", "reports/adders.json"), "reports-adders",
           "make adders-bench: python -m sa13.adderbench run -j1 CELL for the kit adder and each gated cell; "
           "python -m sa13.adderbench report",
           ("ngspice", "magic", "klayout", "yosys"), _adders),
    Report("characterisation", ("reports/characterisation.md", "reports/characterisation.json"),
           "reports-characterisation", "python -m sa13 char-report", ("ngspice", "magic", "klayout"),
           _characterisation),
    Report("fo4_extracted", ("reports/fo4_extracted.md",), "reports-fo4", "python -m sa13.fo4kit",
           ("ngspice", "magic", "klayout"), _fo4),
    Report("crosscheck", ("reports/crosscheck.md",), "reports-crosscheck", "python -m sa13.crossreport",
           ("ngspice",), _crosscheck),
    Report("row_cells", ("reports/row_cells.md",), "reports-rows", "python -m sa13.report_rows", (), _row_cells),
    Report("lib_regen", ("reports/lib_regen.json",), "reports-lib-regen",
           "make lib-regen: python -m sa13 liberty -jN --out build/lib-regen; python -m sa13.libregen report "
           "build/lib-regen", ("ngspice", "magic", "klayout"), _lib_regen),
)}


def inputs(name, root=None, build=None, spec=None, fresh=True):
    """(digests, errors) of one report's inputs."""
    x = Inputs(root, build, spec, fresh)
    try:
        REPORTS[name].inputs(x)
    except Exception as e:      # the list itself cannot be made (a module that does not import)
        x.errors["(the list of inputs)"] = f"{type(e).__name__}: {e}"
    return x.digests, x.errors


# ---------------------------------------------------------------- records

def _git(root, *args):
    r = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    return r.stdout if r.returncode == 0 else None


def run_info(report, root=None):
    """The run that made a report: commit (and the tracked files changed beside it, reports/ aside:
    `make reports` rewrites them one after another, and those a report reads are digested inputs),
    date, cores, Python and the tools the report uses."""
    root = Path(root or t.ROOT)
    changed = _git(root, "status", "--porcelain", "--untracked-files=no") or ""
    cpus = sorted(os.sched_getaffinity(0))
    return {"commit": (_git(root, "rev-parse", "--short", "HEAD") or "").strip() or None,
            "uncommitted": sorted(ln[3:] for ln in changed.splitlines() if not ln[3:].startswith("reports/")),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "cores": len(cpus), "cpus": cpus, "python": sys.version.split()[0],
            "tools": {n: _version_or_error(n) for n in report.tools}}


def _version_or_error(name):
    try:
        return tool_version(name)
    except InputError as e:
        return f"unknown ({e})"


def record(name, root=None, build=None, records=None, fresh=False):
    """Write the record of report `name` from the files its run used (fresh=True: from the check's
    own computation, for the tests); refuses (InputError) when an input cannot be computed, so no
    record claims what it did not see."""
    root, records = Path(root or t.ROOT), Path(records or RECORDS)
    rep = REPORTS[name]
    digests, errors = inputs(name, root, build, fresh=fresh)
    if errors:
        raise InputError(f"{name}: inputs cannot be computed: " + "; ".join(f"{k}: {v}" for k, v in errors.items()))
    rec = {"report": name, "made_by": f"make {rep.target} ({rep.command})",
           "outputs": {o: file_digest(root / o) for o in rep.outputs},
           "run": run_info(rep, root), "inputs": dict(sorted(digests.items()))}
    records.mkdir(parents=True, exist_ok=True)
    (records / f"{name}.json").write_text(json.dumps(rec, indent=1) + "\n")
    return rec


def load_record(name, records=None):
    """The record of a report; InputError when it is missing or not a record."""
    p = Path(records or RECORDS) / f"{name}.json"
    rec = read_json(p, f"no record; run make {REPORTS[name].target}", InputError)
    if not isinstance(rec, dict) or any(k not in rec for k in SCHEMA) or rec["report"] != name \
            or not isinstance(rec["inputs"], dict) or not rec["inputs"] or not isinstance(rec["outputs"], dict) \
            or not all(isinstance(v, str) for v in list(rec["inputs"].values()) + list(rec["outputs"].values())):
        raise InputError(f"{t.rel(p)} is not a record of {name} (needs {', '.join(SCHEMA)}, digests as text)")
    return rec


def check(name, root=None, build=None, records=None, spec=None, fresh=True):
    """Findings (one line each) that make report `name` stale; [] when it is current."""
    root = Path(root or t.ROOT)
    rep = REPORTS[name]
    head = f"{', '.join(rep.outputs)} ({name})"
    try:
        rec = load_record(name, records)
    except InputError as e:
        return [f"{head}: {e}"]
    out = []
    for o in rep.outputs:
        want = rec["outputs"].get(o)
        try:
            got = file_digest(root / o)
        except InputError as e:
            out.append(f"{head}: output {e}")
            continue
        if want != got:
            out.append(f"{head}: {o} is not the file its run wrote (record {want}, now {got})")
    digests, errors = inputs(name, root, build, spec, fresh)
    for k, e in errors.items():
        out.append(f"{head}: input {k} cannot be computed: {e}")
    for k in sorted(set(rec["inputs"]) | set(digests)):
        if k in errors:
            continue
        if k not in digests:
            out.append(f"{head}: input {k} is gone (the run read it; the fresh build has none)")
        elif k not in rec["inputs"]:
            out.append(f"{head}: input {k} is new (the run did not read it)")
        elif rec["inputs"][k] != digests[k]:
            out.append(f"{head}: input {k} changed (record {rec['inputs'][k]}, now {digests[k]})")
    if out:
        out.append(f"{head}: stale since run {rec['run'].get('commit')} of {rec['run'].get('date')}: "
                   f"make {rep.target}")
    return out


def main(argv):
    if not argv or argv[0] not in ("record", "check", "stale"):
        print(__doc__, file=sys.stderr)
        return 2
    names = argv[1:] or list(REPORTS)
    unknown = [n for n in names if n not in REPORTS]
    if unknown:
        print(f"currency: unknown report {unknown[0]!r} (known: {', '.join(REPORTS)})", file=sys.stderr)
        return 2
    if argv[0] == "record":
        if len(argv) != 2:
            print("currency: record takes one report", file=sys.stderr)
            return 2
        try:
            rec = record(argv[1])
        except InputError as e:
            print(f"currency: {e}", file=sys.stderr)
            return 2
        print(f"wrote {t.rel(RECORDS / (argv[1] + '.json'))}: {len(rec['inputs'])} inputs, run {rec['run']['commit']}")
        return 0
    stale = {n: check(n) for n in names}
    if argv[0] == "stale":
        print(" ".join(REPORTS[n].target for n, f in stale.items() if f))
        return 0
    for n, f in stale.items():
        print("\n".join(f) if f else f"{n}: current")
    return 1 if any(stale.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
