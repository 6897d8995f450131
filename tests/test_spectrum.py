"""iris.spectrum on synthetic records with known answers (design review R8)."""
import math

import numpy as np
import pytest

from iris import spectrum

F_LO = 24.125e9
T0, T1 = 5e-9, 25e-9          # a 20 ns window, after 5 ns of lead-in


def record(parts, dt=0.5e-12, t_end=26e-9, jitter=True):
    """sum of a*cos(2 pi f t + ph) on an uneven time grid like ngspice's."""
    rng = np.random.default_rng(7)
    steps = dt * (0.6 + 0.8 * rng.random(int(t_end / dt * 1.1))) if jitter else np.full(int(t_end / dt * 1.1), dt)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= t_end]
    v = sum(a * np.cos(2 * math.pi * f * t + ph) for a, f, ph in parts)
    return t, v


def test_tone_in_its_bin_and_not_its_neighbour():
    t, v = record([(0.1, F_LO + 150e6, 0.3)])
    found = spectrum.tones(t, v, F_LO, [100e6, 150e6, 200e6], T0, T1)
    assert abs(found[150e6]) == pytest.approx(0.1, rel=2e-3)
    assert abs(found[100e6]) < 1e-4 and abs(found[200e6]) < 1e-4


def test_off_grid_offset_refused():
    t, v = record([(0.1, F_LO + 100e6, 0)])
    with pytest.raises(spectrum.SpectrumError, match="not on the window's grid"):
        spectrum.tones(t, v, F_LO, [125e6], T0, T1)


def test_window_not_coherent_with_lo_refused():
    t, v = record([(0.1, F_LO + 100e6, 0)])
    with pytest.raises(spectrum.SpectrumError, match="not whole"):
        spectrum.tones(t, v, F_LO, [100e6], T0, T0 + 20.01e-9)


def test_upper_and_lower_sideband_told_apart():
    # I and Q in the right order put the tone at LO + IF; swapped, at LO - IF.
    tt = np.linspace(0, 26e-9, 60001)
    i_if, q_if = np.cos(2 * math.pi * 100e6 * tt), -np.sin(2 * math.pi * 100e6 * tt)
    lo_i, lo_q = np.cos(2 * math.pi * F_LO * tt), np.sin(2 * math.pi * F_LO * tt)
    right = i_if * lo_i + q_if * lo_q
    swapped = q_if * lo_i + i_if * lo_q
    ok = spectrum.tones(tt, right, F_LO, [100e6, -100e6], T0, T1)
    bad = spectrum.tones(tt, swapped, F_LO, [100e6, -100e6], T0, T1)
    assert abs(ok[100e6]) == pytest.approx(1.0, rel=1e-3) and abs(ok[-100e6]) < 1e-3
    assert abs(bad[-100e6]) == pytest.approx(1.0, rel=1e-3) and abs(bad[100e6]) < 1e-3


def test_r8_record_recovered_and_plain_fft_misses():
    # 0 dBc at LO + 100 MHz, -50 dBc at LO + 250 MHz, -45 dBc at LO.
    a = 0.2
    parts = [(a, F_LO + 100e6, 0.1), (a * 10 ** (-50 / 20), F_LO + 250e6, 1.0), (a * 10 ** (-45 / 20), F_LO, 2.0)]
    t, v = record(parts, dt=0.25e-12)
    found = spectrum.tones(t, v, F_LO, [0, 100e6, 250e6], T0, T1)
    ref = abs(found[100e6])
    assert spectrum.db(found[0] / ref) == pytest.approx(-45, abs=0.5)
    assert spectrum.db(found[250e6] / ref) == pytest.approx(-50, abs=0.5)
    plain_lo = spectrum.plain_fft_amplitude(t, v, F_LO, T0, T1, fs=400e9)
    plain_ref = spectrum.plain_fft_amplitude(t, v, F_LO + 100e6, T0, T1, fs=400e9)
    assert abs(spectrum.db(plain_lo / plain_ref) - (-45)) > 3, "a plain FFT was expected to misread the LO tone"


