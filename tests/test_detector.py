"""iris/detector.py: the noise bench's window means, peak-to-peak swings, and the detector's gain
and axis from its two readings (rf at 0 and at -90 degrees of its LO)."""
import math

import numpy as np
import pytest

from iris import detector, raw


def readings(gain, axis_deg):
    """a = out(0), b = out(-90) of out(phi) = G cos(phi - axis)."""
    ax = math.radians(axis_deg)
    return gain * math.cos(0 - ax), gain * math.cos(math.radians(-90) - ax)


@pytest.mark.parametrize("gain, axis_deg", [(2.94, -30.5), (1.1, -41.2), (3.2, 12.0), (0.7, 150.0)])
def test_axis_recovers_gain_and_angle(gain, axis_deg):
    a, b = readings(gain, axis_deg)
    g, ax = detector.axis(a, b)
    assert g == pytest.approx(gain, rel=1e-12)
    assert ax == pytest.approx(axis_deg, abs=1e-9)


def test_axis_gain_is_not_one_reading():
    # the gain along the axis is the magnitude: one reading alone is G cos(axis), 16% short at -32.8 deg
    a, b = readings(2.0, -32.8)
    assert detector.axis(a, b)[0] == pytest.approx(2.0)
    assert abs(a) < 0.85 * 2.0


def test_axis_sign_and_order_matter():
    a, b = readings(2.5, -30.0)
    assert detector.axis(a, -b)[1] == pytest.approx(30.0)          # the other sense of rotation
    assert detector.axis(b, a)[1] != pytest.approx(-30.0, abs=1.0)  # inputs swapped
    assert detector.axis(-a, -b)[1] == pytest.approx(150.0)         # a flipped output


def test_window_mean_of_a_ramp_and_of_whole_periods():
    t = np.linspace(0, 24e-9, 24001)
    assert detector.window_mean(t, 3.0 + 1e8 * t, 20e-9, 24e-9) == pytest.approx(3.0 + 2.2, rel=1e-9)
    ripple = 0.5 + 0.2 * np.sin(2 * np.pi * 24.125e9 * t)
    # 4 ns holds 96.5 LO periods: the ripple leaves at most 0.2 V / (pi * 96.5) of error
    assert detector.window_mean(t, ripple, 20e-9, 24e-9) == pytest.approx(0.5, abs=0.2 / (math.pi * 96))


def test_window_mean_on_uneven_steps_and_window_ends():
    t = np.array([0.0, 1.0, 1.5, 4.0, 6.0])
    x = 2.0 * t
    # the window's ends fall between samples: interpolated, as meas avg does
    assert detector.window_mean(t, x, 0.5, 5.0) == pytest.approx(5.5)


def test_peak_to_peak_of_a_differential_sine():
    t = np.linspace(0, 24e-9, 48001)
    p = 1.0 + 0.13 * np.cos(2 * np.pi * 24.125e9 * t)
    n = 1.0 - 0.13 * np.cos(2 * np.pi * 24.125e9 * t)
    assert detector.peak_to_peak(t, p - n, 23e-9, 24e-9) == pytest.approx(0.52, rel=1e-3)
    assert detector.peak_to_peak(t, p, 23e-9, 24e-9) == pytest.approx(0.26, rel=1e-3)


@pytest.mark.parametrize("t0, t1", [(20e-9, 25e-9), (-1e-9, 4e-9), (5e-9, 5e-9)])
def test_a_window_the_record_does_not_cover_raises(t0, t1):
    t = np.linspace(0, 24e-9, 241)
    with pytest.raises(detector.DetectorError):
        detector.window_mean(t, np.ones_like(t), t0, t1)
    with pytest.raises(detector.DetectorError):
        detector.peak_to_peak(t, np.ones_like(t), t0, t1)


# ---- benches/post_noise.py end to end, on raw files written here ------------------------------
import importlib.util  # noqa: E402
from pathlib import Path  # noqa: E402

POST = Path(__file__).resolve().parents[1] / "benches" / "post_noise.py"


def write_ascii_raw(path, plotname, columns):
    """An ngspice ASCII raw file of real vectors {name: array}, the first one the scale."""
    names = list(columns)
    n = len(columns[names[0]])
    lines = ["Title: test", "Date: test", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for i in range(n):
        for k, name in enumerate(names):
            lines.append((f"{i}" if k == 0 else "") + f"\t{columns[name][i]:.15e}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(folder, monkeypatch, capsys):
    spec = importlib.util.spec_from_file_location("post_noise", POST)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    mod.main()
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def synthetic_run(folder, noise_v=560e-6, g_det=2.9, axis_deg=-30.5, g_pre=21.0, rep_vpp=0.52, gate_vpp=0.43):
    write_ascii_raw(folder / "noise_out.raw", "Integrated Noise", {"v(onoise_total)": np.array([noise_v])})
    t = np.linspace(0, 24e-9, 24001)
    lo = np.cos(2 * np.pi * 24.125e9 * t)
    cols = {"time": t}

    def pair(p, n, diff, cm=0.65):
        cols[f"v({p})"] = cm + 0.5 * diff
        cols[f"v({n})"] = cm - 0.5 * diff

    ai, bi = readings(g_det * 10e-3, axis_deg)
    aq, bq = readings(g_det * 10e-3, axis_deg - 90)
    apre, bpre = readings(g_pre * 10e-3, axis_deg)
    for tag, (i, q, pre) in (("xa", (ai, aq, apre)), ("xb", (bi, bq, bpre))):
        pair(f"{tag}.oip", f"{tag}.oin", np.full_like(t, i))
        pair(f"{tag}.oqp", f"{tag}.oqn", np.full_like(t, q))
        pair(f"{tag}.xc.pop", f"{tag}.xc.pon", np.full_like(t, pre), cm=0.9)
    pair("xa.loip", "xa.loin", 0.5 * rep_vpp * lo, cm=1.7)
    pair("xa.loqp", "xa.loqn", 0.5 * rep_vpp * np.sin(2 * np.pi * 24.125e9 * t), cm=1.7)
    pair("xa.xd.gip", "xa.xd.gin", 0.5 * gate_vpp * lo, cm=1.2)
    write_ascii_raw(folder / "noise_tran.raw", "Transient Analysis", cols)


def test_post_noise_figures(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path)
    out = run_post(tmp_path, monkeypatch, capsys)
    assert out["det_gain"] == pytest.approx(2.9, rel=1e-6)
    assert out["det_gain_q"] == pytest.approx(2.9, rel=1e-6)
    assert out["axis_i_deg"] == pytest.approx(-30.5, abs=1e-3)
    assert out["axis_q_deg"] == pytest.approx(-30.5, abs=1e-3)
    assert out["gain_pre_rf"] == pytest.approx(21.0, rel=1e-4)
    assert out["out_noise_uv"] == pytest.approx(560.0, rel=1e-4)
    assert out["vin_uv"] == pytest.approx(560.0 / 21.0, rel=1e-4)
    assert out["rep_i_vpp"] == pytest.approx(0.52, rel=2e-3)
    assert out["rep_q_vpp"] == pytest.approx(0.52, rel=2e-3)
    assert out["gate_i_vpp"] == pytest.approx(0.43, rel=2e-3)


def test_post_noise_missing_vector_raises(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path)
    text = (tmp_path / "noise_tran.raw").read_text().replace("v(xb.xc.pon)", "v(xb.xc.pox)")
    (tmp_path / "noise_tran.raw").write_text(text)
    with pytest.raises(raw.RawError, match="no vector xb.xc.pon"):
        run_post(tmp_path, monkeypatch, capsys)
