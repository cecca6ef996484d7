"""Offset bisection tests"""

import pytest

from hatch_sense.bisect import Undecided, bisect, decision
from hatch_sense.session import SimulationError


def comparator(offset_mv):
    return lambda differential: 1 if differential > offset_mv else -1


@pytest.mark.parametrize("offset", [7.34, -4.21, 0.05, -63.0])
def test_known_offset_both_signs(offset):
    found = bisect(comparator(offset), -100.0, 100.0, 0.1)
    print(f"planted {offset} mV, found {found:.3f} mV")
    assert abs(found - offset) <= 0.1


def test_offset_outside_range_fails():
    with pytest.raises(SimulationError):
        bisect(comparator(150.0), -100.0, 100.0, 0.1)


def test_swapped_decision_fails():
    with pytest.raises(SimulationError):
        bisect(lambda differential: -comparator(3.0)(differential), -100.0, 100.0, 0.1)


def test_decision_reads_log():
    assert decision(["out_end = 1.19", "outb_end = 2.1e-3"], 1.2) == 1
    assert decision(["out_end = 0.004", "outb_end = 1.18"], 1.2) == -1


@pytest.mark.parametrize("lines", [
    [],
    ["out_end = 1.19"],
    ["out_end = 1.19", "outb_end = failed"],
    ["out_end = 1.1 9", "outb_end = 0.0"],
    ["Error: measure out_end failed", "outb_end = 0.01"],
    ["out_end = nan", "outb_end = 0.01"],
])
def test_garbled_log_fails(lines):
    with pytest.raises(SimulationError):
        decision(lines, 1.2)


def test_unresolved_is_undecided():
    with pytest.raises(Undecided):
        decision(["out_end = 0.70", "outb_end = 0.55"], 1.2)
