"""Planted offsets corrected in the whole column: the code the sequencer leaves, and the residual offset with it held"""

import json
import os
import re
import subprocess
import sys

import pytest

from kit import COLUMN_CELLS, ROOT, STDCELLS, corner, header, netlist

# Widening one offset-setting device of hs_sa plants a known offset: XMN1 and XMN2 give the two signs,
# and the three widths put it below N, between N and M, and above M on the steps bench at tt.
CORNER = "tt"
CASES = {"below_n": 1.02, "between": 1.055, "above_m": 1.13}
TOLERANCE_MV = 1.0
MISSES = {}


def planted(folder, device, scale):
    """The column's cells with one hs_sa device widened; a test input, written to the test's own folder."""
    cells = netlist(folder, COLUMN_CELLS).read_text()
    amplifier = re.search(r"(?ms)^\.subckt hs_sa .*?^\.ends", cells)[0]
    line = re.search(rf"(?m)^{device} .*$", amplifier)[0]
    width = float(re.search(r" w=([\d.]+)u", line)[1])
    cells = cells.replace(amplifier, amplifier.replace(line, re.sub(r" w=[\d.]+u", f" w={width * scale:.4f}u", line)))
    path = folder / "column_cells.spice"
    path.write_text(cells)
    return path


def figures(text):
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def offset_bench(folder, *options, at=CORNER):
    """The offset command bench, run on the planted cells as signoff runs it at one corner, with no mismatch."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                                "SIGNOFF_NETLIST": str(folder / "column_cells.spice"), "SIGNOFF_VDD": str(corner(at)["vdd"]),
                                "SIGNOFF_CORNER": at, "SPICE_USERINIT_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "hatch_sense.offset", *options], cwd=folder, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return figures(done.stdout)


@pytest.mark.parametrize("case", list(CASES))
@pytest.mark.parametrize("device", ["XMN1", "XMN2"])
def test_planted_offset_in_column(tmp_path, device, case):
    header(tmp_path, **corner(CORNER))
    planted(tmp_path, device, CASES[case])

    # offset, steps and calibration on the offset bench
    steps = offset_bench(tmp_path, "--steps")
    bench = offset_bench(tmp_path)
    before, bench_after = bench["uncal_mv"], bench["cal_mv"]
    large, small = steps["m_mv"], steps["n_mv"]
    print(f"{device} x{CASES[case]}: offset {before:+.2f} mV, M {large:.2f} mV, N {small:.2f} mV, "
          f"offset bench calibrated {bench_after:+.2f} mV", flush=True)
    band = {"below_n": abs(before) < small, "between": small < abs(before) < large, "above_m": abs(before) > large}
    assert band[case], f"the planted offset {before:+.2f} mV does not lie {case.replace('_', ' ')}"

    # wake the column, then search the residual offset with the code held
    done = subprocess.run([sys.executable, str(ROOT / "tests/planted_column.py"), str(tmp_path), str(STDCELLS),
                           "--corner", CORNER],
                          cwd=tmp_path, env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    print(done.stdout[-3000:], done.stderr[-2000:])
    assert done.returncode == 0, "the column search did not finish"
    found = json.loads(done.stdout.strip().splitlines()[-1])
    after, code = found["residual_mv"], found["code"]
    summary = (f"{device} x{CASES[case]} ({case.replace('_', ' ')}): before {before:+.2f} mV, after {after:+.2f} mV in the "
               f"column (+-{found['uncertainty_mv']:.2f}), offset bench {bench_after:+.2f} mV, code "
               f"{' '.join(f'TRIM{bit}' for bit in code) or 'none'}")
    print(summary)

    # Keep the summary for the run's log, since the parallel runner hides what a passing test prints
    report = ROOT / "build/tests/planted_offset"
    report.mkdir(parents=True, exist_ok=True)
    (report / f"{device}_{case}.txt").write_text(summary + "\n")

    assert len(code) == 1, f"the wake left code {code}"
    assert abs(after) < abs(before), "the calibration did not reduce the offset in the column"
    assert abs(after - bench_after) < TOLERANCE_MV, "the column and the offset bench disagree on the residual"
