"""iris.params: the model's parameters from block-run data, on inputs with known answers."""
import cmath
import math

import numpy as np
import pytest

from iris import params
from iris.params import ParamsError

NOMINAL = [1, 2, 4, 8, 16, 32, -64]


def dac_currents(i_lsb=5.3e-6, offset=-1.5e-9, weights=NOMINAL):
    return [offset] + [offset + w * i_lsb for w in weights]


# ---- bit weights ----------------------------------------------------------------------------------

def test_bit_weights_known_answer():
    weights = [1.02, 1.97, 4.05, 7.9, 16.2, 31.8, -64.3]
    i_lsb, w = params.bit_weights(dac_currents(weights=weights))
    expect = (sum(weights[:6]) - weights[6]) / 127 * 5.3e-6
    assert i_lsb == pytest.approx(expect, rel=1e-9)
    assert w == pytest.approx([x * 5.3e-6 / expect for x in weights], rel=1e-9)
    assert w[6] < 0 < w[5]


def test_bit_weights_swapped_outputs_fail():
    with pytest.raises(ParamsError, match="not positive"):
        params.bit_weights([-c for c in dac_currents()])


@pytest.mark.parametrize("weights", [
    [1, 2, 4, 8, 32, 16, -64],      # two bits swapped
    [1, 2, 0, 8, 16, 32, -64],      # a stuck bit
    [1, 2, 4, 8, 16, 32, 64],       # the sign bit of the wrong sign
])
def test_bit_weights_wrong_bits_fail(weights):
    with pytest.raises(ParamsError):
        params.bit_weights(dac_currents(weights=weights))


@pytest.mark.parametrize("currents", [dac_currents()[:7], dac_currents()[:3] + [float("nan")] + dac_currents()[4:]])
def test_bit_weights_missing_or_garbled_fail(currents):
    with pytest.raises(ParamsError):
        params.bit_weights(currents)


# ---- leakage --------------------------------------------------------------------------------------

def test_leakage_known_answer():
    c_i, c_q = 2.0 + 1.0j, -0.5 + 2.2j          # envelope volts per ampere
    l0 = 0.4e-3 - 0.5e-3j
    step_i, step_q = 32 * 5.3e-6, 32 * 5.1e-6
    l_i, l_q = l0 + c_i * step_i, l0 + c_q * step_q
    l_m = l0 * (1e-3 + 2e-3j)
    out = params.leakage(l0, l_i, l_q, l_m, step_i, step_q, 5.3e-6, 5.1e-6)
    assert out["c_i"] == pytest.approx(c_i, rel=1e-12)
    assert out["d_i"] == pytest.approx(c_i * 5.3e-6, rel=1e-12)
    assert out["d_q"] == pytest.approx(c_q * 5.1e-6, rel=1e-12)
    assert out["mute"] == pytest.approx(1e-3 + 2e-3j, rel=1e-12)
    assert out["l0"] == l0


def test_leakage_fails_without_reference_or_step():
    with pytest.raises(ParamsError):
        params.leakage(0j, 1e-3, 1e-3j, 0j, 1e-4, 1e-4, 5e-6, 5e-6)
    with pytest.raises(ParamsError, match="positive"):
        params.leakage(1e-4, 1e-3, 1e-3j, 0j, -1e-4, 1e-4, 5e-6, 5e-6)
    with pytest.raises(ParamsError):
        params.leakage(1e-4, None, 1e-3j, 0j, 1e-4, 1e-4, 5e-6, 5e-6)


def test_lo_bin_finds_the_lo_phasor():
    t = np.linspace(0, 2e-9, 20001)
    a = 3e-3 * cmath.exp(1j * 0.7)
    v = (a * np.exp(2j * math.pi * params.F_LO * t)).real + 1e-3 * np.cos(2 * math.pi * 2 * params.F_LO * t)
    assert params.lo_bin(t, v, 0.5e-9) == pytest.approx(a, rel=1e-4)


# ---- signal path ----------------------------------------------------------------------------------

def test_transconductance_known_answer():
    # collector ammeters read the current out of rf+-: K = -0.92; the pads give -18.4 mS there
    g, k = params.transconductance(1e-9, 1e-9 - 0.92 * 169e-6, -1.6e-9, -1.6e-9 + 169e-6, -0.0184 - 0.0002j)
    assert k == pytest.approx(-0.92, rel=1e-9)
    assert g == pytest.approx((0.0184 + 0.0002j) / 0.92, rel=1e-9)


def test_transconductance_opposite_sense_fails():
    with pytest.raises(ParamsError, match="opposite"):
        params.transconductance(0, -0.92 * 169e-6, 0, 169e-6, +0.0184)


def test_transconductance_missing_step_fails():
    with pytest.raises(ParamsError):
        params.transconductance(0, 0, 0, 169e-6, -0.0184)     # the collectors saw nothing
    with pytest.raises(ParamsError):
        params.transconductance(0, 1e-4, 0, 0, -0.0184)       # the DAC did not move


