"""iris.devices: MOS terminal voltages over a window, with known answers."""
from pathlib import Path

import numpy as np
import pytest

from iris import devices
from iris.spectrum import SpectrumError

CASE = Path(__file__).parent / "cases" / "mos_block.sp"


def _data(swap=False):
    t = np.linspace(0, 4e-9, 401)
    a = 0.6 + 0.2 * np.sin(2 * np.pi * 0.5e9 * t)          # gate of both devices
    y = 0.5 + 0.0 * t                                       # shared drain
    mid = 1.1 + 0.0 * t                                     # xm2's source
    if swap:                                                # the other device becomes the worst
        mid = 1.5 + 0.0 * t
    return {"time": t, "v(a)": a, "v(y)": y, "v(xdut.mid)": mid, "v(vcc)": 1.8 + 0 * t}


def _devs():
    ports, devs = devices.subckt(CASE, "blk")
    assert ports == ["vcc", "vss", "in", "out"]
    return devices.mapped(ports, devs, devices.instance(CASE, "xdut", "blk"), "xdut")


def test_known_peaks():
    worst = devices.worst_voltages(_data(), _devs(), 0, 4e-9)
    # xm1: vds 0.5, vgs up to 0.8, vgd up to 0.3; xm2: vds 0.6, vgs -0.7 (|0.7|), vgd 0.3
    assert worst["vds"] == pytest.approx((0.6, "xdut.xm2"), abs=1e-6)
    assert worst["vgs"][0] == pytest.approx(0.8, abs=1e-3) and worst["vgs"][1] == "xdut.xm1"
    assert worst["vgd"][0] == pytest.approx(0.3, abs=1e-3)


def test_worst_in_both_orders():
    devs = _devs()
    swapped = devices.worst_voltages(_data(swap=True), list(reversed(devs)), 0, 4e-9)
    assert swapped["vgs"][1] == "xdut.xm2" and swapped["vgs"][0] == pytest.approx(1.1, abs=1e-3)
    plain = devices.worst_voltages(_data(swap=True), devs, 0, 4e-9)
    assert plain["vgs"] == swapped["vgs"]


def test_window_and_missing_vector_fail():
    data = _data()
    with pytest.raises(SpectrumError):
        devices.worst_voltages(data, _devs(), 5e-9, 6e-9)
    del data["v(xdut.mid)"]
    with pytest.raises(SpectrumError):
        devices.worst_voltages(data, _devs(), 0, 4e-9)


def test_garbled_netlists_fail():
    with pytest.raises(SpectrumError):
        devices.subckt(CASE, "bad")            # a MOS with three nets
    with pytest.raises(SpectrumError):
        devices.subckt(CASE, "missing")
    with pytest.raises(SpectrumError):
        devices.instance(CASE, "xother", "blk")  # instance of another cell
