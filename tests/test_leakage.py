"""iris.leakage: leakage resolved on the DAC vectors, with known answers."""
import cmath
import math

import pytest

from iris import leakage
from iris.spectrum import SpectrumError


def test_known_codes_with_rotated_unequal_vectors():
    d_i = 3e-6 * cmath.exp(1j * math.radians(20))
    d_q = 2e-6 * cmath.exp(1j * math.radians(20 + 84))      # not quite quadrature, unequal lengths
    leak = 7.5 * d_i - 12.25 * d_q
    a, b = leakage.resolve(leak, d_i, d_q)
    assert a == pytest.approx(7.5, abs=1e-9)
    assert b == pytest.approx(-12.25, abs=1e-9)
    # the axes swapped give the codes swapped, not the same ones
    b2, a2 = leakage.resolve(leak, d_q, d_i)
    assert (a2, b2) == pytest.approx((7.5, -12.25), abs=1e-9)


def test_sign_of_each_axis():
    d_i, d_q = 1 + 0j, 1j
    assert leakage.resolve(-2 + 0j, d_i, d_q) == pytest.approx((-2, 0))
    assert leakage.resolve(0 - 3j, d_i, d_q) == pytest.approx((0, -3))


def test_angle():
    assert leakage.angle_deg(1 + 0j, 1j) == pytest.approx(90)
    assert leakage.angle_deg(1j, 1 + 0j) == pytest.approx(-90)
    with pytest.raises(SpectrumError):
        leakage.angle_deg(0j, 1j)


def test_parallel_or_zero_vectors_fail():
    with pytest.raises(SpectrumError):
        leakage.resolve(1 + 1j, 1 + 0j, 2 + 0j)
    with pytest.raises(SpectrumError):
        leakage.resolve(1 + 1j, 0j, 1j)