def test_odd_fit_known_answer():
    x = np.linspace(-0.45, 0.45, 91)
    k3, k5 = -0.9, -4.0
    y = 1e-9 - 0.018 * (x + k3 * x ** 3 + k5 * x ** 5) + 3e-4 * x ** 2 + 1e-3 * x ** 4
    assert params.odd_fit(x, y) == pytest.approx((k3, k5), rel=1e-6)
    # a factor of 2 in the sweep's scale is a factor of 4 in k3
    assert params.odd_fit(2 * x, y)[0] == pytest.approx(k3 / 4, rel=1e-6)


@pytest.mark.parametrize("x", [np.linspace(-0.45, 0.5, 91), np.linspace(0.45, -0.45, 91), np.linspace(-0.45, 0.45, 5)])
def test_odd_fit_bad_sweep_fails(x):
    with pytest.raises(ParamsError):
        params.odd_fit(x, 0.018 * x)


# ---- detector -------------------------------------------------------------------------------------

def lag_record(h, o, tau, delay, segments, v_start=0.0, o_lo=None, t_end=4.3e-9, ripple=0.0):
    """Exact response of a lag tau after a dead time to a start (v_start to o) at t = 0 and to
    piecewise-constant envelopes A_k from t_k on: o + Re{conj(h) A_k}."""
    t = np.linspace(0, t_end, 8601)
    v = np.full_like(t, v_start)
    steps = [(0.0, o - v_start)]
    last = 0j
    for t_k, a in segments:
        steps.append((t_k, (h.conjugate() * (a - last)).real))
        last = a
    for t_k, size in steps:
        u = t - t_k - delay
        v += np.where(u > 0, size * (1 - np.exp(-np.clip(u, 0, None) / tau)), 0.0)
    return t, v + ripple * np.cos(2 * math.pi * 2 * params.F_LO * t)


SEGMENTS = [(0.0, 0.6e-3 + 0.4e-3j), (1.6e-9, -12e-3 - 3e-3j), (2.6e-9, -3.5e-3 + 12.4e-3j), (3.55e-9, 1e-6j)]


@pytest.mark.parametrize("h", [3.3 * cmath.exp(1j * math.radians(19)), -1.8 + 0.3j])
def test_detector_axes_known_answer(h):
    h_q = 3.1 * cmath.exp(1j * math.radians(-74))
    t, v = lag_record(h, o=2.1e-3, tau=2.4e-9, delay=0.03e-9, segments=SEGMENTS, v_start=-0.5e-3, ripple=1e-4)
    _, w = lag_record(h_q, o=-0.7e-3, tau=2.4e-9, delay=0.03e-9, segments=SEGMENTS, v_start=0.2e-3)
    fits, tau, delay = params.detector_axes(t, {"i": v, "q": w}, SEGMENTS, 0.0)
    assert fits["i"]["h"] == pytest.approx(h, rel=2e-3)
    assert fits["q"]["h"] == pytest.approx(h_q, rel=2e-3)
    assert fits["i"]["o"] == pytest.approx(2.1e-3, abs=2e-5)
    assert fits["q"]["o"] == pytest.approx(-0.7e-3, abs=2e-5)
    assert tau == pytest.approx(2.4e-9, rel=1e-2)
    assert delay == pytest.approx(0.03e-9, abs=5e-12)


def test_detector_axes_tell_the_outputs_apart():
    """The I and Q axes, 90 degrees apart, each found on its own output (a swapped pair shows)."""
    h_i, h_q = 3.3 * cmath.exp(1j * math.radians(19)), 3.2 * cmath.exp(1j * math.radians(-74))
    t, v = lag_record(h_i, 0.0, 2.3e-9, 0.02e-9, SEGMENTS)
    _, w = lag_record(h_q, 0.0, 2.3e-9, 0.02e-9, SEGMENTS)
    fits, _, _ = params.detector_axes(t, {"i": v, "q": w}, SEGMENTS)
    assert math.degrees(cmath.phase(fits["i"]["h"])) == pytest.approx(19.0, abs=0.1)
    assert math.degrees(cmath.phase(fits["q"]["h"])) == pytest.approx(-74.0, abs=0.1)


def test_detector_axes_large_code_zero_leakage():
    """A large leakage from the LO's start on (as in a mismatch sample) with a slow start of the
    offset: the shared lag still gives both axes."""
    segs = [(0.0, 6e-3 + 8e-3j), (1.6e-9, 3e-3 + 4e-3j), (2.6e-9, 4e-3 + 18e-3j), (3.55e-9, 1e-5j)]
    h_i, h_q = 2.9 * cmath.exp(1j * math.radians(23)), 3.3 * cmath.exp(1j * math.radians(-72))
    t, v = lag_record(h_i, 1.5e-3, 2.4e-9, 0.02e-9, segs, v_start=0.0)
    _, w = lag_record(h_q, -0.3e-3, 2.4e-9, 0.02e-9, segs, v_start=0.0)
    fits, tau, _ = params.detector_axes(t, {"i": v, "q": w}, segs)
    assert fits["i"]["h"] == pytest.approx(h_i, rel=2e-3)
    assert tau == pytest.approx(2.4e-9, rel=1e-2)


