"""Step solver for self-adaptive distribution transformation"""

import numpy

GRID_SIGMAS = 8
GRID_POINTS = 4001


def calibrate(offset, large, small):
    """The offset left by the two-step rule: apply M against the sign, keep it unless the sign flips, else N."""
    sign = numpy.where(offset > 0, 1.0, -1.0)
    after_large = offset - sign * large
    flipped = numpy.sign(after_large) != sign
    return numpy.where(flipped, offset - sign * small, after_large)


def calibrated_sigma(sigma, large, small, mean=0.0):
    """Root mean square of the calibrated offset for a normal uncalibrated density (steps may be arrays)."""
    x = numpy.linspace(mean - GRID_SIGMAS * sigma, mean + GRID_SIGMAS * sigma, GRID_POINTS)
    density = numpy.exp(-0.5 * ((x - mean) / sigma) ** 2) / (sigma * numpy.sqrt(2 * numpy.pi))
    large, small = numpy.broadcast_arrays(numpy.asarray(large, float), numpy.asarray(small, float))
    left = calibrate(x, large[..., None], small[..., None])
    return numpy.sqrt(numpy.trapezoid(left ** 2 * density, x, axis=-1))


def solve(sigma, mean=0.0):
    """Steps M and N that minimise the calibrated sigma; returns (M, N, calibrated sigma)."""
    if not sigma > 0:
        raise ValueError("sigma must be positive")
    best = None
    span_large, span_small = (0.5 * sigma, 2.5 * sigma), (0.05 * sigma, 1.2 * sigma)
    for _ in range(4):
        large, small = numpy.meshgrid(numpy.linspace(*span_large, 41), numpy.linspace(*span_small, 41))
        left = calibrated_sigma(sigma, large, small, mean)
        index = numpy.unravel_index(numpy.argmin(left), left.shape)
        if best is None or left[index] < best[2]:
            best = (float(large[index]), float(small[index]), float(left[index]))
        width_large = (span_large[1] - span_large[0]) / 10
        width_small = (span_small[1] - span_small[0]) / 10
        span_large = (max(best[0] - width_large, 0.0), best[0] + width_large)
        span_small = (max(best[1] - width_small, 0.0), best[1] + width_small)
    return best


if __name__ == "__main__":
    import sys

    for argument in sys.argv[1:] or ["13.6"]:
        large, small, left = solve(float(argument))
        print(f"sigma = {float(argument):g} mV: M = {large:.2f} mV, N = {small:.2f} mV, calibrated sigma = {left:.3f} mV")
