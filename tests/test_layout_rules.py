"""Layout rule script on planted cases and on the drawn core"""

import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "python3")
SCRIPT = ROOT / "tools/layout_rules.py"
CORE = ROOT / "build/layout/hs_core.gds"

# case name and the rule it must break, or None for a case that must pass
CASES = {
    "lu_far": "LU.b",
    "lu_near": None,
    "lu_in_well": None,
    "metal1_wide_close": "Metal1 wider than 0.3 um",
    "metal2_wide_close": "Metal2 wider than 0.39 um",
    "metal2_wide_apart": None,
    "metal2_wide_short_run": None,
    "metal3_very_wide": "Metal3 wider than 10 um",
    "topmetal2_wide_close": "TopMetal2 wider than 5 um",
}


def measure(path):
    result = subprocess.run([PYTHON, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_cases")
    subprocess.run([PYTHON, str(ROOT / "tests/cases/layout_cases.py"), str(folder)], check=True)
    return folder


@pytest.mark.parametrize("name", sorted(CASES))
def test_planted_case(cases, name):
    result = measure(cases / f"{name}.gds")
    rule = CASES[name]
    if rule is None:
        assert result.returncode == 0
        assert "VIOLATION" not in result.stdout
    else:
        assert result.returncode == 1
        assert any(line.startswith(rule) and line.endswith("VIOLATION") for line in result.stdout.splitlines())


def test_core_is_clean():
    assert CORE.is_file(), "build/layout/hs_core.gds is missing: run make layout"
    result = measure(CORE)
    assert result.returncode == 0
    assert "LU.b: 4 N+ active areas" in result.stdout
    assert "layout_rules: clean" in result.stdout


def test_missing_file_cannot_run(tmp_path):
    result = measure(tmp_path / "nothing.gds")
    assert result.returncode == 2
    assert "cannot run" in result.stdout


def test_missing_layer_cannot_run(cases, tmp_path):
    path = tmp_path / "no_metal.gds"
    subprocess.run([PYTHON, "-c", (
        "import sys, klayout.db as db\n"
        "layout = db.Layout(); layout.read(sys.argv[1])\n"
        "layout.clear_layer(layout.find_layer(8, 0)); layout.write(sys.argv[2])\n"),
        str(cases / "lu_near.gds"), str(path)], check=True)
    result = measure(path)
    assert result.returncode == 2
    assert "no shapes on metal1_drw" in result.stdout
