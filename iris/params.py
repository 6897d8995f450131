# ==================================================================================================
# iris/params.py -- block-run records into the model's parameters
# ==================================================================================================
"""The complex-envelope model's parameters (iris.model_params.ModelParams) from the model bench's
block runs (benches/model.py; the description of the benches, section 18). Envelope: v(outp) -
v(outn) across the 100 ohm load = Re{A exp(j w_LO t)}, A in volts peak, phase against the bench's
LO source. Anything that cannot be read raises ParamsError.
"""
import cmath
import math

import numpy as np

from .model_params import F_LO, ModelParams

NOMINAL_WEIGHTS = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0, -64.0)


class ParamsError(Exception):
    """The block runs' data cannot give the parameter."""


def _finite(name, *values):
    for v in values:
        if v is None or not all(math.isfinite(p) for p in (complex(v).real, complex(v).imag)):
            raise ParamsError(f"{name}: missing or not a finite number ({v!r})")


# ---- DAC ------------------------------------------------------------------------------------------

def bit_weights(currents):
    """(i_lsb, weights) from a DAC's differential current at code 0 and at each bit alone (b0..b6):
    8 values in amperes. i_lsb = (I(+63) - I(-64)) / 127 by superposition must be positive (the
    DAC's convention); each weight must lie within 50% of its nominal (1, 2, ..., 32, -64) LSB, or a
    bit is stuck, swapped or of the wrong sign."""
    currents = list(currents)
    if len(currents) != 8:
        raise ParamsError(f"bit weights need 8 currents (code 0 and b0..b6), got {len(currents)}")
    _finite("DAC currents", *currents)
    steps = [c - currents[0] for c in currents[1:]]
    i_lsb = (sum(steps[:6]) - steps[6]) / 127.0
    if not i_lsb > 0:
        raise ParamsError(f"the DAC's current per code is {i_lsb:g} A: not positive (outputs swapped?)")
    weights = [s / i_lsb for s in steps]
    for k, (w, nominal) in enumerate(zip(weights, NOMINAL_WEIGHTS)):
        if not 0.5 < w / nominal < 1.5:
            raise ParamsError(f"bit {k} weighs {w:.3f} LSB against {nominal:g}")
    return i_lsb, weights


# ---- leakage --------------------------------------------------------------------------------------

def lo_bin(t, v, t0, periods=12, f_lo=F_LO):
    """Complex LO amplitude of v over whole LO periods from t0 (iris.spectrum.fourier)."""
    from .spectrum import fourier
    return fourier(t, v, f_lo, t0, t0 + periods / f_lo)


def leakage(l0, l_i, l_q, l_m, step_i, step_q, i_lsb_i, i_lsb_q):
    """Leakage parameters from the LO bins at the load (codes (0, 0); I at +32; Q at +32; (0, 0)
    muted) and each DAC's current step from code 0 to +32 in the same run.
    Returns {c_i, c_q: envelope volts per ampere of DAC current; l0; d_i, d_q: per LSB; mute}."""
    _finite("leakage phasors", l0, l_i, l_q, l_m)
    _finite("DAC steps", step_i, step_q, i_lsb_i, i_lsb_q)
    if not (step_i > 0 and step_q > 0):
        raise ParamsError(f"DAC steps {step_i:g}, {step_q:g} A: code +32 must add positive current")
    if l0 == 0:
        raise ParamsError("no LO leakage at code (0, 0): the mute ratio has no reference")
    c_i = (l_i - l0) / step_i
    c_q = (l_q - l0) / step_q
    if c_i == 0 or c_q == 0:
        raise ParamsError("a DAC step moved the leakage not at all")
    return {"c_i": c_i, "c_q": c_q, "l0": complex(l0), "d_i": c_i * i_lsb_i, "d_q": c_q * i_lsb_q,
            "mute": l_m / l0}


# ---- signal path ----------------------------------------------------------------------------------

