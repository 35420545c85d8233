import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sa13 import template as t  # noqa: E402

# the cases the issues name (../shared/cases beside the project); a test that reads one fails
# with one message when the folder is not there
CASES = ROOT.parent / "shared" / "cases"


def subckt(text, name):
    """The match of subcircuit name (.SUBCKT line to .ENDS) in a CDL text."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s.*?^\.ENDS[^\n]*\n", text, re.M | re.S | re.I)
    assert m, f"no subcircuit {name}"
    return m


def case_file(case, name):
    p = CASES / case / name
    assert p.exists(), f"{p} missing: the case folder ../shared/cases must lie beside the project"
    return p


def result(kind, name):
    p = t.BUILD / kind / name / "result.json"
    assert p.exists(), f"{p} missing: run 'make signoff' (make test does) first"
    return json.loads(p.read_text())


@pytest.fixture(scope="session")
def lib_gds():
    g = t.BUILD / "sa13rings.gds"
    assert g.exists(), "build/sa13rings.gds missing: run make"
    return g
