"""Example deck's log check"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import example_check  # noqa: E402

CASES = ROOT / "tests/cases/example"


def check(name):
    return example_check.check((CASES / name).read_text())


def test_passed_log():
    found, problems = check("passed.log")
    assert problems == []
    assert abs(found["ready_ns"] - 31.007e-9) < 1e-11
    assert found["read_row3"] > 1.1 and found["read_row5"] < 1e-3


def test_wrong_read_fails():
    _, problems = check("wrong_read.log")
    assert problems == ["row 5 read 1.190 V after a 0 was written"]


def test_missing_measure_fails():
    _, problems = check("no_ready.log")
    assert problems == ["ready_ns was not measured"]


def test_stopped_run_fails():
    _, problems = check("stopped.log")
    assert any("Timestep too small" in problem for problem in problems)


def test_empty_log_fails():
    _, problems = example_check.check("")
    assert len(problems) == 3
