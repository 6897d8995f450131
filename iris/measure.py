# ==================================================================================================
# iris/measure.py -- Figures of the up-conversion benches
# ==================================================================================================
"""Figures from the differential load voltage v(outp) - v(outn) of the benches that drive the IF
in quadrature, from tones demodulated by exactly f_LO on the window's grid (design review R8)."""
import math

import numpy as np

from . import raw, spectrum

F_LO = 24.125e9     # Hz
LOAD_OHMS = 100.0   # differential load
# LO harmonics whose tones (h f_LO + k f_IF, |k| <= 3) the window halves fit besides the LO's own. A
# 10 ns half holds 241.25 LO cycles, so a tone near 3 f_LO or 5 f_LO is not orthogonal to the LO
# bin's basis there, and the collectors carry the sideband's odd harmonics: top at tt (signoff sim,
# drawn core, code 0) has 3 f_LO - f_IF at -19 dBc and 5 f_LO + f_IF at -33 dBc of the sideband.
# Its halves, fitted with the LO's tones only / up to 3 f_LO / up to 5 f_LO / up to 7 f_LO:
# 4.82 / 0.29 / 0.11 / 0.05 dB apart (-56.21 and -61.03 dBc with the LO's tones only, -58.34 and
# -58.45 up to 5 f_LO; the 20 ns coherent LO bin -58.13). 7 f_LO (169 GHz) is 6 ps a cycle, near
# the benches' 1 ps largest step.
HALF_HARMONICS = 5


def available_dbm(amp_emf_peak, source_ohms=100.0):
    """Available power, dBm, of a source of peak EMF amp behind source_ohms (differential: 100 ohm):
    (amp / sqrt 2)^2 / (4 R)."""
    if amp_emf_peak <= 0 or source_ohms <= 0:
        raise ValueError("a source needs a positive EMF and resistance")
    return 10 * math.log10(amp_emf_peak ** 2 / (8 * source_ohms) / 1e-3)


def record(path, plus="v(outp)", minus="v(outn)"):
    """(time, differential load voltage) from the raw file's last plot."""
    plot = raw.last(path)
    data = plot["data"]
    for name in ("time", plus, minus):
        if name not in data:
            raise spectrum.SpectrumError(f"{path}: no vector {name!r} (it has {', '.join(plot['names'])})")
    return data["time"], data[plus] - data[minus]


def upconversion(t, v, f_if, if_dbm, t0, t1, f_spur=250e6, f_lo=F_LO):
    """Figures over [t0, t1], each tone relative to the wanted sideband f_LO + f_IF:
      sideband_dbm  the wanted sideband into the 100 ohm load; cg_db: over one IF channel's if_dbm
      image_dbc     f_LO - f_IF;  lo_dbc: the LO bin;  spur_dbc: the larger of f_LO +- f_spur
      lo_bin_a_dbc, lo_bin_b_dbc   the LO bin in each half of the window (least-squares fit of the
                    known tones, around f_LO and its harmonics up to HALF_HARMONICS; the halves are
                    not coherent), which must agree within 0.5 dB (R7)"""
    span = t1 - t0
    offsets = sorted({0.0, f_if, -f_if, f_spur, -f_spur, 2 * f_if, -2 * f_if, 3 * f_if, -3 * f_if} - {math.nan})
    offsets = [o for o in offsets if abs(o * span - round(o * span)) < 1e-6]
    found = spectrum.tones(t, v, f_lo, offsets, t0, t1)
    wanted = found[f_if]
    if abs(wanted) == 0:
        raise spectrum.SpectrumError("no wanted sideband at all")
    sideband_dbm = spectrum.dbm(wanted, LOAD_OHMS)
    rel = lambda offset: spectrum.db(found[offset] / wanted)
    spur_name, spur = spectrum.worst({"usb": rel(f_spur), "lsb": rel(-f_spur)})
    half = 0.5 * (t0 + t1)
    known = sorted({h * f_lo + k * f_if for h in range(1, HALF_HARMONICS + 1) for k in range(-3, 4)}
                   | {f_lo + f_spur, f_lo - f_spur})
    halves = [spectrum.fit(t, v, known, a, b) for a, b in ((t0, half), (half, t1))]
    return {
        "sideband_dbm": sideband_dbm,
        "cg_db": sideband_dbm - if_dbm,
        "image_dbc": rel(-f_if),
        "lo_dbc": rel(0.0),
        "spur_dbc": spur,
        "spur_side": spur_name,
        "lo_bin_a_dbc": spectrum.db(halves[0][f_lo] / halves[0][f_lo + f_if]),
        "lo_bin_b_dbc": spectrum.db(halves[1][f_lo] / halves[1][f_lo + f_if]),
    }


