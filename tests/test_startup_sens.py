"""tools/startup_sens.py: the code move for a change of the leakage, and its decks; and
benches/startup_core.py: its two decks."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sens = load("startup_sens", "tools/startup_sens.py")
bench = load("startup_core", "benches/startup_core.py")


def test_code_move_on_orthogonal_vectors():
    # d_i along +real, d_q along +imag (one LSB each): a leakage change of 2 + 3j needs codes -2, -3
    move = sens.code_move(1 + 0j, 1j, 2 + 3j)
    assert move == pytest.approx([-2.0, -3.0])


def test_code_move_on_rotated_unequal_vectors():
    d_i = 0.4e-3 * np.exp(1j * np.radians(-163.8))
    d_q = 0.2e-3 * np.exp(1j * np.radians(106.0))
    c = np.array([3.5, -7.25])
    dl = -(c[0] * d_i + c[1] * d_q)
    assert sens.code_move(d_i, d_q, dl) == pytest.approx(c)
    # the axes swapped, the codes swap
    assert sens.code_move(d_q, d_i, dl) == pytest.approx(c[::-1])


def test_code_move_fails_on_parallel_vectors():
    with pytest.raises(sens.SensError):
        sens.code_move(1 + 1j, 2 + 2j, 1 + 0j)


def test_variant_deck_adds_its_sources_and_the_operating_point():
    base = "x\n.control\ndc vcode 0 7 1\nlet a = 1\n.endc\n"
    text = sens.variant_deck(base, "aux")
    assert text.count("isens_") == 4 and text.index("isens_aip") < text.index(".control")
    assert "let op_aip = v(aip)[0]" in text and "print op_aip" in text
    assert "isens_" not in sens.variant_deck(base, "base")
    with pytest.raises(sens.SensError):
        sens.variant_deck("x\n.end\n", "aux")


def test_startup_core_decks(tmp_path):
    op = bench.write_deck(tmp_path, "/h.spice", "/n.spice", "op", 100e-9).read_text()
    tran = bench.write_deck(tmp_path, "/h.spice", "/n.spice", "tran", 5e-6).read_text()
    assert op.splitlines()[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "\nop\n" in op and "tran " not in op and "let op_e" in op
    assert ".param t_ramp=5e-06" in tran and "uic" in tran and "write startup_core.raw" in tran
    assert "@ANALYSIS@" not in tran


def test_ramp_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_T_RAMP", "5u")
    assert bench.ramp_seconds() == pytest.approx(5e-6)
    monkeypatch.setenv("SIGNOFF_T_RAMP", "-1")
    with pytest.raises(bench.StartupBenchError):
        bench.ramp_seconds()
    monkeypatch.delenv("SIGNOFF_T_RAMP")
    assert bench.ramp_seconds() == pytest.approx(100e-9)