def transconductance(c0, c32, d0, d32, gd_coll):
    """(G, K): the IF path's transconductance from the pads in DAC-current units, G = gd_coll / K,
    K = (c32 - c0) / (d32 - d0) the collector difference per unit of DAC current through the same
    steered quads. |K| is the quads' alpha times the share of the DAC's current that the emitter
    node passes on (about 0.9); Re(G) must be positive (a positive IF offset and a positive code
    act alike)."""
    _finite("steered-quad currents", c0, c32, d0, d32, gd_coll)
    if d32 == d0:
        raise ParamsError("the DAC step moved no DAC current")
    k = (c32 - c0) / (d32 - d0)
    if not 0.5 < abs(k) < 1.2:
        raise ParamsError(f"K = {k:.3f}: the collectors do not carry the DAC's step (steering or ammeters wrong)")
    g = complex(gd_coll) / k
    if not g.real > 0:
        raise ParamsError(f"transconductance {g} in DAC units: the IF path and the DAC act in opposite senses")
    return g, k


def odd_fit(x, y):
    """(k3, k5): the odd part of y over a sweep symmetric about 0 fitted to a1 (x + k3 x^3 + k5 x^5)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 11:
        raise ParamsError("the sweep needs at least 11 points of x and y")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ParamsError("the sweep holds NaN or infinite values")
    if np.any(np.diff(x) <= 0) or np.max(np.abs(x + x[::-1])) > 1e-9 * np.max(np.abs(x)):
        raise ParamsError("the sweep is not increasing and symmetric about zero")
    odd = 0.5 * (y - y[::-1])
    basis = np.column_stack([x, x ** 3, x ** 5])
    coef, *_ = np.linalg.lstsq(basis, odd, rcond=None)
    if coef[0] == 0:
        raise ParamsError("no linear term")
    return float(coef[1] / coef[0]), float(coef[2] / coef[0])


# ---- detector -------------------------------------------------------------------------------------

def step_shape(t, tau, delay):
    """The detector's unit step response: a first-order lag tau after a dead time (the tap, its
    coupling and the mixers' input network): g = 1 - exp(-(t - delay)/tau) for t > delay, else 0."""
    u = np.asarray(t, dtype=float) - delay
    return np.where(u > 0, 1.0 - np.exp(-np.clip(u, 0, None) / tau), 0.0)


def envelope_step(t, v, t_from, t_to, before, after, f_lo=F_LO):
    """Time at which the LO envelope of v (one-period windows slid by 1/8 period from t_from) first
    crosses halfway from the phasor `before` to `after` (projected on their difference)."""
    from .spectrum import fourier
    _finite("envelope levels", before, after)
    diff = complex(after) - complex(before)
    if diff == 0:
        raise ParamsError("no envelope step between equal levels")
    period = 1.0 / f_lo
    start = t_from
    while start + period <= t_to:
        x = fourier(t, v, f_lo, start, start + period)
        if ((x - before) * diff.conjugate()).real / abs(diff) ** 2 >= 0.5:
            return start + 0.5 * period
        start += period / 8
    raise ParamsError(f"the envelope does not step between {t_from:g} and {t_to:g} s")