def conversion(t, v, f_if, if_dbm, t0, t1, f_lo=F_LO, harmonics=3, orders=3):
    """Conversion gain over a window of one IF period (or a few), by a least-squares fit of the
    known tones: f_LO + k f_IF (|k| <= orders) and the same around each LO harmonic up to
    `harmonics`. Used where the window is too short for the demodulated FFT's grid (10 ns: the
    wanted sideband is on the 100 MHz grid, but 2 f_LO x 10 ns is not whole).
    Returns sideband_dbm, cg_db, lo_dbc and image_dbc."""
    freqs = sorted({h * f_lo + k * f_if for h in range(1, harmonics + 1) for k in range(-orders, orders + 1)})
    found = spectrum.fit(t, v, freqs, t0, t1)
    wanted = found[f_lo + f_if]
    if abs(wanted) == 0:
        raise spectrum.SpectrumError("no wanted sideband at all")
    sideband_dbm = spectrum.dbm(wanted, LOAD_OHMS)
    return {
        "sideband_dbm": sideband_dbm,
        "cg_db": sideband_dbm - if_dbm,
        "lo_dbc": spectrum.db(found[f_lo] / wanted),
        "image_dbc": spectrum.db(found[f_lo - f_if] / wanted),
    }


def mean_power_mw(t, currents_and_volts, t0, t1):
    """Mean power drawn from supplies over [t0, t1], mW: sum of v * i where i flows out of the
    source's positive terminal (ngspice gives i(vsource) into it, so pass -i)."""
    total = 0.0
    for i, v in currents_and_volts:
        p = np.asarray(i) * np.asarray(v)
        total += spectrum.fourier(t, p, 0, t0, t1).real
    return total * 1e3


def first_rise(t, x, level, after=0.0):
    """The first time after `after` at which x rises through level (linear between points), or None."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    for k in range(1, len(t)):
        if t[k] > after and x[k - 1] < level <= x[k]:
            return float(t[k - 1] + (level - x[k - 1]) * (t[k] - t[k - 1]) / (x[k] - x[k - 1]))
    return None


def lo_settle_time(t, v, t0, periods=12, tol=0.01, f_lo=F_LO):
    """Time from t0 after which the LO bin of every window of `periods` LO periods (slid by one
    period) stays within tol of the last whole window's. Fails if the record is too short to tell,
    or if the bin is still moving near its end."""
    span = periods / f_lo
    starts = []
    s = t0
    while s + span <= t[-1] + 1e-18:
        starts.append(s)
        s += 1 / f_lo
    if len(starts) < 2 * periods:
        raise spectrum.SpectrumError("the record after t0 is too short to judge settling")
    bins = [abs(spectrum.fourier(t, v, f_lo, a, a + span)) for a in starts]
    final = bins[-1]
    if final == 0:
        raise spectrum.SpectrumError("no LO at the end of the record")
    settled = len(bins)
    for k in range(len(bins) - 1, -1, -1):
        if abs(bins[k] - final) > tol * final:
            break
        settled = k
    if settled >= len(bins) - periods:
        raise spectrum.SpectrumError("the LO bin did not settle within the record")
    return starts[settled] - t0
