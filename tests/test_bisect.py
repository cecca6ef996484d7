"""Offset bisection tests"""

import pytest

from hatch_sense.bisect import OutOfRange, Undecided, bisect, decision, search
from hatch_sense.session import SimulationError, errors


def comparator(offset_mv):
    return lambda differential: 1 if differential > offset_mv else -1


@pytest.mark.parametrize("offset", [7.34, -4.21, 0.05, -63.0])
def test_known_offset_both_signs(offset):
    found = bisect(comparator(offset), -100.0, 100.0, 0.1)
    print(f"planted {offset} mV, found {found:.3f} mV")
    assert abs(found - offset) <= 0.1


class Counted:
    """A comparator that counts its decisions."""

    def __init__(self, offset_mv):
        self.decide, self.count = comparator(offset_mv), 0

    def __call__(self, differential):
        self.count += 1
        return self.decide(differential)


# Two ends and six halvings within +-6.4 mV. Beyond it, every end tried (the upper end comes first,
# so an offset below costs one more), then seven halvings within 25.6 mV or nine within 100 mV.
@pytest.mark.parametrize("offset,decisions", [(-4.21, 8), (0.05, 8), (6.39, 8), (7.34, 9), (-6.41, 10), (25.7, 12), (-63.0, 13)])
def test_widening_search_both_signs(offset, decisions):
    decide = Counted(offset)
    found = search(decide, (6.4, 25.6, 100.0), 0.2)
    print(f"planted {offset} mV, found {found:.3f} mV in {decide.count} decisions")
    assert abs(found - offset) <= 0.1
    assert decide.count == decisions


@pytest.mark.parametrize("offset", [150.0, -150.0])
def test_widening_search_outside_every_range_fails(offset):
    with pytest.raises(OutOfRange):
        search(comparator(offset), (6.4, 25.6, 100.0), 0.2)


def test_widening_search_swapped_decision_fails():
    with pytest.raises(SimulationError):
        search(lambda differential: -comparator(3.0)(differential), (6.4, 25.6, 100.0), 0.2)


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


def test_failed_measure_is_an_error():
    """ngspice 45 prints a measure whose condition never came as 'meas ... failed!' and keeps the old value."""
    lines = ["meas tran sense when v(xcol.sae)=0.1080 rise=1 from=3.000n to=8.000n failed!", "sense = 2.5e-09"]
    found = errors(lines)
    print(f"errors found: {found}")
    assert found == [lines[0]]
    assert errors(["measure ok", "sense = 2.5e-09"]) == []
