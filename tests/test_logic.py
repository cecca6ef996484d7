"""Logic bench: its parser on known logs, and the command on the sequencer"""

import os
import re
import subprocess
import sys

import pytest

from hatch_sense import logic
from kit import ROOT

CASES = ROOT / "tests/cases"
LOGIC = ("failures", "checks")
RESET = ("reset_unknowns", "reset_samples")
CHECKS_FLOOR = 2000


def lines(name):
    return (CASES / name).read_text().splitlines()


def command(folder, **environment):
    return subprocess.run([sys.executable, "-m", "hatch_sense.logic", "--folder", str(folder)], cwd=ROOT,
                          env=os.environ | environment, capture_output=True, text=True)


def test_known_logs():
    assert logic.figures(lines("logic_bench.log"), "logic bench", LOGIC) == {"failures": 3, "checks": 1417}
    assert logic.figures(lines("reset_bench.log"), "reset bench", RESET) == {"reset_unknowns": 12, "reset_samples": 7200}


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="did not print checks"):
        logic.figures(lines("logic_bench_missing.log"), "logic bench", LOGIC)


@pytest.mark.parametrize("name", ["logic_bench_garbled.log", "logic_bench_vvp_message.log"])
def test_unparsed_line_fails(name):
    with pytest.raises(logic.BenchError, match="unparsed line"):
        logic.figures(lines(name), "logic bench", LOGIC)


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="failures twice"):
        logic.figures(lines("logic_bench_twice.log"), "logic bench", LOGIC)


def test_other_bench_lines_fail():
    with pytest.raises(logic.BenchError, match="unparsed line"):
        logic.figures(lines("reset_bench.log"), "logic bench", LOGIC)


def test_nothing_sampled_fails():
    found = logic.figures(lines("logic_bench.log"), "logic bench", LOGIC)
    found |= logic.figures(lines("reset_bench_empty.log"), "reset bench", RESET)
    with pytest.raises(logic.BenchError, match="0 reset samples"):
        logic.judged(found)


def test_judged_keeps_each_figure():
    found = logic.figures(lines("logic_bench.log"), "logic bench", LOGIC)
    found |= logic.figures(lines("reset_bench.log"), "reset bench", RESET)
    assert logic.judged(found) == {"failures": 3, "checks": 1417, "reset_unknowns": 12, "reset_samples": 7200}


def test_missing_simulator_fails(tmp_path):
    done = command(tmp_path, PATH=str(tmp_path))
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "iverilog is not installed" in done.stderr
    assert "failures =" not in done.stdout


def test_missing_cell_models_fail(tmp_path):
    done = command(tmp_path, PDK_ROOT=str(tmp_path))
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "cell Verilog is missing" in done.stderr


@pytest.fixture(scope="module")
def sequencer(tmp_path_factory):
    """Both benches on the sequencer, run once: the command's output, its figures and the logic bench's FAIL lines."""
    folder = tmp_path_factory.mktemp("logic")
    done = command(folder)
    print(done.stdout, done.stderr)
    found = {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}
    log = folder / "hs_logic_bench.log"
    failed = [line for line in log.read_text().splitlines() if " FAIL " in line] if log.is_file() else None
    return done, found, failed


def test_sequencer_benches_run(sequencer):
    done, found, failed = sequencer
    assert done.returncode == 0
    assert failed is not None
    assert found["checks"] >= CHECKS_FLOOR
    assert found["reset_unknowns"] == 0
    assert found["reset_samples"] >= 9000


def test_sequencer_passes(sequencer):
    _, found, failed = sequencer
    assert found["failures"] == 0, failed
