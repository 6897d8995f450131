"""The complex-envelope model (models/iris_upmix.va) and its runner (iris/model.py) on parameter
sets with known answers. The model and the logic are compiled into a temporary folder (openvaf,
iverilog); every run is ngspice in batch on one thread."""
import cmath
import math
from pathlib import Path

import pytest

from iris import model
from iris.model_params import ModelParams

G = 1.2                     # envelope volts per IF volt, each channel
LSB = 0.25e-3               # IF-referred LSB, V
PHI = 2.0                   # Q channel's phase error, degrees


def params(**change):
    """Quadrature gains (g_q = -j g_i: the wanted sideband is f_LO + f_IF), each DAC's leakage
    vector that of its own channel, detector axes along them (|h| = 3), no rotation, detector offsets
    that auto-zero must remove, a clean mute."""
    base = dict(g_i=G, g_q=-1j * G, k3=-1.5, k5=0.0,
                l0=0j, d_i=G * LSB, d_q=-1j * G * LSB, mute=0.01,
                h_i=3.0, h_q=-3j, o_i=0.03, o_q=-0.012, tau_det=4e-9, c_i=0.0, c_q=0.0, vn_rf=0.0, seed=1)
    base.update(change)
    return ModelParams(**base)


def residue_lsb(p, r):
    """The final leakage in LSB of the I DAC's vector."""
    return abs(model.leakage(p, r["code_i"], r["code_q"])) / abs(p.d_i)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model_build"))


@pytest.fixture(scope="session")
def lin(built, tmp_path_factory):
    p = params(g_q=-1j * G * cmath.exp(1j * math.radians(PHI)))
    return p, model.run_lin(p, tmp_path_factory.mktemp("lin"), osdi=built[0])


def cal(built, tmp_path, **change):
    p = params(**change)
    return p, model.run_cal(p, tmp_path, osdi=built[0], vvp=built[1])


# ---- analytic helpers ---------------------------------------------------------------------------
def test_analytic_helpers():
    assert model.iip3_amp(-1.5) == pytest.approx(math.sqrt(4 / 4.5))
    p = params(k3=-1.5)
    # OP1dB sits 9.64 dB under the IIP3 at the input (k5 = 0), so 10.6 dB under OIP3 at the output
    assert model.oip3_dbm_expected(p) - model.op1db_dbm_expected(p) == pytest.approx(9.64 + 1.0, abs=0.02)
    # cot(phi / 2) for a phase error phi between equal gains
    q = params(g_q=-1j * G * cmath.exp(1j * math.radians(PHI)))
    assert model.irr_db_expected(q) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(PHI / 2))), abs=1e-6)
    assert model.code_value(-1, [1, 2, 4, 8, 16, 32, -64]) == -1
    assert model.code_value(-64, [1, 2, 4, 8, 16, 32, -64]) == -64
    with pytest.raises(model.ModelError):
        model.iip3_amp(0.0)


