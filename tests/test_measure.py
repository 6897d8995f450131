"""iris.measure on synthetic load voltages with known figures."""
import math

import numpy as np
import pytest

from iris import measure, spectrum

F_LO = measure.F_LO


def load_voltage(sideband_dbm, lo_dbc, usb_spur_dbc, lsb_spur_dbc, image_dbc=-60.0, t_end=26e-9, dt=0.4e-12):
    a = math.sqrt(2 * measure.LOAD_OHMS * 1e-3 * 10 ** (sideband_dbm / 10))
    t = np.arange(0, t_end, dt)
    v = a * np.cos(2 * math.pi * (F_LO + 100e6) * t + 0.4)
    for dbc, f, ph in ((lo_dbc, F_LO, 1.1), (usb_spur_dbc, F_LO + 250e6, 2.0), (lsb_spur_dbc, F_LO - 250e6, 0.3),
                       (image_dbc, F_LO - 100e6, 0.9)):
        v = v + a * 10 ** (dbc / 20) * np.cos(2 * math.pi * f * t + ph)
    return t, v


def test_available_power():
    # -20 dBm available from 100 ohm differential is 89.4 mV peak EMF (the plan's number).
    assert measure.available_dbm(0.0894) == pytest.approx(-20.0, abs=0.01)
    assert measure.available_dbm(0.02828) == pytest.approx(-30.0, abs=0.01)
    with pytest.raises(ValueError):
        measure.available_dbm(0.0)


@pytest.mark.parametrize("usb,lsb,worst", [(-47.0, -52.0, "usb"), (-52.0, -47.0, "lsb")])
def test_figures_and_worst_spur_in_both_orders(usb, lsb, worst):
    t, v = load_voltage(-12.0, -38.0, usb, lsb)
    got = measure.upconversion(t, v, 100e6, -20.0, 5e-9, 25e-9)
    assert got["sideband_dbm"] == pytest.approx(-12.0, abs=0.05)
    assert got["cg_db"] == pytest.approx(8.0, abs=0.05)
    assert got["lo_dbc"] == pytest.approx(-38.0, abs=0.1)
    assert got["image_dbc"] == pytest.approx(-60.0, abs=0.3)
    assert got["spur_dbc"] == pytest.approx(-47.0, abs=0.2)
    assert got["spur_side"] == worst
    assert got["lo_bin_a_dbc"] == pytest.approx(-38.0, abs=0.1)
    assert got["lo_bin_b_dbc"] == pytest.approx(-38.0, abs=0.1)


def test_unsettled_lo_shows_in_the_halves():
    t, v = load_voltage(-12.0, -60.0, -70.0, -70.0)
    a = math.sqrt(2 * measure.LOAD_OHMS * 1e-3 * 10 ** (-12 / 10))
    v = v + a * 10 ** (-35 / 20) * np.exp(-t / 8e-9) * np.cos(2 * math.pi * F_LO * t)   # a decaying LO term
    got = measure.upconversion(t, v, 100e6, -20.0, 5e-9, 25e-9)
    assert got["lo_bin_a_dbc"] - got["lo_bin_b_dbc"] > 0.5


def test_halves_read_through_the_sidebands_harmonics():
    # a steady LO bin at -58 dBc beside the sideband's odd harmonics (3 f_LO - f_IF at -19 dBc,
    # 5 f_LO + f_IF at -33 dBc, as top's collectors carry them): each half reads -58 dBc, where a
    # fit of the LO's tones alone reads the halves over 1 dB apart
    t, v = load_voltage(-10.5, -58.0, -89.0, -89.0, image_dbc=-88.0)
    a = math.sqrt(2 * measure.LOAD_OHMS * 1e-3 * 10 ** (-10.5 / 10))
    v = v + a * 10 ** (-19 / 20) * np.cos(2 * math.pi * (3 * F_LO - 100e6) * t + 0.7)
    v = v + a * 10 ** (-33 / 20) * np.cos(2 * math.pi * (5 * F_LO + 100e6) * t + 2.3)
    got = measure.upconversion(t, v, 100e6, -20.0, 3e-9, 23e-9)
    assert got["lo_bin_a_dbc"] == pytest.approx(-58.0, abs=0.1)
    assert got["lo_bin_b_dbc"] == pytest.approx(-58.0, abs=0.1)
    lo_only = [F_LO + k * 100e6 for k in range(-3, 4)] + [F_LO + 250e6, F_LO - 250e6]
    halves = [spectrum.fit(t, v, lo_only, a0, a0 + 10e-9) for a0 in (3e-9, 13e-9)]
    apart = abs(spectrum.db(halves[0][F_LO] / halves[1][F_LO]))
    assert apart > 1.0


