# ==================================================================================================
# iris/leakage.py -- LO leakage resolved on the trim DACs' vectors
# ==================================================================================================
"""A leakage phasor L at f_LO and the DAC vectors per LSB D_I, D_Q (phasors at the same node) give
the codes (a, b) with L = a D_I + b D_Q; the code that nulls L is (-a, -b)."""
import cmath
import math

from .spectrum import SpectrumError


def resolve(leak, d_i, d_q):
    """(a, b) with leak = a d_i + b d_q, for complex leak, d_i, d_q."""
    det = d_i.real * d_q.imag - d_i.imag * d_q.real
    scale = abs(d_i) * abs(d_q)
    if scale == 0 or abs(det) < 1e-3 * scale:
        raise SpectrumError("the DAC vectors are zero or parallel: the leakage cannot be resolved on them")
    a = (leak.real * d_q.imag - leak.imag * d_q.real) / det
    b = (d_i.real * leak.imag - d_i.imag * leak.real) / det
    return a, b


def angle_deg(d_from, d_to):
    """Angle from one phasor to another, degrees in (-180, 180]."""
    if d_from == 0 or d_to == 0:
        raise SpectrumError("a zero phasor has no angle")
    return math.degrees(cmath.phase(d_to / d_from))
