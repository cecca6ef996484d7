"""Calibration decisions of the woken column with small planted offsets at ss_cold"""

import json
import os
import subprocess
import sys

import numpy
import pytest

import planted_column
from cases.wake_cases import signal
from hatch_sense.stimulus import PERIOD_NS, rising_edge
from hatch_sense.waves import WaveError
from kit import ROOT, STDCELLS, corner, header
from test_planted_offset import offset_bench, planted

CORNER = "ss_cold"
# Widening XMN1 plants a positive offset and XMN2 a negative one, about 0.6 mV for each percent at
# ss_cold on the offset bench. XMN1 by 0.3, 0.8 and 1.5 percent and XMN2 by 0.8 percent are the
# cases in which the sequencer before the high-phase decisions skipped CAL2 and left M.
CASES = [("XMN1", 1.003), ("XMN1", 1.008), ("XMN1", 1.015), ("XMN1", 1.025), ("XMN1", 1.05),
         ("XMN2", 1.005), ("XMN2", 1.008), ("XMN2", 1.014), ("XMN2", 1.025), ("XMN2", 1.05)]
MISSES = {("XMN2", 1.025): "in CI's run of 9701d61 ngspice stopped this wake at 5.73 ns ('timestep too small' at CLK), "
                            "before the release; it ran through, took both decisions and left TRIM3 in CI's run of 73e9303"}
# A CAL1 decision that DONE shows before CLK falls must enable the code for CAL2.
COUNTED = ("XMN1", 1.05)
NAMES = {0: "TRIM0", 1: "TRIM1", 2: "TRIM2", 3: "TRIM3"}


def events(cycle):
    return (f"SAE {len(cycle['sae_rises'])} rise(s) {', '.join(f'{at:.2f}' for at in cycle['sae_rises']) or '-'} ns, "
            f"DONE {len(cycle['done_rises'])} rise(s) {', '.join(f'{at:.2f}' for at in cycle['done_rises']) or '-'} ns "
            f"(falling edge {cycle['clock_fall_ns']:.2f} ns)")


def code_name(code):
    return " ".join(NAMES[bit] for bit in code) or "none"


def listed(cases, misses):
    return [pytest.param(*case, marks=pytest.mark.xfail(reason=misses[case], strict=False)) if case in misses else case
            for case in cases]


def wake(folder, device, scale):
    """Uncalibrated offset of the planted cells on the offset bench, and the decisions of one wake of the column."""
    header(folder, **corner(CORNER))
    planted(folder, device, scale)

    # uncalibrated offset of the planted cells
    before = offset_bench(folder, "--uncal", at=CORNER)["uncal_mv"]
    print(f"{device} x{scale} at {CORNER}: uncalibrated offset {before:+.2f} mV on the offset bench", flush=True)

    # wake the column once and take its decisions
    done = subprocess.run([sys.executable, str(ROOT / "tests/planted_column.py"), str(folder), str(STDCELLS),
                           "--corner", CORNER, "--mode", "wake"],
                          cwd=folder, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, capture_output=True, text=True)
    print(done.stdout[-3000:], done.stderr[-2000:])
    assert done.returncode == 0, "the wake did not run"
    found = json.loads(done.stdout.strip().splitlines()[-1])
    summary = (f"{device} x{scale} at {CORNER}: uncalibrated {before:+.2f} mV, READY {found['ready_ns']:.2f} ns, "
               f"CAL1 {events(found['cal1'])}, CAL2 {events(found['cal2'])}, "
               f"code in CAL2 {code_name(found.get('code_in_cal2', []))}, code left {code_name(found['code'])}")
    print(summary)
    return summary, found


@pytest.mark.parametrize("device,scale", listed(CASES, MISSES))
def test_planted_wake(tmp_path, device, scale):
    summary, found = wake(tmp_path, device, scale)
    first, second, code = found["cal1"], found["cal2"], found["code"]

    # Keep the summary for the run's log, since the parallel runner hides what a passing test prints
    report = ROOT / "build/tests/planted_wake"
    report.mkdir(parents=True, exist_ok=True)
    (report / f"{device}_{scale}.txt").write_text(summary + "\n")

    if first["done_rises"]:
        for name, cycle in (("CAL1", first), ("CAL2", second)):
            assert len(cycle["sae_rises"]) == 1 and len(cycle["sae_falls"]) == 1, f"{name} has no single SAE pulse"
            assert len(cycle["done_rises"]) == 1, f"{name} has no single DONE rise"
    assert code in ([], [1], [3]), f"the wake left {code_name(code)}"


@pytest.mark.parametrize("device,scale", [COUNTED])
def test_decided_cal1_enables_the_code(tmp_path, device, scale):
    _, found = wake(tmp_path, device, scale)
    first = found["cal1"]
    assert len(first["done_rises"]) == 1 and first["done_rises"][0] < first["clock_fall_ns"], "CAL1 did not decide before CLK fell"
    assert found.get("code_in_cal2") in ([0], [2]), f"CAL2 ran with code {code_name(found.get('code_in_cal2', []))}, not M"


def synthetic_wake(vdd, done_rises=(27.5, 32.5), ready=(36.3,)):
    """A wake at ss_cold's timing: M from CAL1's falling edge, then N from CAL2's."""
    time = numpy.arange(0.0, 41.5e-9, 5e-12)
    edges = []
    for cycle in range(9):
        edges += [(rising_edge(cycle) * 1e-9, vdd), ((rising_edge(cycle) + PERIOD_NS / 2) * 1e-9, 0.0)]
    sense = [(26.6e-9, vdd), (28.1e-9, 0.0), (31.6e-9, vdd), (33.1e-9, 0.0)]
    done = [event for at in done_rises for event in ((at * 1e-9, vdd), ((at + 0.9) * 1e-9, 0.0))]
    table = {"time": time, "v(clk)": signal(time, 0.0, edges), "v(xcol.sae)": signal(time, 0.0, sense),
             "v(xcol.done)": signal(time, 0.0, done), "v(ready)": signal(time, 0.0, [(at * 1e-9, vdd) for at in ready]),
             "v(xcol.trim0)": signal(time, 0.0, [(28.2e-9, vdd), (33.2e-9, 0.0)]),
             "v(xcol.trim1)": signal(time, 0.0, [(33.2e-9, vdd)]),
             "v(xcol.trim2)": signal(time, 0.0, []), "v(xcol.trim3)": signal(time, 0.0, [])}
    return planted_column.wake_decisions(table, vdd)


def test_wake_decisions_known_answer():
    found = synthetic_wake(1.08)
    print(found)
    first, second = found["cal1"], found["cal2"]
    assert first["start_ns"] == pytest.approx(25.51, abs=0.01) and second["start_ns"] == pytest.approx(30.51, abs=0.01)
    assert first["sae_rises"] == pytest.approx([1.09], abs=0.01) and len(first["sae_falls"]) == 1
    assert first["done_rises"] == pytest.approx([2.0], abs=0.005) and second["done_rises"] == pytest.approx([2.0], abs=0.005)
    assert (found["code_in_cal2"], found["code"]) == ([0], [1])


def test_wake_decisions_missing_events():
    found = synthetic_wake(1.08, done_rises=(27.5,))
    assert found["cal2"]["done_rises"] == []
    with pytest.raises(WaveError, match="READY"):
        synthetic_wake(1.08, ready=())
