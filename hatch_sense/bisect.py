"""Offset bisection"""

import math

from .session import SimulationError, values


class Undecided(SimulationError):
    pass


class OutOfRange(SimulationError):
    pass


def decision(lines, vdd, out="out_end", outb="outb_end"):
    """+1 when OUT ends high (a read of 1), -1 when OUTB does; a log without both ends, or unresolved, raises."""
    found = values(lines)
    if out not in found or outb not in found:
        raise SimulationError(f"no decision in the log: {out} and {outb} are not both printed")
    high, low = found[out], found[outb]
    if not all(map(math.isfinite, (high, low))):
        raise SimulationError("the decision's end voltages are not numbers")
    if abs(high - low) < 0.5 * vdd:
        raise Undecided(f"undecided: OUT {high:.3f} V, OUTB {low:.3f} V")
    return 1 if high > low else -1


def bisect(decide, low, high, resolution):
    """The input at which decide() changes from -1 (below) to +1 (above), to within resolution."""
    if decide(low) != -1 or decide(high) != 1:
        raise OutOfRange(f"the offset lies outside {low:g} to {high:g}")
    return narrow(decide, low, high, resolution)


def search(decide, ranges, resolution):
    """As bisect, starting within +-ranges[0] and widening through the larger ranges on the side where the offset lies.

    Decisions are monotonic in the input, so an end that decides the wrong way shows on which side the offset
    lies, and that end becomes the new bracket's inner end without a further decision.
    """
    inner = ranges[0]
    low, high = -inner, inner
    if decide(high) == -1:
        for outer in ranges[1:]:
            low, high = high, outer
            if decide(high) == 1:
                return narrow(decide, low, high, resolution)
        raise OutOfRange(f"the offset lies above {ranges[-1]:g}")
    if decide(low) == 1:
        for outer in ranges[1:]:
            low, high = -outer, low
            if decide(low) == -1:
                return narrow(decide, low, high, resolution)
        raise OutOfRange(f"the offset lies below {-ranges[-1]:g}")
    return narrow(decide, low, high, resolution)


def narrow(decide, low, high, resolution):
    """Bisect a bracket whose ends have already decided -1 (low) and +1 (high)."""
    steps = 0
    # a bracket of a power of two times the resolution must not cost one more decision to rounding
    while high - low > resolution * (1 + 1e-9):
        middle = 0.5 * (low + high)
        if decide(middle) == 1:
            high = middle
        else:
            low = middle
        steps += 1
        if steps > 64:
            raise SimulationError("bisection did not converge")
    return 0.5 * (low + high)
