"""pytest plugin (pytest.ini: -p sa13.pytest_profile): the CPU profile of a test run.

For each test (setup, call and teardown, so a session fixture's simulations count in the first test
that asks for it) the wall seconds and the CPU seconds of this process and of every process it
waited for (ngspice, klayout, magic, openroad ...), appended as one JSON line to
build/ci/pytest/<worker>.jsonl. Under xdist each worker runs its tests one after another, so the
differences of getrusage() belong to one test. python -m sa13.ciprofile adds them up per file.
"""
import json
import os
import time
from pathlib import Path

import pytest

from .tools import cpu_seconds

OUT = Path(__file__).resolve().parent.parent / "build" / "ci" / "pytest"


def pytest_configure(config):
    if "PYTEST_XDIST_WORKER" not in os.environ and not hasattr(config, "workerinput"):
        # the controlling process (or a run without xdist): start the record afresh
        OUT.mkdir(parents=True, exist_ok=True)
        for f in OUT.glob("*.jsonl"):
            f.unlink()


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    t0, c0 = time.time(), cpu_seconds()
    yield
    rec = {"test": item.nodeid, "file": item.nodeid.split("::")[0], "wall": round(time.time() - t0, 3),
           "cpu": round(cpu_seconds() - c0, 3)}
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / f"{os.environ.get('PYTEST_XDIST_WORKER', 'main')}.jsonl", "a") as f:
        f.write(json.dumps(rec) + "\n")
