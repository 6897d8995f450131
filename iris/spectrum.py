# ==================================================================================================
# iris/spectrum.py -- Tones of a record, demodulated by exactly f_LO
# ==================================================================================================
"""Tones of a transient record, demodulated by exactly f_LO (design review R8). A 20 ns window holds
482.5 cycles of 24.125 GHz, so a plain FFT smears every tone near the LO over its neighbours; the
record times exp(-j 2 pi f_LO t), integrated over the window, puts a tone at f_LO + f on the
window's grid (50 MHz for 20 ns), and the image terms near 2 f_LO too (2 f_LO T = 965 is whole).
The integral is exact for the record read as piecewise linear, so uneven time steps need no
resampling."""
import math

import numpy as np


class SpectrumError(Exception):
    """The record cannot give the tone asked for."""


def _check_record(t, v, t0, t1):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise SpectrumError("time and value must be equal-length 1-D records of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SpectrumError("the record holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise SpectrumError("time must not decrease")
    if not t1 > t0:
        raise SpectrumError(f"empty window {t0}..{t1}")
    if t0 < t[0] - 1e-18 or t1 > t[-1] + 1e-18:
        raise SpectrumError(f"window {t0:g}..{t1:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    return t, v


def _window(t, v, t0, t1):
    """The record cut to [t0, t1], with points added at both ends by linear interpolation."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    vv = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    keep = np.concatenate([[True], np.diff(tt) > 0])
    return tt[keep], vv[keep]


def fourier(t, v, f, t0, t1):
    """Complex amplitude c of v at frequency f over [t0, t1]: v ~ Re(c exp(j 2 pi f t)).

    c = (2/T) * integral of v(t) exp(-j 2 pi f t) dt (for f = 0, the mean, not doubled), with v
    linear between its points."""
    t, v = _check_record(t, v, t0, t1)
    tt, vv = _window(t, v, t0, t1)
    span = t1 - t0
    a, b = tt[:-1], tt[1:]
    va, vb = vv[:-1], vv[1:]
    h = b - a
    if f == 0:
        return complex(np.sum(0.5 * (va + vb) * h) / span)
    w = 2 * math.pi * f
    ea, eb = np.exp(-1j * w * a), np.exp(-1j * w * b)
    # integral over [a, b] of (va + s (t - a)) exp(-jwt) dt, s = (vb - va) / h
    s = (vb - va) / h
    part = (va * ea - vb * eb) / (1j * w) + s * (eb - ea) / (w * w)
    return complex(2 * np.sum(part) / span)


def grid_check(offset, span, tol=1e-6):
    """A tone offset must be a whole number of cycles in the window, or it is not on the grid."""
    cycles = offset * span
    if abs(cycles - round(cycles)) > tol:
        raise SpectrumError(f"{offset / 1e6:g} MHz is {cycles:.4f} cycles in {span * 1e9:g} ns: not on the window's grid")


def tones(t, v, f_lo, offsets, t0, t1):
    """{offset: complex amplitude at f_lo + offset}, every offset (negative for the lower side) on
    the window's grid, and f_lo itself an exact half-integer or integer number of cycles."""
    span = t1 - t0
    lo_cycles = 2 * f_lo * span
    if abs(lo_cycles - round(lo_cycles)) > 1e-6:
        raise SpectrumError(f"2 f_LO x window = {lo_cycles:.4f} is not whole: the image terms would leak")
    for offset in offsets:
        grid_check(offset, span)
    return {offset: fourier(t, v, f_lo + offset, t0, t1) for offset in offsets}


def dbm(amplitude, ohms):
    """Power in dBm of a sinusoid of peak amplitude across a resistance."""
    power = abs(amplitude) ** 2 / (2 * ohms)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def db(ratio):
    """20 log10 |ratio|, -inf for zero."""
    return 20 * math.log10(abs(ratio)) if ratio else -math.inf


def worst(named):
    """(name, value) of the largest value of a {name: number} table; ties keep the first name."""
    if not named:
        raise SpectrumError("nothing to choose a worst from")
    if any(not math.isfinite(value) and value != -math.inf for value in named.values()):
        raise SpectrumError(f"unreadable values among {named}")
    name = max(named, key=lambda key: named[key])
    return name, named[name]


def plain_fft_amplitude(t, v, f, t0, t1, fs):
    """What a plain FFT of the uniformly resampled record reads at its bin nearest f (peak amplitude).
    Kept to show why the demodulated measure is needed."""
    n = int(round((t1 - t0) * fs))
    grid = t0 + np.arange(n) / fs
    samples = np.interp(grid, np.asarray(t, float), np.asarray(v, float))
    spectrum = np.fft.rfft(samples) / n * 2
    k = int(round(f * n / fs))
    return abs(spectrum[k])


def fit(t, v, freqs, t0, t1, step=0.2e-12, mean=False):
    """{f: complex amplitude} by a least-squares fit of a constant and one sinusoid at each of the
    given frequencies over [t0, t1]. Unlike tones(), the window need not be coherent, as long as
    every tone of the record is in the list: used for the halves of a window (design review R7).
    mean=True returns (the fitted constant, that dict)."""
    t, v = _check_record(t, v, t0, t1)
    freqs = list(freqs)
    if len(set(freqs)) != len(freqs) or any(f <= 0 for f in freqs):
        raise SpectrumError("fit needs distinct positive frequencies")
    grid = np.arange(t0, t1, step)
    samples = np.interp(grid, t, v)
    columns = [np.ones_like(grid)]
    for f in freqs:
        columns += [np.cos(2 * math.pi * f * grid), np.sin(2 * math.pi * f * grid)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise SpectrumError("the frequencies cannot be told apart in this window")
    coef, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    # a cos + b sin = Re((a - j b) exp(j w t))
    found = {f: complex(coef[1 + 2 * k], -coef[2 + 2 * k]) for k, f in enumerate(freqs)}
    return (float(coef[0]), found) if mean else found