def test_amplitude_scale_and_phase():
    t, v = record([(0.05, F_LO + 50e6, 0.7)])
    c = spectrum.tones(t, v, F_LO, [50e6], T0, T1)[50e6]
    assert abs(c) == pytest.approx(0.05, rel=2e-3)
    # phase of exp(j(2 pi f t + ph)) is ph; an error of a factor of 2 in amplitude would show above
    assert np.angle(c) == pytest.approx(0.7, abs=0.02)


def test_dbm():
    # 1 V peak across 50 ohm is 10 mW, +10 dBm; half the amplitude is 6 dB less.
    assert spectrum.dbm(1.0, 50) == pytest.approx(10.0, abs=1e-9)
    assert spectrum.dbm(0.5, 50) == pytest.approx(10 - 6.0206, abs=1e-3)


@pytest.mark.parametrize("order", [("lsb", "usb"), ("usb", "lsb")])
def test_worst_picks_the_larger_in_either_order(order):
    values = {"lsb": -52.0, "usb": -47.5}
    table = {name: values[name] for name in order}
    assert spectrum.worst(table) == ("usb", -47.5)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst({})
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst({"a": float("nan"), "b": -50.0})


def test_bad_records_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.fourier([0, 1e-9], [0.0], 1e9, 0, 1e-9)
    with pytest.raises(spectrum.SpectrumError, match="outside the record"):
        t, v = record([(0.1, F_LO, 0)], t_end=10e-9)
        spectrum.tones(t, v, F_LO, [0], T0, T1)
    with pytest.raises(spectrum.SpectrumError, match="NaN"):
        spectrum.fourier([0, 1e-9, 2e-9], [0, float("nan"), 0], 1e9, 0, 2e-9)


def test_fit_on_a_half_window_that_is_not_coherent():
    # 10 ns halves hold 241.25 LO cycles: tones() refuses them, fit() with the tone list recovers them.
    a = 0.2
    parts = [(a, F_LO + 100e6, 0.1), (a * 10 ** (-40 / 20), F_LO, 2.0), (a * 10 ** (-50 / 20), F_LO - 250e6, 0.5)]
    t, v = record(parts, dt=0.5e-12)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tones(t, v, F_LO, [0], 5e-9, 15e-9)
    for start in (5e-9, 15e-9):
        found = spectrum.fit(t, v, [F_LO, F_LO + 100e6, F_LO - 100e6, F_LO + 250e6, F_LO - 250e6], start, start + 10e-9)
        assert spectrum.db(found[F_LO] / found[F_LO + 100e6]) == pytest.approx(-40, abs=0.1)
        assert spectrum.db(found[F_LO - 250e6] / found[F_LO + 100e6]) == pytest.approx(-50, abs=0.3)
        assert abs(found[F_LO - 100e6]) < 1e-4


def test_fit_refuses_repeated_frequencies():
    t, v = record([(0.1, F_LO, 0)])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.fit(t, v, [F_LO, F_LO], T0, T1)


def test_fit_mean_over_half_an_if_period():
    # a DC level under a 100 MHz tone, over half its period: the plain mean is off by 2/pi of the
    # tone, the fitted constant is not
    t = np.linspace(0, 10e-9, 20001)
    v = 0.5 + 0.03 * np.cos(2 * np.pi * 100e6 * t - 1.0)
    dc, found = spectrum.fit(t, v, [100e6, 200e6], 1e-9, 6e-9, mean=True)
    assert dc == pytest.approx(0.5, abs=1e-6)
    assert abs(found[100e6]) == pytest.approx(0.03, rel=1e-4)
    assert abs(spectrum.fourier(t, v, 0, 1e-9, 6e-9).real - 0.5) > 0.005
