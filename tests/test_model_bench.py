"""benches/model.py: what it reads from the block runs' logs, and what it takes for a failed run."""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LOG = """Circuit: model_gain
i_c0 = 1.4915461088e-09
i_c32 = -1.563333478e-04
Index   v-sweep   i(vmp)
0	-4.5e-01	1.0e-03
i_c0 = 2.5e-09
"""


def test_numbers_known_answer_last_value_counts():
    n = bench.numbers(LOG, ["i_c0", "i_c32"], "gain.sp")
    assert n == {"i_c0": 2.5e-09, "i_c32": -1.563333478e-04}


@pytest.mark.parametrize("text", [LOG.replace("i_c32 = -1.563333478e-04", ""),
                                  LOG.replace("-1.563333478e-04", "-1.56.3e-04"),
                                  LOG.replace("-1.563333478e-04", "nan")])
def test_numbers_missing_or_garbled_fail(text):
    with pytest.raises(bench.BenchError):
        bench.numbers(text, ["i_c0", "i_c32"], "gain.sp")


@pytest.mark.parametrize("line", ["Error on line 268 or its substitute:", "    Simulation interrupted due to error!",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09", "Error: no such vector v(x)"])
def test_failed_runs_are_seen(line):
    assert bench.ERRORS.search("Circuit: x\n" + line + "\n")


@pytest.mark.parametrize("line", ["Warning: redefinition of .subckt ind_q10, ignored",
                                  "Note: Starting dynamic gmin stepping", "dac_i_0 = -1.5e-09"])
def test_warnings_are_not_failures(line):
    assert not bench.ERRORS.search("Circuit: x\n" + line + "\n")


def test_deck_placeholders_must_all_be_filled(tmp_path):
    with pytest.raises(bench.BenchError, match="placeholders"):
        bench.write_deck("leak", tmp_path, {"HEADER": "h", "NETLIST": "n", "ROOT": "r"})
    deck = bench.write_deck("noise", tmp_path, {"HEADER": "h.spice", "NETLIST": "n.spice"})
    assert '.include "h.spice"' in deck.read_text()