def test_power_from_supplies():
    t = np.linspace(0, 10e-9, 1001)
    i = 0.030 + 0.002 * np.sin(2 * math.pi * 250e6 * t)   # 30 mA with ripple
    assert measure.mean_power_mw(t, [(i, np.full_like(t, 1.8)), (np.full_like(t, 0.004), np.full_like(t, 1.2))], 2e-9, 10e-9) == pytest.approx(
        30 * 1.8 + 4 * 1.2, rel=1e-3)


def test_missing_vector_fails(tmp_path):
    text = "Title: x\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(outp)\tvoltage\nValues:\n 0\t0\n\t0\n\n 1\t1e-9\n\t1\n"
    path = tmp_path / "x.raw"
    path.write_text(text)
    with pytest.raises(spectrum.SpectrumError, match="outn"):
        measure.record(path)


def test_conversion_on_a_short_window():
    # 10 ns: one IF period; 2 f_LO x 10 ns = 482.5 is not whole, and a third LO harmonic is present
    t, v = load_voltage(-12.0, -45.0, -80.0, -80.0, image_dbc=-50.0, t_end=12e-9, dt=0.2e-12)
    a = math.sqrt(2 * measure.LOAD_OHMS * 1e-3 * 10 ** (-12 / 10))
    v = v + 0.3 * a * np.cos(2 * math.pi * (3 * F_LO + 100e6) * t + 0.2)
    got = measure.conversion(t, v, 100e6, -20.0, 1e-9, 11e-9)
    assert got["cg_db"] == pytest.approx(8.0, abs=0.01)
    assert got["lo_dbc"] == pytest.approx(-45.0, abs=0.1)
    assert got["image_dbc"] == pytest.approx(-50.0, abs=0.1)


def test_conversion_finds_the_wanted_side():
    # the tone on the wrong side (LO - IF) is not read as the wanted sideband
    t, v = load_voltage(-12.0, -45.0, -80.0, -80.0, image_dbc=+20.0, t_end=12e-9, dt=0.2e-12)
    got = measure.conversion(t, v, 100e6, -20.0, 1e-9, 11e-9)
    assert got["cg_db"] == pytest.approx(8.0, abs=0.01)
    assert got["image_dbc"] == pytest.approx(20.0, abs=0.1)


def test_first_rise():
    t = np.linspace(0, 10e-9, 1001)
    x = np.where((t > 2e-9) & (t < 5e-9), 0.0, 1.2)      # high, low from 2 to 5 ns, high again
    assert measure.first_rise(t, x, 0.6, after=2.5e-9) == pytest.approx(5e-9, abs=2e-11)
    assert measure.first_rise(t, x, 0.6, after=6e-9) is None


def test_lo_settle_time_known_tau():
    # LO envelope returning as 1 - exp(-(t - 1 ns)/0.2 ns): within 1% after 0.2 ns x ln(100) = 0.92 ns
    t = np.arange(0, 6e-9, 0.2e-12)
    env = np.where(t > 1e-9, 1 - np.exp(-(t - 1e-9) / 0.2e-9), 0.0)
    v = 0.01 * env * np.cos(2 * math.pi * F_LO * t)
    got = measure.lo_settle_time(t, v, 1e-9)
    # a 12-period window (0.5 ns) ending past the 1% point: the window start settles ~0.5 ns earlier
    assert 0.3e-9 < got < 1.0e-9
    slower = measure.lo_settle_time(t, 0.01 * np.where(t > 1e-9, 1 - np.exp(-(t - 1e-9) / 0.4e-9), 0.0)
                                    * np.cos(2 * math.pi * F_LO * t), 1e-9)
    assert slower > got + 0.5e-9


def test_lo_settle_time_fails_when_unsettled_or_short():
    t = np.arange(0, 3e-9, 0.2e-12)
    v = (t / 3e-9) * np.cos(2 * math.pi * F_LO * t)          # still ramping at the end
    with pytest.raises(spectrum.SpectrumError):
        measure.lo_settle_time(t, v, 0.5e-9)
    with pytest.raises(spectrum.SpectrumError):
        measure.lo_settle_time(t, v, 2.5e-9)                  # too short after t0
