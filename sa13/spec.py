"""The values the brief and the issues state (docs/spec.json), for every consumer to read.

SA13_SPEC points at another table (tests/test_spec.py changes a value and checks that the
comparison with what the consumers wrote fails)."""
import json
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = Path(os.environ.get("SA13_SPEC", ROOT / "docs" / "spec.json"))
SPEC = json.loads(SPEC_FILE.read_text())

CORNERS = SPEC["corners"]
LEVEL_LOW = SPEC["levels"]["low"]
LEVEL_HIGH = SPEC["levels"]["high"]
VDDMIN_STEP = SPEC["vddmin_step_v"]
LIB = SPEC["liberty"]
SEQ = SPEC["sequential"]
TOL = SPEC["tolerances"]
SDC = SPEC["block_sdc"]
SDC_CLOCKED = SPEC["block_sdc_clocked"]
PARASITICS = SPEC["parasitics"]


def level_ok(volts, want, vdd):
    """The one level rule: a 1 at or above LEVEL_HIGH x VDD, a 0 at or below LEVEL_LOW x VDD."""
    if volts is None:
        return False
    return volts >= LEVEL_HIGH * vdd if want else volts <= LEVEL_LOW * vdd


def level_limit(want, vdd):
    return (LEVEL_HIGH if want else LEVEL_LOW) * vdd