def _simplex(f, x0, steps, iters=200):
    """Minimum of f near x0: a plain Nelder-Mead simplex (numpy only)."""
    pts = [np.asarray(x0, float)] + [np.asarray(x0, float) + np.eye(len(x0))[k] * steps[k] for k in range(len(x0))]
    vals = [f(p) for p in pts]
    for _ in range(iters):
        order = np.argsort(vals)
        pts, vals = [pts[k] for k in order], [vals[k] for k in order]
        centre = np.mean(pts[:-1], axis=0)
        refl = centre + (centre - pts[-1])
        fr = f(refl)
        if fr < vals[0]:
            far = centre + 2 * (centre - pts[-1])
            ff = f(far)
            pts[-1], vals[-1] = (far, ff) if ff < fr else (refl, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = refl, fr
        else:
            inner = centre + 0.5 * (pts[-1] - centre)
            fi = f(inner)
            if fi < vals[-1]:
                pts[-1], vals[-1] = inner, fi
            else:
                pts = [pts[0]] + [pts[0] + 0.5 * (p - pts[0]) for p in pts[1:]]
                vals = [vals[0]] + [f(p) for p in pts[1:]]
    k = int(np.argmin(vals))
    return pts[k], vals[k]


def _basis(t, segments, shape):
    """Columns of v(t) = v_a + o_lo g(t) + sum_k Re{conj(h) dA_k} g(t - t_k): constant, g(t),
    and the real and imaginary parts of the leakage steps through g."""
    col_re = np.zeros_like(t)
    col_im = np.zeros_like(t)
    last = 0j
    for t_k, a in segments:
        s = shape(t - t_k)
        col_re += (a - last).real * s
        col_im += (a - last).imag * s
        last = a
    return np.column_stack([np.ones_like(t), shape(t), col_re, col_im])


def detector_axes(t, outputs, segments, t_fit=0.0, t_end=None):
    """Fit of the detector's outputs to o + Re{conj(h) A(t)} through one step response.

    outputs: {name: record} (the I and Q outputs, drawn alike, share the detector's dynamics).
    segments: [(t_k, A_k)]: the envelope A at the load is A_k from t_k on; t_0 = 0 is the LO's
    start, before which the detector (no LO) sits at its operating point. The LO's start moves each
    output by its own o_lo, and each leakage step dA_k by Re{conj(h) dA_k}, all through one step
    response g (iris.params.step_shape: a lag tau after a dead time): the detector's dynamics are
    baseband (its switches' resistance into its output capacitance and the comparator's input), far
    slower than the tap's tank, so one real g serves every phase of A and both outputs. One shared
    tau keeps an output whose own steps cannot fix it (a large code-zero leakage that rises with
    the LO's start, along with the offset) from trading tau, |h| and o against each other.
    Returns ({name: {h, o, rms, span}}, tau, delay): rms the fit's residual and span the output's
    range over the fit, volts. tau from a log grid 0.3..30 ns and delay from 0..0.5 ns, refined
    together by a simplex."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 20 or not np.all(np.isfinite(t)):
        raise ParamsError("the detector record needs a time vector")
    if not outputs:
        raise ParamsError("no detector output to fit")
    records = {}
    for name, v in outputs.items():
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise ParamsError(f"{name}: the record's time and value differ in length")
        if not np.all(np.isfinite(v)):
            raise ParamsError(f"{name}: the record holds NaN or infinite values")
        records[name] = v
    segments = sorted(segments, key=lambda s: s[0])
    if len(segments) < 3:
        raise ParamsError("the axis needs at least three leakage levels")
    for _, a in segments:
        _finite("segment envelope", a)
    levels = np.array([[complex(a).real, complex(a).imag] for _, a in segments])
    if np.linalg.matrix_rank(levels - levels[0], tol=1e-6 * np.max(np.abs(levels))) < 2:
        raise ParamsError("the leakage levels lie on one line: the axis cannot be resolved")
    t_end = t[-1] if t_end is None else t_end
    keep = (t >= t_fit) & (t <= t_end)
    if keep.sum() < 20 or t_fit < t[0] or t_end > t[-1] or t_end - t_fit < 0.5 * (t[-1] - t[0]):
        raise ParamsError(f"the record does not cover the fit {t_fit:g}..{t_end:g} s")
    # resample evenly (the solver's steps crowd at the 24 GHz swings)
    grid = np.linspace(t[keep][0], t[keep][-1], 1500)
    vgs = {name: np.interp(grid, t, v) for name, v in records.items()}

    def solve(tau, delay):
        basis = _basis(grid, segments, lambda u: step_shape(u, tau, delay))
        fits, total = {}, 0.0
        for name, vg in vgs.items():
            coef, *_ = np.linalg.lstsq(basis, vg, rcond=None)
            mse = float(np.mean((vg - basis @ coef) ** 2))
            fits[name] = (coef, math.sqrt(mse))
            total += mse
        return fits, math.sqrt(total / len(vgs))

    taus = np.geomspace(0.3e-9, 30e-9, 41)
    delays = np.linspace(0, 0.5e-9, 11)
    errs = np.array([[solve(a, b)[1] for b in delays] for a in taus])
    i, j = np.unravel_index(int(np.argmin(errs)), errs.shape)
    if i in (0, len(taus) - 1):
        raise ParamsError(f"the detector's time constant is outside 0.3..30 ns (best at {taus[i]:g} s)")
    x, _ = _simplex(lambda x: solve(math.exp(x[0]), x[1])[1] if x[1] >= 0 else math.inf,
                    (math.log(taus[i]), delays[j]), (0.1, 0.02e-9))
    tau, delay = math.exp(float(x[0])), float(x[1])
    fits, _ = solve(tau, delay)
    out = {}
    for name, (coef, rms) in fits.items():
        out[name] = {"h": complex(coef[2], coef[3]), "o": float(coef[0] + coef[1]), "rms": rms,
                     "span": float(np.ptp(vgs[name]))}
    return out, tau, delay


def rotation_deg(d, h):
    """Angle from the detector axis h to the leakage vector d, folded to -90..90 degrees as det_axis
    folds it (the comparator's sense is set in the logic)."""
    _finite("rotation", d, h)
    if d == 0 or h == 0:
        raise ParamsError("a zero vector has no angle")
    z = complex(d) * complex(h).conjugate()
    if z.real == 0:
        return 90.0 if z.imag > 0 else -90.0
    return math.degrees(math.atan(z.imag / z.real))


def worst_rotation(d_i, h_i, d_q, h_q):
    """(rot_i, rot_q, rot_deg): each DAC's rotation and the larger magnitude of the two."""
    rot_i, rot_q = rotation_deg(d_i, h_i), rotation_deg(d_q, h_q)
    return rot_i, rot_q, max(abs(rot_i), abs(rot_q))


def noise_at_envelope(out_noise, pre_gain, h):
    """The noise at the comparator's input (the preamp's output noise over its gain) referred to the
    envelope at the load through the detector's gain |h|: the model injects vn |h| there."""
    _finite("noise", out_noise, pre_gain, h)
    if not (out_noise > 0 and pre_gain > 0 and abs(h) > 0):
        raise ParamsError(f"noise {out_noise!r} V, preamp gain {pre_gain!r}, |h| {abs(h)!r}: none may be zero")
    return out_noise / pre_gain / abs(h)


# ---- assembly -------------------------------------------------------------------------------------

def model_params(*, leak, g_i, g_q, k3, k5, w_i, w_q, det_i, det_q, tau_det, trip_i, trip_q, vn_env, seed):
    """ModelParams from the pieces above: leak from leakage(), det_x and tau_det from
    detector_axes(), trip_x in volts, vn_env in volts rms."""
    _finite("gains", g_i, g_q)
    _finite("nonlinearity", k3, k5)
    _finite("trip points", trip_i, trip_q)
    if not tau_det > 0:
        raise ParamsError(f"tau_det {tau_det!r} s")
    if not vn_env > 0:
        raise ParamsError(f"noise {vn_env!r} V: a .noise estimate is never zero")
    return ModelParams(
        g_i=complex(g_i), g_q=complex(g_q), k3=float(k3), k5=float(k5),
        l0=leak["l0"], d_i=leak["d_i"], d_q=leak["d_q"], w_i=list(w_i), w_q=list(w_q),
        mute=leak["mute"], h_i=det_i["h"], h_q=det_q["h"], o_i=det_i["o"], o_q=det_q["o"],
        tau_det=float(tau_det), c_i=-float(trip_i), c_q=-float(trip_q),
        vn_rf=float(vn_env), seed=int(seed))


def flat(params):
    """{stable name: value} of every parameter, in the units printed by the model bench: envelope
    volts as uV (l0_re_uv ...), detector gains V/V, offsets and trip points mV, tau ns, noise uV."""
    out = {}

    def cplx(name, value, scale, unit):
        out[f"{name}_re_{unit}"] = value.real * scale
        out[f"{name}_im_{unit}"] = value.imag * scale

    cplx("g_i", params.g_i, 1.0, "vv")
    cplx("g_q", params.g_q, 1.0, "vv")
    out["k3_per_v2"] = params.k3
    out["k5_per_v4"] = params.k5
    cplx("l0", params.l0, 1e6, "uv")
    cplx("d_i", params.d_i, 1e6, "uv")
    cplx("d_q", params.d_q, 1e6, "uv")
    for k in range(7):
        out[f"w_i{k}_lsb"] = params.w_i[k]
        out[f"w_q{k}_lsb"] = params.w_q[k]
    cplx("mute", params.mute, 1.0, "ratio")
    cplx("h_i", params.h_i, 1.0, "vv")
    cplx("h_q", params.h_q, 1.0, "vv")
    out["o_i_mv"] = params.o_i * 1e3
    out["o_q_mv"] = params.o_q * 1e3
    out["tau_det_ns"] = params.tau_det * 1e9
    out["c_i_mv"] = params.c_i * 1e3
    out["c_q_mv"] = params.c_q * 1e3
    out["vn_rf_uv"] = params.vn_rf * 1e6
    return out