# ---- linearity, gain and image (one run of model_lin) -------------------------------------------
def test_oip3_against_analytic(lin):
    p, r = lin
    assert r["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert r["oip3_dbm"] == pytest.approx(model.oip3_dbm_expected(p), abs=0.1)
    # a factor 2 in k3 is 3 dB: OIP3 is not of another k3
    assert abs(r["oip3_dbm"] - model.oip3_dbm_expected(params(k3=-3.0))) > 2.5


def test_op1db_against_analytic(lin):
    p, r = lin
    assert r["op1db_dbm"] == pytest.approx(model.op1db_dbm_expected(p), abs=0.1)


def test_cg_against_gain(lin):
    p, r = lin
    # 20 log10 |g_i + j g_q| (= 2 G for quadrature gains), less 0.01 dB of compression at -30 dBm
    assert r["cg_db"] == pytest.approx(model.cg_db_expected(p), abs=0.02)
    assert r["cg_db"] == pytest.approx(20 * math.log10(2 * G), abs=0.05)


def test_irr_for_phase_error(lin):
    p, r = lin
    assert r["irr_db"] == pytest.approx(20 * math.log10(1 / math.tan(math.radians(PHI / 2))), abs=0.1)


def test_swapped_quadrature_puts_the_sideband_on_the_image(built, tmp_path):
    # g_q = +j g_i: the IF's quadrature now selects f_LO - f_IF, so "wanted" over "image" is inverted
    p = params(g_q=1j * G * cmath.exp(1j * math.radians(PHI)))
    r = model.run_lin(p, tmp_path, osdi=built[0])
    assert r["irr_db"] == pytest.approx(-model.irr_db_expected(params(g_q=-1j * G * cmath.exp(1j * math.radians(PHI)))), abs=0.1)


def test_no_nonlinearity_raises(built, tmp_path):
    with pytest.raises(model.ModelError, match="IM3"):
        model.run_lin(params(k3=0.0), tmp_path, osdi=built[0])


# ---- calibration (model_cal: the model with the logic in d_cosim) --------------------------------
def test_search_nulls_leakage_without_rotation(built, tmp_path):
    # untrimmed (+20.3, -12.6) LSB, detector offsets of 30 and -12 mV left to auto-zero
    p, r = cal(built, tmp_path, l0=(20.3 * G - 12.6 * (-1j) * G) * LSB)
    assert r["cal_cycles"] == model.cal_cycles_expected() == 96
    assert residue_lsb(p, r) <= 1.5
    assert -22 <= r["code_i"] <= -19 and 11 <= r["code_q"] <= 14
    assert r["leak_dbc"] == pytest.approx(model.leak_dbc(p, r["code_i"], r["code_q"]), abs=0.05)
    assert r["leak0_dbc"] == pytest.approx(model.leak_dbc(p, 0, 0), abs=0.05)


def test_q_leakage_moves_the_q_code_only(built, tmp_path):
    p, r = cal(built, tmp_path, l0=-30.4 * (-1j) * G * LSB)
    assert 29 <= r["code_q"] <= 31
    assert abs(r["code_i"]) <= 1
    assert residue_lsb(p, r) <= 1.5


def test_inverted_detector_does_not_null(built, tmp_path):
    # the I detector's sign inverted: every I decision steps the wrong way, the code runs to an end
    p, r = cal(built, tmp_path, l0=(20.3 * G - 12.6 * (-1j) * G) * LSB, h_i=-3.0)
    assert residue_lsb(p, r) > 20
    assert r["leak_dbc"] > -30


def test_muted_conversion_is_left_after_the_search(built, tmp_path):
    # a mute that converts 0.3 of the offset: auto-zero stores 0.3 L0, the search nulls to it
    # (second review T4): the residue is 0.3 x 24 LSB = 7.2 LSB, not zero
    l0 = 24.0 * G * LSB
    p, r = cal(built, tmp_path, l0=l0, mute=0.3)
    assert residue_lsb(p, r) == pytest.approx(7.2, abs=1.5)


def test_comparator_noise_is_injected_and_seeded(built, tmp_path):
    # 10 LSB rms at the comparator inputs (vn_rf |h|): the search no longer nulls, and the same seed
    # gives the same codes again
    change = dict(l0=(20.3 * G - 12.6 * (-1j) * G) * LSB, vn_rf=10 * G * LSB, seed=2)
    deck = model.write_deck(model.CAL_DECK, params(**change), tmp_path / "deck.sp")
    assert ".option seed=2" in deck.read_text()
    p, first = cal(built, tmp_path / "a", **change)
    _, again = cal(built, tmp_path / "b", **change)
    assert (first["code_i"], first["code_q"]) == (again["code_i"], again["code_q"])
    assert residue_lsb(p, first) > 3


# ---- failures must raise ------------------------------------------------------------------------
def test_cal_done_never_rising_raises(built, tmp_path):
    # reset held low through the run: the logic never starts
    text = model.CAL_DECK.read_text()
    held = text.replace("vrst rst_n 0 pwl(0 0 {trst} 0 {trst + 50p} {vdd})", "vrst rst_n 0 0")
    assert held != text
    template = tmp_path / "held.sp"
    template.write_text(held)
    with pytest.raises(model.ModelError, match="cal_done"):
        model.run_cal(params(), tmp_path / "run", osdi=built[0], vvp=built[1], template=template)


def test_ngspice_failure_raises(built, tmp_path):
    template = tmp_path / "broken.sp"
    template.write_text(model.CAL_DECK.read_text().replace("nmodel xi 0 xq 0", "nmodel xi 0 xq"))
    with pytest.raises(model.ModelError):
        model.run_cal(params(), tmp_path / "run", osdi=built[0], vvp=built[1], template=template)


def test_missing_osdi_raises(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.run_cal(params(), tmp_path, osdi=tmp_path / "none.osdi", vvp=tmp_path / "none.vvp")


def test_garbled_log_raises():
    log = "cal_cycles = 9.600000e+01\ncode_i = -2.1e+01\nleak_dbc = nan\n"
    with pytest.raises(model.ModelError, match="code_q"):
        model.printed(log, ["cal_cycles", "code_i", "code_q"])
    with pytest.raises(model.ModelError, match="leak_dbc"):
        model.printed(log, ["leak_dbc"])
    with pytest.raises(model.ModelError, match="more than once"):
        model.printed(log + "code_i = 3\n", ["code_i"])
    assert model.printed(log, ["cal_cycles", "code_i"]) == {"cal_cycles": 96.0, "code_i": -21.0}


def test_truncated_raw_raises(lin, tmp_path, tmp_path_factory):
    # the session's model_lin.raw, cut short
    source = next(Path(tmp_path_factory.getbasetemp()).glob("lin*/model_lin.raw"))
    blob = source.read_bytes()
    cut = tmp_path / "model_lin.raw"
    cut.write_bytes(blob[: len(blob) - 1000])
    with pytest.raises(model.ModelError):
        model.linearity(cut)
    with pytest.raises(model.ModelError):
        model.linearity(tmp_path / "absent.raw")
