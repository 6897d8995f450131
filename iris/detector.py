# ==================================================================================================
# iris/detector.py -- the detector's DC readings: window means, peak-to-peak, gain and axis
# ==================================================================================================
"""Figures of a detector read twice, with the rf at 0 and at -90 degrees of its LO. A DC output
that follows the rf's LO-frequency phasor as out(phi) = G cos(phi - axis) gives, at phi = 0,
a = G cos(axis), and at phi = -90 degrees, b = -G sin(axis): G and the axis follow from a and b.
A window that the record does not cover raises: a figure is never read off a partial window."""
import math

import numpy as np


class DetectorError(Exception):
    """A record or window that cannot give the figure."""


def _span(t, x, t0, t1):
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.shape != x.shape or t.ndim != 1:
        raise DetectorError("time and values differ in shape")
    if not t1 > t0:
        raise DetectorError(f"empty window {t0:g}..{t1:g} s")
    if t[0] > t0 or t[-1] < t1:
        raise DetectorError(f"the record ({t[0]:g}..{t[-1]:g} s) does not cover {t0:g}..{t1:g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    xx = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return tt, xx


def window_mean(t, x, t0, t1):
    """The time average of x over t0..t1 (trapezoids on the record's own steps), as meas avg."""
    tt, xx = _span(t, x, t0, t1)
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (t1 - t0))


def peak_to_peak(t, x, t0, t1):
    """Largest less smallest value of x over t0..t1."""
    _, xx = _span(t, x, t0, t1)
    return float(xx.max() - xx.min())


def axis(a, b):
    """(G, axis in degrees) of out(phi) = G cos(phi - axis), from a = out(0) and b = out(-90)."""
    return math.hypot(a, b), math.degrees(math.atan2(-b, a))
