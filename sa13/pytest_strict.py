"""pytest plugin (pytest.ini: -p sa13.pytest_strict): a skipped or xfailed test fails the run.

A test that cannot run yet is a row of the unmet list (python -m sa13.unmet), never a skip."""
import pytest


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped or hasattr(rep, "wasxfail"):
        rep.outcome = "failed"
        rep.longrepr = (f"{rep.nodeid}: skipped or xfailed; a test that cannot run yet "
                        "belongs in the unmet list (python -m sa13.unmet)")
        if hasattr(rep, "wasxfail"):
            del rep.wasxfail