def test_detector_axes_need_a_plane_of_levels():
    line = [(0.0, 1e-3), (1.4e-9, 2e-3), (2.4e-9, -1e-3), (3.4e-9, 0j)]
    t, v = lag_record(1.0 + 0j, 0.0, 3e-9, 0.0, line)
    with pytest.raises(ParamsError, match="line"):
        params.detector_axes(t, {"i": v}, line, 0.0)


def test_detector_axes_garbled_record_fails():
    t, v = lag_record(1.0 + 0j, 0.0, 3e-9, 0.0, SEGMENTS)
    bad = v.copy()
    bad[100] = float("nan")
    with pytest.raises(ParamsError):
        params.detector_axes(t, {"i": v, "q": bad}, SEGMENTS, 0.0)
    with pytest.raises(ParamsError):
        params.detector_axes(t, {"i": v[:-1]}, SEGMENTS, 0.0)
    with pytest.raises(ParamsError):
        params.detector_axes(t, {}, SEGMENTS, 0.0)


def test_envelope_step_finds_the_edge():
    t = np.linspace(0, 2e-9, 40001)
    before, after = 0.5e-3 + 0.4e-3j, -12e-3 - 3e-3j
    a = np.where(t < 1.55e-9, before, after)
    v = (a * np.exp(2j * math.pi * params.F_LO * t)).real
    edge = params.envelope_step(t, v, 1.3e-9, 1.8e-9, before, after)
    assert edge == pytest.approx(1.55e-9, abs=0.1 / params.F_LO)
    with pytest.raises(ParamsError):
        params.envelope_step(t, v, 0.2e-9, 1.2e-9, before, after)     # no step there


def test_noise_at_envelope_known_answer():
    assert params.noise_at_envelope(540e-6, 7.0, 3.3 + 0.2j) == pytest.approx(540e-6 / 7.0 / abs(3.3 + 0.2j))
    with pytest.raises(ParamsError):
        params.noise_at_envelope(540e-6, 0.0, 3.3)
    with pytest.raises(ParamsError):
        params.noise_at_envelope(float("nan"), 7.0, 3.3)


def test_rotation_known_answers_and_fold():
    h = 2.0 * cmath.exp(1j * math.radians(-150))
    assert params.rotation_deg(h * cmath.exp(1j * math.radians(7)), h) == pytest.approx(7.0)
    assert params.rotation_deg(h * cmath.exp(-1j * math.radians(7)), h) == pytest.approx(-7.0)
    # an inverted axis is folded (the logic sets the comparator's sense)
    assert params.rotation_deg(-h * cmath.exp(1j * math.radians(12)), h) == pytest.approx(12.0)
    with pytest.raises(ParamsError):
        params.rotation_deg(0j, h)


def test_worst_rotation_either_order():
    one = cmath.exp(1j * math.radians(4))
    two = cmath.exp(-1j * math.radians(11))
    assert params.worst_rotation(one, 1, two, 1)[2] == pytest.approx(11.0)
    assert params.worst_rotation(two, 1, one, 1)[2] == pytest.approx(11.0)
    assert params.worst_rotation(two, 1, one, 1)[:2] == pytest.approx((-11.0, 4.0))


# ---- assembly -------------------------------------------------------------------------------------

def pieces():
    leak = {"l0": 1e-4 + 2e-4j, "d_i": 3e-4 + 1e-4j, "d_q": -1e-4 + 3e-4j, "mute": 1e-3 + 0j}
    det_i = {"h": 2.0 + 0.5j, "o": 1e-3}
    det_q = {"h": -0.5 + 2.0j, "o": -2e-3}
    return dict(leak=leak, g_i=0.4 + 0.1j, g_q=0.1 - 0.4j, k3=-0.9, k5=-4.0, w_i=NOMINAL, w_q=NOMINAL,
                det_i=det_i, det_q=det_q, tau_det=3.6e-9, trip_i=4e-5, trip_q=-2e-5, vn_env=8e-6, seed=3)


def test_model_params_signs():
    p = params.model_params(**pieces())
    assert (p.c_i, p.c_q) == pytest.approx((-4e-5, 2e-5))
    assert p.tau_det == pytest.approx(3.6e-9)
    assert p.h_q == -0.5 + 2.0j and p.o_i == 1e-3 and p.o_q == -2e-3 and p.seed == 3


def test_model_params_missing_noise_or_gain_fails():
    bad = pieces()
    bad["vn_env"] = 0.0
    with pytest.raises(ParamsError):
        params.model_params(**bad)
    bad = pieces()
    bad["g_q"] = float("nan")
    with pytest.raises(ParamsError):
        params.model_params(**bad)
    bad = pieces()
    bad["tau_det"] = 0.0
    with pytest.raises(ParamsError):
        params.model_params(**bad)


def test_flat_names_and_units():
    out = params.flat(params.model_params(**pieces()))
    assert out["l0_re_uv"] == pytest.approx(100.0)
    assert out["l0_im_uv"] == pytest.approx(200.0)
    assert out["c_i_mv"] == pytest.approx(-0.04)
    assert out["tau_det_ns"] == pytest.approx(3.6)
    assert out["w_i6_lsb"] == -64
    assert out["vn_rf_uv"] == pytest.approx(8.0)
