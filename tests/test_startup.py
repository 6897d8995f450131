"""iris.startup on synthetic power-up records with known figures."""
import math

import numpy as np
import pytest

from iris import startup

T = startup.CLOCK_PERIOD


def ok_record(t_ok, t_end=3e-6, dt=1e-9, vdd=1.2):
    """bias_ok: 0 V, then a 100 ps edge to vdd centred on t_ok."""
    t = np.arange(0, t_end, dt)
    t = np.union1d(t, [t_ok - 50e-12, t_ok + 50e-12])
    v = np.clip((t - (t_ok - 50e-12)) / 100e-12, 0, 1) * vdd
    return t, v


def test_window_counts_from_bias_ok():
    t, ok = ok_record(700e-9)
    t_ok, t_from, t_to = startup.search_window(t, ok, 0.6)
    assert t_ok == pytest.approx(700e-9, abs=1e-12)
    assert t_from == pytest.approx(700e-9 + 31 * T, abs=1e-12)
    assert t_to == pytest.approx(700e-9 + 96 * T, abs=1e-12)


def test_window_takes_the_rise_not_a_fall():
    # high from the start, low at 300 ns, up again at 900 ns: the rise at 900 ns counts
    t = np.arange(0, 3e-6, 1e-9)
    ok = np.where((t > 300e-9) & (t < 900e-9), 0.0, 1.2)
    t_ok, _, _ = startup.search_window(t, ok, 0.6)
    assert t_ok == pytest.approx(900e-9, abs=1e-9)


def test_window_skips_a_glitch_before_the_rise():
    # a pulse through the level at 300 ns (the driving cell following vdd), then the rise at 900 ns
    t = np.arange(0, 3e-6, 1e-9)
    ok = np.where(t < 900e-9, 0.0, 1.2)
    ok[(t > 300e-9) & (t < 310e-9)] = 0.65
    t_ok, t_from, _ = startup.search_window(t, ok, 0.6)
    assert t_ok == pytest.approx(900e-9, abs=1e-9)
    assert t_from == pytest.approx(900e-9 + 31 * T, abs=1e-9)


def test_window_fails_when_bias_ok_falls_again():
    t = np.arange(0, 3e-6, 1e-9)
    ok = np.where((t > 500e-9) & (t < 2.5e-6), 1.2, 0.0)
    with pytest.raises(startup.StartupError):
        startup.search_window(t, ok, 0.6)


def test_window_fails_without_bias_ok_or_record():
    t = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(startup.StartupError):
        startup.search_window(t, np.zeros_like(t), 0.6)
    t2, ok2 = ok_record(2.8e-6)
    with pytest.raises(startup.StartupError):
        startup.search_window(t2, ok2, 0.6)            # the window runs past the record's end
    t3, ok3 = ok_record(700e-9)
    ok3[5] = np.nan
    with pytest.raises(startup.StartupError):
        startup.search_window(t3, ok3, 0.6)
    with pytest.raises(startup.StartupError):
        startup.search_window(t3[:-1], ok3, 0.6)


def decay(t, settled, amp, tau=90e-9):
    return settled + amp * np.exp(-t / tau)


@pytest.mark.parametrize("amp", [-0.4, 0.4, -0.2])
def test_largest_error_is_the_distance_at_the_window_start(amp):
    t = np.arange(0, 2e-6, 0.7e-9)
    v = decay(t, 1.48, amp)
    err, at = startup.largest_error(t, v, 1.48, 500e-9, 800e-9)
    assert at == pytest.approx(500e-9)
    assert err == pytest.approx(abs(amp) * math.exp(-500e-9 / 90e-9), rel=1e-3)


def test_largest_error_sees_a_peak_inside_the_window():
    t = np.arange(0, 2e-6, 1e-9)
    v = 0.7 + 2e-3 * np.exp(-((t - 650e-9) / 20e-9) ** 2)
    err, at = startup.largest_error(t, v, 0.7, 500e-9, 800e-9)
    assert err == pytest.approx(2e-3, rel=1e-3)
    assert at == pytest.approx(650e-9, abs=1e-9)
    # outside the window it does not count
    err2, _ = startup.largest_error(t, v, 0.7, 800e-9, 1.2e-6)
    assert err2 < 1e-6


def test_largest_error_fails_on_bad_input():
    t = np.arange(0, 1e-6, 1e-9)
    v = np.full_like(t, 0.5)
    with pytest.raises(startup.StartupError):
        startup.largest_error(t, v, 0.5, 0.5e-6, 1.5e-6)     # window past the record
    with pytest.raises(startup.StartupError):
        startup.largest_error(t, v, float("nan"), 0.1e-6, 0.5e-6)
    with pytest.raises(startup.StartupError):
        startup.largest_error(t, v[:-3], 0.5, 0.1e-6, 0.5e-6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_node_in_both_orders(order):
    t = np.arange(0, 2e-6, 1e-9)
    amps = dict(zip(order, (-0.3, 0.1)))
    records = {n: decay(t, 1.0, a) for n, a in amps.items()}
    err, _, node = startup.worst_node(t, records, {n: 1.0 for n in amps}, 400e-9, 700e-9)
    assert node == order[0]
    assert err == pytest.approx(0.3 * math.exp(-400e-9 / 90e-9), rel=1e-3)
    with pytest.raises(startup.StartupError):
        startup.worst_node(t, records, {order[0]: 1.0}, 400e-9, 700e-9)
