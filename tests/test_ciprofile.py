"""The CI profile (issue 20): the make recipe lines and the pytest records added up per step kind and
per test file, in order of CPU; every missing or garbled input stops it."""
import json
import subprocess

import pytest

from sa13 import ciprofile


def _write(ci, steps, tests):
    (ci / "pytest").mkdir(parents=True, exist_ok=True)
    (ci / "steps.jsonl").write_text("".join(json.dumps(s) + "\n" for s in steps))
    (ci / "pytest" / "gw0.jsonl").write_text("".join(json.dumps(s) + "\n" for s in tests))


def _step(target, cpu, wall=1.0, start=100.0, level=2, rc=0):
    return {"step": target, "level": level, "start": start, "wall": wall, "cpu": cpu, "rc": rc}


STEPS = [_step("test", 500.0, 400.0, level=1),          # a phase: its sub-make's lines are below
         _step("build/drc/sa13_inv_x1/result.json", 10.0, 11.0, 100.0),
         _step("build/drc/sa13_fa_dpl/result.json", 12.0, 13.0, 105.0),
         _step("build/drc/array/result.json", 50.0, 52.0, 100.0),
         _step("build/lib-regen/done", 300.0, 160.0, 120.0),
         _step("build/blocks/sa13_block/flow.done", 30.0, 31.0, 90.0),
         _step(f"{ciprofile.ROOT}/build/blocks/sa13_block/drc/result.json", 40.0, 41.0, 130.0, rc=1),
         _step("build/sa13rings.gds", 2.0, 2.0, 80.0)]
TESTS = [{"test": "tests/test_a.py::t1", "file": "tests/test_a.py", "wall": 5.0, "cpu": 4.0},
         {"test": "tests/test_a.py::t2", "file": "tests/test_a.py", "wall": 6.0, "cpu": 7.0},
         {"test": "tests/test_b.py::t1", "file": "tests/test_b.py", "wall": 3.0, "cpu": 20.0}]


def test_steps_and_files_are_added_up_by_kind(tmp_path):
    _write(tmp_path, STEPS, TESTS)
    p = ciprofile.profile(tmp_path)
    assert p["phases"]["test"]["cpu_s"] == 500.0
    assert "test" not in p["steps"], "a phase is not counted again as a step"
    assert p["steps"]["drc"] == {"cpu_s": 22.0, "wall_s": 24.0, "n": 2, "span_s": 18.0}
    assert p["steps"]["drc-array"]["cpu_s"] == 50.0
    assert p["steps"]["lib-regen"]["cpu_s"] == 300.0
    assert p["steps"]["block flow"]["cpu_s"] == 30.0 and p["steps"]["block drc"]["cpu_s"] == 40.0
    assert p["steps"]["library sa13rings.gds"]["cpu_s"] == 2.0
    assert "build/blocks/sa13_block/drc/result.json" in p["targets"], "targets named from the project root"
    assert p["pytest_files"]["tests/test_a.py"] == {"cpu_s": 11.0, "wall_s": 11.0, "n": 2}
    assert p["totals"] == {"make_steps_cpu_s": 444.0, "pytest_cpu_s": 31.0, "failed_lines": 1}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_cpu_first_in_either_input_order(tmp_path, order):
    """Rows are ordered by CPU, not by input order nor by wall time (test_b: more CPU, less wall)."""
    _write(tmp_path, STEPS[::order], TESTS[::order])
    p = ciprofile.profile(tmp_path)
    assert list(p["steps"])[:3] == ["lib-regen", "drc-array", "block drc"]
    assert list(p["pytest_files"]) == ["tests/test_b.py", "tests/test_a.py"]
    assert p["steps"]["drc"]["span_s"] == 18.0        # first start 100 to last end 118


@pytest.mark.parametrize("damage", ["no steps", "no pytest", "garbled step", "step without cpu",
                                    "garbled test"])
def test_a_missing_or_garbled_input_stops(tmp_path, damage):
    _write(tmp_path, STEPS, TESTS)
    if damage == "no steps":
        (tmp_path / "steps.jsonl").unlink()
    elif damage == "no pytest":
        (tmp_path / "pytest" / "gw0.jsonl").unlink()
    elif damage == "garbled step":
        with open(tmp_path / "steps.jsonl", "a") as f:
            f.write('{"step": "build/lvs/x/result.json", "cpu": 1\n')
    elif damage == "step without cpu":
        s = dict(STEPS[1])
        del s["cpu"]
        _write(tmp_path, STEPS + [s], TESTS)
    else:
        (tmp_path / "pytest" / "gw1.jsonl").write_text("not json\n")
    with pytest.raises(ciprofile.ProfileError):
        ciprofile.profile(tmp_path)


def test_the_step_shell_records_a_recipe_line(tmp_path):
    """mk/step-shell as make's SHELL: the line runs, its status passes through, its CPU is counted."""
    (tmp_path / "Makefile").write_text(
        f"SHELL := {ciprofile.ROOT / 'mk' / 'step-shell'}\nexport SA13_STEP = $@\n"
        f"export SA13_STEPS = {tmp_path / 'steps.jsonl'}\n"
        "all: busy fails\nbusy:\n\t@python3 -c 'sum(range(3 * 10**7))'\nfails:\n\t@exit 3\n")
    r = subprocess.run(["make", "-k", "-C", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0
    recs = {x["step"]: x for x in map(json.loads, (tmp_path / "steps.jsonl").read_text().splitlines())}
    assert recs["busy"]["rc"] == 0 and recs["busy"]["cpu"] >= 0.1
    assert recs["fails"]["rc"] == 3
