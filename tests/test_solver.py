"""Step solver tests"""

import numpy
import pytest

from hatch_sense import solver


def test_published_case():
    large, small, left = solver.solve(13.6)
    print(f"M = {large:.2f} mV, N = {small:.2f} mV, calibrated sigma = {left:.3f} mV")
    assert abs(large - 18.0) <= 1.0
    assert abs(small - 8.0) <= 1.0
    assert abs(left - 5.8) <= 0.03 * 5.8


def test_scales_with_sigma():
    large, small, left = solver.solve(1.0)
    assert large == pytest.approx(1.29, abs=0.02)
    assert small == pytest.approx(0.56, abs=0.02)
    assert left == pytest.approx(0.4233, abs=0.002)


def test_rule_keeps_or_revokes():
    offsets = numpy.array([30.0, 10.0, -10.0, -30.0, 3.0])
    left = solver.calibrate(offsets, 18.0, 8.0)
    assert list(left) == [12.0, 2.0, -2.0, -12.0, -5.0]


def test_monte_carlo_agrees():
    generator = numpy.random.default_rng(7)
    offsets = generator.normal(0.0, 13.6, 200000)
    drawn = numpy.std(solver.calibrate(offsets, 17.5, 7.6))
    assert drawn == pytest.approx(solver.calibrated_sigma(13.6, 17.5, 7.6), rel=0.01)


def test_rejects_zero_sigma():
    with pytest.raises(ValueError):
        solver.solve(0.0)
